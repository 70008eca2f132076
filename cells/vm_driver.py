"""vm_driver: one differential lane of the transimpedance voltage-mode line driver, a cell of cells.

Paper: shared/seeds/000_6409ff71bce2458b.txt (Park, Lee, Jeong), section III, Fig. 4: per output half an
NMOS-side loop (error amplifier A_N, output NMOS M_N, feedback resistor R) and a PMOS-side loop (A_P, M_P, R) hold
the input node V_A at V_C = VDD/2, so V_O = V_C - I_in R; a series termination follows the driver (46.83 ohm: 50 ohm minus the lane's
R_out at the pad, cells/_rterm.py; the paper has 45 + ~5 ohm).

Ten pad-pitch slots (80 um each, cells/template.py, 800 um), every one a subcell INSTANCE of its own cell file
(`Cell.place`, asdrvck/build.py), P half on the left, N half its mirror image on the right:

    slot 0 vm_ea_p  A_P  (P half)        slot 5 rterm_rppd  terminations DP->PADP, DN->PADN
    slot 1 vm_ea    A_N  (P half)        slot 6 vm_pad      bond pad + ESD of PADN (mirrored)
    slot 2 vm_slice M_P/M_N (P half)     slot 7 vm_slice    M_P/M_N (N half, mirrored)
    slot 3 vm_fb    R x 2 + V_C divider  slot 8 vm_ea       A_N  (N half, mirrored)
    slot 4 vm_pad   bond pad + ESD of PADP                  slot 9 vm_ea_p     A_P  (N half, mirrored)

A pad-ring IO cell (LEF CLASS PAD OUTPUT, SITE sg13g2_ioSite; issue 8 s1): PADP and PADN each need a bond pad, in
the two vm_pad slots on either side of the termination (cells/_rterm.py pad_slot: the kit-position pad pin x 5-75,
y 0-3, Metal2...TopMetal2, and the kit ESD diodevss_4kv + diodevdd_4kv beside it), bridged to the termination's
PADP/PADN trunks on Metal2 along the pad edge (y 0-13: 26 mA at 2 mA/um). The other slots' bottoms carry their own
wiring (vm_slice, vm_ea stacks at y 1.5-6.5, reports/ring.md), hence slots of their own for the pads.

vm_fb is drawn by this file (define_fb below) and placed as a subcell like the others: the two feedback resistors
R (1 kohm, rppd w 2 um; R = 1 kohm is the value the vm_ea docstring's transimpedance bench uses: 400 uA input
-> 0.79 V output step) and the V_C = VDDIO/2 reference, our own divider of two 10 kohm rppd (w 1 um) from VDDIO to
VSSIO (165 uA at 3.3 V), not the `bias` cell (which makes VBP/VBN, not a mid-supply voltage). V_C feeds only
the four error-amplifier gates (VC pins): no DC load on the divider.

Routing: the slots' signal pins all leave their cells on Metal2 risers that run from y 150 to the core edge
(y 180); Metal3 is free over that band in every slot (checked on the built subcells: no Metal3 in y 150..180).
So the lane wires across on horizontal Metal3 tracks in y 150.5..176 with Via2 onto the risers, and needs no
extra routing channel: the lane keeps the template height. OUT_A / OUT_B carry the driver current (16.5 mA,
paper: VDD/(4 Z0)) and get 8 um tracks (2 mA/um, tech LEF DCCURRENTDENSITY); the rest are 1 um.

Lane pins (core edge, Metal2 tracks, drawn over the subcells' own pin risers): INP / INN (the current inputs
V_A of the two halves), PADP / PADN (to the pads). Bias: the four error amplifiers keep their own TopMetal2
bias straps (VBP of A_N, VBN of A_P per half) as lane pins VBP_A, VBP_B, VBN_A, VBN_B: the template's bias slots 1
and 2 are shortened to 48 um next to the wide TopMetal2 supply bands (TM2.bR), so a TopMetal2 bridge along
the lane would break TM2.bR; the bias network that drives them is not part of this cell. Supplies: the slots'
rails abut into straps along the whole lane (Cell.abutted_rails).
"""
from _lane import bias_pins, pin_on, place_halves
from _rterm import BRIDGE_H, pad_slot, resistor_length

SLOTS = 10
PAD_NETS = {"PADP": "OUTPUT", "PADN": "OUTPUT"}
PAD_SLOTS = {"PADP": 4, "PADN": 6}
R_FB_OHM, R_FB_W = 1000.0, 2.0          # feedback R of Fig. 4 (value: vm_ea docstring bench)
R_VC_OHM, R_VC_W = 10000.0, 1.0         # V_C divider halves
TRACK_W = 1.0                           # thin Metal3 track
OUT_W = 8.0                             # OUT tracks: 16.5 mA at 2 mA/um
GAP = 0.8                               # Metal3 track spacing (above Mn.b 0.21 and the wide-metal rules)
Y_TOP = 176.0                           # tracks stay below the pin boxes (y 178..180)
Y_BOT = 150.5                           # ... and inside the band every slot leaves free on Metal3

