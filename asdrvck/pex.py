"""Parasitic extraction of the built cells, twice: Magic (R + C) and klayout-pex (2.5D engine, C only).

For benches (other engineers: use this)
---------------------------------------
    from asdrvck.pex import extract
    net = extract("rterm_rppd", tool="magic", build_dir="build")   # -> build/pex/rterm_rppd/rterm_rppd.magic_rc.spice
    net = extract("rterm_rppd", tool="kpex", build_dir="build")    # -> build/pex/rterm_rppd/rterm_rppd.kpex_c.spice
    net = extract("vm_ea", mode="c", build_dir="build")            # -> build/pex/vm_ea/vm_ea.magic_c.spice

Each file defines `.subckt <cell> <pins>` with **the same name and the same port order as the schematic netlist
build/<cell>.spice**, which is the pin order of the cell's LEF (lef/<cell>.lef, `PIN` statements in file order).
So a bench swaps `.include <cell>.spice` for `.include pex/<cell>/<cell>.magic_rc.spice` and changes nothing else.
The wrapper instantiates the tool's own subcircuit (`<cell>__magic_rc` / `<cell>__kpex_c`, the tool's port order);
ports the tool adds for the substrate (kpex's `sub!` in RC mode, Magic's substrate node) are tied to VSSIO, the
substrate net of every cell (the template ties the p-substrate to VSSIO); other ports the tool adds (kpex exports the
pin-less nets between subcells of a cell of cells as ports) stay internal nodes of the wrapper; a pin the layout
leaves unconnected is a port that reaches nothing. On a cell of cells (vm_driver) kpex keeps the hierarchy: its
subcells are written as <cell>__kpex_c__<subcell>, so they cannot clash with the bench's other netlists.
The devices are X lines for the kit models: add `.lib cornerMOShv.lib mos_tt` (and lv), `.lib cornerRES.lib res_typ`.
`extract` needs build/<cell>.gds (and .cdl for kpex) from `make cells`; the kpex tool needs `.venv-pex`
(`make .venv-pex/.done`, Python 3.12, about 40 s). Both raise PexError with one line on failure.

What each tool does
-------------------
- magic: `gds read; load; flatten; extract do resistance/capacitance/coupling; extract all; ext2sim; extresist all;
  ext2spice lvs; ext2spice cthresh 0; ext2spice extresist on` -> R and C (coupling and to substrate). The toolchain
  note (shared/notes/toolchain.md) says Magic 8.3.629 double-counts same-layer sidewall coupling: reports/pex.md
  shows the C ratio against kpex per net.
- magic, mode="c": the lighter netlist for long transients and AC loops: the same capacitance and coupling, no
  resistor network (no extresist, hierarchical, not flattened: `extract do resistance/capacitance/coupling; extract
  all; ext2spice lvs; ext2spice cthresh 0`). Magic's rppd body is then a node with capacitance only (floating at
  DC): a bench gives it a DC path (e.g. `.option rshunt`). Used by asdrvck.vectors (`--no-rnet`) and sim/vm_loop.py.
- kpex: `kpex extract --pdk ihp_sg13g2 --2.5D --mode CC` -> C only. `--mode RC` does not finish on our cells
  (reports/pex.md) and, on a bare rppd, adds ~8.6 ohm of lateral head resistance the kit model already holds
  (reports/pex.md, "Resistor heads").

`python -m asdrvck.pex CELL...` (make pex) runs both tools on every cell in parallel and writes reports/pex.md.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SUPPLIES = {"VDDIO", "VSSIO", "VDD", "VSS", "SUB!", "0", "GND", "VSUBS"}
SUBSTRATE = "VSSIO"
SUBSTRATE_PORTS = {"sub!", "vsubs", "sub", "substrate"}
SUFFIX = {"magic": "magic_rc", "kpex": "kpex_c"}
MODES = ("rc", "c")             # Magic: R network + C (default), or C only (mode="c", suffix magic_c)
DEFAULT_KPEX = Path(__file__).resolve().parent.parent / ".venv-pex" / "bin" / "kpex"
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "a": 1e-18}


class PexError(RuntimeError):
    """An extraction could not run or produced no netlist: one line for the user."""


def _value(tok: str) -> float:
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[afpnumkg])?\w*", tok.lower())
    if not m:
        raise ValueError(tok)
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


def lef_pins(build_dir: Path, cell: str) -> list[str]:
    """The cell's pins in the order of the PIN statements of its LEF (build/<cell>.lef, else lef/<cell>.lef)."""
    for p in (Path(build_dir) / f"{cell}.lef", Path("lef") / f"{cell}.lef"):
        if p.exists():
            return re.findall(r"^\s*PIN\s+(\S+)", p.read_text(), re.M)
    raise PexError(f"{cell}: no LEF in {build_dir} or lef/ (build the cell first: make cells)")


