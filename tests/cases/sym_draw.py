"""Minimal kit-layer geometry for the deck tests (shared by the sym_* and domains_* generators).

Devices are drawn the way the kit's LVS recognises them: GatPoly over Activ (pSD for p-type, NWell around
p-type, ThickGateOx for hv), Cont on source/drain and on a poly pad, Metal1 over each contact, labels on
`<metal>.text` (and a matching `.pin` box). Layer numbers come from the kit's .lyp via asdrvck.tech.layer.
All coordinates in µm.
"""
from __future__ import annotations

import klayout.db as kdb

from asdrvck.tech import layer

CONT = 0.16
VIA = 0.19


class Drawer:
    def __init__(self, name="TOP"):
        self.ly = kdb.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.sign = 1  # -1 draws mirrored about x = 0

    def li(self, name):
        return self.ly.layer(*layer(name))

    def box(self, lay, x1, y1, x2, y2):
        x1, x2 = sorted((self.sign * x1, self.sign * x2))
        self.top.shapes(self.li(lay)).insert(kdb.DBox(x1, min(y1, y2), x2, max(y1, y2)))
        return kdb.DBox(x1, min(y1, y2), x2, max(y1, y2))

    def label(self, metal, text, x, y):
        self.top.shapes(self.li(metal + ".text")).insert(kdb.DText(text, kdb.DTrans(kdb.DVector(self.sign * x, y))))
        self.box(metal + ".pin", x - 0.05, y - 0.05, x + 0.05, y + 0.05)

    def cont(self, cx, cy, lay="Cont", size=CONT):
        self.box(lay, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def mos(self, x0, y0, w, l, nf=1, p=False, hv=False, sd=0.5, strip_down=0.0, strip_up=0.2):
        """One MOS with nf vertical gate stripes, lower-left Activ corner at (x0, y0), W per finger.

        Returns {'sd': [(x1, x2), ...] per source/drain strip (left to right), 'pad': DBox of the gate
        Metal1 pad (centre above the first gate), 'right': x of the Activ's right edge}.
        Each S/D strip gets one contact and a Metal1 strip from y0 - strip_down to y0 + w + strip_up.
        """
        pitch = sd + l
        x_end = x0 + nf * pitch + sd
        self.box("Activ", x0, y0, x_end, y0 + w)
        if p:
            self.box("pSD", x0 - 0.2, y0 - 0.2, x_end + 0.2, y0 + w + 0.2)
            self.box("NWell", x0 - 0.4, y0 - 0.4, x_end + 0.4, y0 + w + 0.4)
        if hv:
            self.box("ThickGateOx", x0 - 0.3, y0 - 0.3, x_end + 0.3, y0 + w + 0.3)
        strips = []
        for i in range(nf + 1):
            a = x0 + i * pitch
            strips.append((a, a + sd))
            self.cont(a + sd / 2, y0 + w / 2)
            self.box("Metal1", a + 0.05, y0 - strip_down, a + sd - 0.05, y0 + w + strip_up)
        g0 = x0 + sd
        for i in range(nf):
            g = g0 + i * pitch
            self.box("GatPoly", g, y0 - 0.18, g + l, y0 + w + 0.5)
        # poly bar joining the gates, poly contact and Metal1 pad above the first gate
        gy = y0 + w + 0.5
        self.box("GatPoly", g0, gy, g0 + (nf - 1) * pitch + l, gy + 0.4)
        gc = g0 + l / 2
        self.box("GatPoly", gc - 0.2, gy, gc + 0.2, gy + 0.4)
        self.cont(gc, gy + 0.2)
        pad = self.box("Metal1", gc - 0.2, gy, gc + 0.2, gy + 0.4)
        return {"sd": strips, "pad": pad, "right": x_end, "gate_x": gc, "gate_y": gy + 0.2}

    def via1(self, cx, cy):
        self.cont(cx, cy, "Via1", VIA)

    def rppd(self, x0, y0, w, l, head=0.5):
        """Vertical rppd: poly heads (contacted) below and above a body of w x l covered by
        PolyRes (exactly the body), EXTBlock, pSD and SalBlock. Returns (low head box, high head box)."""
        yb, yt = y0 + head, y0 + head + l
        self.box("GatPoly", x0, y0, x0 + w, yt + head)
        self.box("PolyRes", x0, yb, x0 + w, yt)
        for lay, e in (("EXTBlock", 0.3), ("pSD", 0.2), ("SalBlock", 0.2)):
            self.box(lay, x0 - e, yb, x0 + w + e, yt)
        cx = x0 + w / 2
        self.cont(cx, y0 + head / 2)
        self.cont(cx, yt + head / 2)
        lo = self.box("Metal1", x0, y0, x0 + w, y0 + head - 0.1)
        hi = self.box("Metal1", x0, yt + 0.1, x0 + w, yt + head)
        return lo, hi

    def save(self, path):
        self.ly.write(str(path))
        return path
