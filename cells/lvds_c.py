"""lvds_c: two-port current-reuse LVDS driver "C" with its own two common-mode loops, 3.3 V thick-oxide devices,
a pad-ring IO cell four 80 um slots wide (one bond pad per output).

Paper: shared/seeds/001_48548f6eac7af9a7.txt (Tanoi and Endoh, "A 3-mW/Gbps 1.8-V current-reuse LVDS driver with
30 % power reduction using vertical MOSFETs"), Fig. 1(c), driver "C" = the proposed topology with planar MOSFETs.
Only the paper's text is available (not the figure); what follows is our reading of it, stated as such.

What the paper fixes (section 2, section 3, Table I footnote):
- two output ports U and D, "the U-port current is reused in D-port": one loop current flows from VDDIO through the
  U-port switch cell and its 100 ohm load, then through the D-port switch cell and its load, to VSSIO;
- the port common modes are referenced to V_RU = 3 V_DD / 4 and V_RD = V_DD / 4 (Table I footnote);
- a feedback error V_cmd.err per port (Fig. 6(b)): each port has a common-mode loop; "we use the NMOS source follower
  in the down-side loop for stable operation";
- mirror ratio 40 and I_M = 2.5 mA for a 200 mV V_OD target into R_L = 100 ohm (section 3).

Our reading and why (hv devices at VDDIO 3.3 V; all numbers measured on the schematic with sim/lvds_c_dc.spice):
- With U at 3/4 VDDIO (2.48 V) and D at 1/4 VDDIO (0.83 V), an NMOS switch between the U outputs and the stack's
  middle would have its source near 2.3 V and only ~1 V of gate drive from 3.3 V: it does not conduct (the previous
  lvds_c, U-bridge NMOS 240 um, could only hold the ports 0.5 V apart, U 1.90 V / D 1.42 V). So the U-port switch
  cell is four PMOS (gate low = on: the low-side pair takes the opposite data) and the D-port switch cell four NMOS
  (gate high = on). The paper's U-port low side at 1.8 V (V_RU 1.35 V) has the same constraint.
- Between the ports sits the up-side loop's element: a PMOS source follower MPF, source MIDU (bottom of the U cell),
  drain MIDD (top of the D cell), gate VCMU; MIDU = VCMU + |V_GS|, so VCMU sets the U common mode. The down-side
  loop drives the NMOS source follower MSF (VDDIO -> MIDD, gate VCMD) as the paper says: MIDD = VCMD - V_GS sets the
  D common mode, and MSF supplies the difference between the sink MSK (I_M, 6 % above the source) and the source
  MCS (I_U): an NMOS follower can only source, hence I_sink > I_source by design. Loop current path:
    VDDIO -> MCS -> TOP -> U cell -> MIDU -> MPF -> MIDD (+ MSF) -> D cell -> BOT -> MSK -> VSSIO
- Each loop: a sense pair (2 x rppd 11.6 k, the lvds_cmfb value) gives the port's common mode CSU / CSD; a ladder of
  four equal rppd R1..R4 from VDDIO gives VRU = 3/4 and VRD = 1/4 VDDIO (the paper's references as fractions of the
  supply); a one-stage symmetrical OTA (pair, two diode loads, mirrors to a push-pull output, rail-to-rail output)
  compares them. The U OTA has an NMOS pair (inputs ~2.5 V) and must output ~0.6 V (MPF's gate); the D OTA a PMOS
  pair (inputs ~0.8 V) and must output ~1.9 V (MSF's gate): a five-transistor OTA cannot reach either output level,
  the symmetrical one can. MOS capacitors MCU / MCD (2 x 10 / 5 um) on VCMU / VCMD make the dominant poles: without
  them the D loop rang for ~40 ns after power-up at 1 Gb/s (concept bench), with them it settles in ~20 ns.
- Bias: one input, VBP, from the bias cell (cells/bias.py: IREF 100 uA into MPD 6.86 / 0.50). MCS = 182.4 / 0.50
  = 26.6 x MPD gives I_U ~2.5 mA (the paper's I_M); VBN is made here: MB (= MPD, 100 uA) into MNB, a 1 : 27.6
  replica of MSK (5.8 vs 160 um, L 0.8), so the sink runs ~6 % above the source (MSF carries the rest). The paper's
  mirror ratio 40 is the U-OTA tail's ratio here only in spirit: its tail MUT is a 4 / 0.8 copy of MNB (~70 uA).

Devices (W total / L, fingers; PMOS bulk VDDIO, NMOS bulk VSSIO):
    MCS  P 182.4/0.50 x12  TOP <- VDDIO, gate VBP               U-port current source (I_U)
    MPUP P 160/0.40 x8     OUTUP <- TOP, gate DN  } U cell high side (DP high: MPUP, MLUN on;
    MPUN P 160/0.40 x8     OUTUN <- TOP, gate DP  }   TOP -> OUTUP -> R_L(U) -> OUTUN -> MIDU)
    MLUP P 160/0.40 x8     MIDU <- OUTUP, gate DP } U cell low side (PMOS: source at the output)
    MLUN P 160/0.40 x8     MIDU <- OUTUN, gate DN }
    MPF  P 160/0.40 x8     MIDD <- MIDU, gate VCMU   up-side loop follower
    MSF  N 40/0.45 x4      VDDIO -> MIDD, gate VCMD  down-side loop NMOS source follower (paper)
    MHDP N 160/0.45 x8     MIDD -> OUTDP, gate DP } D cell high side (DP high: MHDP, MNDN on;
    MHDN N 160/0.45 x8     MIDD -> OUTDN, gate DN }   MIDD -> OUTDP -> R_L(D) -> OUTDN -> BOT)
    MNDP N 160/0.45 x8     OUTDP -> BOT, gate DN  } D cell low side = the mirror's cascode (the paper's shared
    MNDN N 160/0.45 x8     OUTDN -> BOT, gate DP  }   M4/M5: no cascode device of its own under the switches)
    MSK  N 160/0.80 x8     BOT -> VSSIO, gate VBN    sink I_M
    MB   P 6.86/0.50 x2, MNB N 5.8/0.80 x2: VBN. U OTA: MUT N 4/0.8 tail (VBN), MU1/MU2 N 10/0.5 (CSU / VRU),
    MUPA/MUPB P 4/0.5 diodes, MUPC/MUPD P 4/0.5 copies, MUNC/MUND N 4/0.8 (UC diode, VCMU out). D OTA: MDT P
    3.44/0.5 tail (VBP, 50 uA), MD1/MD2 P 10/0.5 (CSD / VRD), MDNA/MDNB N 4/0.8 diodes, MDNC/MDND N 4/0.8
    copies, MDPC/MDPD P 4/0.5 (DC diode, VCMD out). MCU, MCD N 20/5 x2 (gate VCMU / VCMD, rest VSSIO).
    RSU1/RSU2 OUTUP/OUTUN -> CSU, RSD1/RSD2 OUTDP/OUTDN -> CSD, R1 VDDIO-VRU, R2 VRM-VRU, R3 VRM-VRD,
    R4 VSSIO-VRD: rppd 0.6 / 27 (11.6 k at res_typ).
Sizing (switches 160 um: drop ~0.1 V each at 2.5 mA; MCS: |V_DS| >= 0.5 V left at VDDIO 3.0 V under V_RU + V_OD / 2)
and the measured result are in reports/lvds_c.md.

Layout (4 slots = 320 x 180 um; pad pins OUTUP, OUTUN, OUTDP, OUTDN in slots 0..3 at the kit position):
- U block centred on x 80 (slot edge 0|1): row y 106 (VDDIO band 1) MPUP | MCS | MPUN (switches at 80 -+ 24), row
  y 79 (VDDIO band 0) MLUP | MPF | MLUN (at 80 -+ 14). TOP and MIDU Metal3 bars as in lvds_tx. Trunks OUTUP at
  x 44, OUTUN at x 116 (Metal2, 2 um) from the pad pins up to the sense resistors.
- D block centred on x 240 (slot edge 2|3): row y 47 (VSSIO band 1) MHDP | . | MHDN (240 -+ 14), row y 20 (VSSIO
  band 0) MNDP | MSK | MNDN (240 -+ 24); MSF alone at (240, 79) under VDDIO (drain Via3 up, source plate down to the
  MIDD bar, guard ring on Metal2 down to the VSSIO band). Trunks OUTDP x 204, OUTDN x 276.
- MIDD crosses from MPF to MSF on a Metal4 line in the 60-66 um gap between the VSSIO and VDDIO bands.
- Gates: each switch row has one Metal2 column per side (row 1 / 4 at -+24, row 2 / 3 at -+14, a column of the
  inner row passes the outer row's device); they meet on two Metal4 lines, DN y 120-121 and DP y 123-124 (gap
  119-126); DN and DP pins at the core edge at x 56 and 104.
- OTAs and the VBN mirror: columns k0..k10 at x 125 + 7.2 k between the blocks (PMOS row y 106 under VDDIO band 1,
  NMOS row y 79 under VDDIO band 0: the VSSIO bands below are the ESD's in slots 1 and 2), each column an NMOS
  under a PMOS joined by a Metal3 drain line. The NMOS are on VSSIO without the Metal4 over them (VDDIO): their
  VSSIO sources are bridged on Metal1 to their own guard rings, the rings tied by Metal1 tongues to a Metal1 bus
  (y 71-72, above the ESD columns' top at 70.5) that drops into VSSIO band 1 at x 160 (between the slot 1 and slot 2
  ESD); MUT's middle source goes up the empty k4 PMOS column on Metal3 into VSSIO band 2. VCMU and VCMD leave their
  drain lines on Metal4 in the gap between the VDDIO bands (y 92.15-92.85): VCMU left to a Metal2 column at x 100
  (MCU's gate; Metal4 y 61-61.8 on to MPF), VCMD right to a Metal2 column at x 244 (MSF's gate; Metal4 y 62.05-62.85
  on to MCD). MCU (100, 47) and MCD (60, 47) under the U block, mirror images about x 80; VBN to MSK on Metal4
  y 33.15-33.85.
- Resistors stand above the VSSIO band at y 126-134 (rings tied down into it): RSU1 x 48, RSU2 x 120, ladder
  x 136-154.5, RSD1 x 208, RSD2 x 272; CSU / CSD / VRD on Metal3, down to the OTAs on Metal2 columns.
- VBP: bias slot 3 (TopMetal2, y 137, slot 0) drops at x 75 onto MCS and runs on Metal4 (y 136-138) to the middle.
- ESD (Cell.esd, issues 8 and 10 section 1): the kit's diodevss_4kv + diodevdd_4kv beside each pad pin, on the
  outer side of its block: slot 0 x 5.9-39.8 and slot 2 x 165.9-199.8 (as drawn), slot 1 x 120.2-154.1 and slot 3
  x 280.2-314.1 (mirrored), y 4.5-41.6, with their Metal2 supply columns up to y 70.5 (VDDIO band 0). The trunks
  (slot x 44 / 36) pass beside them.
"""
import klayout.db as kdb

