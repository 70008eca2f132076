"""hybrid_tx: the hybrid line driver of paper 000 Fig. 6, one differential lane, a cell of cells: the voltage-mode
lane of cells/vm_driver.py plus the switched current source cells/hyb_isrc.py, nine pad-pitch slots.

Paper: shared/seeds/000_6409ff71bce2458b.txt, section IV: current sources in parallel with the voltage-mode driver;
"when input data A is high, the voltage-mode driver output V_O1 goes high, and the current sources are switched so
that current I_A flows from node X to node Y"; one data signal drives both, so its two paths must switch together
("no detrimental effect is found on the waveform due to possible mismatches of the two timing paths").

    slot 0 vm_ea_p  A_P (half A)     slot 3 vm_fb_in R, R, V_C divider, R_in x 2    slot 6 vm_slice (half B, mirrored)
    slot 1 vm_ea    A_N (half A)     slot 4 hyb_isrc (mirrored)                   slot 7 vm_ea    (half B, mirrored)
    slot 2 vm_slice (half A)         slot 5 rterm_rppd                            slot 8 vm_ea_p  (half B, mirrored)

Data input: the lane takes A and its complement AB (0 / 3.3 V, e.g. cells/lshift.py OUT / OUTB). A enters once
(a Metal2 pin at the core edge) and fans out to the current-source switch gate (hyb_isrc A, label `isrc_in`) and to
the voltage-mode input (label `vm_in`): an input resistor R_in into V_A of half B, whose loop holds V_A at V_C, so
I_in = (A - V_C) / R_in and V_O = V_C - I_in R (paper eq. after Fig. 4). R_in = R x V_C / (V_O1 - V_C): with
V_C = 1.65 V and the paper's V_O1 = 2.5 V (section IV, "V_O1 is set to 2.5 V") that is 1.94 kohm for R = 1 kohm.
A high: MY of hyb_isrc sinks I_A out of Y = PADN, and half B (INN) is driven low: PADN low, PADP high, as the
paper's X -> load -> Y. AB drives R_in of half A and the X-side switch the same way (its path is not matched).

Matched paths: A's Metal2 pin drops to a Metal1 track at the midpoint between the two branch ends; each branch is
the same length of the same 2 um Metal1 track and ends in the same 2 x 4 Via1 array onto a Metal2 riser (vm_in:
R_in's riser in vm_fb_in, placed by this file at the mirror position of hyb_isrc's A riser; isrc_in: hyb_isrc's A
riser). `asdrvck skew build/hybrid_tx.gds --pair A:vm_in,A:isrc_in` reports both.

Routing: as vm_driver (Metal3 in y 150.5..176, which every slot leaves free), plus Metal1 in the same band (also
free in every slot) for the 1 um signal tracks, so the two wide Metal3 rows fit: OUT (8 um, 16.5 mA) and
Y -> PADN (12.6 um: I_A = 25 mA at 2 mA/um, hyb_isrc docstring). X meets PADP across the slot edge 4|5 on a
Metal2 bridge as tall as the trunks are wide. The lane keeps the template height.

Not yet a pad cell (issue 8 s1; vm_driver is): PADP/PADN would need a bond-pad slot each with the kit ESD beside the
termination, as vm_driver's vm_pad slots (cells/_rterm.py pad_slot, bridged along the pad edge to the termination's
trunks, which already run down to y 0 here). PADN's could go right of rterm_rppd as in vm_driver, but PADP is also
hyb_isrc's X, which meets the termination's PADP trunk across the slot edge 4|5 (the bridge above), so a pad slot
cannot sit between them, and the bottom of hyb_isrc's slot is taken (its bias slot 0 drop at y 2.5, measured on the
built GDS: reports/ring.md); moving hyb_isrc or vm_fb_in changes the skew-matched A fan-out.
"""
import vm_driver as V
from _lane import bias_pins, pin_on, place_halves