def _lines(text: str) -> list[str]:
    out, cur = [], ""
    for ln in text.splitlines():          # join continuation lines
        if ln.startswith("+"):
            cur += " " + ln[1:]
        else:
            if cur:
                out.append(cur)
            cur = ln
    if cur:
        out.append(cur)
    return out


def _subckts(text: str) -> list[tuple[str, list[str], list[str]]]:
    """Every subcircuit of a SPICE text: (name, ports, body lines), in file order."""
    out, cur = [], None
    for ln in _lines(text):
        t = ln.split()
        if t and t[0].upper() == ".SUBCKT":
            cur = (t[1], t[2:], [])
        elif t and t[0].upper() == ".ENDS" and cur:
            out.append(cur)
            cur = None
        elif cur:
            cur[2].append(ln)
    if not out:
        raise PexError("no .subckt in the extracted netlist")
    return out


def _subckt(text: str, name: str = None) -> tuple[str, list[str], list[str]]:
    """The subcircuit `name` (case-insensitive), else the first one."""
    subs = _subckts(text)
    return next((s for s in subs if name and s[0].lower() == name.lower()), subs[0])


def _rename_calls(body: list[str], names: dict) -> list[str]:
    """X lines calling a subcircuit in `names` call names[it] instead (the subcircuit name is the last token
    without '=')."""
    out = []
    for ln in body:
        t = ln.split()
        if t and t[0][0].upper() == "X":
            i = max(j for j, tok in enumerate(t) if "=" not in tok)
            if t[i] in names:
                t[i] = names[t[i]]
                ln = " ".join(t)
        out.append(ln)
    return out


def write_wrapped(raw_text: str, cell: str, pins: list[str], suffix: str, out: Path, header: str) -> dict:
    """The tool's subcircuit of `cell` renamed to <cell>__<suffix> (its subcells, if the tool kept a hierarchy,
    to <cell>__<suffix>__<subcell>, so they cannot clash with other netlists of a bench), and
    `.subckt <cell> <pins>` calling it."""
    subs = _subckts(raw_text)
    top = next((s for s in subs if s[0].lower() == cell.lower()), None)
    if top is None:
        top = subs[0] if len(subs) == 1 else None
    if top is None:
        raise PexError(f"{cell}: no subcircuit {cell} in the extracted netlist")
    name, ports, body = top
    inner = f"{cell}__{suffix}"
    names = {s[0]: (inner if s is top else f"{inner}__{s[0]}") for s in subs}
    upins = {p.upper(): p for p in pins}
    conn, extra, internal = [], [], []
    for i, p in enumerate(ports):
        if p.split("|")[0].upper() in upins:     # kpex writes 'layout|schematic' where the two names differ
            conn.append(upins[p.split("|")[0].upper()])
        elif p.lower() in SUBSTRATE_PORTS:      # kpex's sub!, Magic's substrate: the substrate net
            tie = next((q for q in (SUBSTRATE, "SUB") if q in pins), None)
            if tie is None:
                raise PexError(f"{cell}: extra port {p} and no {SUBSTRATE} pin to tie it to")
            conn.append(tie)
            extra.append(p)
        else:                                   # a net without a pin the tool exported (kpex on a cell of
            conn.append(f"int{i}")              # cells): stays an internal node of the wrapper
            internal.append(p)
    missing = [p for p in pins if p.upper() not in {q.split("|")[0].upper() for q in ports}]
    text = [f"* {cell}: {header}", f"* written by asdrvck.pex; ports = LEF pin order; extra tool ports "
            f"{' '.join(extra) or '-'} tied to {SUBSTRATE}; tool ports without a pin kept internal: "
            f"{' '.join(internal) or '-'}; pins the layout leaves unconnected: {' '.join(missing) or '-'}", ""]
    for sname, sports, sbody in subs:
        text += [f".subckt {names[sname]} {' '.join(sports)}"] + _rename_calls(sbody, names) + \
            [f".ends {names[sname]}", ""]
    text += [f".subckt {cell} {' '.join(pins)}", f"Xpex {' '.join(conn)} {inner}", f".ends {cell}", ""]
    out.write_text("\n".join(text))
    return {"tool_ports": ports, "extra_ports": extra, "internal_ports": internal, "missing_pins": missing}


