"""Mirror-symmetric lv NMOS differential pair (test input for `asdrvck sym`), drawn at test time.

P half at x > 0 (gate inp, drain outp), N half its mirror image at x < 0 (inn, outn), common source `tail`
on a Metal2 bar, bulk tap `vss` below. prBoundary -6..6 x -2..4 µm, so the centre line is x = 0.
`extra` adds a lone lv nmos on the P side. `nf_p`/`nf_n` set the fingers of each half: removing one finger from the P half drops its outermost
gate and source strip only.

    python sym_diffpair.py OUT.gds [nf_p nf_n [rot90]]
"""
from __future__ import annotations

import sys

import klayout.db as kdb

from sym_draw import Drawer

X0, W, L, SD = 1.0, 2.0, 0.2, 0.5
PITCH = SD + L


def half_right(nf):
    """Right edge (µm) of a half's Activ, measured from the axis."""
    return X0 + nf * PITCH + SD


def make(path, nf_p=4, nf_n=4, rot90=False, extra=False):
    d = Drawer("diffpair")
    nmax = max(nf_p, nf_n)
    for sign, nf, g, o in ((1, nf_p, "inp", "outp"), (-1, nf_n, "inn", "outn")):
        d.sign = sign
        m = d.mos(X0, 0.0, W, L, nf=nf, sd=SD)
        for i, (a, b) in enumerate(m["sd"]):
            d.via1((a + b) / 2, 0.3 if i % 2 == 0 else 1.7)  # sources to the tail bar, drains to the out bar
        drains = [s for i, s in enumerate(m["sd"]) if i % 2 == 1]
        d.box("Metal2", drains[0][0], 1.5, drains[-1][1], 1.9)
        d.label("Metal2", o, (drains[0][0] + drains[0][1]) / 2, 1.7)
        d.label("Metal1", g, m["gate_x"], m["gate_y"])
    d.sign = 1
    xr = half_right(nmax)
    d.box("Metal2", -xr, 0.1, xr, 0.5)  # tail
    d.label("Metal2", "tail", 0.0, 0.3)
    # substrate tap, symmetric
    d.box("Activ", -xr, -1.5, xr, -1.0)
    d.box("pSD", -xr - 0.2, -1.7, xr + 0.2, -0.8)
    d.box("Metal1", -xr, -1.5, xr, -1.0)
    n = int((xr - 0.3) / 0.5)
    for k in range(-n, n + 1):
        d.cont(k * 0.5, -1.25)
    d.label("Metal1", "vss", 0.0, -1.25)
    if extra:  # a lone device on the P side only, Activ (2.0, 5.0; 3.13, 6.0)
        d.mos(2.0, 5.0, 1.0, 0.13, nf=1)
    d.box("prBoundary.boundary", -6, -2, 6, 4)
    if rot90:
        d.top.transform(kdb.Trans(kdb.Trans.R90))
    return d.save(path)


if __name__ == "__main__":
    a = sys.argv[1:]
    make(a[0], *(int(v) for v in a[1:3]), rot90=len(a) > 3 and a[3] == "rot90")
