"""Liberty views (lib/asdrvck_<corner>.lib, `make liberty`): every shipped cell at every corner, its area the LEF
SIZE, OpenSTA reads every file and sees our cells, pins and arcs; the committed files equal what the writer makes of
them (`python -m asdrvck.liberty --write-only`); a path through our cells and the kit's sg13g2_IOPadOut4mA
(tests/cases/sta_pad.tcl); one arc per timed cell, re-simulated from scratch at typ (fresh build, fresh Magic
extraction, fresh ngspice run), lands within 10 % of its table entry; a copy of the .lib with that delay halved fails
the same check."""
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from asdrvck import liberty

ROOT = Path(__file__).resolve().parent.parent
LIBS = {cn: ROOT / "lib" / f"asdrvck_{cn}.lib" for cn in liberty.CORNERS}
TOL = 0.10          # issue 7 section 4: within 10 % of the table entry
POINT = (3, 3)      # middle slew, middle load of the 7 x 7 table
CELLS = liberty.lef_cells()


def _sta(script: str, cwd: Path, timeout=120):
    (cwd / "s.tcl").write_text(script)
    r = subprocess.run(["sta", "-no_init", "-exit", str(cwd / "s.tcl")], cwd=ROOT, capture_output=True, text=True,
                       timeout=timeout)
    return r, r.stdout + r.stderr


def test_lef_cells_are_the_shipped_cells():
    from conftest import SIGNOFF_CELLS
    assert CELLS == sorted(SIGNOFF_CELLS)
    assert set(liberty.SPECS) <= set(CELLS)


@pytest.mark.parametrize("corner", list(liberty.CORNERS))
def test_every_cell_at_every_corner(corner):
    text = LIBS[corner].read_text()
    assert sorted(liberty.lib_cells(text)) == CELLS
    for cell in liberty.SPECS:
        assert liberty.has_timing(text, cell), f"{cell} has no timing at {corner}"
    for cell in CELLS:
        if cell not in liberty.SPECS:
            assert not liberty.has_timing(text, cell), cell


@pytest.mark.parametrize("corner", list(liberty.CORNERS))
def test_area_and_pins_are_the_lef(corner):
    text = LIBS[corner].read_text()
    for cell in CELLS:
        a, b = liberty._block(text, f"cell ({cell})")
        blk = text[a:b]
        area = float(re.search(r"^    area : ([\d.e+]+);", blk, re.M).group(1))
        w, h = liberty.lef_info(cell)["size"]
        assert area == pytest.approx(w * h, rel=1e-5), (cell, area, w, h)
        pins = set(re.findall(r"^    (?:pg_)?pin \((\w+)\)", blk, re.M))
        assert pins == set(liberty.lef_info(cell)["pins"]), cell


@pytest.mark.parametrize("corner", list(liberty.CORNERS))
def test_committed_lib_is_what_the_writer_makes(corner):
    """The committed file = assemble() of itself: LEF areas/pins and the writer's format are current."""
    p = LIBS[corner]
    text = liberty.assemble(corner, {}, [p], liberty.kit_indices(), log=lambda m: None)
    assert text == p.read_text(), f"{p.name} is stale: python -m asdrvck.liberty --write-only"


def test_level_shifter_attributes():
    text = LIBS["typ_1p2V_3p3V_25C"].read_text()
    for cell, typ, main, inp, out in (("ls_up", "LH", "VDD", "VDD", "VDDIO"), ("ls_dn", "HL", "VDD", "VDDIO", "VDD"),
                                      ("lshift", "LH", "VDD", "VDD", "VDDIO")):
        a, b = liberty._block(text, f"cell ({cell})")
        blk = text[a:b]
        assert "is_level_shifter : true;" in blk and f"level_shifter_type : {typ};" in blk, cell
        m0, m1 = liberty._block(blk, f"pg_pin ({main})")
        assert "std_cell_main_rail : true;" in blk[m0:m1], cell
        assert blk.count("std_cell_main_rail") == 1, cell
        vr = {"VDD": "1.08, 1.32", "VDDIO": "3, 3.6"}
        assert f"input_voltage_range ({vr[inp]});" in blk and f"output_voltage_range ({vr[out]});" in blk, cell
        assert f"input_signal_level : {inp};" in blk and "level_shifter_data_pin : true;" in blk, cell
    for cell in ("lvds_tx", "bias", "vm_driver"):
        a, b = liberty._block(text, f"cell ({cell})")
        assert "is_level_shifter" not in text[a:b]


