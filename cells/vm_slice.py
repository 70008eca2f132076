"""vm_slice: output device slice of the transimpedance voltage-mode line driver, 3.3 V.

Paper (shared/seeds/000_6409ff71bce2458b.txt, implementation section): output PMOS 300 um / 0.35 um and NMOS
150 um / 0.35 um in a 0.13 um process with thick-oxide devices. Resized for the kit's thick-oxide devices: the
widths are kept and the lengths go to the kit's hv minimum (sg13_hv_pmos 0.40 um, sg13_hv_nmos 0.45 um,
shared/notes/toolchain.md), so the slice is slightly weaker than the paper's per um of width; the error-amplifier
loop (eq. 8) sets the output impedance, not the raw device resistance.

Fingers of 20 um (PMOS 15 x 20 um) and 18.75 um (NMOS 8 x 18.75 um) make the Metal3 source/drain straps ~9 um
tall: 2 mA/um (tech LEF DCCURRENTDENSITY) x 9 um > 16.5 mA, the driver's maximum current VDD/(4 Z0) (paper).
PMOS source on the VDDIO straps, NMOS source on VSSIO; gates GP, GN and the output OUT on Metal2 core-side pins.
"""

PMOS = dict(model="sg13_hv_pmos", w=20.0, l=0.40, nf=15)      # 300 um total
NMOS = dict(model="sg13_hv_nmos", w=18.75, l=0.45, nf=8)      # 150 um total


def define(c):
    W = c.t.WIDTH
    c.rails()
    yp = sum(c.rail_band("VDDIO", "Metal4", 1)) / 2             # PMOS in the upper VDDIO band
    yn = sum(c.rail_band("VSSIO", "Metal4", 1)) / 2             # NMOS in the middle VSSIO band
    mp = c.mos("P", at=(W / 2, yp), d="OUT", g="GP", s="VDDIO", b="VDDIO", **PMOS)
    mn = c.mos("N", at=(W / 2, yn), d="OUT", g="GN", s="VSSIO", b="VSSIO", **NMOS)

    out_x1, out_x2 = W - 24.0, W - 16.0                          # OUT trunk, Metal2, 8 um (16 mA)
    for dev, src_up in ((mp, True), (mn, False)):
        lo, hi = dev.strips["S"][0].bottom, dev.strips["S"][0].top
        mid = (lo + hi) / 2
        s_y, d_y = ((mid + 0.5, hi), (lo, mid - 0.5)) if src_up else ((lo, mid - 0.5), (mid + 0.5, hi))
        s_bar = c.strap(dev, "S", *s_y)
        c.cuts("Via3", s_bar)                                    # source straight up into the supply strap
        d_bar = c.strap(dev, "D", *d_y, x2=out_x2)
        c.rect("Metal2", out_x1, d_bar.bottom, out_x2, d_bar.top)
        c.cuts("Via2", c.rect("Metal2", out_x1, d_bar.bottom, out_x2, d_bar.top) & d_bar)
        # bulk: the generator's guard ring to the supply strap through a stack beside it
        x2 = dev.ring.left
        c.via_stack("Metal1", "Metal4", x2 - 2.5, mid - 1.5, x2, mid + 1.5)

    pin = c.edge_pin("OUT", (out_x1 + out_x2) / 2, out_x2 - out_x1)
    c.rect("Metal2", pin.left, mn.box.bottom, pin.right, pin.top)

    # PMOS gate: up from its top gate bar to the core edge
    g = mp.gates[0]
    pin = c.edge_pin("GP", g.center().x, 1.0)
    c.rect("Metal2", pin.left, g.bottom, pin.right, pin.top)
    # NMOS gate: left along its top gate bar, then up beside the PMOS
    g = mn.gates[0]
    pin = c.edge_pin("GN", mp.ring.left - 6.0, 1.0)
    c.rect("Metal2", pin.left, g.bottom, g.right, g.bottom + 0.5)
    c.rect("Metal2", pin.left, g.bottom, pin.right, pin.top)