def _magic_script(gds: Path, cell: str, raw: str, mode: str = "rc") -> str:
    if mode == "c":
        return (f"gds read {gds.resolve()}\nload {cell}\nselect top cell\n"
                "extract do resistance\nextract do capacitance\nextract do coupling\nextract all\n"
                f"ext2spice lvs\next2spice cthresh 0\next2spice -o {raw}\nquit -noprompt\n")
    return (f"gds read {gds.resolve()}\nload {cell}\nselect top cell\nflatten {cell}_flat\nload {cell}_flat\n"
            "extract do resistance\nextract do capacitance\nextract do coupling\nextract all\n"
            "ext2sim labels on\next2sim\nextresist tolerance 10\nextresist all\n"
            "ext2spice lvs\next2spice cthresh 0\next2spice extresist on\n"
            f"ext2spice -o {raw}\nquit -noprompt\n")


def _run(cmd, cwd, timeout, env=None) -> tuple[int | str, str]:
    try:
        r = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=env)
        return r.returncode, r.stdout + r.stderr
    except subprocess.TimeoutExpired as e:
        out = e.stdout.decode(errors="replace") if isinstance(e.stdout, bytes) else (e.stdout or "")
        return "timeout", out


def extract(cell: str, tool: str = "magic", build_dir="build", out_dir=None, timeout: float = 900,
            kpex=None, kpex_mode: str = "CC", mode: str = "rc", top_labels_only: bool = False) -> Path:
    """Extract build_dir/<cell>.gds with `tool` ('magic': R+C, 'kpex': klayout-pex 2.5D C) and return the
    netlist path build_dir/pex/<cell>/<cell>.{magic_rc,kpex_c}.spice (subckt <cell>, LEF pin order).
    mode="c" (Magic only): capacitance and coupling without the resistor network, <cell>.magic_c.spice.
    top_labels_only (Magic): Magic reads a copy of the GDS without the subcells' texts. In the flattened cell
    Magic's extresist ties every labelled point of a net (the subcells' pin labels too) to the net's one port
    node, which shorts the wiring between a lane pin and its subcells' pins (measured on hybrid_tx: net A's
    switch gates 8 ohm from pin A with the subcell labels, 167 ohm without, where a 0.2 um meander is drawn in
    between; tests/cases/fault_skew_detour.py). Node names inside subcells are then Magic's generated ones.
    Writes <cell>.<suffix>.json beside it (seconds, tool ports, log path)."""
    from . import tech
    if tool not in SUFFIX:
        raise PexError(f"unknown tool {tool!r} (magic or kpex)")
    if mode not in MODES or (mode == "c" and tool != "magic"):
        raise PexError(f"mode {mode!r}: 'rc', or 'c' with tool magic")
    suffix = "magic_c" if mode == "c" else SUFFIX[tool]
    b = Path(build_dir)
    gds, cdl = b / f"{cell}.gds", b / f"{cell}.cdl"
    for f in (gds,) + ((cdl,) if tool == "kpex" else ()):
        if not f.exists():
            raise PexError(f"{f} not found (build the cell first: make cells)")
    pins = lef_pins(b, cell)
    out_dir = Path(out_dir) if out_dir else b / "pex" / cell
    out_dir.mkdir(parents=True, exist_ok=True)
    work = out_dir / (tool if mode == "rc" else f"{tool}_{mode}")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    out = out_dir / f"{cell}.{suffix}.spice"
    out.unlink(missing_ok=True)
    if top_labels_only and tool == "magic":
        gds = _strip_sublabels(gds, cell, work / f"{cell}.toplabels.gds")
    t0 = time.time()
    if tool == "magic":
        raw = work / f"{cell}.raw.spice"
        (work / "extract.tcl").write_text(_magic_script(gds, cell, raw.name, mode))
        rc, log = _run(["magic", "-dnull", "-noconsole", "-rcfile", str(tech.kit_path(tech.MAGICRC)),
                        "extract.tcl"], work, timeout)
        header = ("Magic C extraction (capacitance and coupling, no R network, cthresh 0)" if mode == "c" else
                  "Magic R+C extraction (extresist, cthresh 0)")
    else:
        exe = Path(kpex) if kpex else DEFAULT_KPEX
        if not (exe.exists() or shutil.which(str(exe))):
            raise PexError(f"kpex not found at {exe} (make .venv-pex/.done)")
        env = dict(os.environ)
        env["PATH"] = f"{exe.resolve().parent}:{env.get('PATH', '')}"   # kpex calls the `klayout` of its venv
        rc, log = _run([str(exe), "extract", "--pdk", "ihp_sg13g2", "--gds", str(gds.resolve()), "--cell", cell,
                        "--schematic", str(cdl.resolve()), "--2.5D", "--mode", kpex_mode, "--out-dir", "."],
                       work, timeout, env)
        raw = work / f"{cell}__{cell}" / f"{cell}_k25d_pex_netlist.spice"
        header = f"klayout-pex 2.5D extraction, {kpex_mode} mode"
    secs = time.time() - t0
    (work / "run.log").write_text(log)
    if not raw.exists():
        why = f"killed after {timeout:.0f} s" if rc == "timeout" else f"exit {rc}"
        raise PexError(f"{cell}: {tool} extraction wrote no netlist ({why}; log {work / 'run.log'})")
    info = write_wrapped(raw.read_text(), cell, pins, suffix, out, header)
    info.update({"cell": cell, "tool": tool, "mode": mode, "seconds": secs, "exit": rc, "netlist": str(out)})
    (out_dir / f"{cell}.{suffix}.json").write_text(json.dumps(info, indent=1))
    return out