def test_pad_cells_marked():
    """LEF CLASS PAD cells are pad_cell, their cell files' PAD_NETS pins is_pad; no other cell or pin is."""
    text = LIBS["typ_1p2V_3p3V_25C"].read_text()
    npads = 0
    for cell in CELLS:
        a, b = liberty._block(text, f"cell ({cell})")
        blk = text[a:b]
        is_pad_cell = bool(re.search(r"^\s*CLASS\s+PAD\b", liberty.lef_path(cell).read_text(), re.M))
        assert ("pad_cell : true;" in blk) == is_pad_cell, cell
        marked = set(re.findall(r"pin \((\w+)\) \{\n(?:.*\n){0,2}?\s*is_pad : true;", blk))
        assert marked == set(liberty.pad_pins(cell)), (cell, marked)
        npads += bool(marked)
    assert npads >= 2      # lvds_tx and lvds_rx at least (the pad ring)


@pytest.mark.parametrize("corner", list(liberty.CORNERS))
def test_opensta_reads_every_lib(corner, tmp_path):
    lib = LIBS[corner]
    name = f"asdrvck_{corner}"
    script = [f"read_liberty {lib}"] + [f"report_lib_cell {name}/{c}" for c in CELLS]
    script += [f"puts \"NCELLS [llength [get_lib_cells {name}/*]]\"", "exit"]
    r, out = _sta("\n".join(script) + "\n", tmp_path)
    assert r.returncode == 0, out
    assert not re.search(r"\b(Error|Warning)\b", out), out
    assert f"NCELLS {len(CELLS)}" in out, out
    for cell in CELLS:
        assert f"Cell {cell}" in out
    for cell, spec in liberty.SPECS.items():
        for pin, o in spec["outputs"].items():
            assert f"{pin} output function={o['function']}" in out, (cell, pin, out)
            for rel, _ in o["arcs"]:
                assert f"{rel} -> {pin}" in out, (cell, rel, pin)


def test_lib_headers_match_kit_corners():
    for cn, c in liberty.CORNERS.items():
        text = LIBS[cn].read_text()
        assert f"voltage_map (VDD, {c['vdd']});" in text and f"voltage_map (VDDIO, {c['vio']});" in text
        assert f"nom_temperature : {c['temp']};" in text
        kit = (liberty.tech.kit_path(liberty.KIT_IO_LIB.format(cn))).read_text()   # the kit file of that name
        vm = lambda net: float(re.search(rf"voltage_map \({net}, ([\d.]+)\);", kit).group(1))
        assert vm("vdd") == c["vdd"] and vm("iovdd") == c["vio"]
        assert float(re.search(r"nom_temperature : ([-\d.]+);", kit).group(1)) == c["temp"]


def _path(out: str, start: str) -> dict:
    """{pin: (arrival, incremental delay)} of the report_checks path that starts at port `start`."""
    blk = out[out.index(f"Startpoint: {start} "):]
    blk = blk[:blk.index("data arrival time")]
    rows = {}
    for m in re.finditer(r"^[\s\d.-]*?(-?[\d.]+)\s+(-?[\d.]+)\s+[v^]\s+(\S+) \(", blk, re.M):
        rows[m.group(3)] = (float(m.group(2)), float(m.group(1)))
    return rows


@pytest.mark.parametrize("corner", list(liberty.CORNERS))
def test_sta_path_through_kit_pad(corner):
    """tests/cases/sta_pad.tcl: lvds_rx -> kit IOPadOut4mA, and ls_up -> ls_dn -> kit IOPadOut4mA, reported."""
    env = dict(os.environ, ASDRVCK_CORNER=corner)
    r = subprocess.run(["sta", "-no_init", "-exit", "tests/cases/sta_pad.tcl"], cwd=ROOT, capture_output=True,
                       text=True, timeout=120, env=env)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and not re.search(r"\b(Error|Warning)\b", out), out
    rx = _path(out, "INP")
    assert {"u_rx/OUT", "u_pad_rx/pad", "PAD_RX"} <= set(rx), out
    assert rx["u_rx/OUT"][1] > 0 and rx["u_pad_rx/pad"][1] > 0 and rx["PAD_RX"][0] > rx["u_rx/OUT"][0], out
    ls = _path(out, "D")
    assert {"u_up/X", "u_dn/X", "u_pad_ls/pad", "PAD_LS"} <= set(ls), out
    assert all(ls[p][1] > 0 for p in ("u_up/X", "u_dn/X", "u_pad_ls/pad")), out
    # our arc in the report is our table: lvds_rx INP -> OUT at the path's slew/load lies inside the table's range
    _, _, rows = liberty.read_table(LIBS[corner].read_text(), "lvds_rx", "OUT", "INP", "cell_fall")
    flat = [v for row in rows for v in row]
    assert min(flat) * 0.9 <= rx["u_rx/OUT"][1] <= max(flat) * 1.1


