"""Helpers for the core-row cells (ls_up, ls_dn): vias with landing pads, wires, rails and row taps."""
import math

from asdrvck import tech

V = tech.rule("Vn_a")     # Via1/Via2 size
PAD = 0.29            # metal landing pad around a via: V + 2 x Vn.c1 endcap (0.05)
W2 = 0.20             # Metal2/Metal3 wire width (kit M2.a)


def via1(c, x, y, m1=(0.26, 0.29)):
    """Via1 at (x, y) with a Metal1 pad (w, h) and a square Metal2 pad."""
    c.rect("Metal1", x - m1[0] / 2, y - m1[1] / 2, x + m1[0] / 2, y + m1[1] / 2)
    c.rect("Metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    c.top.shapes(c.li("Via1")).insert(_cut(x, y))


def via2(c, x, y):
    c.rect("Metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    c.rect("Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    c.top.shapes(c.li("Via2")).insert(_cut(x, y))


def _cut(x, y):
    import klayout.db as kdb
    from asdrvck.build import _grid
    return kdb.DBox(_grid(x - V / 2), _grid(y - V / 2), _grid(x + V / 2), _grid(y + V / 2))


def bar_via(c, x, y):
    """Via1 on a 0.16 um Metal1 gate bar: the pad is widened across x (endcaps left/right)."""
    via1(c, x, y, m1=(PAD, 0.21))


def vw(c, x, y1, y2, layer="Metal2", w=PAD):
    """Vertical wire between two via centres, square ends (half a width beyond each centre)."""
    return c.rect(layer, x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)


def hw(c, y, x1, x2, layer="Metal2", w=W2):
    return c.rect(layer, min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)


def via12(c, x, y, m1=(0.26, 0.29)):
    """Via1 + Via2 stacked at (x, y): the Metal2 between them 0.29 x 0.50 (kit M2.d minimum area 0.144 um2)."""
    via1(c, x, y, m1)
    via2(c, x, y)
    c.rect("Metal2", x - PAD / 2, y - 0.25, x + PAD / 2, y + 0.25)


def rails(c):
    """Metal1 VDD/VSS rails at the kit stdcell positions, full width, with pins and labels."""
    W = c.width
    for net, bands in c.t.RAILS_M1.items():
        for (y1, y2) in bands:
            c.rect("Metal1", 0, y1, W, y2)
            c.rect("Metal1.pin", 0, y1, W, y2)
            c.pins.append((net, "Metal1", _dbox(0, y1, W, y2), "INOUT", c.t.SUPPLY_USE[net]))
        for (y1, y2) in bands:
            c.label(net, "Metal1", W / 2, (y1 + y2) / 2)
        if net not in c.ports:
            c.ports.append(net)


def _dbox(*a):
    import klayout.db as kdb
    return kdb.DBox(*a)


def row_tap(c, kind, x1, x2, y):
    """A tap strip like the kit stdcells' (Activ 0.30 um tall centred on the rail at y, contacts on a 0.48 pitch):
    'p' under VSS (pSD), 'n' under VDD (inside an NWell the caller draws)."""
    h = 0.15
    c.rect("Activ", x1, y - h, x2, y + h)
    if kind == "p":
        c.rect("pSD", x1 - 0.03 if x1 > 0 else x1 - 0.07, y - 0.18, x2 + (0.03 if x2 < c.width else 0.07), y + 0.18)
    # contacts at the site centres (0.24 + k 0.48 from the cell edge), as every kit stdcell puts its tap contacts:
    # a kit cell in the row above or below shares this rail and its tap, and a contact of ours 0.07 off one of
    # its contacts merged with it into a 0.23 x 0.16 bar (kit CntB.a1 / CntB.b in a routed block, reports/rowblock.md)
    size, enc, site = tech.rule("Cnt_a"), tech.rule("Cnt_c"), c.t.SITE_WIDTH
    k = math.ceil(round((x1 + enc + size / 2 - site / 2) / site, 6))
    while site / 2 + k * site + size / 2 + enc <= x2 + 1e-9:
        xc = round(site / 2 + k * site, 4)
        c.rect("Cont", xc - size / 2, y - size / 2, xc + size / 2, y + size / 2)
        k += 1


def join_rails(c, net, x):
    """A Metal2 column at x from the first to the last Metal1 rail of `net` with a Via1 on each: the rails of a net
    are one net inside the cell, not only through the substrate ties or the row's power grid."""
    ys = [(y1 + y2) / 2 for (y1, y2) in c.t.RAILS_M1[net]]
    for y in ys:
        via1(c, x, y, m1=(PAD, PAD))
    vw(c, x, ys[0], ys[-1])