from asdrvck import tech

# ---- paper (section 3) and this design
I_M = 2.5e-3            # A, the paper's I_M (= 40 I_B): here the U-port current I_U (MCS on bias's VBP)
R_L = 100.0             # ohm, the paper's load per port
MIRROR_RATIO = 40       # the paper's I_M / I_B (its mirror); here MCS / MPD = 26.6 at 100 uA (bias.py's IREF)

MCS = dict(model="sg13_hv_pmos", w=15.2, l=0.50, nf=12)     # 182.4 um
MPU = dict(model="sg13_hv_pmos", w=20.0, l=0.40, nf=8)      # 160 um, U high side
MLU = dict(model="sg13_hv_pmos", w=20.0, l=0.40, nf=8)      # 160 um, U low side
MPF = dict(model="sg13_hv_pmos", w=20.0, l=0.40, nf=8)      # 160 um, up-side follower
MSF = dict(model="sg13_hv_nmos", w=10.0, l=0.45, nf=4)      # 40 um, down-side follower
MHD = dict(model="sg13_hv_nmos", w=20.0, l=0.45, nf=8)      # 160 um, D high side
MND = dict(model="sg13_hv_nmos", w=20.0, l=0.45, nf=8)      # 160 um, D low side
MSK = dict(model="sg13_hv_nmos", w=20.0, l=0.80, nf=8)      # 160 um
MB = dict(model="sg13_hv_pmos", w=3.43, l=0.50, nf=2)       # 6.86 um = bias MPD
MNB = dict(model="sg13_hv_nmos", w=2.9, l=0.80, nf=2)       # 5.8 um
PAIR = dict(w=5.0, l=0.50, nf=2)                            # OTA pairs 10 / 0.5
PLOAD = dict(model="sg13_hv_pmos", w=4.0, l=1.0, nf=2)      # 8 / 1.0
NLOAD = dict(model="sg13_hv_nmos", w=4.0, l=1.6, nf=2)      # 8 / 1.6
MDT = dict(model="sg13_hv_pmos", w=3.44, l=1.0, nf=2)      # 6.88 / 1.0
MCAP = dict(model="sg13_hv_nmos", w=10.0, l=5.0, nf=2)      # 20 / 5
RES = dict(model="rppd", w=0.6, l=27.0)                     # 11.6 k

