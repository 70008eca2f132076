"""asdrvck build: outputs, LEF contents, and clear errors on bad input."""
import re

import pytest

from conftest import CELLS, SIGNOFF_CELLS, cli
import sys
sys.path.insert(0, str(CELLS))
import template as T  # noqa: E402
from asdrvck.build import load_cell_file  # noqa: E402


@pytest.mark.parametrize("name", SIGNOFF_CELLS)
def test_outputs_exist(built_cells, name):
    for ext in ("gds", "lef", "cdl", "spice"):
        assert built_cells[name][ext].stat().st_size > 0


@pytest.mark.parametrize("name", SIGNOFF_CELLS)
def test_lef_is_a_block_of_pad_size_with_pins_on_tracks(built_cells, name):
    text = built_cells[name]["lef"].read_text()
    w, h = map(float, re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text).groups())
    if getattr(load_cell_file(CELLS / f"{name}.py"), "TEMPLATE", "pad") == "core":
        # core-row cells (cells/_template_core.py): CLASS CORE on CoreSite, whole sites wide, whole rows tall
        import _template_core as TC
        assert re.search(r"^\s*CLASS CORE ;", text, re.M) and re.search(r"^\s*SITE CoreSite ;", text, re.M)
        assert abs(w / TC.SITE_WIDTH - round(w / TC.SITE_WIDTH)) < 1e-9
        assert h >= TC.ROW_HEIGHT and abs(h / TC.ROW_HEIGHT - round(h / TC.ROW_HEIGHT)) < 1e-9
    elif getattr(load_cell_file(CELLS / f"{name}.py"), "PAD_NETS", None):
        # a pad-ring IO cell (cells/template.py PAD_NETS): as the kit's signal pads, one pad pin per 80 um slot
        pad_nets = load_cell_file(CELLS / f"{name}.py").PAD_NETS
        dirs = set(pad_nets.values())
        want = dirs.pop() if len(dirs) == 1 else "INOUT"
        assert re.search(rf"^\s*CLASS PAD {want} ;", text, re.M)
        assert re.search(r"^\s*SITE sg13g2_ioSite ;", text, re.M) and re.search(r"^\s*SYMMETRY X Y R90 ;", text, re.M)
        assert h == T.HEIGHT and w == round(w) and abs(w / T.WIDTH - round(w / T.WIDTH)) < 1e-9
        assert w / T.WIDTH >= len(pad_nets)
        px1, py1, px2, py2 = T.PAD_PIN_BOX
        slots = set()
        for net in pad_nets:
            body = re.search(rf"PIN {net}\b(.*?)END {net}\b", text, re.S).group(1)
            rects = [(lay, *map(float, r)) for lay, *r in re.findall(
                r"LAYER (\w+) ;\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", body)]
            pad = [r for r in rects if r[0] == "TopMetal2" and r[2] == py1 and r[4] == py2]
            assert len(pad) == 1, f"{net}: one TopMetal2 pad pin at y {py1}..{py2}"
            slot = round((pad[0][1] - px1) / T.WIDTH)
            assert (pad[0][1], pad[0][3]) == (slot * T.WIDTH + px1, slot * T.WIDTH + px2)
            assert {r[0] for r in rects if r[2] == py1 and r[4] == py2} == set(T.PAD_PIN_LAYERS)
            slots.add(slot)
        assert len(slots) == len(pad_nets), "two pad pins in one slot"
    else:
        assert re.search(r"^\s*CLASS BLOCK ;", text, re.M)
        # a cell of cells (the lanes) is n pad-pitch slots wide
        assert h == T.HEIGHT and w >= T.WIDTH and abs(w / T.WIDTH - round(w / T.WIDTH)) < 1e-9
    pins = re.findall(r"PIN (\w+)(.*?)END \1", text, re.S)
    assert pins
    checked = 0
    for name_, body in pins:
        for layer, x1, y1, x2, y2 in re.findall(
                r"LAYER (\w+) ;\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", body):
            x1, y1, x2, y2 = map(float, (x1, y1, x2, y2))
            if layer == "Metal2":
                tr = T.TRACKS["Metal2"]
                c = (x1 + x2) / 2
                assert abs(c - tr.nearest(c)) < 1e-6, f"{name_} Metal2 pin centre {c} off track"
                assert x2 - x1 >= tr.width
                checked += 1
            elif layer == "Metal1":
                tr = T.TRACKS["Metal1"]
                c = (y1 + y2) / 2
                assert abs(c - tr.nearest(c)) < 1e-6, f"{name_} Metal1 pin centre {c} off track"
                checked += 1
    assert checked >= 1
    # every signal pin is reachable by a router on the pin tracks: it has a Metal1 or Metal2 port
    for name_, body in pins:
        if "USE SIGNAL" in body:
            assert re.search(r"LAYER Metal[12] ;", body), f"signal pin {name_} has no Metal1/Metal2 port"