def _strip_sublabels(gds: Path, cell: str, out: Path) -> Path:
    """A copy of the GDS in which only the top cell `cell` keeps its texts."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise PexError(f"{gds}: no cell {cell}")
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index():
            for li in ly.layer_indexes():
                shapes = c.shapes(li)
                for t in list(shapes.each(kdb.Shapes.STexts)):
                    shapes.erase(t)
    ly.write(str(out))
    return out


# ---------------------------------------------------------------------------------------------- reading netlists

def net_of(node: str) -> str:
    """The net a node of either tool belongs to: Magic names RC nodes NET.tN / NET.nN, kpex NET|... / NET.$N."""
    return re.split(r"[.|]", node, maxsplit=1)[0] if node.lower() != "sub!" else node


def summary(path: Path) -> dict:
    """Devices, R and C counts, and total C per net (fF) of the tool's subcircuit in a wrapped netlist.
    A coupling capacitor counts on both its nets; one between two nodes of the same net counts nowhere."""
    cell = Path(path).name.split(".")[0]
    name, ports, body = _subckt(Path(path).read_text(), f"{cell}__" + Path(path).name.split(".")[1])
    dev = n_r = n_c = 0
    cap = {}
    for ln in body:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        k = t[0][0].upper()
        if k in "XMQD":
            dev += 1
        elif k == "R":
            n_r += 1
        elif k == "C" and len(t) >= 4:
            n_c += 1
            a, b, v = net_of(t[1]), net_of(t[2]), _value(t[3])
            if a != b:
                for n in (a, b):
                    cap[n] = cap.get(n, 0.0) + v
    return {"devices": dev, "R": n_r, "C": n_c, "cap_fF": {n: c * 1e15 for n, c in cap.items()}}


# ---------------------------------------------------------------------------------------------- supply rails

RAIL_LAYERS = ("Metal4", "Metal5", "TopMetal1", "TopMetal2")


def rail_resistance(lef_path: Path) -> list[dict]:
    """End-to-end resistance (x = 0 to the cell width) of each supply band of a cell, from the LEF's power/ground
    pin rectangles and the sheet resistances of the kit's tech LEF (RESISTANCE RPERSQ): per layer Rsh * L / W,
    and all layers in parallel (the lower bound, as if the stitch vias were ideal; the upper bound is the best
    single layer, TopMetal2). Computed from drawn geometry, not extracted: Magic's R extraction gives one node
    per net port, not the two ends of a band."""
    from . import tech
    tl = tech.kit_path(tech.TECH_LEF)
    rsh = {}
    for m in re.finditer(r"^LAYER\s+(\S+)(.*?)^END\s+\1", tl.read_text(), re.S | re.M):
        r = re.search(r"RESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)", m.group(2))
        if r:
            rsh[m.group(1)] = float(r.group(1))
    text = Path(lef_path).read_text()
    width = float(re.search(r"SIZE\s+([0-9.]+)\s+BY", text).group(1))
    bands = {}
    for pm in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1", text, re.S | re.M):
        if not re.search(r"USE\s+(POWER|GROUND)", pm.group(2)):
            continue
        layer = None
        for ln in pm.group(2).splitlines():
            t = ln.split()
            if t[:1] == ["LAYER"]:
                layer = t[1]
            elif t[:1] == ["RECT"] and layer in RAIL_LAYERS:
                x1, y1, x2, y2 = map(float, t[1:5])
                if x2 - x1 < width - 1e-3:
                    continue                    # not a band across the cell
                # group the layers of one band by the Metal4 y-range they overlap
                key = next((k for k in bands if k[0] == pm.group(1) and y1 < k[2] and y2 > k[1]), None)
                if key is None:
                    key = (pm.group(1), y1, y2)
                    bands[key] = {}
                bands[key][layer] = rsh[layer] * width / (y2 - y1)
    out = []
    for (net, y1, y2), per in sorted(bands.items(), key=lambda kv: kv[0][1]):
        out.append({"net": net, "y": (y1, y2), "per_layer": per,
                    "parallel": 1.0 / sum(1.0 / r for r in per.values())})
    return out


# ---------------------------------------------------------------------------------------------- resistor heads

def head_check(model: str, w: float, l: float, work: Path, kpex=None) -> dict:
    """A bare kit resistor (Magic generator, as asdrvck.build draws it: guard ring for rppd, EXTBlock over rppd,
    pins P/N on the generator's Metal2 bars, SUB on the ring), extracted by Magic R+C and by klayout-pex *RC*,
    each against ngspice on the kit model at res_typ with the drawn w/l. Ohm, P->N at 1 mA, substrate at 0.
    Also kpex with its lateral head-poly resistors shorted, and with its contact resistors shorted, to show where
    its excess sits. `python -m asdrvck.pex --heads rppd 18 2.85`."""
    import klayout.db as kdb
    from . import tech
    from .build import generate_device
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    cell = "bare"
    ly = kdb.Layout()
    ly.read(str(generate_device(model, {"w": w, "l": l, "guard": 1 if model == "rppd" else 0, "bar": 0})))
    top = ly.top_cell()
    top.flatten(True)
    top.name = cell
    li = {n: ly.layer(*tech.layer(n)) for n in ("GatPoly", "Metal1", "Metal2", "EXTBlock")}
    lpin = {n: ly.layer(tech.layer(n)[0], 2) for n in ("Metal1", "Metal2")}
    ltxt = {n: ly.layer(tech.layer(n)[0], 25) for n in ("Metal1", "Metal2")}
    if model == "rppd":     # as asdrvck.build.Cell.res: Magic writes rppd without EXTBlock
        poly = kdb.Region(top.begin_shapes_rec(li["GatPoly"])).merged()
        top.shapes(li["EXTBlock"]).insert(kdb.Region(poly.bbox()).sized(int(round(tech.rule("Rsil_e") / ly.dbu))))
    m2 = sorted(kdb.Region(top.begin_shapes_rec(li["Metal2"])).merged().each(), key=lambda q: q.bbox().bottom)
    pins = []
    for name, poly in (("P", m2[-1]), ("N", m2[0])):
        b = poly.bbox()
        top.shapes(lpin["Metal2"]).insert(b)
        top.shapes(ltxt["Metal2"]).insert(kdb.Text(name, kdb.Trans(b.center().x, b.center().y)))
        pins.append(name)
    rings = [q for q in kdb.Region(top.begin_shapes_rec(li["Metal1"])).merged().each() if q.holes()]
    if rings:
        b = rings[0].bbox()
        bb = kdb.Box(b.left, b.bottom, b.left + 300, b.top)
        top.shapes(lpin["Metal1"]).insert(bb)
        top.shapes(ltxt["Metal1"]).insert(kdb.Text("SUB", kdb.Trans(bb.center().x, bb.center().y)))
    pins.append("SUB")          # the ring if drawn; else only the tools' substrate node (tied to it)
    ly.write(str(work / f"{cell}.gds"))
    (work / f"{cell}.lef").write_text("".join(f"  PIN {p}\n  END {p}\n" for p in pins))
    sub = "SUB"
    (work / f"{cell}.cdl").write_text(f".SUBCKT {cell} {' '.join(pins)}\nR1 P N {sub} {model} w={w}u l={l}u m=1\n"
                                      ".ENDS\n")
    nets = {"magic": extract(cell, "magic", work), "kpex_rc": extract(cell, "kpex", work, kpex=kpex,
                                                                       kpex_mode="RC")}
    kp = nets["kpex_rc"].read_text()
    for tag, keep in (("kpex_rc_no_head_poly", lambda a, b: not ("GatPoly" in a and "GatPoly" in b)),
                      ("kpex_rc_no_contacts", lambda a, b: not ("GatPoly" in a + b and "Metal1" in a + b))):
        lines = []
        for ln in kp.splitlines():
            t = ln.split()
            if t and t[0].startswith("Rext") and not keep(t[1], t[2]):
                t[3] = "1e-6"
                ln = " ".join(t)
            lines.append(ln)
        nets[tag] = work / f"{cell}.{tag}.spice"
        nets[tag].write_text("\n".join(lines) + "\n")
    deck = [f"* bare {model} w={w} l={l}", ".lib cornerRES.lib res_typ",
            f"XR0 a0 0 0 {model} w={w}u l={l}u m=1 b=0", "I0 0 a0 1m"]
    ports = " ".join({"P": "{n}", "N": "0", "SUB": "0"}[p] for p in pins)
    names = list(nets)
    for i, tag in enumerate(names, 1):
        # each netlist under its own subcircuit names (the cell name 'bare' appears in nothing else)
        own = work / f"heads_{tag}.spice"
        own.write_text(nets[tag].read_text().replace(cell, f"b_{tag}"))
        deck += [f".include {own.name}", f"X{i} {ports.format(n=f'a{i}')} b_{tag}", f"I{i} 0 a{i} 1m"]
    deck += [".control", "op"] + [f"echo RESULT {t} $&v(a{i})" for i, t in enumerate(["model"] + names)] + \
        [".endc", ".end"]
    (work / "heads.spice").write_text("\n".join(deck) + "\n")
    shutil.copy(tech.kit_path("libs.tech/ngspice/.spiceinit"), work / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(tech.pdk_root().parent))
    r = subprocess.run(["ngspice", "-b", "heads.spice"], cwd=work, capture_output=True, text=True, env=env,
                       timeout=120)
    out = {t[1]: float(t[2]) * 1e3 for t in (ln.split() for ln in r.stdout.splitlines()) if t[:1] == ["RESULT"]}
    if len(out) != len(names) + 1:
        raise PexError(f"head check: ngspice gave {out} (see {work}/heads.spice)\n{r.stdout[-800:]}")
    return out


# ---------------------------------------------------------------------------------------------- the report

def _one(cell, tool, build_dir, timeout, kpex, top_labels_only=False):
    try:
        p = extract(cell, tool, build_dir, timeout=timeout, kpex=kpex, top_labels_only=top_labels_only)
        info = json.loads((p.parent / f"{cell}.{SUFFIX[tool]}.json").read_text())
        info.update(summary(p))
        info["ok"] = True
    except PexError as e:
        info = {"cell": cell, "tool": tool, "ok": False, "error": str(e)}
    return info


def report(rows: dict, pins: dict, build_dir: Path = Path("build")) -> str:
    L = ["# Parasitic extraction: Magic (R+C) and klayout-pex 2.5D (C)", "",
         f"Measured by `python -m asdrvck.pex` (`make pex`) on {time.strftime('%Y-%m-%d')}, all cells and both tools "
         "in parallel (8 cores). Netlists: build/pex/<cell>/<cell>.magic_rc.spice and <cell>.kpex_c.spice "
         "(not committed); each is `.subckt <cell>` with the LEF pin order (= build/<cell>.spice), see "
         "`asdrvck.pex.extract`. Magic: `extract do resistance/capacitance/coupling`, `extresist all`, "
         "`ext2spice extresist on cthresh 0` on the flattened cell. kpex: `--2.5D --mode CC`.", "",
         "| cell | Magic s | Magic devices / R / C | kpex s | kpex devices / C |", "|---|---|---|---|---|"]
    for cell in pins:
        m, k = rows[(cell, "magic")], rows[(cell, "kpex")]
        ms = f"{m['seconds']:.1f} | {m['devices']} / {m['R']} / {m['C']}" if m["ok"] else f"failed | {m['error']}"
        ks = f"{k['seconds']:.1f} | {k['devices']} / {k['C']}" if k["ok"] else f"failed | {k['error']}"
        L.append(f"| {cell} | {ms} | {ks} |")
    L += ["", "## Total C per signal net: Magic vs klayout-pex", "",
          "Sum of every extracted capacitor on the net (to supplies, substrate and other nets; a coupling "
          "capacitor counts on both of its nets), fF. Ratio = Magic / kpex.", "",
          "| cell | net | Magic fF | kpex fF | ratio |", "|---|---|---|---|---|"]
    for cell, ps in pins.items():
        m, k = rows[(cell, "magic")], rows[(cell, "kpex")]
        for p in ps:
            if p.upper() in SUPPLIES:
                continue
            cm = m.get("cap_fF", {}).get(p) if m["ok"] else None
            ck = k.get("cap_fF", {}).get(p) if k["ok"] else None
            ratio = f"{cm / ck:.2f}" if cm and ck else "-"
            L.append(f"| {cell} | {p} | {cm if cm is None else f'{cm:.1f}'} | "
                     f"{ck if ck is None else f'{ck:.1f}'} | {ratio} |")
    ratios = [rows[(c, 'magic')]['cap_fF'][p] / rows[(c, 'kpex')]['cap_fF'][p] for c, ps in pins.items()
              for p in ps if p.upper() not in SUPPLIES and rows[(c, 'magic')]['ok'] and rows[(c, 'kpex')]['ok']
              and rows[(c, 'magic')]['cap_fF'].get(p) and rows[(c, 'kpex')]['cap_fF'].get(p)]
    if ratios:
        ratios.sort()
        L += ["", f"Magic/kpex over {len(ratios)} signal nets: min {ratios[0]:.2f}, median "
              f"{ratios[len(ratios) // 2]:.2f}, max {ratios[-1]:.2f}."]
    L += ["", "## Supply bands: end-to-end resistance", "",
          "Each supply band from x = 0 to the cell's width, all its layers (Metal4, Metal5, TopMetal1, TopMetal2 "
          "where drawn) in parallel, milliohm: Rsh x L / W per layer with the kit tech LEF's RESISTANCE RPERSQ "
          "(Metal4/5 0.103, TopMetal1 0.021, TopMetal2 0.0145 ohm/sq) on the LEF's pin rectangles "
          "(`asdrvck.pex.rail_resistance`). Computed from drawn geometry, not extracted (Magic reduces a net to one "
          "port node, so it cannot give the two ends of a band); a lower bound that takes the stitch vias as ideal. "
          "Bands listed bottom to top.", "",
          "| cell | " + " | ".join(["band %d" % i for i in range(1, 8)]) + " |", "|---|" + "---|" * 7]
    for cell in pins:
        lef = build_dir / f"{cell}.lef"
        if lef.exists():
            bands = rail_resistance(lef)
            L.append(f"| {cell} | " + " | ".join(f"{b['net']} {1e3 * b['parallel']:.0f}" for b in bands) + " |")
    L += ["", "Tool ports added or pins missing (tied / left open by the wrapper):", ""]
    for cell in pins:
        for tool in ("magic", "kpex"):
            r = rows[(cell, tool)]
            if r["ok"] and (r["extra_ports"] or r["missing_pins"] or r.get("internal_ports")):
                L.append(f"- {cell} {tool}: extra {' '.join(r['extra_ports']) or '-'} -> {SUBSTRATE}; "
                         f"kept internal {' '.join(r.get('internal_ports', [])) or '-'}; "
                         f"unconnected pins {' '.join(r['missing_pins']) or '-'}")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--build-dir", default="build")
    ap.add_argument("--report", default="reports/pex.md", help="'' for none; the hand-written part below "
                    "'<!-- hand-written -->' in an existing report is kept")
    ap.add_argument("--kpex", default=str(DEFAULT_KPEX))
    ap.add_argument("--tools", default="magic,kpex")
    ap.add_argument("--heads", action="store_true", help="cells = MODEL W L: the resistor-head check (head_check)")
    ap.add_argument("--timeout", type=float, default=900, help="seconds per cell and tool")
    ap.add_argument("-j", "--jobs", type=int, default=max(1, min(8, len(os.sched_getaffinity(0)))))
    ap.add_argument("--top-labels-only", action="store_true",
                    help="Magic: strip the subcells' labels first (see extract(); the terminations' wiring)")
    a = ap.parse_args(argv)
    b = Path(a.build_dir)
    if a.heads:
        model, w, l = a.cells[0], float(a.cells[1]), float(a.cells[2])
        res = head_check(model, w, l, b / "pex" / f"heads_{model}", kpex=a.kpex)
        print(f"bare {model} w {w} l {l}, P->N at res_typ (ohm): " + ", ".join(f"{k} {v:.2f}" for k, v in res.items()))
        return 0
    tools = a.tools.split(",")
    # check every input before running anything
    for cell in a.cells:
        for ext in ("gds",) + (("cdl",) if "kpex" in tools else ()):
            if not (b / f"{cell}.{ext}").exists():
                print(f"asdrvck.pex: error: {b / f'{cell}.{ext}'} not found (build the cell first: make cells)",
                      file=sys.stderr)
                return 2
    if "kpex" in tools and not (Path(a.kpex).exists() or shutil.which(a.kpex)):
        print(f"asdrvck.pex: error: kpex not found at {a.kpex} (make .venv-pex/.done)", file=sys.stderr)
        return 2
    try:
        pins = {c: lef_pins(b, c) for c in a.cells}
    except PexError as e:
        print(f"asdrvck.pex: error: {e}", file=sys.stderr)
        return 2
    jobs = [(c, t) for c in a.cells for t in tools]
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(lambda ct: _one(ct[0], ct[1], b, a.timeout, a.kpex, a.top_labels_only), jobs))
    rows = dict(zip(jobs, res))
    for c in a.cells:
        for t in ("magic", "kpex"):
            rows.setdefault((c, t), {"ok": False, "error": "not run"})
    text = report(rows, pins, b)
    if a.report:
        rp = Path(a.report)
        keep = ""
        if rp.exists() and "<!-- hand-written -->" in rp.read_text():
            keep = "\n<!-- hand-written -->" + rp.read_text().split("<!-- hand-written -->", 1)[1]
        rp.parent.mkdir(parents=True, exist_ok=True)
        rp.write_text(text + keep)
    print(text)
    return 0 if all(r["ok"] for r in res) else 1


if __name__ == "__main__":
    sys.exit(main())