R_IN_OHM = 1940.0       # R x V_C / (V_O1 - V_C) = 1000 x 1.65 / 0.85 (paper V_O1 = 2.5 V)
R_IN_W = 2.0
I_A_W = 12.6            # Y -> PADN Metal3: 25 mA / 2 mA/um (tech LEF DCCURRENTDENSITY), as hyb_isrc's trunks
A_TRACK_W = 2.0
A_CUT = (0.8, 1.8)      # the Via1 box at each end of the matched branches (2 x 4 cuts)
A_PAD = 2.0            # Metal2 landing pad under each Via1 box (wider than the 1.0 / 1.48 um risers)
A_STUB_X = 312.0        # A enters here (lane x), in vm_fb_in's free right-hand strip
VIN_A_X = 28.0          # AB -> R_in of half A (local x in vm_fb_in)


def define(c):
    from functools import partial
    W = c.t.WIDTH
    c.slots(9)
    I = place_halves(c, (("A", 0, False), ("B", 6, True)))
    isrc = c.place("hyb_isrc", 4 * W, mirror=True, name="ISRC",
                   nets={"X": "PADP", "Y": "PADN", "A": "A", "AB": "AB", "VBN": "VBNI"})
    rt = c.place("rterm_rppd", 5 * W, name="RT", nets={"DP": "OUT_A", "DN": "OUT_B", "PADP": "PADP", "PADN": "PADN"})
    # vm_in: R_in's riser at the mirror image of hyb_isrc's A riser about the A entry point
    xa1, xa2 = V.riser_x(isrc, "A")
    x_isrc = (xa1 + xa2) / 2
    x_vm = c.t.m2_track_x(2 * A_STUB_X - x_isrc - 3 * W) + 3 * W       # on a Metal2 track (its edge_pin)
    x_entry = (x_vm + x_isrc) / 2
    fb = c.place(partial(V.define_fb, r_in={"A": VIN_A_X, "B": x_vm - 3 * W}), 3 * W, name="FB", cellname="vm_fb_in",
                 nets={"VA_A": "INP", "OUT_A": "OUT_A", "VC": "VC", "OUT_B": "OUT_B", "VA_B": "INN",
                       "VIN_A": "AB", "VIN_B": "A"})
    c.abutted_rails()

    # ---- A: the matched fan-out, topmost Metal1 row
    y2 = V.Y_TOP
    y1 = y2 - A_TRACK_W
    ym = (y1 + y2) / 2
    vx1, vx2 = V.riser_x(fb, "VIN_B")
    assert abs((vx1 + vx2) / 2 - x_vm) < 1e-6 and abs((x_entry - x_vm) - (x_isrc - x_entry)) < 1e-6
    c.rect("Metal1", x_vm - A_CUT[0] / 2, y1, x_isrc + A_CUT[0] / 2, y2)
    for x in (x_vm, x_isrc, x_entry):
        # a Metal2 pad wider than either riser, so it is a piece of its own: the branch ends exactly here
        c.rect("Metal2", x - A_PAD / 2, y1, x + A_PAD / 2, y2)
        c.cuts("Via1", c.rect("Metal2", x - A_CUT[0] / 2, ym - A_CUT[1] / 2, x + A_CUT[0] / 2, ym + A_CUT[1] / 2))
    _entry_pin(c, "A", x_entry, y1)
    # the branch ends: on the Metal2 risers under the via arrays (a label on the Metal1 track would name the track
    # itself, one node for the skew deck, not the end of a branch)
    _branch_label(c, "vm_in", x_vm, ym)
    _branch_label(c, "isrc_in", x_isrc, ym)

    # ---- AB: fb VIN_A and hyb_isrc AB, entering at a free track in hyb_isrc's slot
    ab_x = 4 * W + 40.0
    nets = [("AB", V.TRACK_W, [V.riser_x(fb, "VIN_A"), V.riser_x(isrc, "AB"), (ab_x - 0.5, ab_x + 0.5)], "Metal1")]
    # ---- the rest as in vm_driver, thin nets on Metal1
    nets += [
        ("VC", V.TRACK_W, [V.riser_x(I["eap_A"], "VC"), V.riser_x(I["ean_A"], "VC"), V.riser_x(fb, "VC"),
                           V.riser_x(I["ean_B"], "VC"), V.riser_x(I["eap_B"], "VC")], "Metal1"),
        ("OUT_Bfb", V.TRACK_W, [V.riser_x(fb, "OUT_B"), V.riser_x(rt, "DN")], "Metal1"),
    ]
    for h in "AB":
        nets += [
            (f"GN_{h}", V.TRACK_W, [V.riser_x(I[f"ean_{h}"], "GN"), V.riser_x(I[f"slice_{h}"], "GN")], "Metal1"),
            (f"GP_{h}", V.TRACK_W, [V.riser_x(I[f"eap_{h}"], "GP"), V.riser_x(I[f"slice_{h}"], "GP")], "Metal1"),
            (f"VA_{h}", V.TRACK_W, [V.riser_x(I[f"eap_{h}"], "VA"), V.riser_x(I[f"ean_{h}"], "VA"),
                                    V.riser_x(fb, f"VA_{h}")], "Metal1"),
        ]
    tracks = V.route(c, nets, y_top=y1 - V.GAP)
    _entry_pin(c, "AB", ab_x, tracks["AB"].bottom)
    # wide nets on Metal3
    V.route(c, [
        ("OUT_A", V.OUT_W, [V.riser_x(I["slice_A"], "OUT"), V.riser_x(fb, "OUT_A"), V.riser_x(rt, "DP")]),
        ("OUT_B", V.OUT_W, [V.riser_x(rt, "DN"), V.riser_x(I["slice_B"], "OUT")]),
        ("PADN", I_A_W, [V.riser_x(isrc, "Y"), V.riser_x(rt, "PADN")]),
    ])
    # X -> PADP: the trunks face each other across the slot edge: a Metal2 bridge
    x1 = V.riser_x(isrc, "X")[1]
    x2 = V.riser_x(rt, "PADP")[0]
    assert 0 < x2 - x1 < 5.0
    c.rect("Metal2", x1 - 1.0, V.Y_TOP - I_A_W - 1.0, x2 + 1.0, V.Y_TOP)

    pin_on(c, "PADP", rt, "PADP", "OUTPUT")
    pin_on(c, "PADN", rt, "PADN", "OUTPUT")
    bias_pins(c, I)
    b = isrc.pin("VBN", "TopMetal2")
    c.pin("VBNI", "TopMetal2", b.left, b.bottom, b.right, b.top, direction="INPUT", use="ANALOG")