# vm_fb pin x positions (local): risers from the resistors straight up
FB_X = {"VA_A": 16.0, "OUT_A": 22.0, "VC": 48.0, "OUT_B": 58.0, "VA_B": 64.0}


def define_fb(c, r_in=None):
    """vm_fb: the two feedback resistors R and the V_C divider, one slot. r_in = {'A': x, 'B': x} (hybrid_tx):
    also the input resistors R_in from VIN_A / VIN_B to V_A of each half, their VIN risers at those x (local)."""
    W = c.t.WIDTH
    c.rails()
    enc = 0.3
    vss_lo = c.rail_band("VSSIO", "Metal4", 1)           # 34.5..60
    vss_hi = c.rail_band("VSSIO", "Metal4", 2)           # 126..134
    lr = resistor_length("rppd", R_FB_OHM, R_FB_W)
    ty = sum(vss_lo) / 2
    for side, xc, sign in (("A", FB_X["VA_A"], +1), ("B", FB_X["VA_B"], -1)):
        r = c.res(f"R{side}", "rppd", R_FB_W, lr, (xc, ty), p=f"VA_{side}", n=f"OUT_{side}", b="VSSIO")
        top, bot = r.strips["P"][0], r.strips["N"][0]
        pin = c.edge_pin(f"VA_{side}", xc, TRACK_W)
        c.rect("Metal2", pin.left, top.bottom, pin.right, pin.top)
        xo = FB_X[f"OUT_{side}"]
        pin = c.edge_pin(f"OUT_{side}", xo, TRACK_W)
        leg_y = r.ring.bottom - 2.0
        c.rect("Metal2", bot.left, leg_y, bot.right, bot.top)
        c.rect("Metal2", min(bot.left, pin.left), leg_y, max(bot.right, pin.right), leg_y + TRACK_W)
        c.rect("Metal2", pin.left, leg_y, pin.right, pin.top)
        # guard ring to VSSIO (Metal4 band over it), on the side away from the OUT riser
        x1 = r.ring.left - 2.5 if sign > 0 else r.ring.right
        c.via_stack("Metal1", "Metal4", x1, ty - 1.5, x1 + 2.5, ty + 1.5)
    # V_C divider: RD (VC -> VSSIO) under RU (VDDIO -> VC), one column on the centre line
    lv = resistor_length("rppd", R_VC_OHM, R_VC_W)
    xd = W / 2
    rd = c.res("RD", "rppd", R_VC_W, lv, (xd, 35.0), p="VC", n="VSSIO", b="VSSIO")
    ru = c.res("RU", "rppd", R_VC_W, lv, (xd, 95.0), p="VDDIO", n="VC", b="VSSIO")
    # VSSIO end of RD and VDDIO end of RU straight up into the Metal4 band over them
    for bar, band in ((rd.strips["N"][0], c.rail_band("VSSIO", "Metal4", 0)),
                      (ru.strips["P"][0], c.rail_band("VDDIO", "Metal4", 1))):
        assert band[0] + 0.5 <= bar.bottom and bar.top <= band[1] - 0.5, (bar, band)
        c.via_stack("Metal2", "Metal4", bar.left - enc, bar.bottom, bar.right + enc, bar.top)
    # VC: the link RD top -> RU bottom, and the riser to the pin
    a, b = rd.strips["P"][0], ru.strips["N"][0]
    c.rect("Metal2", xd - 0.5, a.bottom, xd + 0.5, b.top)
    pin = c.edge_pin("VC", FB_X["VC"], TRACK_W, direction="OUTPUT")
    ym = (a.top + b.bottom) / 2
    c.rect("Metal2", xd - 0.5, ym - TRACK_W / 2, pin.right, ym + TRACK_W / 2)
    c.rect("Metal2", pin.left, ym - TRACK_W / 2, pin.right, pin.top)
    # guard rings to VSSIO: RD beside it in the middle VSSIO band, RU through a Metal1 strap up to the upper band
    x1 = rd.ring.left - 2.5
    c.via_stack("Metal1", "Metal4", x1, ty - 1.5, x1 + 2.5, ty + 1.5)
    assert rd.ring.bottom < ty - 1.5 and rd.ring.top > ty + 1.5
    # (the ring hugs the resistor heads: the strap leaves the ring sideways, never over a head)
    xs, ym = ru.ring.left - 6.0, ru.box.center().y
    c.rect("Metal1", xs, ym - 1.5, ru.ring.left + 0.05, ym + 1.5)
    c.rect("Metal1", xs, ym - 1.5, xs + 2.5, vss_hi[1] - 1.0)
    c.via_stack("Metal1", "Metal4", xs, vss_hi[0] + 1.0, xs + 2.5, vss_hi[1] - 1.0)
    if r_in:
        _input_resistors(c, r_in)


