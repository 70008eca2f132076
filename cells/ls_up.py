"""ls_up: 1.2 V -> 3.3 V level shifter as a core row cell (double height, sits in sg13g2_stdcell rows).

Pins: A (in, 1.2 V domain, Metal2), X (out, 3.3 V domain, Metal2), VDD / VSS (the kit stdcell Metal1 rails:
VSS at y = 0 and y = 7.56, VDD at y = 3.78), VDDIO (3.3 V, a Metal2 bar inside the cell over the VDD rail,
x 7.92..14.16; a user connects it with a Via2 from a Metal3 (or higher) VDDIO strap running over the row — it
never reaches the cell edge, so abutting cells never short it).

Circuit (8 devices; X follows A):
    lv inverter (VDD)           A  -> AB     MPI sg13_lv_pmos 2 x 0.6 / 0.13, MNI sg13_lv_nmos 2 x 0.5 / 0.13
    hv pull-downs               A  -> XB, AB -> XH   MN1, MN2 sg13_hv_nmos 2 x 1.8 / 0.45
    cross-coupled loads (VDDIO) XH -> XB, XB -> XH   MP1, MP2 sg13_hv_pmos 2 x 0.4 / 0.80
    hv output inverter          XB -> X     MNO sg13_hv_nmos 2 x 1.0 / 0.45, MPO sg13_hv_pmos 2 x 2.0 / 0.40
Loads long (L = 0.8) so the 1.2 V-driven pull-downs win the latch at W/L ratio ~8 (the kit's LevelUp uses
0.3 / 0.45 loads against 1.9 um pull-downs: ratio ~6; sg13g2_io.cdl). First drawn at 2 x 1.5 pull-downs and
2 x 0.5 loads (ratio ~5): 2.31 / 2.03 ns at ss, 1.08 / 3.0 V, 10 fF (kit LevelUp 1.27 / 1.06 ns); the netlist with
the present sizes gave 0.88 / 1.01 ns there (sim/ls_row.py on an edited build netlist), so the cell was redrawn.

Floorplan (x): lv inverter at x = 1.2 in the kit's own well pattern (VDD NWell y 1.75..5.81 at the left edge, a
VDD well tie under the VDD rail, substrate ties under both VSS rails); hv nmos at x 3.8 / 6.0 (row 1 pull-downs,
row 2 output nmos); the VDDIO NWell island x 7.6..14.8 with the three hv pmos and its own VDDIO tie, 1.8 um
(kit NW.b1) from the VDD wells of this cell and of the right-hand neighbour (whose NWell reaches 0.24 um into
this cell). One ThickGateOx over the hv devices. The p-substrate is VSS (ties under the VSS rails), the island
is VDDIO: VDDIO must be at or above VDD and never below VSS.
The two VSS rails are joined inside the cell by a Metal2 column in the free right margin (x = 15.84). Abutment with
kit cells is checked in tests/test_ls_row.py (kit DRC on a two-row strip with kit stdcells either side).
"""
import _rowcell as R

TEMPLATE = "core"
SITES = 36

MNI = dict(model="sg13_lv_nmos", w=0.5, l=0.13, nf=2)
MPI = dict(model="sg13_lv_pmos", w=0.6, l=0.13, nf=2)
PD = dict(model="sg13_hv_nmos", w=1.8, l=0.45, nf=2)
LD = dict(model="sg13_hv_pmos", w=0.4, l=0.8, nf=2)
ON = dict(model="sg13_hv_nmos", w=1.0, l=0.45, nf=2)
OP = dict(model="sg13_hv_pmos", w=2.0, l=0.4, nf=2)

Y_PI = 2.74
X_LV, X_N1, X_N2 = 1.2, 3.8, 6.0
ISL = (7.6, 14.8)                  # VDDIO NWell island x range
X_P1, X_P2, X_PO = 9.55, 12.9, 9.3
# MPO row-2 y (above the VDD rail): its NWell (0.62 over its Activ, kit NW.c1) ends at y 7.17, 0.24 (kit NW.f) below
# the substrate tie that a kit cell in the row above puts under the shared VSS rail (Activ from y H - 0.15);
# at 1.89 the island ended at 7.29 and a routed block had NW.f there (reports/rowblock.md)
Y_PO = 1.77


