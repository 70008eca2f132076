"""lshift: 1.2 V -> 3.3 V level shifter for the driver's pre-driver gates (VDD/VSS -> VDDIO/VSSIO).

Circuit (14 devices, all nf = 2):
    lv inverter (VDD/VSS)        IN  -> INB          MPI sg13_lv_pmos 2 x 1.5 / 0.13, MNI sg13_lv_nmos 2 x 1.0 / 0.13
    hv pull-downs                IN  -> XB, INB -> X MN1, MN2 sg13_hv_nmos 2 x 8.0 / 0.45
    cross-coupled loads (VDDIO)  X   -> XB, XB -> X  MP1, MP2 sg13_hv_pmos 2 x 1.0 / 0.60
    hv buffer inverters          X   -> Y, XB -> YB  MN3/MN4 sg13_hv_nmos 2 x 1.0 / 0.45, MP3/MP4 sg13_hv_pmos 2 x 1.5 / 0.40
    hv output inverters          Y   -> OUT, YB -> OUTB  MNO/MNB sg13_hv_nmos 2 x 2.0 / 0.45, MPO/MPB sg13_hv_pmos 2 x 4.0 / 0.40
OUT follows IN (IN high -> XB low -> X high -> Y low -> OUT high); OUTB is its complement. Both outputs have the
same load on the latch, so the two latch nodes switch symmetrically.

Sizing rationale (ngspice, sim/lshift_tran.spice on build/lshift.spice, 50 fF on OUT and on OUTB, 50 ps input
edges; corners tt 1.2/3.3 V, ss 1.08/3.0, sf 1.08/3.6, fs 1.08/3.0, ff 1.32/3.6):
- The latch must flip with the hv pull-down gate driven only by VDD (1.08 V at the slow corners, hv nmos Vth
  ~0.7 V) against a cross-coupled pmos with full 3.3 V gate drive: the pull-down/load strength ratio decides
  whether it flips at all and sets the delay. The kit's LevelUp uses 0.3 um single-finger loads; here every
  finger must be >= 1.0 um wide (see below), so the loads are 2 x 1.0 um weakened with L = 0.60 um instead of a
  smaller W, against 16 um pull-downs. Measured alternatives: 4 um pull-downs with 1 um / 0.40 loads did not
  flip at ss/sf; 2 x 1.0 / 0.40 loads with 8 um pull-downs gave 1.3-1.5 ns at the slow corners.
- The latch nodes drive a small buffer inverter (1 / 3 um), not the output inverter: loading them with the output
  inverter made the (weak-pmos) latch edge ~1 ns at tt. The output inverter (4 / 8 um; pmos twice the nmos for
  the hv drive ratio, 5.5 vs 2.3 mA per 10 um in shared/notes/toolchain.md) gives 10-90 % edges of 0.09-0.16 ns
  into 50 fF over the corners: sharp edges at the pre-driver gates, so little crowbar current there.
- The lv inverter (3 / 2 um) drives the 16 um hv gate of MN2 in about the time IN drives MN1 directly.
Measured, IN -> OUT rise / fall (50 %-50 %), OUTB in brackets:
  tt 0.47 / 0.37 ns (0.57 / 0.28), ss 0.76 / 0.68 (0.94 / 0.51), sf 0.74 / 0.75 (0.89 / 0.60),
  fs 0.55 / 0.45 (0.68 / 0.32), ff 0.36 / 0.26 (0.42 / 0.20);
  the kit's LevelUp at 50 fF, tt: 0.65 / 0.75 ns (shared/notes/sg13g2_io.md).
  VDDIO charge per cycle (tt): 0.97 pC (3.2 pJ), of which 0.33 pC charges the two 50 fF loads; the rest is the
  latch contention and internal nodes. Static VDDIO current 5-80 pA (tt to ff).

Measure 7 after extraction (reports/proof.md; re-measured 2026-12-16, `python -m asdrvck.proof lshift --build-dir
build/hF --variants sch,magic,kpex --reduced --report ''`): OUT OF BAND, and not mendable by resizing in this layout.
  tt worse-edge delay sch / Magic R+C / kpex C: 0.430 / 0.822 / 0.769 ns at 10 fF (band: kit LevelUp 0.632),
  0.473 / 0.863 / 0.811 at 50 fF (kit 0.753); energy per transition 1.202 / 2.401 / 2.199 pJ at 10 fF (band
  2 x kit = 0.798), 1.623 / 2.822 / 2.616 pJ at 50 fF (1.144). ss and ff: out the same way (the proof table).
  Where it goes: Magic node C (all C on the net, build/hF/pex/lshift/lshift.magic_rc.spice) X 24.7, XB 23.4,
  Y 16.1, YB 16.3, OUT 33.9, OUTB 33.9, INB 26.4 fF - the tall columns (nmos row y 47, pmos row y 79, OUT up to
  the core edge at y 180) under the Metal4 rail bands. sim/lshift_sizing.py (this netlist with lumped node C;
  with the Magic figures it gives 0.810 ns / 2.676 pJ at 50 fF against Magic's 0.863 / 2.822) splits the energy
  per VDDIO stage, 50 fF, pJ per transition: schematic: outputs 0.681 (the two loads alone 0.545), latch 0.559,
  buffers 0.352, VDD 0.031; with the node C: outputs 1.082, latch 0.981, buffers 0.563, VDD 0.050. The band
  leaves 1.144 - 0.545 = 0.60 pJ for everything but the loads; the schematic alone spends 1.08.
  What limits it (sim/lshift_sizing.py, tt): with devices this builder can draw (Cell.mos: nf >= 2, every finger
  >= 1.0 um) even the leanest kit-style cell without the buffers (`--topo direct --wpd 8 --wld 2 --lld 0.6 --won 2
  --wop 2`) and NO wiring C is out on energy: 0.512 / 0.594 ns, 0.802 / 1.212 pJ at 10 / 50 fF; longer loads
  (2 x 1.0 / 2.0) only add gate C (1.452 / 1.599 ns, 1.573 pJ with 7 fF per node). A point inside every band
  exists only with single narrow fingers and a compact layout: `--topo direct --wpd 8 --wld 0.6 --ngld 1 --lld 0.45
  --won 1.5 --wop 1.5 --ngo 1 --wpi 4.75 --wni 2.75 --cx 7 --co 8 --cinb 6` (loads 0.6 / 0.45 and output
  inverters 1.5 / 1.5 um, one finger each, as the kit's LevelUp; pull-downs 2 x 4.0 / 0.45; lv inverter 4.75 /
  2.75 um) is in band at all 11 corners of the proof sweep (one run per `--corner` tt ss ff mos_ss mos_ff mos_sf
  mos_fs vio_2.97 vio_3.63 temp_m40 temp_125): tt 0.577 / 0.702 ns, 0.649 / 1.075 pJ at 10 / 50 fF; tightest margins
  1.1 % on energy (VDDIO 2.97 V, 50 fF: 0.865 vs 0.875 pJ) and 3.5 % on delay (-40 C, 50 fF: 0.611 vs 0.633 ns).
  That needs at most 7 fF on X and XB, 8 fF on OUT and OUTB, 6 fF on INB: at 10 / 12 / 10 fF it is out again
  (tt 0.660 / 0.787 ns, 1.176 pJ at 50 fF), with today's node C far out (the 0.5 um-load variant: 1.127 /
  1.266 ns, 1.657 pJ). So a redraw needs ls_up-style bare devices with own taps (Cell.mos_bare) and all
  hv devices within a few um of the core-edge pins; not done here.

Layout: hv nmos in a row under the middle VSSIO band, hv pmos in a row under the lower VDDIO band, one column per
nmos/pmos pair (x: OUT 12, Y 23.2, X 34.4, XB 45.6, YB 56.8, OUTB 68); the lv inverter under the VDD (pmos) and VSS (nmos)
Metal4 bands at x = 28.8. Every device has one terminal on a supply: its two outer diffusion strips go straight up
through Via2/Via3 into the Metal4 band overhead, the middle strip is the signal and leaves on a vertical Metal3
line over the gate bar and guard ring (so each device's netlist D is its middle strip: S/D are interchangeable
for LVS). Horizontals on Metal2 (X above the pmos row, XB between the rows), IN/INB come down on Metal3.

Substrate: the p-substrate is one region, so VSS and VSSIO cannot both tie it inside one cell without shorting
them in LVS. All p-substrate ties (guard rings of every nmos, including the lv one) go to VSSIO; the lv nmos has
its source on VSS and its bulk on VSSIO (Vsb = the VSS/VSSIO offset, ~0 V). NWells: lv pmos well on VDD, hv pmos
wells on VDDIO.
"""
from asdrvck import tech

