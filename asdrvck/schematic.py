"""Schematic views: the LVS reference of a cell comes from its hand-drawn xschem schematic, not from the cell file.

    xschem/<cell>.sch  --xschem (batch, the kit's xschemrc)-->  build/<cell>.sch.spice
                       --this module-->  build/<cell>.sch.cdl          (M/R elements: the kit's KLayout LVS)
                                         build/<cell>.sch.netgen.spice (X calls: Magic + netgen)

`python -m asdrvck.schematic CELL...` (or `make schematics`) does both steps for each cell.

Conversion rules (see /work/shared/notes/toolchain.md, "Kit LVS" and "Magic extraction and netgen"):
* MOS (sg13_lv/hv_nmos/pmos, pins D G S B): W is written as the TOTAL width w*m with m=1, L per finger, ng kept.
* Resistors (rppd, rsil, rhigh; pins P M and the body node): `R<name> P M BODY model w= l= m=1`, as the kit CDL.
  m must be 1 (a parallel resistor array is drawn as separate instances).
* MIM capacitors (cap_cmim; pins P M): `C<name> P M cap_cmim w= l= m=1`, as `asdrvck build` writes them (the kit
  LVS extracts cmim from the MIM layer with W and L); m must be 1.
* Taps (ptap1, ntap1): the kit LVS extracts a ptap1/ntap1 DEVICE only under a "sub!" label with the Substrate
  marker, or under a "well" label on NWell (rule_decks/general_derivations.lvs: ntap1_mk/ptap1_mk); our cells
  draw plain taps, which the deck treats as short connections (ntap/ptap). So a tap symbol in a schematic is a
  connection: its two nets are merged (a port name wins) and no device is written — the same as the CDL that
  `asdrvck build` writes (no tap elements).
* Cells of cells (lanes): an instance of another cell's symbol (xschem/<cell>.sym) is an X call of its subcircuit;
  xschem expands the called schematics, and each is written once, callees first.
Anything else in the netlist (other symbols, V/I sources, parameters on subcircuit calls) is an error.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import tech

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RES_MODELS = ("rppd", "rsil", "rhigh")
TAP_MODELS = ("ptap1", "ntap1")
CAP_MODELS = ("cap_cmim",)
ESD_MODELS = ("diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv")   # kit fixed-layout ESD diodes
XSCHEMRC = "libs.tech/xschem/xschemrc"
XSCHEM_DIR = Path("xschem")
PROJECT_XSCHEM = Path(__file__).resolve().parent.parent / "xschem"

_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SchematicError(Exception):
    pass


def si(value: str) -> float:
    """SPICE number -> float (SI units): '16u', '0.45u', '18e-6', '2.5meg'."""
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", value.strip().lower())
    if not m:
        raise SchematicError(f"not a number: {value!r}")
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


def _um(metres: float) -> str:
    return f"{round(metres * 1e6, 6):g}u"


@dataclass
class Dev:
    name: str          # element name without the 'X' of the kit's spiceprefix, e.g. 'MN1', 'R1'
    model: str
    nets: list         # MOS: D G S B; resistor: P M BODY
    W: float = 0.0     # metres; MOS: total width
    L: float = 0.0
    ng: int = 1


@dataclass
class Inst:
    """A call of another cell's subcircuit (a symbol xschem/<cell>.sym in a lane's schematic)."""
    name: str          # 'X<name>'
    model: str         # the called cell
    nets: list


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)  # Dev and Inst
    merged: dict = field(default_factory=dict)   # net -> net it was merged into by a tap
    subckts: list = field(default_factory=list)  # top only: the cells it calls, callees before callers


def _logical_lines(text: str):
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def _element(circ: Circuit, line: str, taps: list):
    tok = line.split()
    nodes, params = [], {}
    for t in tok[1:]:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k.lower()] = v
        else:
            nodes.append(t)
    if not nodes:
        raise SchematicError(f"cannot read element: {line!r}")
    model, nodes = nodes[-1], nodes[:-1]
    name = tok[0][1:] if tok[0][:1].upper() == "X" else tok[0]
    if model in MOS_MODELS:
        if len(nodes) != 4:
            raise SchematicError(f"{tok[0]}: a MOS has 4 pins, got {nodes}")
        m = int(si(params.get("m", "1")))
        circ.devices.append(Dev(name if name[:1].upper() == "M" else "M" + name, model, nodes,
                                si(params["w"]) * m, si(params["l"]), int(si(params.get("ng", "1")))))
    elif model in RES_MODELS:
        if len(nodes) != 3:
            raise SchematicError(f"{tok[0]}: a resistor has pins P M and a body node, got {nodes}")
        if int(si(params.get("m", "1"))) != 1:
            raise SchematicError(f"{tok[0]}: m != 1 on a resistor; draw the parallel resistors as instances")
        if int(si(params.get("b", "0"))) != 0:
            raise SchematicError(f"{tok[0]}: b (bends) != 0 is not drawn by our cells")
        circ.devices.append(Dev(name if name[:1].upper() == "R" else "R" + name, model, nodes,
                                si(params["w"]), si(params["l"])))
    elif model in CAP_MODELS:
        if len(nodes) != 2:
            raise SchematicError(f"{tok[0]}: a MIM capacitor has 2 pins, got {nodes}")
        if int(si(params.get("m", "1"))) != 1:
            raise SchematicError(f"{tok[0]}: m != 1 on a capacitor; draw the parallel capacitors as instances")
        circ.devices.append(Dev(name if name[:1].upper() == "C" else "C" + name, model, nodes,
                                si(params["w"]), si(params["l"])))
    elif model in ESD_MODELS:
        # kit symbols sg13g2_pr/diodev*_*kv.sym: pins vdd pad vss, lvs_format "D@name @pinlist @model m=@m"
        if len(nodes) != 3:
            raise SchematicError(f"{tok[0]}: an ESD diode has pins vdd pad vss, got {nodes}")
        if int(si(params.get("m", "1"))) != 1:
            raise SchematicError(f"{tok[0]}: m != 1 on an ESD diode; draw each device as an instance")
        circ.devices.append(Dev(name if name[:1].upper() == "D" else "D" + name, model, nodes))
    elif model in TAP_MODELS:
        if len(nodes) != 2:
            raise SchematicError(f"{tok[0]}: a tap has 2 pins, got {nodes}")
        taps.append(nodes)
    elif tok[0][:1].upper() == "X" and not params:
        circ.devices.append(Inst("X" + name, model, nodes))   # checked against the definitions in parse()
    else:
        raise SchematicError(f"{tok[0]}: model {model!r} is not a kit device this converter knows")


def _merge_taps(circ: Circuit, taps: list):
    """Taps are short connections (module docstring): merge their nets, a port name wins."""
    for a, b in taps:
        a, b = circ.merged.get(a, a), circ.merged.get(b, b)
        if a == b:
            continue
        if a in circ.ports and b in circ.ports:
            raise SchematicError(f"{circ.name}: a tap shorts two ports {a} and {b}")
        keep, gone = (b, a) if b in circ.ports else (a, b)
        for k, v in list(circ.merged.items()):
            if v == gone:
                circ.merged[k] = keep
        circ.merged[gone] = keep
    for d in circ.devices:
        d.nets = [circ.merged.get(n, n) for n in d.nets]


def parse(text: str) -> Circuit:
    """Parse an xschem SPICE netlist written with top_is_subckt: the first .subckt is the cell; further .subckt
    definitions are the cells it instances (a lane), kept in `subckts`, callees before callers."""
    defs = {}
    circ, taps = None, []
    for line in _logical_lines(text):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            if circ is not None:
                raise SchematicError(f"nested .subckt {tok[1]} inside {circ.name}")
            circ, taps = Circuit(tok[1], tok[2:]), []
            if circ.name in defs:
                raise SchematicError(f"subckt {circ.name} defined twice")
            continue
        if key == ".ends":
            if circ is None:
                raise SchematicError(".ends without .subckt")
            _merge_taps(circ, taps)
            defs[circ.name] = circ
            circ = None
            continue
        if key == ".end":
            break
        if key.startswith("."):
            raise SchematicError(f"unexpected control line in a cell schematic: {line!r}")
        if circ is None:
            raise SchematicError(f"element outside .subckt: {line!r} (netlist with top_is_subckt=1)")
        _element(circ, line, taps)
    if circ is not None:
        raise SchematicError(f"{circ.name}: no .ends")
    if not defs:
        raise SchematicError("no .subckt in the schematic netlist")
    top = next(iter(defs.values()))
    order, state = [], {}

    def visit(c: Circuit):
        if state.get(c.name) == 1:
            raise SchematicError(f"recursive instance of {c.name}")
        if state.get(c.name) == 2:
            return
        state[c.name] = 1
        for d in c.devices:
            if isinstance(d, Inst):
                if d.model not in defs:
                    raise SchematicError(f"{c.name}: {d.name} calls {d.model!r}, which has no schematic definition")
                callee = defs[d.model]
                if len(d.nets) != len(callee.ports):
                    raise SchematicError(f"{c.name}: {d.name} has {len(d.nets)} pins, {d.model} has "
                                         f"{len(callee.ports)}")
                visit(callee)
        state[c.name] = 2
        if c is not top:
            order.append(c)

    visit(top)
    top.subckts = order
    return top


def _write_one(circ: Circuit, style: str) -> list:
    cdl = style == "cdl"
    x = "" if cdl else "X"
    lines = [f"{'.SUBCKT' if cdl else '.subckt'} {circ.name} {' '.join(circ.ports)}"]
    for d in circ.devices:
        if isinstance(d, Inst):
            lines.append(f"{d.name} {' '.join(d.nets)} {d.model}")
        elif d.model in MOS_MODELS:
            w, l = ("W", "L") if cdl else ("w", "l")
            lines.append(f"{x}{d.name} {' '.join(d.nets)} {d.model} {w}={_um(d.W)} {l}={_um(d.L)} ng={d.ng} m=1")
        elif d.model in CAP_MODELS:
            lines.append(f"{x}{d.name} {' '.join(d.nets)} {d.model} w={_um(d.W)} l={_um(d.L)} m=1")
        elif d.model in ESD_MODELS:
            lines.append(f"{x}{d.name} {' '.join(d.nets)} {d.model} m=1")
        else:
            lines.append(f"{x}{d.name} {' '.join(d.nets)} {d.model} w={_um(d.W)} l={_um(d.L)} m=1"
                         + ("" if cdl else " b=0"))
    return lines + [".ENDS" if cdl else ".ends"]


def write(circ: Circuit, style: str, source: str = "") -> str:
    """'cdl': M/R elements for the kit's KLayout LVS; 'spice': X calls for netgen (and ngspice). Cells of cells:
    one subcircuit per called cell (callees first), then the top with X calls, as `asdrvck build` writes them."""
    lines = [f"* {circ.name}: LVS reference converted by asdrvck.schematic from {source or 'the xschem netlist'}"]
    for c in circ.subckts + [circ]:
        lines += _write_one(c, style)
    return "\n".join(lines + [""])


def xschem_netlist(sch: Path, out_dir: Path) -> Path:
    """Netlist one schematic in batch with the kit's xschemrc -> out_dir/<stem>.sch.spice."""
    sch, out_dir = Path(sch).resolve(), Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{sch.stem}.sch.spice"
    out.unlink(missing_ok=True)
    env = dict(os.environ)
    env["PDK_ROOT"] = str(tech.pdk_root().parent)
    env["PDK"] = "ihp-sg13g2"
    # the schematic's own folder first, then the project's xschem/: cell symbols (<cell>.sym) of lanes resolve
    env["XSCHEM_USER_LIBRARY_PATH"] = f"{sch.parent}:{PROJECT_XSCHEM}"
    r = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(tech.kit_path(XSCHEMRC)),
                        "--tcl", "set top_is_subckt 1", "-o", str(out_dir), "-N", out.name, str(sch)],
                       capture_output=True, text=True, env=env, cwd=out_dir, timeout=120)
    log = r.stdout + r.stderr
    (out_dir / f"{sch.stem}.sch.log").write_text(log)
    bad = [ln for ln in log.splitlines() if re.search(r"not found|error|cannot|unable", ln, re.I)]
    if r.returncode != 0 or not out.exists() or bad:
        raise SchematicError(f"xschem failed on {sch} (exit {r.returncode}): " + "; ".join(bad[:5]))
    return out