XU, XD = 80.0, 240.0          # block centres (slot edges 0|1 and 2|3)
SW_O, SW_I = 24.0, 14.0       # switch columns: outer rows (1, 4), inner rows (2, 3)
TRUNK_DX, TRUNK_W = 36.0, 2.0  # output trunks at block centre -+ 36; 2.5 mA at 2 mA/um -> 1.25 um needed
GATE_W = 0.5
TIE = 2.5
K0, KP = 125.0, 7.2           # OTA columns (7.2: ThickGateOx of neighbours TGO.e)
Y_DN, Y_DP = (120.0, 121.0), (123.0, 124.0)     # Metal4 gate lines
Y_CM = (61.0, 61.8)           # Metal4 VCMU line (MPF, MCU)
Y_CMD = (62.05, 62.85)        # Metal4 VCMD line (MSF, MCD)
Y_GAP = (92.15, 92.85)        # Metal4 in the gap between the two VDDIO bands: the OTA outputs VCMU / VCMD
Y_NBUS = (71.0, 72.0)         # Metal1 VSSIO bus under the OTA NMOS row (clear of the ESD columns, top 70.5)
X_NTAP = 160.0                # the bus down into VSSIO band 1 (between the slot 1 and slot 2 ESD)
X_MCD = 60.0                  # MCD mirrors MCU (x 100) about the U block centre
Y_MIDD = (63.5, 65.3)         # Metal4 MIDD line
Y_VBN = (33.15, 33.85)        # Metal4 VBN line
Y_RES = 158.0
X_RSU, X_RSD = (48.0, 120.0), (208.0, 272.0)
X_LAD = (154.5, 148.0, 142.0, 136.0)            # R1, R2, R3, R4
X_R1COL = 127.5                                  # R1's VDDIO column (Metal3) down into VDDIO band 1
VBP_SLOT = 3
X_VBP_DROP = 75.0
PAD_NETS = {"OUTUP": "OUTPUT", "OUTUN": "OUTPUT", "OUTDP": "OUTPUT", "OUTDN": "OUTPUT"}
VEC = tech.rule("Vn_c1")


def _ylim(devs, term):
    lo = max(s.bottom for d in devs for s in d.strips[term])
    hi = min(s.top for d in devs for s in d.strips[term])
    return lo, hi


def _xspan(dev):
    return (min(s.left for k in dev.strips for s in dev.strips[k]),
            max(s.right for k in dev.strips for s in dev.strips[k]))


def _tie(c, dev, side, y1, y2, top="Metal4"):
    x = dev.ring.left - TIE if side < 0 else dev.ring.right
    return c.via_stack("Metal1", top, x, y1, x + TIE, y2)


def _tie_y(c, dev, where):
    """guard ring to the band over it, through a stack above ('top') or below ('bottom') the ring"""
    r = dev.ring
    x1, x2 = r.center().x - 1.0, r.center().x + 1.0
    xc = r.center().x
    # a narrow Metal1 tongue (0.28 um: not "wide" for M1.e) overlaps the ring by 0.05 um, just outside the gate
    # contact pad inside it; the wide stack stays 0.3 um off the ring (and its Metal2 clear of the gate bar)
    if where == "top":
        c.rect("Metal1", xc - 0.14, r.top - 0.05, xc + 0.14, r.top + 0.4)
        return c.via_stack("Metal1", "Metal4", x1, r.top + 0.3, x2, r.top + 2.8)
    c.rect("Metal1", xc - 0.14, r.bottom - 0.4, xc + 0.14, r.bottom + 0.05)
    return c.via_stack("Metal1", "Metal4", x1, r.bottom - 2.8, x2, r.bottom - 0.3)


def _pad(c, st, y1, y2, vias=("Via2",), w=None):
    """Metal3 pad over part of a strip with via columns (Via2: strip to Metal3; Via3: up into the Metal4 band)"""
    x = st.center().x
    w = w or max(st.width(), 0.3)
    y1, y2 = max(y1, st.bottom), min(y2, st.top)
    box = c.rect("Metal3", x - w / 2, y1, x + w / 2, y2)
    for cut in vias:
        c.via_column(cut, x, y1 + VEC, y2 - VEC)
    return box


def _m2(c, x1, y1, x2, y2, w=GATE_W):
    """Metal2 wire: an L from (x1, y1) vertically to y2, then horizontally to x2"""
    c.rect("Metal2", x1 - w / 2, min(y1, y2) - w / 2, x1 + w / 2, max(y1, y2) + w / 2)
    if x2 != x1:
        c.rect("Metal2", min(x1, x2) - w / 2, y2 - w / 2, max(x1, x2) + w / 2, y2 + w / 2)