@pytest.fixture(scope="module")
def resim(built_cells, tmp_path_factory):
    """Each CHECK_ARC at POINT, typ corner, from the freshly built GDS through our own Magic extraction."""
    corner = liberty.CORNERS["typ_1p2V_3p3V_25C"]
    idx = liberty.kit_indices()
    base = tmp_path_factory.mktemp("libresim")

    def one(cell):
        net = liberty.extract(cell, built_cells[cell]["gds"], base / cell)
        slews, loads = idx[liberty.SPECS[cell]["template"]]
        return cell, liberty.sim_point(cell, net, corner, slews[POINT[0]], loads[POINT[1]])

    with ThreadPoolExecutor(min(3, len(liberty.SPECS))) as ex:     # at most 3 ngspice processes (shared machine)
        return dict(ex.map(one, liberty.SPECS))


@pytest.mark.parametrize("cell", list(liberty.SPECS))
def test_arc_resimulated_matches_table(cell, resim):
    tv, sv, err = liberty.check_arc(LIBS["typ_1p2V_3p3V_25C"], cell, resim[cell], *POINT, tol=TOL)
    assert err <= TOL and tv > 0


@pytest.mark.parametrize("cell", list(liberty.SPECS))
def test_halved_delay_is_caught(cell, resim, tmp_path):
    lib = LIBS["typ_1p2V_3p3V_25C"]
    text = lib.read_text()
    pin, rel, kind = liberty.CHECK_ARC[cell]
    _, _, rows = liberty.read_table(text, cell, pin, rel, kind)
    # rewrite exactly that entry of that table, halved
    a, b = liberty._block(text, f"cell ({cell})")
    c, d = liberty._block(text[:b], f"pin ({pin})", a)
    pos = c
    while True:
        t0, t1 = liberty._block(text[:d], "timing ()", pos)
        if f'related_pin : "{rel}";' in text[t0:t1]:
            break
        pos = t1
    k0, k1 = liberty._block(text[:t1], f"{kind} (", t0)
    tbl = text[k0:k1]
    old_row = liberty._row(rows[POINT[0]])
    new = list(rows[POINT[0]])
    new[POINT[1]] /= 2
    assert tbl.count(f'"{old_row}"') == 1
    damaged = text[:k0] + tbl.replace(f'"{old_row}"', f'"{liberty._row(new)}"') + text[k1:]
    bad = tmp_path / lib.name
    bad.write_text(damaged)
    assert liberty.read_table(damaged, cell, pin, rel, kind)[2][POINT[0]][POINT[1]] == pytest.approx(
        rows[POINT[0]][POINT[1]] / 2, rel=1e-5)
    with pytest.raises(liberty.LibertyError, match="re-simulated"):
        liberty.check_arc(bad, cell, resim[cell], *POINT, tol=TOL)


def _verilog_outputs(cell: str) -> dict:
    """{output: (inverted, input)} of `assign OUT = <cond> ? [~]IN : 1'bx;` in cell's module of verilog/asdrvck.v."""
    text = (ROOT / "verilog" / "asdrvck.v").read_text()
    body = re.search(rf"^module {cell} \((.*?)^endmodule", text, re.S | re.M).group(1)
    return {m.group(1): (m.group(2) == "~", m.group(3))
            for m in re.finditer(r"^\s*assign (\w+) = [^?;]+\? (~?)(\w+) : 1'bx;", body, re.M)}


@pytest.mark.parametrize("cell", list(liberty.SPECS) + list(liberty.PENDING_SPECS))
def test_functions_match_verilog(cell):
    """Every output's Liberty function and arc senses agree with the Verilog model under the cell's input use
    (differential input pairs driven complementary, as the harness drives them): lvds_c's four arcs included."""
    spec = liberty.ALL_SPECS[cell]
    ver = _verilog_outputs(cell)
    assert set(ver) == set(spec["outputs"]), (cell, ver)
    ins = list(spec["drive"])

    def state(name, bit):          # inputs with `name` at bit, a complementary partner (DP/DN, INP/INN) opposite
        val = {name: bit}
        for other in ins:
            if other != name:
                val[other] = 1 - bit
        return val

    for pin, o in spec["outputs"].items():
        inv, src = ver[pin]
        f = o["function"]
        for bit in (0, 1):
            val = state(ins[0], bit)
            assert val[f.lstrip("!")] ^ f.startswith("!") == val[src] ^ inv, (cell, pin, f, ver[pin], val)
        for rel, sense in o["arcs"]:
            hi, lo = (val[src] ^ inv for val in (state(rel, 1), state(rel, 0)))
            assert sense == ("positive_unate" if hi > lo else "negative_unate"), (cell, pin, rel, sense)