LV_P = dict(model="sg13_lv_pmos", w=1.5, l=0.13, nf=2)
LV_N = dict(model="sg13_lv_nmos", w=1.0, l=0.13, nf=2)
PD_N = dict(model="sg13_hv_nmos", w=8.0, l=0.45, nf=2)      # latch pull-downs
LD_P = dict(model="sg13_hv_pmos", w=1.0, l=0.60, nf=2)      # cross-coupled loads
BF_N = dict(model="sg13_hv_nmos", w=1.0, l=0.45, nf=2)      # buffer inverter
BF_P = dict(model="sg13_hv_pmos", w=1.5, l=0.40, nf=2)
OU_N = dict(model="sg13_hv_nmos", w=2.0, l=0.45, nf=2)      # output inverter
OU_P = dict(model="sg13_hv_pmos", w=4.0, l=0.40, nf=2)

# every finger >= 1.0 um: the generator's Metal1 strip of a narrower finger gives a Metal2 strip below the
# Metal2 minimum area (Mn.d 0.144 um2), boxed in by the gate bars, and no room for Via1 below ~0.6 um

LINE = 0.30            # Metal3 signal lines
GW = 0.40              # Metal2 gate wires
PAD = 0.50             # via landing pads

VEC = tech.rule("Vn_c1")      # via endcap enclosure


