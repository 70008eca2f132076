"""The template's numbers are the kit's: read the kit LEFs here independently (plain text) and compare."""
import re
import sys

from conftest import CELLS, pdk

sys.path.insert(0, str(CELLS))
import template as T  # noqa: E402


def _lef_block(text, kind, name):
    m = re.search(rf"^\s*{kind}\s+{name}\b(.*?)^\s*END\s+{name}\b", text, re.S | re.M)
    assert m, f"{kind} {name} not in LEF"
    return m.group(1)


def test_cell_size_is_the_signal_pad_size():
    lef = (pdk() / "libs.ref/sg13g2_io/lef/sg13g2_io.lef").read_text()
    for pad in ("sg13g2_IOPadOut4mA", "sg13g2_IOPadIn", "sg13g2_IOPadOut30mA"):
        w, h = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", _lef_block(lef, "MACRO", pad)).groups()
        assert (T.WIDTH, T.HEIGHT) == (float(w), float(h))


def test_tracks_are_the_tech_lef_tracks():
    lef = (pdk() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef").read_text()
    for name in ("Metal1", "Metal2"):
        blk = _lef_block(lef, "LAYER", name)
        tr = T.TRACKS[name]
        assert tr.pitch == float(re.search(r"\bPITCH\s+([\d.]+)", blk).group(1))
        assert tr.offset == float(re.search(r"\bOFFSET\s+([\d.]+)", blk).group(1))
        assert tr.width == float(re.search(r"^\s*WIDTH\s+([\d.]+)\s*;", blk, re.M).group(1))
        assert tr.direction == re.search(r"\bDIRECTION\s+(\w+)", blk).group(1)


def test_supply_straps_sit_on_the_pad_rails():
    lef = (pdk() / "libs.ref/sg13g2_io/lef/sg13g2_io.lef").read_text()
    pad = _lef_block(lef, "MACRO", T.REFERENCE_PAD)
    for padnet, net in T.SUPPLY_NETS.items():
        pin = _lef_block(pad, "PIN", padnet)
        kit = {}
        for layer, rects in re.findall(r"LAYER\s+(\w+)\s*;\s*((?:RECT[^;]*;\s*)+)", pin):
            for r in re.findall(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", rects):
                x1, y1, x2, y2 = map(float, r)
                if layer in T.RAIL_LAYERS:
                    kit.setdefault(layer, []).append((y1, y2))
        assert {k: sorted(v) for k, v in kit.items()} == T.RAILS[net], net


def test_bias_straps_stay_inside_the_cell_and_clear_of_every_supply_band():
    assert len(T.BIAS_SLOTS) >= 2, "an LVDS driver needs two bias nets"
    for k in range(len(T.BIAS_SLOTS)):
        x1, y1, x2, y2 = T.bias_strap(k)
        assert x1 > 0 and x2 < T.WIDTH, "a bias strap must not reach the cell edge (no shared bias rail)"
        for net, bands in T.RAILS.items():
            for layer, ys in bands.items():
                for b1, b2 in ys:
                    assert y2 <= b1 or y1 >= b2, f"bias slot {k} overlaps {net} on {layer}"


def _pad_rects(padnet):
    lef = (pdk() / "libs.ref/sg13g2_io/lef/sg13g2_io.lef").read_text()
    pin = _lef_block(_lef_block(lef, "MACRO", T.REFERENCE_PAD), "PIN", padnet)
    out = []
    for layer, rects in re.findall(r"LAYER\s+(\w+)\s*;\s*((?:RECT[^;]*;\s*)+)", pin):
        for r in re.findall(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", rects):
            out.append((layer, *map(float, r)))
    return out


def test_metal3_edge_rails_sit_in_the_pad_metal3_bands_and_touch_the_edge():
    for padnet, net in T.SUPPLY_NETS.items():
        kit = sorted((y1, y2) for layer, x1, y1, x2, y2 in _pad_rects(padnet) if layer == "Metal3" and x1 <= 0)
        assert kit and kit == T.M3_RAILS[net], net
        m3 = [r for r in T.EDGE_M3[net] if r[0] == "Metal3"]
        # every kit Metal3 band of the net meets an edge rail of ours at x = 0 over its full height
        for y1, y2 in kit:
            assert any(x1 == 0 and a <= y1 and b >= y2 for _, x1, a, x2, b in m3), (net, y1, y2)
        for _, x1, a, x2, b in m3:
            assert 0 <= x1 < x2 <= T.EDGE_M3_DEPTH < T.SUPPLY_COLUMN_KEEPOUT
        # tied to the net's Metal4 by Via3 somewhere
        assert any(n == net for n, *_ in T.edge_m3_via3()), net


def test_edge_rails_of_different_nets_keep_the_wide_metal_spacing():
    from asdrvck import tech
    sp = tech.rule("Mn_f")
    boxes = [(net, layer, x1, y1, x2, y2) for net, rs in T.EDGE_M3.items() for layer, x1, y1, x2, y2 in rs]
    for i, (n1, l1, *a) in enumerate(boxes):
        for n2, l2, *b in boxes[i + 1:]:
            if n1 == n2 or l1 != l2:
                continue
            dx = max(b[0] - a[2], a[0] - b[2])
            dy = max(b[1] - a[3], a[1] - b[3])
            assert max(dx, dy) >= sp - 1e-9, (n1, n2, a, b)


def test_pad_pin_is_the_kit_pad_pin():
    rects = _pad_rects("pad")
    assert {r[0] for r in rects} == set(T.PAD_PIN_LAYERS)
    assert {tuple(r[1:]) for r in rects} == {T.PAD_PIN_BOX}
    lef = (pdk() / "libs.ref/sg13g2_io/lef/sg13g2_io.lef").read_text()
    blk = _lef_block(lef, "MACRO", T.REFERENCE_PAD)
    assert re.search(rf"SITE\s+{T.SITE}\s*;", blk) and re.search(rf"SYMMETRY\s+{T.PAD_SYMMETRY}\s*;", blk)