def test_netlists_come_from_the_cell_file(built_cells):
    cdl = built_cells["vm_slice"]["cdl"].read_text()
    spice = built_cells["vm_slice"]["spice"].read_text()
    assert re.search(r"^MP OUT GP VDDIO VDDIO sg13_hv_pmos W=300u L=0.4u", cdl, re.M)
    assert re.search(r"^XMP OUT GP VDDIO VDDIO sg13_hv_pmos w=300u l=0.4u", spice, re.M)


def _broken(tmp_path, body):
    f = tmp_path / "broken_cell.py"
    f.write_text(body)
    return f


@pytest.mark.parametrize("body,needle", [
    ("def define(c):\n    1/0\n", "ZeroDivisionError"),
    ("def define(c)\n    pass\n", "SyntaxError"),
    ("x = 1\n", "define(c)"),
    ("def define(c):\n    c.mos('A', 'sg13_xx_nmos', w=1, l=0.45, nf=2, at=(40,40), d='a', g='b', s='c', b='d')\n",
     "unknown device 'sg13_xx_nmos'"),
    ("def define(c):\n    c.rect('Metal9', 0, 0, 1, 1)\n", "unknown layer 'Metal9'"),
    ("def define(c):\n    c.mos('A', 'sg13_hv_nmos', w=-3, l=0.45, nf=2, at=(40,40), d='a', g='b', s='c', b='d')\n",
     "w must be a positive number"),
    ("def define(c):\n    c.mos('A', 'sg13_hv_nmos', w=2, l=0.3, nf=2, at=(40,40), d='a', g='b', s='c', b='d')\n",
     "l >= 0.45"),
])
def test_bad_cell_file_gives_one_line_error_and_no_output(tmp_path, body, needle):
    f = _broken(tmp_path, body)
    (tmp_path / "template.py").write_text((CELLS / "template.py").read_text())
    out = tmp_path / "out"
    r = cli("build", f, "-o", out)
    assert r.returncode != 0
    assert needle in r.stderr, r.stderr
    assert len(r.stderr.strip().splitlines()) == 1, r.stderr
    assert "Traceback" not in r.stderr
    assert not out.exists() or not any(p for p in out.iterdir() if not p.name.startswith("."))


def test_missing_cell_file(tmp_path):
    r = cli("build", tmp_path / "nope.py")
    assert r.returncode == 2 and "not found" in r.stderr and "Traceback" not in r.stderr


def test_magic_missing_is_a_clear_error(tmp_path, monkeypatch):
    import os
    import subprocess
    import sys
    from pathlib import Path
    f = _broken(tmp_path, "def define(c):\n    c.mos('A', 'sg13_hv_nmos', w=2.5, l=0.45, nf=2, at=(40,40), "
                          "d='a', g='b', s='c', b='d')\n")
    (tmp_path / "template.py").write_text((CELLS / "template.py").read_text())
    env = dict(os.environ, PATH=str(Path(sys.executable).parent), ASDRVCK_CACHE=str(tmp_path / "cache"))
    r = subprocess.run([str(Path(sys.executable).parent / "asdrvck"), "build", str(f), "-o", str(tmp_path / "o")],
                       capture_output=True, text=True, env=env)
    assert r.returncode == 2
    assert "magic not found" in r.stderr and "Traceback" not in r.stderr


def test_magic_failure_is_a_clear_error(tmp_path):
    """A generator call Magic rejects (unknown device in the kit's generator library) fails in one line."""
    import pytest
    from asdrvck.build import BuildError, generate_device
    with pytest.raises(BuildError, match="Magic failed"):
        generate_device("sg13_no_such_device", {"w": 1})


# ---- ESD (issue 8 s1): the kit's ESD diodes on every pad net, sized as the kit pads' own protection