def signal_line(c, dev, y1, y2):
    """Middle strip: Via2 column and a vertical Metal3 line from y1 to y2 (covering the strip)."""
    s = dev.strips["S"][0]
    x = s.center().x
    lo, hi = min(y1, s.bottom), max(y2, s.top)
    c.rect("Metal3", x - LINE / 2, lo, x + LINE / 2, hi)
    c.via_column("Via2", x, s.bottom + VEC, s.top - VEC)
    return x


def via2(c, x, y):
    """Metal2 + Metal3 landing pads with one Via2 at (x, y)."""
    c.rect("Metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    c.rect("Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    c.cuts("Via2", c.rect("Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))


def bulk(c, dev, top="Metal4", side="left"):
    """Guard ring to the supply band overhead: a Metal1->top stack abutting the ring."""
    r = dev.ring
    y = r.center().y
    x1 = r.left - 2.5 if side == "left" else r.right
    return c.via_stack("Metal1", top, x1, y - 1.5, x1 + 2.5, y + 1.5)


def vwire(c, x, y1, y2, w=GW, layer="Metal2"):
    return c.rect(layer, x - w / 2, min(y1, y2), x + w / 2, max(y1, y2))


def hwire(c, y, x1, x2, w=GW, layer="Metal2"):
    return c.rect(layer, min(x1, x2), y - w / 2, max(x1, x2), y + w / 2)


def define(c):
    c.rails()
    yn = sum(c.rail_band("VSSIO", "Metal4", 1)) / 2            # 47.25: hv nmos row (middle VSSIO band)
    yp = 79.0                                                   # hv pmos row (lower VDDIO band 66..91.5)
    y_lvp = sum(c.rail_band("VDD", "Metal4", 0)) / 2           # lv pmos under Metal4 VDD
    y_lvn = sum(c.rail_band("VSS", "Metal4", 0)) / 2           # lv nmos under Metal4 VSS
    y_x, y_xb, y_y, y_in = 86.0, 64.0, 62.0, 38.0              # X, XB (Metal2), Y/YB (Metal3), IN/INB (Metal2)
    # columns mirror-symmetric about the cell centre, clear of the template's Metal3 supply columns (x < 6.5 and
    # x > 73.5 over the VSSIO/VDDIO bands)
    x_out, x_y, x_x, x_xb, x_yb, x_outb = 12.0, 23.2, 34.4, 45.6, 56.8, 68.0
    x_lv, x_in = 28.8, 40.0                                     # lv inverter and INB line; IN line

    # ---- devices: d = the middle strip's net (signal), s = the outer strips' net (supply)
    ss = dict(s="VSSIO", b="VSSIO")
    sp = dict(s="VDDIO", b="VDDIO")
    mn1 = c.mos("MN1", at=(x_xb, yn), d="XB", g="IN", **ss, **PD_N)
    mn2 = c.mos("MN2", at=(x_x, yn), d="X", g="INB", **ss, **PD_N)
    mp1 = c.mos("MP1", at=(x_xb, yp), d="XB", g="X", **sp, **LD_P)
    mp2 = c.mos("MP2", at=(x_x, yp), d="X", g="XB", **sp, **LD_P)
    mn3 = c.mos("MN3", at=(x_y, yn), d="Y", g="X", **ss, **BF_N)
    mp3 = c.mos("MP3", at=(x_y, yp), d="Y", g="X", **sp, **BF_P)
    mn4 = c.mos("MN4", at=(x_yb, yn), d="YB", g="XB", **ss, **BF_N)
    mp4 = c.mos("MP4", at=(x_yb, yp), d="YB", g="XB", **sp, **BF_P)
    mno = c.mos("MNO", at=(x_out, yn), d="OUT", g="Y", **ss, **OU_N)
    mpo = c.mos("MPO", at=(x_out, yp), d="OUT", g="Y", **sp, **OU_P)
    mnb = c.mos("MNB", at=(x_outb, yn), d="OUTB", g="YB", **ss, **OU_N)
    mpb = c.mos("MPB", at=(x_outb, yp), d="OUTB", g="YB", **sp, **OU_P)
    mpi = c.mos("MPI", at=(x_lv, y_lvp), d="INB", g="IN", s="VDD", b="VDD", **LV_P)
    mni = c.mos("MNI", at=(x_lv, y_lvn), d="INB", g="IN", s="VSS", b="VSSIO", **LV_N)

    hv = [mn1, mn2, mp1, mp2, mn3, mp3, mn4, mp4, mno, mpo, mnb, mpb]
    for d in hv + [mpi, mni]:
        c.supply_strips(d, "D")
    for d in hv:
        bulk(c, d, side="left" if d.box.center().x < c.t.WIDTH / 2 else "right")

    # ---- drain lines (Metal3) nmos middle strip -> pmos middle strip, per column
    H = c.t.HEIGHT
    for n, p, ytop in ((mn1, mp1, None), (mn2, mp2, y_x), (mn3, mp3, y_y), (mn4, mp4, y_y),
                       (mno, mpo, H - 2.5), (mnb, mpb, H - 2.5)):
        y2 = p.strips["S"][0].top if ytop is None else max(ytop, p.strips["S"][0].top)
        signal_line(c, n, n.strips["S"][0].bottom, y2)
        signal_line(c, p, p.strips["S"][0].bottom, p.strips["S"][0].top)

    # ---- gates
    def bar(dev, which):           # 0 top, 1 bottom
        return dev.gates[which]

    # inverter columns: nmos top gate bar <-> pmos bottom gate bar
    for n, p in ((mn3, mp3), (mn4, mp4), (mno, mpo), (mnb, mpb)):
        vwire(c, n.box.center().x, bar(n, 0).bottom, bar(p, 1).top)
    # X: MN2/MP2 drain line -> Via2 at y_x; Metal2 from x_y (MP3 top bar) to x_xb (MP1 top bar)
    via2(c, x_x, y_x)
    hwire(c, y_x, x_y, x_xb)
    vwire(c, x_y, bar(mp3, 0).bottom, y_x)
    vwire(c, x_xb, bar(mp1, 0).bottom, y_x)
    # XB: MN1/MP1 drain line -> Via2 at y_xb; Metal2 from x_x (MP2 bottom bar) to x_yb (the MN4/MP4 gate wire)
    via2(c, x_xb, y_xb)
    hwire(c, y_xb, x_x, x_yb)
    vwire(c, x_x, bar(mp2, 1).top, y_xb)
    # Y: MN3 drain line -> Metal3 left -> Via2 -> Metal2 to the MNO/MPO gate wire; YB mirrored
    for xs, xg in ((x_y, x_out), (x_yb, x_outb)):
        xv = xg + (2.5 if xg < xs else -2.5)
        hwire(c, y_y, xs, xv, w=LINE, layer="Metal3")
        via2(c, xv, y_y)
        hwire(c, y_y, xv, xg)

    # ---- lv inverter: INB line down to MN2, IN to the MPI/MNI gates, MN1 and the pin
    signal_line(c, mni, mpi.strips["S"][0].bottom, mni.strips["S"][0].top)
    signal_line(c, mpi, y_in, mpi.strips["S"][0].top)            # INB: Metal3 from the inverter down to y_in
    via2(c, x_lv, y_in)
    hwire(c, y_in, x_lv, x_x)
    vwire(c, x_x, y_in, bar(mn2, 1).top)
    vwire(c, x_lv, bar(mpi, 0).bottom, bar(mni, 1).top)          # IN: lv gates
    y_h = (bar(mpi, 0).top + bar(mni, 1).bottom) / 2
    hwire(c, y_h, x_lv, x_in)
    via2(c, x_in, y_h)
    vwire(c, x_in, y_in, y_h, w=LINE, layer="Metal3")
    via2(c, x_in, y_in)
    hwire(c, y_in, x_in, x_xb)
    vwire(c, x_xb, y_in, bar(mn1, 1).top)
    pin = c.edge_pin("IN", x_lv, 1.0, direction="INPUT")
    c.rect("Metal2", pin.left, bar(mni, 0).bottom, pin.right, pin.top)

    # lv nmos guard ring -> VSSIO (the substrate net) on the Metal4 band at y 126..134: Metal2 down its left
    r = mni.ring
    y1, y2 = c.rail_band("VSSIO", "Metal4", 2)
    xs = r.left - 2.5
    c.via_stack("Metal1", "Metal2", xs, r.center().y - 1.5, r.left, r.center().y + 1.5)
    c.rect("Metal2", xs, (y1 + y2) / 2 - 1.5, xs + 1.0, r.center().y)
    c.via_stack("Metal2", "Metal4", xs, (y1 + y2) / 2 - 1.5, xs + 2.5, (y1 + y2) / 2 + 1.5)
    # lv pmos well tie -> VDD: on its right (the left is the VSSIO wire)
    bulk(c, mpi, side="right")

    # ---- outputs: drain lines up to Via2 and the Metal2 edge pins
    for net, x in (("OUT", x_out), ("OUTB", x_outb)):
        pin = c.edge_pin(net, x, 1.0, direction="OUTPUT")
        y = H - 2.5
        c.rect("Metal2", pin.left, y - PAD / 2, pin.right, pin.top)
        c.rect("Metal2", min(x, pin.center().x) - PAD / 2, y - PAD / 2, max(x, pin.center().x) + PAD / 2,
               y + PAD / 2)
        via2(c, x, y)