def define(c):
    c.width = round(SITES * c.t.SITE_WIDTH, 4)
    W, H, RH = c.width, c.t.HEIGHT, c.t.ROW_HEIGHT
    R.rails(c)

    # ---- devices
    mni = c.mos_bare("MNI", at=(X_LV, 1.15), d="AB", g="A", s="VSS", b="VSS", **MNI)
    mpi = c.mos_bare("MPI", at=(X_LV, Y_PI), d="AB", g="A", s="VDD", b="VDD", **MPI)
    mn1 = c.mos_bare("MN1", at=(X_N1, 1.66), d="XB", g="A", s="VSS", b="VSS", **PD)
    mn2 = c.mos_bare("MN2", at=(X_N2, 1.66), d="XH", g="AB", s="VSS", b="VSS", **PD)
    mno = c.mos_bare("MNO", at=(X_N1, H - 1.25), d="X", g="XB", s="VSS", b="VSS", **ON)
    mp1 = c.mos_bare("MP1", at=(X_P1, 2.0), d="XB", g="XH", s="VDDIO", b="VDDIO", **LD)
    mp2 = c.mos_bare("MP2", at=(X_P2, 2.0), d="XH", g="XB", s="VDDIO", b="VDDIO", **LD)
    mpo = c.mos_bare("MPO", at=(X_PO, RH + Y_PO), d="X", g="XB", s="VDDIO", b="VDDIO", **OP)

    # ---- wells, ThickGateOx, taps
    c.rect("NWell", -0.24, 1.75, 2.1, H - 1.75)                    # VDD well, the kit stdcell pattern
    # pSD of the lv pmos from the left edge, as in the kit cells (their pSD reaches 0.07 um past their edge):
    # merged with a left neighbour's instead of leaving a gap below pSD.b
    c.rect("pSD", -0.07, mpi.box.bottom + 0.07, mpi.box.center().x, mpi.box.top - 0.07)
    y_isl = (mp1.box.bottom, mpo.box.top)
    c.rect("NWell", ISL[0], y_isl[0], ISL[1], y_isl[1])              # VDDIO island
    c.rect("ThickGateOx", 2.45, 0.45, ISL[1] - 0.3, H - 0.45)
    R.row_tap(c, "p", 0, W, 0.0)
    R.row_tap(c, "p", 0, ISL[0] - 0.26, H)
    R.row_tap(c, "p", ISL[1] + 0.26, W, H)
    R.row_tap(c, "n", 0, 1.86, RH)
    xt = (ISL[1] - 0.62 - 0.4, ISL[1] - 0.62)                       # VDDIO tie: NW.e1 0.62 inside the island
    c.tap("n", xt[0], y_isl[0] + 3.2, xt[1], y_isl[1] - 0.62)

    R.join_rails(c, "VSS", c.t.m2_track_x(ISL[1] + 1.2))                            # both VSS rails, in the free right margin
    # ---- supplies: outer strips to the rails / the VDDIO bar (Metal2)
    def to_rail(dev, y_rail, y_via):
        for s in dev.strips["S"]:
            x = s.center().x
            R.via1(c, x, y_via)
            R.vw(c, x, y_via, y_rail)
            R.via1(c, x, y_rail, m1=(0.26, 0.29))

    to_rail(mni, 0.0, 1.15)
    to_rail(mpi, RH, Y_PI)
    to_rail(mn1, 0.0, 1.0)
    to_rail(mn2, 0.0, 1.0)
    to_rail(mno, H, H - 1.05)
    y_io = RH                                                         # VDDIO bar over the VDD rail (Metal2)
    for dev, yv in ((mp1, 2.0), (mp2, 2.0), (mpo, RH + 1.2)):
        for s in dev.strips["S"]:
            R.via1(c, s.center().x, yv, m1=(0.36, 0.26) if dev is not mpo else (0.26, 0.29))
            R.vw(c, s.center().x, yv, y_io)
    for k in range(3):
        R.via1(c, (xt[0] + xt[1]) / 2, y_isl[0] + 3.5 + 0.5 * k)
    R.vw(c, (xt[0] + xt[1]) / 2, y_io, y_isl[0] + 3.5 + 1.0)
    xv = c.t.m2_track_x((ISL[0] + ISL[1]) / 2)                         # pin centred on a Metal2 track
    c.pin("VDDIO", "Metal2", xv - 3.12, y_io - 0.2, xv + 3.12, y_io + 0.2, use="POWER")

    # ---- A: lv gates (link at the right end of the bars) -> MN1 top bar
    c.rect("Metal1", 1.55, mni.gates[0].bottom, 1.81, mpi.gates[1].top)
    ya = (mni.gates[0].top + mpi.gates[1].bottom) / 2
    R.via1(c, 1.68, ya, m1=(0.26, 0.29))
    R.hw(c, ya, 1.68, 2.4)
    yb = mn1.gates[0].center().y
    R.vw(c, 2.4, ya, yb, w=R.W2)
    R.hw(c, yb, 2.4, 3.1)
    R.bar_via(c, 3.1, yb)
    c.pin("A", "Metal2", 2.29, ya - 0.1, 2.51, yb + 0.1, direction="INPUT")

    # ---- AB: lv drains -> Metal3 at y 3.3 -> MN2 top bar
    R.via1(c, X_LV, 1.15)
    R.via12(c, X_LV, Y_PI)
    R.vw(c, X_LV, 1.15, Y_PI, w=R.W2)
    R.vw(c, X_LV, Y_PI, 3.35, layer="Metal3", w=R.W2)
    R.hw(c, 3.35, X_LV, 5.6, layer="Metal3")
    R.via2(c, 5.6, 3.35)
    R.vw(c, 5.6, mn2.gates[0].center().y, 3.35)
    R.bar_via(c, 5.6, mn2.gates[0].center().y)

    # ---- XB: MN1 drain, MP1 drain, MP2 top bar (Metal3 at y 2.85), MNO bottom bar, MPO bottom bar
    y_xb = 2.85
    R.via1(c, X_N1, 1.8)
    R.vw(c, X_N1, 1.8, mno.gates[1].center().y)
    R.bar_via(c, X_N1, mno.gates[1].center().y)
    R.via2(c, X_N1, y_xb)
    R.via1(c, X_P1, 2.0, m1=(0.36, 0.26))
    R.vw(c, X_P1, 2.0, y_xb)
    R.via2(c, X_P1, y_xb)
    xg2 = X_P2 + 0.5
    R.bar_via(c, xg2, mp2.gates[0].center().y)
    R.vw(c, xg2, mp2.gates[0].center().y, y_xb)
    R.via2(c, xg2, y_xb)
    R.hw(c, y_xb, X_N1, xg2, layer="Metal3")
    xgo = X_PO - 0.25
    R.vw(c, xgo, y_xb, mpo.gates[1].center().y + 0.005, layer="Metal3")
    # Via1 + Via2 on MPO's bottom gate bar, 0.005 above its centre, the Metal2 (M2.d area) extended upwards:
    # 0.21 (kit M2.b) above the VDDIO bar, its Metal1 pad 0.18 (M1.b) below the MPO drain strips
    yg = mpo.gates[1].center().y + 0.005
    R.via1(c, xgo, yg, m1=(R.PAD, 0.21))
    R.via2(c, xgo, yg)
    c.rect("Metal2", xgo - R.PAD / 2, yg - R.PAD / 2, xgo + R.PAD / 2, yg - R.PAD / 2 + 0.5)

    # ---- XH: MN2 drain, MP2 drain, MP1 bottom bar (Metal3 at y 1.2)
    y_xh = 1.2
    R.via12(c, X_N2, y_xh)
    R.via1(c, X_P2, 2.0, m1=(0.36, 0.26))
    R.vw(c, X_P2, 2.0, y_xh)
    R.via2(c, X_P2, y_xh)
    xg1 = X_P1 + 0.65
    R.bar_via(c, xg1, mp1.gates[1].center().y)
    R.vw(c, xg1, mp1.gates[1].center().y, y_xh)
    R.via2(c, xg1, y_xh)
    R.hw(c, y_xh, X_N2, X_P2, layer="Metal3")

    # ---- X: MNO drain, MPO drain (Metal3 at y 6.45) -> Metal2 pin on a track
    y_x = 6.45
    R.via12(c, X_N1, y_x)
    R.via12(c, X_PO, y_x - 0.3)
    R.vw(c, X_PO, y_x - 0.3, y_x, layer="Metal3")
    R.hw(c, y_x, X_N1, X_PO, layer="Metal3")
    xp = c.t.m2_track_x(6.7)
    R.via2(c, xp, y_x)
    c.pin("X", "Metal2", xp - 0.11, y_x - 0.5, xp + 0.11, y_x + 0.5, direction="OUTPUT")
    c.ports[:] = ["A", "X", "VDD", "VSS", "VDDIO"]