def _input_resistors(c, r_in):
    """R_in (hybrid_tx): data input VIN_h (0 / 3.3 V) -> V_A of half h; V_A sits at V_C, so I_in = (VIN - V_C)/R_in
    and V_O = V_C - I_in R: a +-V_C input step gives +-V_C R / R_in at the output (see hybrid_tx.R_IN_OHM)."""
    from hybrid_tx import R_IN_OHM, R_IN_W
    l = resistor_length("rppd", R_IN_OHM, R_IN_W)
    vss_hi = c.rail_band("VSSIO", "Metal4", 2)            # 126..134
    yc = vss_hi[0] + 4.0 + l / 2
    for h, xv in r_in.items():
        r = c.res(f"RI{h}", "rppd", R_IN_W, l, (xv, yc), p=f"VIN_{h}", n=f"VA_{h}", b="VSSIO")
        top, bot = r.strips["P"][0], r.strips["N"][0]
        pin = c.edge_pin(f"VIN_{h}", xv, TRACK_W, direction="INPUT")
        c.rect("Metal2", pin.left, top.bottom, pin.right, pin.top)
        # V_A end: down on Metal2, over on Metal3 (it crosses other risers) to the V_A riser
        xa = FB_X[f"VA_{h}"]
        yl = vss_hi[0] - 4.0
        c.rect("Metal2", bot.left, yl - 0.5, bot.right, bot.top)
        c.rect("Metal3", min(xa - 0.5, bot.left), yl - 0.5, max(xa + 0.5, bot.right), yl + 0.5)
        c.cuts("Via2", c.rect("Metal2", bot.left, yl - 0.5, bot.right, yl + 0.5))
        c.cuts("Via2", c.rect("Metal2", xa - 0.5, yl - 0.5, xa + 0.5, yl + 0.5))
        # guard ring to the VSSIO band it overlaps, on the side away from the V_A riser
        ty = (max(r.ring.bottom, vss_hi[0]) + vss_hi[1]) / 2
        x1 = r.ring.right if xa < xv else r.ring.left - 2.5
        c.via_stack("Metal1", "Metal4", x1, ty - 1.2, x1 + 2.5, ty + 1.2)


# ---------------------------------------------------------------------------------------------- the lane

def riser_x(ins, port):
    """x-extent of a subcell pin's Metal2 riser over the whole routing band (Y_BOT..Y_TOP), read from the
    subcell's drawn Metal2 under its pin box: the Via2 land only on metal the subcell really has there."""
    import klayout.db as kdb
    b = ins.pin(port, "Metal2")
    ly = ins.cell.layout
    m2 = kdb.Region(ins.cell.top.begin_shapes_rec(ly.layer(*_layer("Metal2")))).merged()
    m2.transform(ins.trans.to_itype(ly.dbu))
    dbu = ly.dbu
    band = kdb.Box(int(round((b.left - 1.0) / dbu)), int(round(Y_BOT / dbu)), int(round((b.right + 1.0) / dbu)),
                   int(round(Y_TOP / dbu)))
    hit = [p.bbox() for p in (m2 & kdb.Region(band)).merged().each()
           if p.bbox().height() == band.height() and p.bbox().left <= b.center().x / dbu <= p.bbox().right]
    if len(hit) != 1:
        raise ValueError(f"{ins.name}.{port}: no single Metal2 riser through y {Y_BOT}..{Y_TOP}")
    return hit[0].left * dbu, hit[0].right * dbu


def _layer(name):
    from asdrvck import tech
    return tech.layer(name)