def _kit_pad_diodes():
    """{subckt: (model, n, w um, l um)} of the kit pads' protection diodes (sg13g2_io.cdl: sg13g2_DCNDiode,
    sg13g2_DCPDiode, used by IOPadOut*/IOPadIn)."""
    from conftest import pdk
    text = (pdk() / "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl").read_text()
    out = {}
    for sub in ("sg13g2_DCNDiode", "sg13g2_DCPDiode"):
        body = re.search(rf"^\.SUBCKT {sub} .*?^\.ENDS", text, re.M | re.S).group(0)
        ds = re.findall(r"^D\S+ \S+ \S+ (\S+) m=1 w=([\d.]+)u l=([\d.]+)u", body, re.M)
        assert ds and len({d for d in ds}) == 1, ds
        out[sub] = (ds[0][0], len(ds), float(ds[0][1]), float(ds[0][2]))
    return out


def _emitters(model):
    """Emitter fingers (um, w x l, sorted) of a kit ESD device from its pycell: p+ in NWell (diodevdd), n+ in the
    substrate (diodevss), inside Recog.esd."""
    import klayout.db as kdb
    from asdrvck import tech
    from asdrvck.build import generate_esd
    ly = kdb.Layout()
    ly.read(str(generate_esd(model)))
    c = ly.top_cell()
    R = {n: kdb.Region(c.begin_shapes_rec(ly.find_layer(*tech.layer(n)))).merged() for n in ("Activ", "NWell", "pSD")}
    em = (R["Activ"] & R["NWell"] & R["pSD"]) if "vdd" in model else (R["Activ"] - R["NWell"] - R["pSD"])
    return sorted(tuple(sorted((round(p.bbox().width() * ly.dbu, 3), round(p.bbox().height() * ly.dbu, 3))))
                  for p in em.each())


def test_esd_devices_are_the_kit_pads_protection():
    kit = _kit_pad_diodes()
    from asdrvck.build import Cell
    for model, sub in zip(Cell.ESD_PAIR, ("sg13g2_DCNDiode", "sg13g2_DCPDiode")):
        _, n, w, l = kit[sub]
        assert _emitters(model) == [(w, l)] * n, (model, sub, kit[sub])


# pad cells with pad pins but no Cell.esd() yet (a strict xfail: the test turns red the day they get it and the mark
# must go). Empty since lvds_c got its eight diodes (issues 8 and 10, section 1).
_ESD_PENDING = set()


@pytest.mark.parametrize("name", [
    pytest.param(n, marks=pytest.mark.xfail(strict=True, reason="pad pins without Cell.esd() yet"))
    if n in _ESD_PENDING else n
    for n in SIGNOFF_CELLS if getattr(load_cell_file(CELLS / f"{n}.py"), "PAD_NETS", None)])
def test_every_pad_net_has_kit_esd(built_cells, name):
    """One diodevss (pad -> VSSIO) and one diodevdd (pad -> VDDIO) per pad net, in the cell or in its subcells."""
    from asdrvck.build import Cell
    text = built_cells[name]["cdl"].read_text()
    subs = {m.group(1): m.group(0) for m in re.finditer(r"^\.SUBCKT (\S+) .*?^\.ENDS", text, re.M | re.S)}

    def esd(cell, nets):
        """[(model, vdd, pad, vss)] of cell with its ports mapped to nets (recursively through X calls)."""
        body = subs[cell]
        ports = body.splitlines()[0].split()[2:]
        m = dict(zip(ports, nets))
        out = []
        for line in body.splitlines()[1:]:
            t = line.split()
            if t and t[0].startswith("D") and t[4] in Cell.ESD_PAIR:
                out.append((t[4],) + tuple(m.get(x, f"{cell}.{x}") for x in t[1:4]))
            elif t and t[0].startswith("X") and t[-1] in subs:
                out += esd(t[-1], [m.get(x, f"{cell}.{x}") for x in t[1:-1]])
        return out

    top = subs[name].splitlines()[0].split()[2:]
    found = esd(name, top)
    for net in load_cell_file(CELLS / f"{name}.py").PAD_NETS:
        assert sorted(d[0] for d in found if d[2] == net) == sorted(Cell.ESD_PAIR), (net, found)
        assert all(d[1] == "VDDIO" and d[3] == "VSSIO" for d in found if d[2] == net), found