def _entry_pin(c, net, x, y_track):
    """A core-edge Metal2 pin: 1 um stub centred on x from the core edge down to y_track, pin box on the
    Metal2 track inside it."""
    H = c.t.HEIGHT
    c.rect("Metal2", x - 0.5, y_track, x + 0.5, H)
    xt = c.t.m2_track_x(x)
    c.pin(net, "Metal2", xt - 0.25, H - 2.0, xt + 0.25, H, direction="INPUT")


def _branch_label(c, text, x, y):
    """Name a branch end for the skew deck without renaming net A for LVS: the label sits in a child cell of its
    own (a Metal2 square under the pad and the text), so it names that child's net; the top net stays 'A' (the
    kit LVS flags a top port whose net carries extra top-level labels). The child holds no device: both
    extractors fold it into the top."""
    import klayout.db as kdb
    from asdrvck import tech
    ly = c.layout
    cell = ly.create_cell(f"label_{text}")
    m2 = ly.layer(*tech.layer("Metal2"))
    txt = ly.layer(*tech.layer("Metal2.text"))
    cell.shapes(m2).insert(kdb.DBox(-0.3, -0.3, 0.3, 0.3))
    cell.shapes(txt).insert(kdb.DText(text, 0, 0))
    c.top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(x, y)))
