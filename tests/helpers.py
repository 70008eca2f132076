"""Small helpers shared by the test modules (tests/ is on sys.path under pytest, as for conftest)."""
from __future__ import annotations

import klayout.db as kdb


def geom_boxes(geoms):
    """Bounding boxes (µm) of a marker's box and polygon shapes (klayout.rdb values)."""
    out = []
    for g in geoms:
        if g.is_box():
            out.append(g.box())
        elif g.is_polygon():
            out.append(g.polygon().bbox())
    return out


def geom_polys(geoms):
    """A marker's box and polygon shapes as DPolygons (µm), for point-inside tests."""
    out = []
    for g in geoms:
        if g.is_box():
            out.append(kdb.DPolygon(g.box()))
        elif g.is_polygon():
            out.append(g.polygon())
    return out