def route(c, nets, y_top=Y_TOP):
    """Horizontal tracks: nets = [(name, width, [(x1, x2) of each riser], layer='Metal3', cut=None)]. Each net
    gets one track on `layer` (Metal3 with Via2, or Metal1 with Via1 under the Metal2 risers) over the span of
    its risers, packed top-down from y_top (nets of equal width whose spans do not overlap share a row), and a
    via array where it crosses each riser: over the whole crossing, or, with cut=(w, h), a w x h box centred on
    the riser (equal via counts on matched paths). Returns {name: track box}."""
    rows = {}      # layer -> [(y1, y2, [(x1, x2)])]
    out = {}
    for spec in nets:
        name, w, risers = spec[:3]
        layer = spec[3] if len(spec) > 3 else "Metal3"
        cut = spec[4] if len(spec) > 4 else None
        via = {"Metal3": "Via2", "Metal1": "Via1"}[layer]
        x1 = min(a for a, _ in risers)
        x2 = max(b for _, b in risers)
        lrows = rows.setdefault(layer, [])
        placed = None
        for row in lrows:
            ry1, ry2, spans = row
            if abs((ry2 - ry1) - w) < 1e-6 and all(x2 + 2.0 < s1 or x1 > s2 + 2.0 for s1, s2 in spans):
                placed = row
                break
        if placed is None:
            y2 = min(r[0] for r in lrows) - GAP if lrows else y_top
            placed = (y2 - w, y2, [])
            if placed[0] < Y_BOT:
                raise ValueError(f"{layer} routing band full at net {name}")
            lrows.append(placed)
        y1, y2, spans = placed
        spans.append((x1, x2))
        box = c.rect(layer, x1, y1, x2, y2)
        for a, b in risers:
            if cut:
                xm, ym = (a + b) / 2, (y1 + y2) / 2
                c.cuts(via, c.rect("Metal2", xm - cut[0] / 2, ym - cut[1] / 2, xm + cut[0] / 2, ym + cut[1] / 2))
            else:
                c.cuts(via, box & c.rect("Metal2", a, y1, b, y2))   # the riser under the via (drawn by the subcell)
        out[name] = box
    return out


def lane(c, with_isrc=False):
    """Place the eight slots (and, for hybrid_tx, hyb_isrc in a ninth) and wire them; returns the instances."""
    W = c.t.WIDTH
    c.slots(SLOTS + (1 if with_isrc else 0))
    I = place_halves(c, (("A", 0, False), ("B", 7, True)))
    I["fb"] = c.place(define_fb, 3 * W, name="FB", cellname="vm_fb",
                      nets={"VA_A": "INP", "OUT_A": "OUT_A", "VC": "VC", "OUT_B": "OUT_B", "VA_B": "INN"})
    I["rt"] = c.place("rterm_rppd", 5 * W, name="RT",
                      nets={"DP": "OUT_A", "DN": "OUT_B", "PADP": "PADP", "PADN": "PADN"})
    for net, slot in PAD_SLOTS.items():
        I[f"pad_{net}"] = c.place(pad_slot, slot * W, mirror=slot > 5, name=f"PAD_{net}", cellname="vm_pad",
                                  nets={"PAD": net})
    c.abutted_rails()
    pad_bridges(c, I["rt"], PAD_SLOTS)

    fb, rt = I["fb"], I["rt"]
    nets = [
        ("OUT_A", OUT_W, [riser_x(I["slice_A"], "OUT"), riser_x(fb, "OUT_A"), riser_x(rt, "DP")]),
        ("OUT_B", OUT_W, [riser_x(rt, "DN"), riser_x(I["slice_B"], "OUT")]),
        ("OUT_Bfb", TRACK_W, [riser_x(fb, "OUT_B"), riser_x(rt, "DN")]),
        ("VC", TRACK_W, [riser_x(I["eap_A"], "VC"), riser_x(I["ean_A"], "VC"), riser_x(fb, "VC"),
                         riser_x(I["ean_B"], "VC"), riser_x(I["eap_B"], "VC")]),
    ]
    for h in "AB":
        nets += [
            (f"GN_{h}", TRACK_W, [riser_x(I[f"ean_{h}"], "GN"), riser_x(I[f"slice_{h}"], "GN")]),
            (f"GP_{h}", TRACK_W, [riser_x(I[f"eap_{h}"], "GP"), riser_x(I[f"slice_{h}"], "GP")]),
            (f"VA_{h}", TRACK_W, [riser_x(I[f"eap_{h}"], "VA"), riser_x(I[f"ean_{h}"], "VA"),
                                  riser_x(fb, f"VA_{h}")]),
        ]
    tracks = route(c, nets)

    # lane pins on the subcells' own risers, on the Metal2 track inside each
    pin_on(c, "INP", I["eap_A"], "VA", "INPUT")
    pin_on(c, "INN", I["eap_B"], "VA", "INPUT")
    for net, slot in PAD_SLOTS.items():
        c.pad_pin(net, slot)
    bias_pins(c, I)
    return I, tracks


def pad_bridges(c, rt, pad_slots):
    """Metal2 along the pad edge (y 0..BRIDGE_H) from each vm_pad slot's bridge end (its edge) across the slot
    edge onto the termination's PADP/PADN trunk, which runs down to y 0 (cells/_rterm.py)."""
    W = c.t.WIDTH
    for net, slot in pad_slots.items():
        x1, x2 = riser_x(rt, net)
        if slot * W < x1:                      # the pad slot is left of the trunk
            c.rect("Metal2", slot * W + W - 1.0, 0.0, x1 + 1.0, BRIDGE_H)
        else:
            c.rect("Metal2", x2 - 1.0, 0.0, slot * W + 1.0, BRIDGE_H)


def define(c):
    lane(c)