def views(cell: str, xschem_dir: Path = XSCHEM_DIR, build_dir: Path = Path("build")) -> dict:
    """xschem/<cell>.sch -> build/<cell>.sch.spice, .sch.cdl, .sch.netgen.spice; returns their paths."""
    sch = Path(xschem_dir) / f"{cell}.sch"
    if not sch.exists():
        raise SchematicError(f"no schematic {sch}")
    raw = xschem_netlist(sch, build_dir)
    circ = parse(raw.read_text())
    if circ.name != cell:
        raise SchematicError(f"{sch}: top subckt is {circ.name!r}, expected {cell!r}")
    b = Path(build_dir)
    cdl, spice = b / f"{cell}.sch.cdl", b / f"{cell}.sch.netgen.spice"
    cdl.write_text(write(circ, "cdl", str(sch)))
    spice.write_text(write(circ, "spice", str(sch)))
    return {"raw": raw, "cdl": cdl, "spice": spice, "ports": list(circ.ports), "devices": circ.devices}


def reference(cell: str, build_dir: Path = Path("build")) -> tuple:
    """The LVS reference pair (cdl, spice) of a cell, from its schematic (never the cell file's device list)."""
    b = Path(build_dir)
    return b / f"{cell}.sch.cdl", b / f"{cell}.sch.netgen.spice"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="cell names (default: every xschem/*.sch)")
    ap.add_argument("--xschem-dir", default=str(XSCHEM_DIR))
    ap.add_argument("--build-dir", default="build")
    a = ap.parse_args(argv)
    cells = a.cells or sorted(p.stem for p in Path(a.xschem_dir).glob("*.sch"))
    rc = 0
    for c in cells:
        try:
            v = views(c, Path(a.xschem_dir), Path(a.build_dir))
            print(f"{c}: {len(v['devices'])} devices -> {v['cdl']} {v['spice']}")
        except SchematicError as e:
            print(f"{c}: ERROR {e}", file=sys.stderr)
            rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