def _gate_jog(c, x, gate, y_from):
    """Metal2 column at x from y_from to the gate bar's level, then onto the bar"""
    yg = gate.center().y
    c.rect("Metal2", x - GATE_W / 2, min(y_from, yg), x + GATE_W / 2, max(y_from, yg))
    c.rect("Metal2", min(x - GATE_W / 2, gate.left), gate.bottom, max(x + GATE_W / 2, gate.right), gate.top)


def _stack24(c, x, y1, y2, w=1.2):
    """Metal2 -> Metal4 stack centred on x over y1..y2"""
    return c.via_stack("Metal2", "Metal4", x - w / 2, y1, x + w / 2, y2)


def _res_tie(c, r, y1, y2):
    x = r.ring.center().x
    c.rect("Metal1", x - TIE / 2, y1, x + TIE / 2, r.ring.bottom + 0.15)
    c.via_stack("Metal1", "Metal4", x - TIE / 2, y1, x + TIE / 2, y2)


def define(c):
    W0 = c.t.WIDTH
    c.slots(4)
    c.rails()
    y1 = sum(c.rail_band("VDDIO", "Metal4", 1)) / 2     # 106.25
    y2 = sum(c.rail_band("VDDIO", "Metal4", 0)) / 2     # 78.75
    y3 = sum(c.rail_band("VSSIO", "Metal4", 1)) / 2     # 47.25
    y4 = sum(c.rail_band("VSSIO", "Metal4", 0)) / 2     # 19.75
    vss1_top = c.rail_band("VSSIO", "Metal4", 1)[1]     # 60
    vdd1_top = c.rail_band("VDDIO", "Metal4", 1)[1]     # 119
    vss2 = c.rail_band("VSSIO", "Metal4", 2)            # (126, 134)

    # ================= U block (x 80)
    mcs = c.mos("CS", at=(XU, y1), d="TOP", g="VBP", s="VDDIO", b="VDDIO", **MCS)
    mpf = c.mos("PF", at=(XU, y2), d="MIDD", g="VCMU", s="MIDU", b="VDDIO", **MPF)
    U = {}
    for side, sign, ou, g1, g2 in (("P", -1, "OUTUP", "DN", "DP"), ("N", +1, "OUTUN", "DP", "DN")):
        U[side] = dict(
            sign=sign, out=ou, g1=g1, g2=g2, trunk=XU + sign * TRUNK_DX,
            pu=c.mos(f"PU{side}", at=(XU + sign * SW_O, y1), d=ou, g=g1, s="TOP", b="VDDIO", **MPU),
            lu=c.mos(f"LU{side}", at=(XU + sign * SW_I, y2), d="MIDU", g=g2, s=ou, b="VDDIO", **MLU))

    def out_bar(h, dev, term, ylo, yhi):
        """a switch's output strips out to its trunk on the block side (Metal3)"""
        t = h["trunk"]
        dx1, dx2 = _xspan(dev)
        x1, x2 = (t - TRUNK_W / 2, dx2) if h["sign"] < 0 else (dx1, t + TRUNK_W / 2)
        return c.strap(dev, term, ylo, yhi, x1=x1, x2=x2)

    bars = {n: [] for n in ("OUTUP", "OUTUN", "OUTDP", "OUTDN")}
    # row 1: TOP lower half across MPUP-MCS-MPUN, MCS source upper half into VDDIO, U drains upper half out
    lo, hi = _ylim([mcs, U["P"]["pu"], U["N"]["pu"]], "S")
    x1, x2 = _xspan(U["P"]["pu"])[0], _xspan(U["N"]["pu"])[1]
    c.strap(mcs, "D", lo, y1 - 0.5, x1=x1, x2=x2)
    for h in U.values():
        c.strap(h["pu"], "S", lo, y1 - 0.5, x1=x1, x2=x2)
        bars[h["out"]].append(out_bar(h, h["pu"], "D", y1 + 0.5, hi))
        _tie(c, h["pu"], -h["sign"], y1 + 2.0, y1 + 5.0)
    c.cuts("Via3", c.strap(mcs, "S", y1 + 0.5, hi))
    for side in (-1, +1):
        _tie(c, mcs, side, y1 + 2.0, y1 + 5.0)
    # row 2: MIDU upper half across MLUP-MPF-MLUN; MLU outputs lower half out; MPF drain (MIDD) lower half + plate
    lo, hi = _ylim([mpf, U["P"]["lu"], U["N"]["lu"]], "S")
    x1, x2 = _xspan(U["P"]["lu"])[0], _xspan(U["N"]["lu"])[1]
    c.strap(mpf, "S", y2 + 0.5, hi, x1=x1, x2=x2)
    for h in U.values():
        c.strap(h["lu"], "D", y2 + 0.5, hi, x1=x1, x2=x2)
        bars[h["out"]].append(out_bar(h, h["lu"], "S", lo, y2 - 0.5))
        _tie(c, h["lu"], -h["sign"], lo + 0.5, lo + 3.5)
    pf_bar = c.strap(mpf, "D", lo, y2 - 0.5)
    for side in (-1, +1):
        _tie(c, mpf, side, lo + 0.5, lo + 3.5)
    plate_u = c.rect("Metal3", XU - 2.0, Y_MIDD[0], XU + 2.0, pf_bar.top)
    c.cuts("Via3", plate_u & kdb.DBox(XU - 2.0, Y_MIDD[0], XU + 2.0, Y_MIDD[1]))

    # ================= D block (x 240)
    msk = c.mos("SK", at=(XD, y4), d="BOT", g="VBN", s="VSSIO", b="VSSIO", **MSK)
    msf = c.mos("SF", at=(XD, y2), d="VDDIO", g="VCMD", s="MIDD", b="VSSIO", **MSF)
    D = {}
    for side, sign, od, g3, g4 in (("P", -1, "OUTDP", "DP", "DN"), ("N", +1, "OUTDN", "DN", "DP")):
        D[side] = dict(
            sign=sign, out=od, g1=g4, g2=g3, trunk=XD + sign * TRUNK_DX,
            hd=c.mos(f"HD{side}", at=(XD + sign * SW_I, y3), d=od, g=g3, s="MIDD", b="VSSIO", **MHD),
            nd=c.mos(f"ND{side}", at=(XD + sign * SW_O, y4), d=od, g=g4, s="BOT", b="VSSIO", **MND))
    # row 3: MIDD upper half across MHDP-MHDN (6 um: clear of MSF's ring wire landing at y 56-59.5); outputs lower
    lo, hi = _ylim([D["P"]["hd"], D["N"]["hd"]], "S")
    x1, x2 = _xspan(D["P"]["hd"])[0], _xspan(D["N"]["hd"])[1]
    mid3 = None
    for h in D.values():
        mid3 = c.strap(h["hd"], "S", y3 + 0.5, min(hi, y3 + 6.0), x1=x1, x2=x2)
        bars[h["out"]].append(out_bar(h, h["hd"], "D", lo, y3 - 0.5))
        _tie(c, h["hd"], -h["sign"], lo + 0.5, lo + 3.5)
    # row 4: BOT lower half across MNDP-MSK-MNDN, MSK source upper half into VSSIO, outputs upper half out
    lo, hi = _ylim([msk, D["P"]["nd"], D["N"]["nd"]], "S")
    x1, x2 = _xspan(D["P"]["nd"])[0], _xspan(D["N"]["nd"])[1]
    c.strap(msk, "D", lo, y4 - 0.5, x1=x1, x2=x2)
    for h in D.values():
        c.strap(h["nd"], "S", lo, y4 - 0.5, x1=x1, x2=x2)
        bars[h["out"]].append(out_bar(h, h["nd"], "D", y4 + 0.5, hi))
        _tie(c, h["nd"], -h["sign"], y4 + 1.0, y4 + 4.0)
    c.cuts("Via3", c.strap(msk, "S", y4 + 0.5, hi))
    for side in (-1, +1):
        _tie(c, msk, side, y4 + 2.0, y4 + 5.0)
    # MSF: drain upper half into VDDIO; source lower half, plate down to the row-3 MIDD bar; MIDD line lands on it
    lo, hi = _ylim([msf], "S")
    c.cuts("Via3", c.strap(msf, "D", y2 + 0.5, hi))
    sf_bar = c.strap(msf, "S", lo, y2 - 0.5)
    plate_d = c.rect("Metal3", XD - 1.5, mid3.bottom, XD + 1.5, sf_bar.top)
    c.cuts("Via3", plate_d & kdb.DBox(XD - 1.5, Y_MIDD[0], XD + 1.5, Y_MIDD[1]))
    c.rect("Metal4", XU - 2.0, Y_MIDD[0], XD + 1.5, Y_MIDD[1])
    # MSF guard ring (VSSIO): Metal1-Metal2 left of the ring, Metal2 down to the VSSIO band at y 56-59.5
    t = _tie(c, msf, -1, msf.ring.bottom + 0.2, msf.ring.bottom + 2.7, top="Metal2")
    wx = XD - 8.0
    c.rect("Metal2", wx - 1.25, t.bottom, t.right, t.top)
    c.rect("Metal2", wx - 1.25, vss1_top - 4.0, wx + 1.25, t.top)
    c.via_stack("Metal2", "Metal4", wx - 1.25, vss1_top - 4.0, wx + 1.25, vss1_top - 0.5)

    # ================= output trunks: pad pin (y 0) up to the sense resistor's top head
    rsu = [c.res(f"SU{i + 1}", at=(x, Y_RES), p=n, n="CSU", b="VSSIO", **RES)
           for i, (x, n) in enumerate(zip(X_RSU, ("OUTUP", "OUTUN")))]
    rsd = [c.res(f"SD{i + 1}", at=(x, Y_RES), p=n, n="CSD", b="VSSIO", **RES)
           for i, (x, n) in enumerate(zip(X_RSD, ("OUTDP", "OUTDN")))]
    heads = {"OUTUP": rsu[0], "OUTUN": rsu[1], "OUTDP": rsd[0], "OUTDN": rsd[1]}
    for slot, (net, h) in enumerate((("OUTUP", U["P"]), ("OUTUN", U["N"]), ("OUTDP", D["P"]), ("OUTDN", D["N"]))):
        x = h["trunk"]
        hp = heads[net].strips["P"][0]
        trunk = c.rect("Metal2", x - TRUNK_W / 2, 0.0, x + TRUNK_W / 2, hp.top)
        for b in bars[net]:
            c.cuts("Via2", trunk & b)
        c.rect("Metal2", min(x, hp.left), hp.bottom, max(x, hp.right), hp.top)   # onto the resistor's head
        c.pad_pin(net, slot)
        # kit ESD (diodevss_4kv + diodevdd_4kv) beside the pad pin, on the outer side of each block: slots 0 / 2 as
        # drawn (x 6-40 of the slot), slots 1 / 3 mirrored (x 40-74), clear of the trunks at slot x 44 / 36
        c.esd(net, slot, mirror=slot % 2 == 1)
    for r in rsu + rsd:
        _res_tie(c, r, vss2[0] + 1.0, vss2[1] - 1.0)

    # ================= gates: columns per row and side, Metal4 lines DN / DP, pins
    stack = {"DN": [], "DP": []}
    for h, outer, inner in ((U["P"], "pu", "lu"), (U["N"], "pu", "lu"), (D["P"], "nd", "hd"), (D["N"], "nd", "hd")):
        for dev, net in ((h[outer], h["g1"]), (h[inner], h["g2"])):
            x = dev.gates[0].center().x
            yl = Y_DN if net == "DN" else Y_DP
            g = dev.gates[0]
            c.rect("Metal2", x - GATE_W / 2, g.bottom, x + GATE_W / 2, yl[1])
            _stack24(c, x, yl[0], yl[1])
            stack[net].append(x)
    for net, yl in (("DN", Y_DN), ("DP", Y_DP)):
        c.rect("Metal4", min(stack[net]) - 0.6, yl[0], max(stack[net]) + 0.6, yl[1])
    for net, h in (("DN", U["P"]), ("DP", U["N"])):
        x = h["pu"].gates[0].center().x
        pin = c.edge_pin(net, x, 1.0, direction="INPUT")
        c.rect("Metal2", min(pin.left, x - GATE_W / 2), Y_DN[0], max(pin.right, x + GATE_W / 2), pin.bottom)

    # ================= OTAs and VBN: columns k0..k10 (PMOS row y1 under VDDIO band 1, NMOS row y2 under VDDIO band 0:
    # the VSSIO bands 0 and 1 below are the ESD's in slots 1 and 2; the NMOS reach VSSIO through a Metal1 bus)
    kx = [K0 + KP * k for k in range(11)]
    ps = dict(b="VDDIO", outer="S")
    ns = dict(b="VSSIO", outer="S")
    P, N = {}, {}
    P[0] = c.mos("UPA", at=(kx[0], y1), d="UA", g="UA", s="VDDIO", **ps, **PLOAD)
    P[1] = c.mos("UPC", at=(kx[1], y1), d="UC", g="UA", s="VDDIO", **ps, **PLOAD)
    P[2] = c.mos("UPD", at=(kx[2], y1), d="VCMU", g="UB", s="VDDIO", **ps, **PLOAD)
    P[3] = c.mos("UPB", at=(kx[3], y1), d="UB", g="UB", s="VDDIO", **ps, **PLOAD)
    P[5] = c.mos("B", at=(kx[5], y1), d="VBN", g="VBP", s="VDDIO", **ps, **MB)
    P[6] = c.mos("DT", at=(kx[6], y1), d="DT", g="VBP", s="VDDIO", b="VDDIO", outer="D", **MDT)
    P[7] = c.mos("D1", at=(kx[7], y1), d="DA", g="CSD", s="DT", model="sg13_hv_pmos", **ps, **PAIR)
    P[8] = c.mos("D2", at=(kx[8], y1), d="DB", g="VRD", s="DT", model="sg13_hv_pmos", **ps, **PAIR)
    P[9] = c.mos("DPC", at=(kx[9], y1), d="DC", g="DC", s="VDDIO", **ps, **PLOAD)
    P[10] = c.mos("DPD", at=(kx[10], y1), d="VCMD", g="DC", s="VDDIO", **ps, **PLOAD)
    N[0] = c.mos("U1", at=(kx[0], y2), d="UA", g="CSU", s="UT", model="sg13_hv_nmos", **ns, **PAIR)
    N[1] = c.mos("UNC", at=(kx[1], y2), d="UC", g="UC", s="VSSIO", **ns, **NLOAD)
    N[2] = c.mos("UND", at=(kx[2], y2), d="VCMU", g="UC", s="VSSIO", **ns, **NLOAD)
    N[3] = c.mos("U2", at=(kx[3], y2), d="UB", g="VRU", s="UT", model="sg13_hv_nmos", **ns, **PAIR)
    N[4] = c.mos("UT", at=(kx[4], y2), d="UT", g="VBN", s="VSSIO", b="VSSIO", outer="D", **MNB)
    N[5] = c.mos("NB", at=(kx[5], y2), d="VBN", g="VBN", s="VSSIO", **ns, **MNB)
    N[7] = c.mos("DNA", at=(kx[7], y2), d="DA", g="DA", s="VSSIO", **ns, **NLOAD)
    N[8] = c.mos("DNB", at=(kx[8], y2), d="DB", g="DB", s="VSSIO", **ns, **NLOAD)
    N[9] = c.mos("DNC", at=(kx[9], y2), d="DC", g="DA", s="VSSIO", **ns, **NLOAD)
    N[10] = c.mos("DND", at=(kx[10], y2), d="VCMD", g="DB", s="VSSIO", **ns, **NLOAD)

    # drain lines NMOS middle strip (upper half) -> PMOS middle strip (lower half)
    dline = {}
    for k in (0, 1, 2, 3, 5, 7, 8, 9, 10):
        sn, sp = N[k].strips["D"][0], P[k].strips["D"][0]
        ya = y2 + 0.5
        yb = y1 - 0.5
        c.via_column("Via2", sn.center().x, ya + VEC, sn.top - VEC)
        c.via_column("Via2", sp.center().x, sp.bottom + VEC, yb - VEC)
        x = sn.center().x
        dline[k] = c.rect("Metal3", x - 0.15, ya, x + 0.15, yb)
    # sources: PMOS VDDIO outer strips, upper half, into VDDIO band 1. NMOS VSSIO outer strips: Metal1 bridges onto
    # their own guard ring (the ring is VSSIO, tied to the bus below); the Metal4 over the NMOS row is VDDIO
    for k in (0, 1, 2, 3, 5, 9, 10):
        for st in P[k].strips["S"]:
            _pad(c, st, y1 + 0.5, st.top, ("Via2", "Via3"))
    for k in (1, 2, 5, 7, 8, 9, 10):
        r = N[k].ring
        for st in N[k].strips["S"]:
            x1, x2 = (r.left, st.right) if st.center().x < r.center().x else (st.left, r.right)
            c.rect("Metal1", x1, y2 - 0.4, x2, y2 + 0.4)
    _pad(c, P[6].strips["S"][0], P[6].strips["S"][0].bottom, y1 - 0.5, ("Via2", "Via3"))    # MDT source (middle)
    # MUT source (middle strip, VSSIO): upper half onto Metal3, straight up the empty k4 PMOS column into VSSIO band 2
    # (onto the ladder R1's ring tie there)
    st = N[4].strips["S"][0]
    _pad(c, st, y2 + 0.5, st.top, ("Via2",))
    xm4 = st.center().x
    c.rect("Metal3", xm4 - 0.3, y2 + 0.5, xm4 + 0.3, vss2[0] + 2.0)     # into R1's tie stack (its Via3 to the band)
    # UT bar: lower half across MU1 (S), MUT (D outer), MU2 (S)
    lo = max(s.bottom for k in (0, 3, 4) for s in N[k].strips["S" if k != 4 else "D"])
    ux1, ux2 = _xspan(N[0])[0], _xspan(N[4])[1]
    c.strap(N[0], "S", lo, y2 - 0.5, x1=ux1, x2=ux2)
    c.strap(N[3], "S", lo, y2 - 0.5, x1=ux1, x2=ux2)
    c.strap(N[4], "D", lo, y2 - 0.5, x1=ux1, x2=ux2)
    # DT bar: upper half across MDT (D outer), MD1 (S), MD2 (S)
    hi = min(s.top for k in (6, 7, 8) for s in P[k].strips["S" if k != 6 else "D"])
    dx1, dx2 = _xspan(P[6])[0], _xspan(P[8])[1]
    c.strap(P[6], "D", y1 + 0.5, hi, x1=dx1, x2=dx2)
    c.strap(P[7], "S", y1 + 0.5, hi, x1=dx1, x2=dx2)
    c.strap(P[8], "S", y1 + 0.5, hi, x1=dx1, x2=dx2)
    # guard rings: PMOS above the ring into VDDIO band 1; NMOS: a narrow Metal1 tongue from the ring's bottom down to
    # the Metal1 VSSIO bus, which drops into VSSIO band 1 at X_NTAP between the ESD of slots 1 and 2
    for dev in P.values():
        _tie_y(c, dev, "top")
    for dev in N.values():
        xc = dev.ring.center().x
        c.rect("Metal1", xc - 0.14, Y_NBUS[1] - 0.05, xc + 0.14, dev.ring.bottom + 0.05)
    nx1 = min(d.ring.left for d in N.values())
    nx2 = max(d.ring.right for d in N.values())
    c.rect("Metal1", nx1, Y_NBUS[0], nx2, Y_NBUS[1])
    c.rect("Metal1", X_NTAP - 1.0, vss1_top - 3.5, X_NTAP + 1.0, Y_NBUS[1])
    c.via_stack("Metal1", "Metal4", X_NTAP - 1.0, vss1_top - 3.5, X_NTAP + 1.0, vss1_top - 0.5)

    def diode(dev, bar=0):
        s, g = dev.strips["D"][0], dev.gates[bar]
        if bar == 0:
            c.rect("Metal2", s.center().x - 0.1, s.top - 0.2, s.center().x + 0.1, g.bottom + 0.1)
        else:
            c.rect("Metal2", s.center().x - 0.1, g.top - 0.1, s.center().x + 0.1, s.bottom + 0.2)

    def join(a, b, bar=0):
        ga, gb = a.gates[bar], b.gates[bar]
        c.rect("Metal2", ga.left, max(ga.bottom, gb.bottom), gb.right, min(ga.top, gb.top))

    for dev in (P[0], P[3], P[9], N[1], N[5], N[7]):
        diode(dev)
    diode(N[8], bar=1)
    join(P[0], P[1])
    join(P[2], P[3])
    join(P[9], P[10])
    join(N[1], N[2])
    # DA: MDNA - MDNC over the top (crossing MDNB), DB: MDNB - MDND under the bottom (crossing MDNC)
    # (DB runs below the ring ties: stubs at the gate bars' left ends, clear of the tie stacks on the centre)
    for a, b, bar in ((N[7], N[9], 0), (N[8], N[10], 1)):
        ga, gb = a.gates[bar], b.gates[bar]
        yy = ga.center().y + 1.0 if bar == 0 else a.ring.bottom - 3.5
        xs_ = [g.center().x if bar == 0 else g.left + 0.25 for g in (ga, gb)]
        for g, x in zip((ga, gb), xs_):
            c.rect("Metal2", x - GATE_W / 2, min(g.center().y, yy), x + GATE_W / 2, max(g.center().y, yy))
        c.rect("Metal2", xs_[0] - GATE_W / 2, yy - GATE_W / 2, xs_[1] + GATE_W / 2, yy + GATE_W / 2)
    # VBN: MUT and MNB top gate bars from a column in the gap k4|k5, down to the VBN Metal4 line, on to MSK
    xg = (kx[4] + kx[5]) / 2
    for dev in (N[4], N[5]):
        _gate_jog(c, xg, dev.gates[0], Y_VBN[0])
    _stack24(c, xg, Y_VBN[0], Y_VBN[1], w=1.0)
    xs = XD + 4.0
    c.rect("Metal4", xg - 0.5, Y_VBN[0], xs + 0.5, Y_VBN[1])
    _stack24(c, xs, Y_VBN[0], Y_VBN[1], w=1.0)
    c.rect("Metal2", xs - GATE_W / 2, msk.gates[0].bottom, xs + GATE_W / 2, Y_VBN[1])

    # VCMU: k2's drain line onto Metal4 in the gap between the VDDIO bands (Y_GAP), left to a Metal2 column at x 100
    # down to MCU's gate, and through the Y_CM Metal4 line to MPF's bottom gate bar.
    # VCMD: k10's drain line onto Y_GAP, right to a Metal2 column at xsf down past MSF's bottom gate bar to the
    # Y_CMD Metal4 line, and along it left to MCD (x 60, the mirror of MCU about the U block centre)
    mcu = c.mos("CU", at=(100.0, y3), d="VSSIO", g="VCMU", s="VSSIO", b="VSSIO", **MCAP)
    mcd = c.mos("CD", at=(X_MCD, y3), d="VSSIO", g="VCMD", s="VSSIO", b="VSSIO", **MCAP)
    for cap in (mcu, mcd):
        c.supply_strips(cap, "S")
        c.supply_strips(cap, "D")
        _tie_y(c, cap, "bottom")
    for k in (2, 10):
        dl = dline[k]
        pad = c.rect("Metal3", dl.left - 0.2, Y_GAP[0], dl.right + 0.2, Y_GAP[1])
        c.cuts("Via3", pad)
    xpf = XU + 2.5
    c.rect("Metal4", 100.0 - 0.6, Y_GAP[0], dline[2].right + 0.2, Y_GAP[1])
    _stack24(c, 100.0, Y_GAP[0], Y_GAP[1])
    c.rect("Metal4", xpf - 0.6, Y_CM[0], 100.0 + 0.6, Y_CM[1])
    _stack24(c, xpf, Y_CM[0], Y_CM[1])
    c.rect("Metal2", xpf - GATE_W / 2, Y_CM[0], xpf + GATE_W / 2, mpf.gates[1].top)
    _stack24(c, 100.0, Y_CM[0], Y_CM[1])
    c.rect("Metal2", 100.0 - GATE_W / 2, mcu.gates[0].bottom, 100.0 + GATE_W / 2, Y_GAP[1])
    xsf = XD + 4.0
    c.rect("Metal4", dline[10].left - 0.2, Y_GAP[0], xsf + 0.6, Y_GAP[1])
    _stack24(c, xsf, Y_GAP[0], Y_GAP[1])
    gb = msf.gates[1]
    c.rect("Metal2", xsf - GATE_W / 2, Y_CMD[0], xsf + GATE_W / 2, Y_GAP[1])
    c.rect("Metal2", gb.left, gb.bottom, xsf + GATE_W / 2, gb.top)
    _stack24(c, xsf, Y_CMD[0], Y_CMD[1])
    c.rect("Metal4", X_MCD - 0.6, Y_CMD[0], xsf + 0.6, Y_CMD[1])
    _stack24(c, X_MCD, Y_CMD[0], Y_CMD[1])
    c.rect("Metal2", X_MCD - GATE_W / 2, mcd.gates[0].bottom, X_MCD + GATE_W / 2, Y_CMD[1])

    # ================= ladder and sense: heads, CSU / CSD / VRU / VRD / VBP wires
    lad = [c.res(f"R{i + 1}", at=(x, Y_RES), p=p, n=n, b="VSSIO", **RES)
           for i, (x, p, n) in enumerate(zip(X_LAD, ("VDDIO", "VRM", "VRM", "VSSIO"), ("VRU", "VRU", "VRD", "VRD")))]
    for r in lad:
        _res_tie(c, r, vss2[0] + 1.0, vss2[1] - 1.0)
    r1, r2, r3, r4 = lad

    def hjoin(a, b, term):
        ha, hb = a.strips[term][0], b.strips[term][0]
        return c.rect("Metal2", min(ha.left, hb.left), ha.bottom, max(ha.right, hb.right), ha.top)

    vru = hjoin(r2, r1, "N")
    hjoin(r3, r2, "P")
    vrd = hjoin(r4, r3, "N")
    # R4's top head (VSSIO) onto its own guard ring; R1's top head (VDDIO): Metal3 run left, column down into
    # VDDIO band 1
    hp = r4.strips["P"][0]
    c.rect("Metal1", hp.left, hp.bottom, hp.right, r4.ring.top)
    hp = r1.strips["P"][0]
    run = c.rect("Metal3", X_R1COL - 0.5, hp.bottom, hp.right, hp.top)
    c.cuts("Via2", run & hp)
    col = c.rect("Metal3", X_R1COL - 0.5, vdd1_top - 2.5, X_R1COL + 0.5, hp.top)
    c.cuts("Via3", kdb.DBox(col.left, vdd1_top - 2.5, col.right, vdd1_top - 0.5))

    def m3_run(x1, x2, head_box, y=None):
        yy = head_box.center().y if y is None else y
        run = c.rect("Metal3", min(x1, x2) - 0.35, yy - 0.35, max(x1, x2) + 0.35, yy + 0.35)
        return run

    # CSU: RSU bottom heads joined on Metal3, down at x 121.5 to MU1's top gate bar
    hs = [r.strips["N"][0] for r in rsu]
    ycs = hs[0].center().y
    xcsu = K0 - 2.6
    run = m3_run(hs[0].center().x, xcsu, hs[0])
    for h in hs:
        c.cuts("Via2", run & h)
    c.cuts("Via2", run & c.rect("Metal2", xcsu - 0.35, ycs - 0.35, xcsu + 0.35, ycs + 0.35))
    _gate_jog(c, xcsu, N[0].gates[0], ycs)
    # CSD: RSD bottom heads on Metal3, down at the gap k6|k7 to MD1's top gate bar
    hs = [r.strips["N"][0] for r in rsd]
    xcsd = (kx[6] + kx[7]) / 2
    run = m3_run(xcsd, hs[1].center().x, hs[0])
    for h in hs:
        c.cuts("Via2", run & h)
    c.cuts("Via2", run & c.rect("Metal2", xcsd - 0.35, ycs - 0.35, xcsd + 0.35, ycs + 0.35))
    _gate_jog(c, xcsd, P[7].gates[0], ycs)
    # VRU: from the R1/R2 bottom join straight down the gap k3|k4 to MU2's top gate bar
    xvru = (kx[3] + kx[4]) / 2
    c.rect("Metal2", min(vru.left, xvru - GATE_W / 2), vru.bottom, max(vru.right, xvru + GATE_W / 2), vru.top)
    _gate_jog(c, xvru, N[3].gates[0], vru.center().y)
    # VRD: R3/R4 bottom join -> Metal3 run at y 139.8 -> gap k8|k9 down to MD2's top gate bar
    xvrd = (kx[8] + kx[9]) / 2
    yv = 139.8
    xa = vrd.center().x
    c.rect("Metal2", xa - GATE_W / 2, yv - 0.35, xa + GATE_W / 2, vrd.top)
    run = m3_run(xa, xvrd, None, y=yv)
    for x in (xa, xvrd):
        c.cuts("Via2", run & c.rect("Metal2", x - 0.35, yv - 0.35, x + 0.35, yv + 0.35))
    _gate_jog(c, xvrd, P[8].gates[0], yv)

    # VBP: bias slot 3 (slot 0 of the cell) dropped at x 75 onto MCS; Metal4 run to the gap k5|k6 (MB, MDT)
    sb = c.bias("VBP", VBP_SLOT, drops=[X_VBP_DROP])
    c.rect("Metal2", X_VBP_DROP - GATE_W / 2, mcs.gates[0].bottom, X_VBP_DROP + GATE_W / 2, sb.bottom + 0.5)
    xb = (kx[5] + kx[6]) / 2
    c.rect("Metal4", X_VBP_DROP, sb.bottom, xb + 0.6, sb.top)
    _stack24(c, xb, sb.bottom, sb.top)
    for dev in (P[5], P[6]):
        _gate_jog(c, xb, dev.gates[0], sb.bottom)
