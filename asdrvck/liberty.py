"""Liberty (NLDM) of every shipped cell; the logic cells characterised by our own ngspice harness on the
Magic-extracted RC netlist.

    python -m asdrvck.liberty [--cells lshift ...] [--corners typ ...] [--jobs N] [--merge DIR ...]   (make liberty)
    python -m asdrvck.liberty --write-only          (no simulation: rewrite the files from what they hold + the LEF)

writes lib/asdrvck_{typ_1p2V_3p3V_25C,slow_1p08V_3p0V_125C,fast_1p32V_3p6V_m40C}.lib: the kit's sg13g2_io corner
names, supplies and temperatures (libs.ref/sg13g2_io/lib/sg13g2_io_<corner>.lib: voltage_map vdd/iovdd,
nom_temperature), with the kit's model corners (mos_tt/res_typ, mos_ss/res_wcs, mos_ff/res_bcs).
Every cell with a lef/<cell>.lef is in every file: area = the LEF SIZE, pg_pins = the LEF's POWER/GROUND pins,
pins = the LEF's signal pins (direction from the LEF for the untimed ones), read when the file is written.
Timed cells (SPECS: lshift, lvds_tx, lvds_rx, ls_up, ls_dn, lvds_c) carry NLDM tables; the others (bias,
terminations, amplifiers, slices, the lanes vm_driver and
hybrid_tx) carry pins and supplies only. A run of some cells replaces those cells; every other timed cell is read
back from the existing file (results_from_lib: the .lib is the store of a corner's runs) or from the same-named file
in a --merge folder.
Pad cells (LEF CLASS PAD): pad_cell, and is_pad on the cell file's PAD_NETS pins.
Level shifters (lshift, ls_up LH; ls_dn HL): is_level_shifter, level_shifter_type, std_cell_main_rail on VDD,
input_signal_level, input/output_voltage_range = the span of the supply over the three corners.

Extraction: asdrvck.pex.extract(cell, tool='magic', build_dir=...) if that exists, else Magic here
(build/liberty/<cell>/): `gds read; load CELL; extract do resistance/capacitance/coupling; extract all;
extresist all; ext2spice lvs, cthresh 0, rthresh 0, extresist on, subcircuit top on` -> CELL_rc.spice.

One ngspice transient per table point (7 input slews x 7 loads, all points of all corners in parallel, one
ngspice thread each): the input ramps (linear, 10-90 % time = the index slew) up at T1 and down at T2; `wrdata`
dumps the node voltages and source currents; Python measures
- delay: input 50 % -> output 50 %; transition: output 10-90 % (the kit io library's thresholds);
  for lvds_tx outputs (swing ~0.35 V around 1.2 V, never crossing 50 % of VDDIO) the 50 % and 10/90 % points are
  of the output's own settled swing (low, high levels at the end of each half-period);
  for lvds_rx inputs (INP/INN, +-100 mV around 1.2 V) the input reference is the INP/INN crossing;
- internal energy per arc and per power pin: V * integral(i - i_static) over the half-period, minus 1/2 C V^2 per
  full-swing output load on its own supply (the switching energy STA adds itself); the whole event is booked on
  the first output of the cell (the other outputs get no internal_power: no double count);
- leakage per power pin: V * static current at the end of each half-period, per input state (`when`) and mean;
  on lvds_tx/lvds_rx this is the bias current of the current source/comparator, not device leakage;
- input pin capacitance: charge delivered by the input source over the rising (falling) half-period / swing,
  at the middle slew and smallest load.
Test conditions outside the cells: lvds_tx: 100 ohm between OUTP and OUTN (TIA/EIA-644 standard load), VBP from
3.5 mA into a diode-connected replica of MCS, VBN from a low-passed common-mode loop holding 1.2 V (as
sim/lvds_tx_dc.spice), DP and DN driven complementary 0/VDDIO; lvds_rx: VBP from 300 uA into a replica of MT (as
sim/lvds_rx_tran.spice), INP/INN complementary +-100 mV around 1.2 V; ls_up: A 0/VDD; ls_dn: A
0/VDDIO (its only supply is VDD); lvds_c: 100 ohm between OUTUP and OUTUN and between OUTDP and OUTDN, the load on
each of the four pad pins, VBP from 100 uA into a replica of the bias cell's MPD, DP and DN complementary 0/VDDIO,
each output measured on its port's differential voltage (OUTUP: v(OUTUP) - v(OUTUN), OUTUN: the negative, ...;
own swing, +-0.24 V): the single-ended pins carry the common-mode loops' slow recovery (typ, 2.5 ns slew, 14 pF:
U port's common mode -52/+90 mV around its 2.473 V after an edge, still 27 mV off at the end of the 13.45 ns
half-period, against a 0.12 V single-ended swing: no 10 % level on a pin), which the differential voltage cancels.
Replicas sit on their own supply source.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import tech

ROOT = Path(__file__).resolve().parent.parent

# the kit's sg13g2_io corners (file names of libs.ref/sg13g2_io/lib), with the model corners we simulate them at
CORNERS = {
    "typ_1p2V_3p3V_25C": dict(mos="mos_tt", res="res_typ", vdd=1.2, vio=3.3, temp=25),
    "slow_1p08V_3p0V_125C": dict(mos="mos_ss", res="res_wcs", vdd=1.08, vio=3.0, temp=125),
    "fast_1p32V_3p6V_m40C": dict(mos="mos_ff", res="res_bcs", vdd=1.32, vio=3.6, temp=-40),
}
KIT_IO_LIB = "libs.ref/sg13g2_io/lib/sg13g2_io_{}.lib"
KIT_STD_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def _floats(s):
    return [float(v) for v in s.split(",")]


def kit_indices() -> dict:
    """Index ranges read from the kit: 'core' = the stdcell 7x7 delay template; 'pad' = the pad cells' input
    slews and the union of their output-load indices (1 ... 15 pF), 7 points."""
    std = tech.kit_path(KIT_STD_LIB).read_text()
    m = re.search(r"lu_table_template \(TIMING_DELAY_7x7ds1\) \{.*?index_1 \(\"([^\"]+)\"\);\s*index_2 \(\"([^\"]+)\"\)",
                  std, re.S)
    io = tech.kit_path(KIT_IO_LIB.format("typ_1p2V_3p3V_25C")).read_text()
    loads, slews = set(), None
    for cell in ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA"):
        blk = io[io.index(f"cell ({cell})"):]
        t = re.search(r"cell_rise \(\w+\) \{\s*index_1 \(\"([^\"]+)\"\);\s*index_2 \(\"([^\"]+)\"\)", blk)
        slews = _floats(t.group(1))
        loads |= set(_floats(t.group(2)))
    loads = sorted(loads)
    if len(loads) > 7:      # keep both ends and spread the rest
        idx = sorted({round(i * (len(loads) - 1) / 6) for i in range(7)})
        loads = [loads[i] for i in idx]
    return {"core": (_floats(m.group(1)), _floats(m.group(2))), "pad": (slews, loads)}


# ---- the cells ----
# drive: node -> (low, high, +1 rises at T1 / -1 falls at T1); values are functions of the corner
# inputs: timed input pin -> (related power, related ground); outputs: pin -> dict(power, ground, swing 'full'|'own',
# function, arcs [(related, sense)]); extra: bench text outside the cell (str or function of the corner);
# level: level-shifter data (type LH/HL, the supply the input swings to, the output's), or None.
# Every other LEF pin of a cell is written without timing (analog bias, passive nodes), related to the cell's 3.3 V
# supply pair if it has one (ANALOG_RELATED overrides).
SPECS = {
    "lshift": dict(
        template="core", ref="IN",
        drive={"IN": (lambda c: 0.0, lambda c: c["vdd"], +1)},
        inputs={"IN": ("VDD", "VSS")},
        outputs={"OUT": dict(power="VDDIO", ground="VSSIO", swing="full", function="IN",
                             arcs=[("IN", "positive_unate")]),
                 "OUTB": dict(power="VDDIO", ground="VSSIO", swing="full", function="!IN",
                              arcs=[("IN", "negative_unate")])},
        extra="", level=dict(type="LH", main="VDD", inp="VDD", out="VDDIO"), states=("IN", "!IN")),
    "lvds_tx": dict(
        template="pad", ref="DP",
        drive={"DP": (lambda c: 0.0, lambda c: c["vio"], +1), "DN": (lambda c: 0.0, lambda c: c["vio"], -1)},
        inputs={"DP": ("VDDIO", "VSSIO"), "DN": ("VDDIO", "VSSIO")},
        outputs={"OUTP": dict(power="VDDIO", ground="VSSIO", swing="own", function="!DN",
                              arcs=[("DN", "negative_unate")]),
                 "OUTN": dict(power="VDDIO", ground="VSSIO", swing="own", function="!DP",
                              arcs=[("DP", "negative_unate")])},
        extra="""IREF VBP 0 3.5m
XREF VBP VBP VDDIO_B VDDIO_B sg13_hv_pmos w=240u l=0.5u ng=12
BCM VBNX 0 V=1.0 + 20*((V(OUTP)+V(OUTN))/2 - 1.2)
RCM VBNX VBN 1k
CCM VBN 0 1n
RL OUTP OUTN 100
""", level=None, states=("DP&!DN", "!DP&DN")),
    "lvds_rx": dict(
        template="core", ref="INP",
        drive={"INP": (lambda c: 1.1, lambda c: 1.3, +1), "INN": (lambda c: 1.1, lambda c: 1.3, -1)},
        inputs={"INP": ("VDDIO", "VSSIO"), "INN": ("VDDIO", "VSSIO")},
        outputs={"OUT": dict(power="VDD", ground="VSS", swing="full", function="INP",
                             arcs=[("INP", "positive_unate"), ("INN", "negative_unate")])},
        extra="""IREF VBP 0 300u
XREF VBP VBP VDDIO_B VDDIO_B sg13_hv_pmos w=40u l=1u ng=4
""", level=None, states=("INP&!INN", "!INP&INN")),
    # the row level shifters (cells/ls_up.py, cells/ls_dn.py): A -> X, no bench parts outside the cell
    "ls_up": dict(
        template="core", ref="A",
        drive={"A": (lambda c: 0.0, lambda c: c["vdd"], +1)},
        inputs={"A": ("VDD", "VSS")},
        outputs={"X": dict(power="VDDIO", ground="VSS", swing="full", function="A",
                           arcs=[("A", "positive_unate")])},
        extra="", level=dict(type="LH", main="VDD", inp="VDD", out="VDDIO"), states=("A", "!A")),
    # ls_dn has no VDDIO pin: its input swings to VDDIO (input_signal_level), its only supply is VDD
    "ls_dn": dict(
        template="core", ref="A",
        drive={"A": (lambda c: 0.0, lambda c: c["vio"], +1)},
        inputs={"A": ("VDD", "VSS")},
        outputs={"X": dict(power="VDD", ground="VSS", swing="full", function="A",
                           arcs=[("A", "positive_unate")])},
        extra="", level=dict(type="HL", main="VDD", inp="VDDIO", out="VDD"), states=("A", "!A")),
    # lvds_c: two ports carrying the same data (verilog/asdrvck.v: OUTUP = OUTDP = DP, OUTUN = OUTDN = DN), each port
    # loaded as lvds_tx's (100 ohm between its pair, the load on each pad pin); both common-mode loops and VBN are
    # inside the cell, VBP as the bias cell makes it (IREF 100 uA into its MPD 2 x 3.43 / 0.50, cells/bias.py; the
    # same replica as asdrvck/vectors.py's lvds_c bench). Extracted with the subcells' labels stripped (pex=). KLU:
    # the same numbers to 6 digits as the default solver on its 39k-resistor netlist, in half the time (measured).
    "lvds_c": dict(
        template="pad", ref="DP",
        drive={"DP": (lambda c: 0.0, lambda c: c["vio"], +1), "DN": (lambda c: 0.0, lambda c: c["vio"], -1)},
        inputs={"DP": ("VDDIO", "VSSIO"), "DN": ("VDDIO", "VSSIO")},
        outputs={"OUTUP": dict(power="VDDIO", ground="VSSIO", swing="own", diff="OUTUN", function="DP",
                               arcs=[("DP", "positive_unate")]),
                 "OUTUN": dict(power="VDDIO", ground="VSSIO", swing="own", diff="OUTUP", function="DN",
                               arcs=[("DN", "positive_unate")]),
                 "OUTDP": dict(power="VDDIO", ground="VSSIO", swing="own", diff="OUTDN", function="DP",
                               arcs=[("DP", "positive_unate")]),
                 "OUTDN": dict(power="VDDIO", ground="VSSIO", swing="own", diff="OUTDP", function="DN",
                               arcs=[("DN", "positive_unate")])},
        extra="""IBP VBP 0 100u
XRP VBP VBP VDDIO_B VDDIO_B sg13_hv_pmos w=6.86u l=0.5u ng=2
RLU OUTUP OUTUN 100
RLD OUTDP OUTDN 100
.options klu
""", level=None, states=("DP&!DN", "!DP&DN"), pex=dict(top_labels_only=True)),
}
# specs whose tables are not in every corner's file yet (tests/test_liberty.py wants every SPECS cell timed at every
# corner): simulated with the harness (sim_point, check_arc) but written with pins only. A cell moves into SPECS
# when `python -m asdrvck.liberty --cells <cell>` has run at the three corners.
PENDING_SPECS = {
}
# the kit's sg13g2_LevelUp, simulated from its CDL (ports renamed to ours) for reports/liberty.md only
REF_SPECS = {
    "sg13g2_LevelUp": dict(
        template="core", ref="IN",
        drive={"IN": (lambda c: 0.0, lambda c: c["vdd"], +1)},
        inputs={"IN": ("VDD", "VSS")},
        outputs={"OUT": dict(power="VDDIO", ground="VSS", swing="full", function="IN",
                             arcs=[("IN", "positive_unate")])},
        extra="", level=dict(type="LH", main="VDD", inp="VDD", out="VDDIO"), states=("IN", "!IN")),
}
ALL_SPECS = {**SPECS, **PENDING_SPECS, **REF_SPECS}
SUPPLIES = ("VDDIO", "VDD")
GROUNDS = ("VSSIO", "VSS")
# untimed pins whose domain is not the cell's 3.3 V pair: pin -> (power, ground), per cell
ANALOG_RELATED = {}
T1 = 0.2e-9


def extra_text(cell: str, corner: dict) -> str:
    e = ALL_SPECS[cell]["extra"]
    return (e(corner) if callable(e) else e).strip()


# ---- what the LEF says (read at generation time: sizes and pins change with the layout) ----
def lef_path(cell: str) -> Path:
    return ROOT / "lef" / f"{cell}.lef"


def lef_cells() -> list[str]:
    """Every shipped cell: one lef/<cell>.lef each."""
    return sorted(p.stem for p in (ROOT / "lef").glob("*.lef"))


def lef_info(cell: str) -> dict:
    """{'size': (w, h), 'pins': {name: (direction, use)}} in LEF order, from lef/<cell>.lef."""
    text = lef_path(cell).read_text()
    m = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\b(.*?)^\s*END\s+{re.escape(cell)}\b", text, re.S | re.M)
    if not m:
        raise LibertyError(f"{lef_path(cell)}: no MACRO {cell}")
    body = m.group(1)
    s = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
    pins = {}
    for pm in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", body, re.S | re.M):
        d = re.search(r"DIRECTION\s+(\w+)", pm.group(2))
        u = re.search(r"USE\s+(\w+)", pm.group(2))
        pins[pm.group(1)] = ((d.group(1) if d else "INOUT").upper(), (u.group(1) if u else "SIGNAL").upper())
    return {"size": (float(s.group(1)), float(s.group(2))), "pins": pins}


def pad_pins(cell: str) -> list[str]:
    """Pad-facing pins of a LEF CLASS PAD cell: the cell file's PAD_NETS (cells/<cell>.py, read as text)."""
    if not re.search(r"^\s*CLASS\s+PAD\b", lef_path(cell).read_text(), re.M):
        return []
    src = ROOT / "cells" / f"{cell}.py"
    m = re.search(r"^PAD_NETS\s*=\s*(\{[^}]*\})", src.read_text(), re.M) if src.is_file() else None
    if not m:
        raise LibertyError(f"{cell}: LEF CLASS PAD but no PAD_NETS in {src}")
    import ast
    return list(ast.literal_eval(m.group(1)))


def lef_area(cell: str) -> float:
    w, h = lef_info(cell)["size"]
    return w * h


def cell_supplies(cell: str) -> tuple[list, list]:
    """(power pins, ground pins) of a cell, in our order (VDDIO, VDD / VSSIO, VSS) and as its LEF has them."""
    pins = lef_info(cell)["pins"] if lef_path(cell).is_file() else {}
    pw = [p for p in SUPPLIES if pins.get(p, ("", ""))[1] == "POWER"]
    gd = [p for p in GROUNDS if pins.get(p, ("", ""))[1] == "GROUND"]
    return pw, gd


class LibertyError(RuntimeError):
    pass


# ---- extraction ----
MAGIC_SCRIPT = """gds read {gds}
load {cell}
select top cell
extract path {out}
extract do resistance
extract do capacitance
extract do coupling
extract all
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice subcircuit top on
ext2spice -o {out}/{cell}_rc.spice
quit -noprompt
"""


def extract(cell: str, gds: Path, out_dir: Path) -> Path:
    """Magic-extracted netlist with R and C of build/CELL.gds; subcircuit CELL with the layout's ports.
    Absolute path (ngspice runs in a scratch folder)."""
    try:
        from . import pex
        has_pex = hasattr(pex, "extract")
    except Exception:       # the shared helper is another engineer's work: fall back to our own Magic script
        has_pex = False
    opts = ALL_SPECS.get(cell, {}).get("pex", {})      # e.g. top_labels_only=True (lvds_c)
    if opts and not has_pex:
        raise LibertyError(f"{cell}: extraction options {opts} need asdrvck.pex.extract")
    if has_pex:
        # the project's Magic R+C flow, into our own folder (nothing shared is rewritten under a running job)
        out = Path(out_dir).resolve() / "pex"
        p = pex.extract(cell, tool="magic", build_dir=Path(gds).parent, out_dir=out, **opts)
        if not (p and Path(p).is_file() and re.search(rf"^\.subckt {cell}\b", Path(p).read_text(), re.M | re.I)):
            raise LibertyError(f"asdrvck.pex.extract({cell}) gave no netlist with .subckt {cell}")
        return Path(p).resolve()
    out_dir = Path(out_dir).resolve()
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    (out_dir / "x.tcl").write_text(MAGIC_SCRIPT.format(gds=Path(gds).resolve(), cell=cell, out=out_dir))
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(tech.kit_path(tech.MAGICRC)), "x.tcl"],
                       cwd=out_dir, capture_output=True, text=True, timeout=600)
    net = out_dir / f"{cell}_rc.spice"
    if not net.is_file():
        raise LibertyError(f"magic extraction of {cell} failed: {r.stdout[-500:]} {r.stderr[-500:]}")
    return net


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt {cell}((?:[ \t]+\S+)+)", netlist.read_text(), re.M | re.I)
    if not m:
        raise LibertyError(f"{netlist}: no .subckt {cell}")
    return m.group(1).split()


# ---- one table point ----
def deck(cell: str, netlist: Path, corner: dict, slew: float, load: float, half: float, ports=None) -> str:
    spec = ALL_SPECS[cell]
    ports = ports or subckt_ports(netlist, cell)
    ramp = slew / 0.8 * 1e-9
    t2 = T1 + half
    tend = T1 + 2 * half
    L = [f"* {cell}: slew {slew} ns, load {load} pF, {corner['mos']} VDD {corner['vdd']} VDDIO {corner['vio']} "
         f"T {corner['temp']}",
         f".lib cornerMOSlv.lib {corner['mos']}", f".lib cornerMOShv.lib {corner['mos']}",
         f".lib cornerRES.lib {corner['res']}", f".include {netlist}", f".temp {corner['temp']}",
         f"V_VDDIO VDDIO 0 {corner['vio']}", f"V_VDDIO_B VDDIO_B 0 {corner['vio']}", f"V_VDD VDD 0 {corner['vdd']}",
         "V_VSS VSS 0 0", "V_VSSIO VSSIO 0 0"]
    for node, (lo, hi, pol) in spec["drive"].items():
        a, b = (lo(corner), hi(corner)) if pol > 0 else (hi(corner), lo(corner))
        L.append(f"V_{node} {node} 0 PWL(0 {a} {T1:.4e} {a} {T1 + ramp:.4e} {b} {t2:.4e} {b} {t2 + ramp:.4e} {a})")
    for pin, o in spec["outputs"].items():
        L.append(f"C_{pin} {pin} 0 {load}p")
    L.append(extra_text(cell, corner))
    L.append(f"X1 {' '.join(ports)} {cell}")
    vecs = [f"v({n})" for n in list(spec["drive"]) + list(spec["outputs"])]
    vecs += [f"i(V_{n})" for n in list(spec["drive"]) + list(SUPPLIES)]
    L += [f".tran {tstep(cell):.3e} {tend:.4e}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          "run", f"wrdata out.txt {' '.join(vecs)}", ".endc", ".end"]
    return "\n".join(L) + "\n"


def half_period(cell: str, slew: float, load: float) -> float:
    """Time the inputs are held after each edge: the input ramp, the delay and the output edge, with margin
    (pad: 100 ohm || C settles with tau = 50 ohm * C per side)."""
    ramp = slew / 0.8 * 1e-9
    if ALL_SPECS[cell]["template"] == "pad":
        return 2 * ramp + 3e-9 + 0.3e-9 * load
    return 2 * ramp + 4e-9 + 8e-9 * load


def tstep(cell: str) -> float:
    """ngspice's maximum time step (= the .tran step here): 10 ps on the core-facing cells (output edges from
    ~0.1 ns), 25 ps on the pad-facing ones (edges from ~0.3 ns)."""
    return 25e-12 if ALL_SPECS[cell]["template"] == "pad" else 10e-12


def run_ngspice(text: str, timeout=900, want="wrdata"):
    with tempfile.TemporaryDirectory(prefix="asdrvck-lib-") as d:
        d = Path(d)
        shutil.copy(tech.kit_path("libs.tech/ngspice/.spiceinit"), d / ".spiceinit")
        (d / "deck.spice").write_text(text)
        env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2", PDK_ROOT=str(tech.pdk_root().parent))
        r = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=d, capture_output=True, text=True,
                           timeout=timeout, env=env)
        out = d / "out.txt"
        if want == "stdout":
            if r.returncode != 0:
                raise LibertyError(f"ngspice failed: {(r.stdout + r.stderr)[-800:]}")
            return r.stdout
        if not out.is_file():
            raise LibertyError(f"ngspice failed: {(r.stdout + r.stderr)[-800:]}")
        lines = out.read_text().split("\n")
    names = lines[0].split()
    cols = {n.lower(): [] for n in names}
    keys = list(cols)
    for ln in lines[1:]:
        vals = ln.split()
        if len(vals) != len(keys):
            continue
        for k, v in zip(keys, vals):
            cols[k].append(float(v))
    return cols


def _cross(t, v, level, t0, t1, rising):
    """First time in [t0, t1] at which v crosses level in the given direction (linear interpolation)."""
    for i in range(1, len(t)):
        if t[i] < t0:
            continue
        if t[i - 1] > t1:
            break
        a, b = v[i - 1] - level, v[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a) if b != a else t[i]
    return None


def _integ(t, y, t0, t1):
    s = 0.0
    for i in range(1, len(t)):
        a, b = max(t[i - 1], t0), min(t[i], t1)
        if b <= a:
            continue
        f = lambda x: y[i - 1] + (y[i] - y[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])
        s += (f(a) + f(b)) / 2 * (b - a)
    return s


def _avg(t, y, t0, t1):
    return _integ(t, y, t0, t1) / (t1 - t0)


def measure(cell: str, cols: dict, corner: dict, slew: float, load: float, half: float) -> dict:
    spec = ALL_SPECS[cell]
    t = cols["time"]
    ramp = slew / 0.8 * 1e-9
    t2, tend = T1 + half, T1 + 2 * half
    win = min(0.5e-9, half / 10)
    lo, hi, pol = spec["drive"][spec["ref"]]
    vin = cols[f"v({spec['ref'].lower()})"]
    mid_in = (lo(corner) + hi(corner)) / 2
    tin = {1: _cross(t, vin, mid_in, T1 - 1e-12, t2, pol > 0), 2: _cross(t, vin, mid_in, t2 - 1e-12, tend, pol < 0)}
    res = {"out": {}, "energy": {}, "leak": {}, "cap": {}}
    vref = {"VDDIO": corner["vio"], "VDD": corner["vdd"]}
    for pin, o in spec["outputs"].items():
        v = cols[f"v({pin.lower()})"]
        if o.get("diff"):       # the port's differential voltage pin - partner (its common mode cancels)
            v = [a - b for a, b in zip(v, cols[f"v({o['diff'].lower()})"])]
        va, vb = _avg(t, v, t2 - win, t2), _avg(t, v, tend - win, tend)     # settled after event 1, event 2
        if spec["outputs"][pin]["swing"] == "full":
            vl, vh = 0.0, vref[o["power"]]
        else:
            vl, vh = min(va, vb), max(va, vb)
        sw = vh - vl
        r = {}
        for ev, (ta, tb) in ((1, (T1, t2)), (2, (t2, tend))):
            rising = (va > vb) if ev == 1 else (vb > va)
            k = "rise" if rising else "fall"
            tm = _cross(t, v, vl + 0.5 * sw, ta, tb, rising)
            t10 = _cross(t, v, vl + 0.1 * sw, ta, tb, rising)
            t90 = _cross(t, v, vl + 0.9 * sw, ta, tb, rising)
            if None in (tm, t10, t90, tin[ev]):
                raise LibertyError(f"{cell} {pin}: no {k} edge at slew {slew} load {load}")
            r[f"cell_{k}"] = (tm - tin[ev]) * 1e9
            r[f"{k}_transition"] = abs(t90 - t10) * 1e9
            r[f"ev_{k}"] = ev
        res["out"][pin] = r
    first = next(iter(spec["outputs"]))
    for s in SUPPLIES:
        i = [-x for x in cols[f"i(v_{s.lower()})"]]
        i_a, i_b = _avg(t, i, t2 - win, t2), _avg(t, i, tend - win, tend)
        res["leak"][s] = (i_a * vref[s], i_b * vref[s])
        for ev, (ta, tb, ist) in ((1, (T1, t2, i_a)), (2, (t2, tend, i_b))):
            e = vref[s] * (_integ(t, i, ta, tb) - ist * (tb - ta))
            for pin, o in spec["outputs"].items():
                if o["swing"] == "full" and o["power"] == s:
                    e -= 0.5 * load * 1e-12 * vref[s] ** 2
            k = "rise" if res["out"][first][f"ev_rise"] == ev else "fall"
            res["energy"][(s, k)] = e * 1e12      # pJ
    for node, (lo, hi, pol) in spec["drive"].items():
        i = [-x for x in cols[f"i(v_{node.lower()})"]]
        dv = hi(corner) - lo(corner)
        q1, q2 = _integ(t, i, T1, t2), _integ(t, i, t2, tend)
        qr, qf = (q1, q2) if pol > 0 else (q2, q1)
        res["cap"][node] = (abs(qr) / dv * 1e12, abs(qf) / dv * 1e12)
    return res


def static_deck(cell: str, netlist: Path, corner: dict, state: int, ports=None) -> str:
    """Operating point with the inputs held in state 1 (after the T1 edge) or 2 (after the T2 edge)."""
    spec = ALL_SPECS[cell]
    ports = ports or subckt_ports(netlist, cell)
    L = [f"* {cell}: static state {state}", f".lib cornerMOSlv.lib {corner['mos']}",
         f".lib cornerMOShv.lib {corner['mos']}", f".lib cornerRES.lib {corner['res']}", f".include {netlist}",
         f".temp {corner['temp']}", f"V_VDDIO VDDIO 0 {corner['vio']}", f"V_VDDIO_B VDDIO_B 0 {corner['vio']}",
         f"V_VDD VDD 0 {corner['vdd']}", "V_VSS VSS 0 0", "V_VSSIO VSSIO 0 0"]
    for node, (lo, hi, pol) in spec["drive"].items():
        v = hi(corner) if (pol > 0) == (state == 1) else lo(corner)
        L.append(f"V_{node} {node} 0 {v}")
    L.append(extra_text(cell, corner))
    L.append(f"X1 {' '.join(ports)} {cell}")
    L += [".control", "option numdgt=9", "op", "print " + " ".join(f"i(V_{s})" for s in SUPPLIES), ".endc", ".end"]
    return "\n".join(L) + "\n"


def static_power(cell, netlist, corner, ports=None) -> dict:
    """{supply: (W in state 1, W in state 2)}: V * static current drawn from each power pin."""
    vref = {"VDDIO": corner["vio"], "VDD": corner["vdd"]}
    out = {s: [] for s in SUPPLIES}
    for state in (1, 2):
        text = run_ngspice(static_deck(cell, netlist, corner, state, ports), want="stdout")
        for s in SUPPLIES:
            m = re.search(rf"^i\(v_{s.lower()}\)\s*=\s*(\S+)", text, re.M | re.I)
            if not m:
                raise LibertyError(f"{cell}: no operating point current for {s}: {text[-400:]}")
            out[s].append(-float(m.group(1)) * vref[s])
    return {s: tuple(v) for s, v in out.items()}


def sim_point(cell, netlist, corner, slew, load, ports=None) -> dict:
    half = half_period(cell, slew, load)
    cols = run_ngspice(deck(cell, netlist, corner, slew, load, half, ports))
    return measure(cell, cols, corner, slew, load, half)


# ---- the library file ----
def _row(vals):
    return ", ".join(f"{v:.6g}" for v in vals)


def _template(group: str, name: str, var1: str, slews, loads) -> list[str]:
    """One lu_table_template / power_lut_template: slew x load."""
    return [f"  {group} ({name}) {{", f"    variable_1 : {var1};", "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{_row(slews)}");', f'    index_2 ("{_row(loads)}");', "  }"]


def _table(name: str, tmpl: str, slews, loads, value, indent: int) -> list[str]:
    """One NLDM table group `name (tmpl) { index_1 index_2 values }`; value(i, j) is the entry at slew i, load j.
    The single writer of every delay, transition and energy table."""
    p = " " * indent
    rows = [p + '  "' + _row([value(i, j) for j in range(len(loads))]) + '"' for i in range(len(slews))]
    return [p + f"{name} ({tmpl}) {{", p + f'  index_1 ("{_row(slews)}");', p + f'  index_2 ("{_row(loads)}");',
            p + "  values ( \\", ", \\\n".join(rows) + " \\", p + "  );", p + "}"]


def _pg_pins(cell: str, level) -> list[str]:
    pw, gd = cell_supplies(cell)
    L = []
    for p in pw + gd:
        L += [f"    pg_pin ({p}) {{", f"      pg_type : {'primary_power' if p in pw else 'primary_ground'};",
              f"      voltage_name : {p};"]
        if level and p == level["main"]:
            L += ["      std_cell_main_rail : true;"]
        L += ["    }"]
    return L


def _related(cell: str, pin: str) -> tuple[str, str]:
    if pin in ANALOG_RELATED.get(cell, {}):
        return ANALOG_RELATED[cell][pin]
    pw, gd = cell_supplies(cell)
    return (pw[0] if pw else "VDD"), (gd[0] if gd else "VSS")


def _untimed_pins(cell: str, skip=()) -> list[str]:
    """Every LEF signal pin not in `skip`: direction from the LEF, related supplies, no timing."""
    L = []
    for pin, (d, use) in lef_info(cell)["pins"].items():
        if use in ("POWER", "GROUND") or pin in skip:
            continue
        pw, gd = _related(cell, pin)
        L += [f"    pin ({pin}) {{", f"      /* {use.lower()} pin: not timed */",
              f"      direction : {d.lower()};"] + (["      is_pad : true;"] if pin in pad_pins(cell) else []) + \
             [f"      related_power_pin : {pw};", f"      related_ground_pin : {gd};", "    }"]
    return L


def _vrange(corners_key: str) -> str:
    vals = [c[corners_key] for c in CORNERS.values()]
    return f"{min(vals):g}, {max(vals):g}"


VKEY = {"VDD": "vdd", "VDDIO": "vio"}


def cell_text(cell: str, corner_name: str, res: dict | None, idx: dict, area: float) -> list[str]:
    """The cell group. `res` None: the cell is written with its pins and pg_pins only (no timing: an analog cell)."""
    L = [f"  cell ({cell}) {{", f"    area : {area:.10g};", "    dont_use : true;"]
    pads = pad_pins(cell)
    if pads:
        L += ["    pad_cell : true;"]
    if res is None:
        L += ["    /* logic cell not characterised at this corner: pins and supplies only */" if cell in SPECS else
              "    /* analog / passive cell (no logic function): pins and supplies only */"]
        L += _pg_pins(cell, None) + _untimed_pins(cell) + ["  }"]
        return L
    spec = SPECS[cell]
    slews, loads = idx[spec["template"]]
    tmpl = f"delay_{spec['template']}_7x7"
    ptmpl = f"energy_{spec['template']}_7x7"
    lv = spec["level"]
    if lv:
        L += ["    is_level_shifter : true;", f"    level_shifter_type : {lv['type']};",
              f"    input_voltage_range ({_vrange(VKEY[lv['inp']])});",
              f"    output_voltage_range ({_vrange(VKEY[lv['out']])});"]
    L += _pg_pins(cell, lv)
    pw_pins, _ = cell_supplies(cell)
    any_pt = res[(len(slews) // 2, 0)]
    for s in pw_pins:
        a, b = res["static"][s]
        for st, v in zip(spec["states"], (a, b)):
            L += ["    leakage_power () {", f"      value : {v * 1e12:.6g};", f'      when : "{st}";',
                  f"      related_pg_pin : {s};", "    }"]
        L += ["    leakage_power () {", f"      value : {(a + b) / 2 * 1e12:.6g};", f"      related_pg_pin : {s};",
              "    }"]
    for pin, (pw, gd) in spec["inputs"].items():
        cr, cf = any_pt["cap"][pin]
        L += [f"    pin ({pin}) {{", "      direction : input;"] + (["      is_pad : true;"] if pin in pads else []) + \
             [f"      related_power_pin : {pw};",
              f"      related_ground_pin : {gd};", f"      capacitance : {(cr + cf) / 2:.6g};",
              f"      rise_capacitance : {cr:.6g};", f"      fall_capacitance : {cf:.6g};"]
        if lv:
            L += [f"      input_signal_level : {lv['inp']};", f"      input_voltage_range ({_vrange(VKEY[lv['inp']])});",
                  "      level_shifter_data_pin : true;"]
        L += ["    }"]
    L += _untimed_pins(cell, skip=set(spec["inputs"]) | set(spec["outputs"]))
    first = next(iter(spec["outputs"]))
    pts = lambda f: (lambda i, j: f(res[(i, j)]))
    for pin, o in spec["outputs"].items():
        L += [f"    pin ({pin}) {{", "      direction : output;"] + (["      is_pad : true;"] if pin in pads else []) + \
             [f'      function : "{o["function"]}";',
              f"      related_power_pin : {o['power']};", f"      related_ground_pin : {o['ground']};",
              f"      max_capacitance : {loads[-1]:g};"]
        if lv:
            L += [f"      output_voltage_range ({_vrange(VKEY[lv['out']])});"]
        for rel, sense in o["arcs"]:
            L += ["      timing () {", f'        related_pin : "{rel}";', f"        timing_sense : {sense};",
                  "        timing_type : combinational;"]
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                L += _table(k, tmpl, slews, loads, pts(lambda r, k=k: r["out"][pin][k]), 8)
            L += ["      }"]
            if pin == first:        # the whole event's energy on the first output only (no double count)
                for s in pw_pins:
                    L += ["      internal_power () {", f'        related_pin : "{rel}";', f"        related_pg_pin : {s};"]
                    for k in ("rise", "fall"):
                        L += _table(f"{k}_power", ptmpl, slews, loads, pts(lambda r, k=k, s=s: r["energy"][(s, k)]), 8)
                    L += ["      }"]
        L += ["    }"]
    L += ["  }"]
    return L


def library_text(corner_name: str, cells: dict, idx: dict) -> str:
    """cells: {cell: (results or None, area)}, written in that order."""
    c = CORNERS[corner_name]
    name = f"asdrvck_{corner_name}"
    L = [f"/* {name}: asdrvck cells, characterised by asdrvck.liberty (`make liberty`) with ngspice on the",
         f"   Magic-extracted RC netlists at {c['mos']}/{c['res']}, VDD {c['vdd']} V, VDDIO {c['vio']} V, "
         f"{c['temp']} C (the kit's sg13g2_io_{corner_name}.lib corner).",
         "   Measurement conventions and test conditions: see the docstring of asdrvck/liberty.py.",
         "   Cells without timing tables (analog, passive and the lanes) carry pins, supplies and the LEF area only. */",
         f"library ({name}) {{", "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);",
         '  current_unit : "1uA";', '  leakage_power_unit : "1pW";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
         "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;", "  default_inout_pin_cap : 0;",
         "  default_fanout_load : 1;", "  default_cell_leakage_power : 0;", "  default_leakage_power_density : 0;",
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 10;", "  slew_lower_threshold_pct_fall : 10;",
         "  slew_upper_threshold_pct_rise : 90;", "  slew_upper_threshold_pct_fall : 90;",
         "  slew_derate_from_library : 1;", "  nom_process : 1;", f"  nom_temperature : {c['temp']};",
         f"  nom_voltage : {c['vdd']};",
         f"  voltage_map (VDD, {c['vdd']});", f"  voltage_map (VDDIO, {c['vio']});", "  voltage_map (VSS, 0);",
         "  voltage_map (VSSIO, 0);",
         f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {c['temp']};",
         f"    voltage : {c['vdd']};", "  }", f"  default_operating_conditions : {name};"]
    for t, (sl, ld) in idx.items():
        L += _template("lu_table_template", f"delay_{t}_7x7", "input_net_transition", sl, ld)
        L += _template("power_lut_template", f"energy_{t}_7x7", "input_transition_time", sl, ld)
    for cell, (res, area) in cells.items():
        L += cell_text(cell, corner_name, res, idx, area)
    L += ["}"]
    return "\n".join(L) + "\n"


# ---- reading a library back (the re-simulation check; merging a run of some cells into a file) ----
def _block(text: str, head: str, start=0) -> tuple[int, int]:
    i = text.find(head, start)
    if i < 0:
        raise LibertyError(f"'{head}' not found")
    j = text.index("{", i)
    depth = 0
    for k in range(j, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return i, k + 1
    raise LibertyError(f"unbalanced braces after '{head}'")


def _group(lib_text: str, cell: str, pin: str, group: str, related: str, pg: str | None = None) -> str:
    """Text of the first `group ()` (timing / internal_power) of pin of cell with that related_pin (and pg pin)."""
    a, b = _block(lib_text, f"cell ({cell})")
    c, d = _block(lib_text[:b], f"pin ({pin})", a)
    pos = c
    while True:
        t0, t1 = _block(lib_text[:d], f"{group} ()", pos)
        blk = lib_text[t0:t1]
        if f'related_pin : "{related}";' in blk and (pg is None or re.search(rf"related_pg_pin : {pg};", blk)) \
                and "when" not in blk:
            return blk
        pos = t1


def _read(blk: str, kind: str) -> tuple[list, list, list]:
    k0, k1 = _block(blk, f"{kind} (")
    tb = blk[k0:k1]
    i1 = _floats(re.search(r'index_1 \("([^"]+)"\)', tb).group(1))
    i2 = _floats(re.search(r'index_2 \("([^"]+)"\)', tb).group(1))
    rows = [_floats(r) for r in re.findall(r'"([-\d.e, +]+)"', tb.split("values")[1])]
    return i1, i2, rows


def read_table(lib_text: str, cell: str, pin: str, related: str, kind: str) -> tuple[list, list, list]:
    """index_1, index_2, values (rows) of table `kind` (cell_rise, ...) of arc related -> pin of cell."""
    return _read(_group(lib_text, cell, pin, "timing", related), kind)


def read_power(lib_text, cell, pin, related, pg, kind):
    """index_1, index_2, values of internal_power table `kind` (rise_power, fall_power) of related -> pin on pg."""
    return _read(_group(lib_text, cell, pin, "internal_power", related, pg), kind)


def results_from_lib(lib_text: str, cell: str) -> dict:
    """The characterisation results of a timed cell as cell_text wants them, read back from a .lib that holds
    the cell (every number cell_text writes comes from these; the .lib is the store of a corner's runs)."""
    spec = SPECS[cell]
    a, b = _block(lib_text, f"cell ({cell})")
    ctext = lib_text[a:b]
    pw_pins, _ = cell_supplies(cell)
    res = {}
    first = next(iter(spec["outputs"]))
    for pin, o in spec["outputs"].items():
        rel = o["arcs"][0][0]
        for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            _, _, rows = read_table(lib_text, cell, pin, rel, k)
            for i, row in enumerate(rows):
                for j, v in enumerate(row):
                    res.setdefault((i, j), {"out": {}, "energy": {}, "cap": {}}) \
                        ["out"].setdefault(pin, {})[k] = v
    rel = spec["outputs"][first]["arcs"][0][0]
    for s in pw_pins:
        for k in ("rise", "fall"):
            _, _, rows = read_power(lib_text, cell, first, rel, s, f"{k}_power")
            for i, row in enumerate(rows):
                for j, v in enumerate(row):
                    res[(i, j)]["energy"][(s, k)] = v
    caps = {}
    for pin in spec["inputs"]:
        c0, c1 = _block(ctext, f"pin ({pin})")
        pt = ctext[c0:c1]
        caps[pin] = tuple(float(re.search(rf"{k}_capacitance : ([-\d.e+]+);", pt).group(1)) for k in ("rise", "fall"))
    for r in res.values():
        r["cap"] = dict(caps)
    static = {}
    for s in pw_pins:
        static[s] = tuple(float(re.search(rf'leakage_power \(\) \{{\s*value : ([-\d.e+]+);\s*when : "{re.escape(st)}";'
                                          rf"\s*related_pg_pin : {s};", ctext).group(1)) * 1e-12
                          for st in spec["states"])
    res["static"] = static
    return res


def lib_cells(lib_text: str) -> list[str]:
    return re.findall(r"^  cell \((\w+)\) \{", lib_text, re.M)


def has_timing(lib_text: str, cell: str) -> bool:
    if cell not in lib_cells(lib_text):
        return False
    a, b = _block(lib_text, f"cell ({cell})")
    return "timing ()" in lib_text[a:b]


CHECK_ARC = {"lshift": ("OUT", "IN", "cell_rise"), "lvds_tx": ("OUTP", "DN", "cell_rise"),
             "lvds_rx": ("OUT", "INP", "cell_fall"), "ls_up": ("X", "A", "cell_rise"),
             "ls_dn": ("X", "A", "cell_fall"), "lvds_c": ("OUTUP", "DP", "cell_rise")}


def check_arc(lib_path: Path, cell: str, simulated: dict, i: int, j: int, tol=0.10) -> tuple[float, float, float]:
    """(table value, simulated, relative error) of the CHECK_ARC entry at index (i, j); raises if beyond tol."""
    pin, rel, kind = CHECK_ARC[cell]
    _, _, rows = read_table(Path(lib_path).read_text(), cell, pin, rel, kind)
    tv, sv = rows[i][j], simulated["out"][pin][kind]
    err = abs(sv - tv) / abs(sv)
    if err > tol:
        raise LibertyError(f"{cell} {rel}->{pin} {kind}[{i}][{j}]: table {tv:.4g} ns, re-simulated {sv:.4g} ns "
                           f"({err:.1%} > {tol:.0%})")
    return tv, sv, err


# ---- reports/liberty.md ----
KIT_CDL = "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl"
PORT_MAP = {"i": "IN", "o": "OUT", "iovdd": "VDDIO", "vdd": "VDD", "vss": "VSS", "sub!": "VSS"}


def kit_cell_netlist(cell: str, out: Path) -> Path:
    """An ngspice netlist of a kit cell from the kit CDL (read in place): M -> X device lines, the ptap1
    substrate tie dropped (its substrate node is tied to vss), ports renamed to ours (PORT_MAP)."""
    text = tech.kit_path(KIT_CDL).read_text()
    m = re.search(rf"^\.SUBCKT {cell} (.*?)^\.ENDS", text, re.M | re.S)
    if not m:
        raise LibertyError(f"{cell} not in the kit CDL")
    lines = m.group(1).split("\n")
    ren = lambda n: PORT_MAP.get(n.lower(), n)
    ports = [ren(p) for p in lines[0].split()]
    body = []
    for ln in lines[1:]:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0][0] in "Mm":
            body.append(" ".join(["X" + tok[0]] + [ren(n) for n in tok[1:5]] + tok[5:]))
        elif "ptap1" in tok:
            continue
        else:
            raise LibertyError(f"{cell}: CDL line not converted: {ln}")
    out.write_text(f"* {cell} from {KIT_CDL} (converted by asdrvck.liberty.kit_cell_netlist)\n"
                   f".subckt {cell} {' '.join(ports)}\n" + "\n".join(body) + f"\n.ends {cell}\n")
    return out


VIEWS_HEAD = "## Library contents"


def sta_run(corner: str = "typ_1p2V_3p3V_25C", lib_dir: Path | None = None) -> str:
    """OpenSTA on tests/cases/sta_pad.tcl (our lvds_rx, ls_up, ls_dn into the kit's IOPadOut4mA); its report."""
    env = dict(os.environ, ASDRVCK_CORNER=corner)
    if lib_dir is not None:
        env["ASDRVCK_LIBDIR"] = str(lib_dir)
    r = subprocess.run(["sta", "-no_init", "-exit", "tests/cases/sta_pad.tcl"], cwd=ROOT, capture_output=True,
                       text=True, timeout=300, env=env)
    out = r.stdout + r.stderr
    if r.returncode != 0 or re.search(r"\b(Error|Warning)\b", out):
        raise LibertyError(f"sta failed: {out[-800:]}")
    return out[out.index("Startpoint"):].rstrip() if "Startpoint" in out else out


def views_section(lib_dir: Path) -> str:
    """reports/liberty.md from VIEWS_HEAD on: what each .lib holds (read from the files) and the OpenSTA paths."""
    L = [VIEWS_HEAD, "",
         "Every cell with a LEF is in every corner's file (`python -m asdrvck.liberty --write-only` rewrites them from "
         "the LEF and the tables they hold; `tests/test_liberty.py` checks both). Area = LEF SIZE, read when the file "
         "is written. Delay: the middle point of each table (slew index 3, load index 3), first arc of the first "
         "output, rise / fall in ns; `-`: no timing (analog/passive cells and lanes: pins and pg_pins only).", "",
         "| cell | LEF size (µm) | area (µm²) | arc | " + " | ".join(f"{cn.split('_')[0]} rise / fall (ns)"
                                                           for cn in CORNERS) + " |",
         "|---|---|---|---|" + "---|" * len(CORNERS)]
    texts = {cn: (lib_dir / f"asdrvck_{cn}.lib").read_text() for cn in CORNERS}
    for cell in list(SPECS) + [c for c in lef_cells() if c not in SPECS]:
        w, h = lef_info(cell)["size"]
        row = f"| {cell} | {w:g} × {h:g} | {lef_area(cell):g} | "
        if cell in SPECS:
            pin, o = next(iter(SPECS[cell]["outputs"].items()))
            rel = o["arcs"][0][0]
            row += f"{rel}→{pin} |"
            for cn, t in texts.items():
                if not has_timing(t, cell):
                    row += " (missing) |"
                    continue
                r = read_table(t, cell, pin, rel, "cell_rise")[2][3][3]
                f = read_table(t, cell, pin, rel, "cell_fall")[2][3][3]
                row += f" {r:.3f} / {f:.3f} |"
        else:
            row += "- |" + " - |" * len(CORNERS)
        L.append(row)
    L += ["", "Provenance: the lshift, lvds_tx and lvds_rx tables were characterised (typ and slow: commits 68ce04a, 9b701dc; fast "
          "on 2026-12-16, 5740 s at 3 jobs on a loaded machine) on the layouts before the ESD / two-slot pad change "
          "(commit 9fae1ec); ls_up and ls_dn on today's. Magic does not extract the kit ESD devices (the Magic RC netlist of "
          "today's lvds_tx holds only its sg13_hv_nmos/pmos), so their "
          "capacitance on the pad nets is in none of the tables. `tests/test_liberty.py::test_arc_resimulated_"
          "matches_table` re-simulates one arc per timed cell on the layout as built now (typ, middle point) and "
          "holds it within 10 % of the table. `lvds_c` on today's layout (after its kit ESD, commit 8c081f8; subcell "
          "labels stripped, outputs on each port's differential voltage), 2026-12-16, 49 points and the static "
          "states per corner at 2-3 ngspice jobs on the shared machine: typ 24 min (17:48-18:12 UTC), slow and fast 14 min together at 3 jobs (18:16-18:30; 5 of their points and slow's static states ran before, 17:53-18:14), 20 s to 6 min a point on its 39k-resistor Magic RC netlist. Not timed: the lanes `vm_driver` "
          "(current-summing inputs, proof_eye_vm.spice) and `hybrid_tx` (a 720 µm Magic RC netlist: no time on this "
          "machine today), and the analog cells.",
          "", "## OpenSTA through the kit's pad", "",
          "Our `lvds_rx` (1.2 V output) drives the kit's `sg13g2_IOPadOut4mA` core input `c2p`; a core signal goes "
          "through our `ls_up` and `ls_dn` into a second kit pad. Netlist `tests/cases/sta_pad.v`, script "
          "`tests/cases/sta_pad.tcl` (reads `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_<corner>.lib` "
          "and `lib/asdrvck_<corner>.lib`; 0.2 ns input transition, 1 pF on the pads). Command and output, typ corner:",
          "", "    sta -no_init -exit tests/cases/sta_pad.tcl", "", "```", sta_run(lib_dir=lib_dir), "```", "",
          "Slow and fast: `ASDRVCK_CORNER=slow_1p08V_3p0V_125C sta -no_init -exit tests/cases/sta_pad.tcl` "
          "(tests/test_liberty.py runs all three)."]
    return "\n".join(L) + "\n"


def lvds_c_row(cx: dict, static: dict) -> str:
    """reports/liberty.md's lvds_c row beside the kit's IOPadOut4mA: `cx` = sim_point('lvds_c', ..., typ, 0.1 ns,
    10 pF) (DP->OUTUP on the U port's differential voltage, 10 pF on each of the four pad pins, 100 ohm per port;
    energy: the whole event, both ports), `static` = static_power('lvds_c', ...) at typ (VDDIO, mean of the states)."""
    o = cx["out"]["OUTUP"]
    return (f"| lvds_c (ours, simulated) | {lef_area('lvds_c'):.0f} | {o['cell_rise']:.3f} / {o['cell_fall']:.3f} | "
            f"{o['rise_transition']:.3f} / {o['fall_transition']:.3f} | {cx['energy'][('VDDIO', 'rise')]:.3f} / "
            f"{cx['energy'][('VDDIO', 'fall')]:.3f} | {sum(static['VDDIO']) / 2 * 1e3:.2f} mW (two ports' loop "
            "current, both common-mode loops and VBN mirror, by design) |")


def report(build_dir: Path, lib_dir: Path, jobs: int) -> str:
    cn = "typ_1p2V_3p3V_25C"
    c = CORNERS[cn]
    work = build_dir / "liberty" / "report"
    work.mkdir(parents=True, exist_ok=True)
    # own extraction folders: a `make liberty` run may be using build/liberty/<cell> at the same time
    nets = {"lshift (extracted RC)": ("lshift", extract("lshift", build_dir / "lshift.gds", work / "lshift")),
            "lshift (schematic, build/lshift.spice)": ("lshift", (build_dir / "lshift.spice").resolve()),
            "kit sg13g2_LevelUp (CDL, no parasitics)": ("sg13g2_LevelUp",
                                                         kit_cell_netlist("sg13g2_LevelUp", work / "levelup.spice").resolve())}
    slew = 0.1
    jobs_l = [(k, l) for k in nets for l in (0.010, 0.050)]
    with ThreadPoolExecutor(jobs) as ex:
        res = dict(zip(jobs_l, ex.map(lambda kl: sim_point(nets[kl[0]][0], nets[kl[0]][1], c, slew, kl[1]), jobs_l)))
        txf = ex.submit(sim_point, "lvds_tx", extract("lvds_tx", build_dir / "lvds_tx.gds", work / "lvds_tx"),
                        c, slew, 10.0)
        cnet = extract("lvds_c", build_dir / "lvds_c.gds", work / "lvds_c")
        cxf = ex.submit(sim_point, "lvds_c", cnet, c, slew, 10.0)
        csf = ex.submit(static_power, "lvds_c", cnet, c)
        tx, cx, cst = txf.result(), cxf.result(), csf.result()
    ly = kdb_area = None
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(tech.kit_path(tech.PAD_GDS)))
    lu_area = ly.cell("sg13g2_LevelUp").dbbox().area()
    L = ["# Liberty: our cells beside the kit's", "",
         "Generated by `python -m asdrvck.liberty --report` (`make liberty`). Corner typ: mos_tt, VDD 1.2 V, VDDIO 3.3 V, "
         "25 °C; input slew 0.1 ns (10-90 %); same harness as the .lib tables (asdrvck/liberty.py docstring).", "",
         "## Level shifter: `lshift` vs the kit's `sg13g2_LevelUp`", "",
         "LevelUp is simulated from the kit CDL (`libs.ref/sg13g2_io/cdl/sg13g2_io.cdl`, read in place, no "
         "parasitics: the kit ships no extracted netlist); lshift both from its Magic RC extraction and from its "
         "schematic netlist, for a like-for-like comparison. lshift loads OUT and OUTB with the load each, LevelUp "
         "has one output. Energy: VDDIO energy per input cycle (rise + fall), total (including the loads' C·V²) and "
         "internal (Liberty convention, 1/2 C·V² per output transition removed).", "",
         "| cell | load | IN→OUT rise / fall (ns) | OUT transition rise / fall (ns) | VDDIO energy/cycle total / internal (pJ) | VDD energy/cycle (pJ) |",
         "|---|---|---|---|---|---|"]
    for k, (cell, _) in nets.items():
        nout = len(ALL_SPECS[cell]["outputs"])
        for l in (0.010, 0.050):
            r = res[(k, l)]
            o = r["out"]["OUT"]
            ei = r["energy"][("VDDIO", "rise")] + r["energy"][("VDDIO", "fall")]
            et = ei + nout * l * c["vio"] ** 2
            ed = r["energy"][("VDD", "rise")] + r["energy"][("VDD", "fall")]
            L.append(f"| {k} | {l * 1000:.0f} fF | {o['cell_rise']:.3f} / {o['cell_fall']:.3f} | "
                     f"{o['rise_transition']:.3f} / {o['fall_transition']:.3f} | {et:.3f} / {ei:.3f} | {ed:.3f} |")
    L += ["", "The extracted lshift is about twice as slow and twice as hungry as its schematic: Magic 8.3.629 "
          "double-counts same-layer sidewall coupling (~2x klayout-pex's 2.5D figure, shared/notes/toolchain.md), so "
          "the .lib tables, which are characterised on the Magic RC netlist, are pessimistic by that much. "
          "Against LevelUp (schematic vs schematic) lshift is faster on the falling edge and "
          "burns several times the VDDIO energy per cycle (its cross-coupled latch fights 16 um pull-downs; "
          "see the sizing notes in cells/lshift.py).",
          "", f"Area: lshift is a pad-pitch cell, {lef_info('lshift')['size'][0]:g} × {lef_info('lshift')['size'][1]:g} = {lef_area('lshift'):.0f} µm² (lef/lshift.lef); the kit's "
          f"LevelUp cell bounding box is {lu_area:.1f} µm² (sg13g2_io.gds) and it has no LEF or Liberty of its own.", ""]
    kit = tech.kit_path(KIT_IO_LIB.format(cn)).read_text()
    i1, i2, cr = read_table(kit, "sg13g2_IOPadOut4mA", "pad", "c2p", "cell_rise")
    _, _, cf = read_table(kit, "sg13g2_IOPadOut4mA", "pad", "c2p", "cell_fall")
    _, _, tr = read_table(kit, "sg13g2_IOPadOut4mA", "pad", "c2p", "rise_transition")
    _, _, tf = read_table(kit, "sg13g2_IOPadOut4mA", "pad", "c2p", "fall_transition")
    _, _, pr = read_power(kit, "sg13g2_IOPadOut4mA", "pad", "c2p", "iovdd", "rise_power")
    _, _, pf = read_power(kit, "sg13g2_IOPadOut4mA", "pad", "c2p", "iovdd", "fall_power")
    i, j = i1.index(0.1), i2.index(10.0)
    lk = re.search(r"cell \(sg13g2_IOPadOut4mA\).*?leakage_power \(\) \{\s*value : ([\d.e+-]+);\s*related_pg_pin : iovdd;",
                   kit, re.S)
    ours = (lib_dir / f"asdrvck_{cn}.lib").read_text()
    st = re.search(r"cell \(lvds_tx\).*?leakage_power \(\) \{\s*value : ([\d.e+-]+);\s*related_pg_pin : VDDIO;",
                   ours, re.S)
    o = tx["out"]["OUTP"]
    L += ["## Pad-facing driver: `lvds_tx` vs the kit's `sg13g2_IOPadOut4mA` at 10 pF", "",
          f"Kit numbers from its Liberty (`sg13g2_io_{cn}.lib`, slew 0.1 ns, 10 pF, the table point itself); "
          "ours simulated at the same point (DN→OUTP; 10 pF on each output plus the 100 Ω LVDS termination; "
          "delay and transition to 50 % / 10-90 % of the output's own ~0.35 V swing, the kit pad's of the full "
          "0-3.3 V swing: the jobs differ, the table shows what each costs).", "",
          "| cell | area (µm²) | delay rise / fall (ns) | transition rise / fall (ns) | internal energy VDDIO rise / fall (pJ) | static VDDIO power |",
          "|---|---|---|---|---|---|",
          f"| sg13g2_IOPadOut4mA (kit .lib) | 14400 | {cr[i][j]:.3f} / {cf[i][j]:.3f} | {tr[i][j]:.3f} / {tf[i][j]:.3f} | "
          f"{pr[i][j]:.3f} / {pf[i][j]:.3f} | {float(lk.group(1)):.1f} pW (leakage) |",
          f"| lvds_tx (ours, simulated) | {lef_area('lvds_tx'):.0f} | {o['cell_rise']:.3f} / {o['cell_fall']:.3f} | "
          f"{o['rise_transition']:.3f} / {o['fall_transition']:.3f} | {tx['energy'][('VDDIO', 'rise')]:.3f} / "
          f"{tx['energy'][('VDDIO', 'fall')]:.3f} | {float(st.group(1)) * 1e-9:.2f} mW (3.5 mA loop current, by design) |",
          lvds_c_row(cx, cst),
          "", "lvds_tx draws its loop current all the time (static power, not leakage); its switching energy per "
          "edge is small because the current is steered, not switched. Its 10-90 % transition at 10 pF is "
          "set by the 100 Ω termination and load (τ = 50 Ω · 10 pF ≈ 0.5 ns per side).", "",
          f"lvds_c (DP→OUTUP; each port loaded as lvds_tx's, 100 Ω across it and 10 pF on each of the four pad pins; "
          "delay and transition on the U port's differential voltage, its pins' common mode being the cell's own "
          f"loops' to settle) drives two links from one current: {sum(cst['VDDIO']) / 2 * 1e3:.2f} mW static for both "
          f"ports against lvds_tx's {float(st.group(1)) * 1e-9:.2f} mW for one. Its internal energy is the whole event "
          "of both ports and their common-mode loops, booked on OUTUP" + ("." if has_timing(ours, "lvds_c") else
          "; its tables are not in the .lib files yet (Library contents)."), ""]
    return "\n".join(L) + "\n" + views_section(lib_dir)


# ---- the flow ----
def characterise(cells, corners, jobs, build_dir: Path, log=print, on_corner=None) -> dict:
    idx = kit_indices()
    nets = {}
    for cell in cells:
        gds = build_dir / f"{cell}.gds"
        if not gds.is_file():
            raise LibertyError(f"{gds} missing (run `make cells`)")
        nets[cell] = extract(cell, gds, build_dir / "liberty" / "-".join(corners) / cell)
        log(f"extracted {cell} -> {nets[cell]}")
    ports = {cell: subckt_ports(nets[cell], cell) for cell in cells}
    out = {cn: {cell: {} for cell in cells} for cn in corners}

    def go(task):
        cn, cell, i, j, s, l = task
        if i == "static":
            return task, static_power(cell, nets[cell], CORNERS[cn], ports[cell])
        return task, sim_point(cell, nets[cell], CORNERS[cn], s, l, ports[cell])

    for cn in corners:
        tasks = []
        # the longest runs first (pad cell, large loads and slow slews) for an even spread over the workers
        for cell in sorted(cells, key=lambda c: SPECS[c]["template"] != "pad"):
            slews, loads = idx[SPECS[cell]["template"]]
            tasks += sorted(((cn, cell, i, j, s, l) for i, s in enumerate(slews) for j, l in enumerate(loads)),
                            key=lambda t: -half_period(t[1], t[4], t[5]))
            tasks.append((cn, cell, "static", None, None, None))
        t0 = time.time()
        with ThreadPoolExecutor(jobs) as ex:
            for n, (task, r) in enumerate(ex.map(go, tasks), 1):
                out[task[0]][task[1]]["static" if task[2] == "static" else (task[2], task[3])] = r
                if n % 25 == 0:
                    log(f"{cn}: {n}/{len(tasks)} runs, {time.time() - t0:.0f} s")
        if on_corner:
            on_corner(cn, out[cn])
    return out, idx


def assemble(corner_name: str, new: dict, sources: list[Path], idx: dict, log=print) -> str:
    """The library text of one corner: every shipped cell (lef/*.lef), timed cells (SPECS) first. A timed cell's
    results come from `new` (this run) or are read back from the first of `sources` (.lib files) that holds it."""
    texts = [p.read_text() for p in sources if p.is_file()]
    cells = {}
    for cell in list(SPECS) + [c for c in lef_cells() if c not in SPECS]:
        res = None
        if cell in SPECS:
            res = new.get(cell)
            for t in texts:
                if res is None and has_timing(t, cell):
                    res = results_from_lib(t, cell)
            if res is None:
                log(f"warning: {cell} not characterised at {corner_name}: written without timing")
        cells[cell] = (res, lef_area(cell))
    return library_text(corner_name, cells, idx)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m asdrvck.liberty", description=__doc__.split("\n\n")[0])
    ap.add_argument("--cells", nargs="*", default=list(SPECS), choices=list(SPECS),
                    help="timed cells to characterise now (the others are read back from the existing files)")
    ap.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--build", default="build")
    ap.add_argument("-o", "--out-dir", default="lib")
    ap.add_argument("--merge", nargs="*", default=[], metavar="DIR",
                    help="more folders of asdrvck_<corner>.lib files to read cells from (after the out-dir's)")
    ap.add_argument("--write-only", action="store_true",
                    help="no simulation: rewrite every corner's file from what it holds and the LEF")
    ap.add_argument("--report", action="store_true", help="write reports/liberty.md (needs the .lib files)")
    ap.add_argument("--report-views", action="store_true",
                    help="rewrite reports/liberty.md from its '## Library contents' on only (no simulation)")
    a = ap.parse_args(argv)
    if a.report_views:
        rp = ROOT / "reports" / "liberty.md"
        old = rp.read_text()
        head = old[:old.index(VIEWS_HEAD)] if VIEWS_HEAD in old else old.rstrip("\n") + "\n\n"
        try:
            rp.write_text(head + views_section(Path(a.out_dir)))
        except LibertyError as e:
            print(f"liberty: error: {e}", file=sys.stderr)
            return 2
        print("wrote reports/liberty.md (views sections)")
        return 0
    if a.report:
        try:
            text = report(Path(a.build), Path(a.out_dir), a.jobs)
        except LibertyError as e:
            print(f"liberty: error: {e}", file=sys.stderr)
            return 2
        Path("reports/liberty.md").write_text(text)
        print("wrote reports/liberty.md")
        return 0
    t0 = time.time()
    out = Path(a.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    idx = kit_indices()

    def write(cn, res):       # each corner's file as soon as its runs are done
        p = out / f"asdrvck_{cn}.lib"
        srcs = [p] + [Path(d) / p.name for d in a.merge]
        text = assemble(cn, res, srcs, idx, log=lambda m: print(m, flush=True))
        tmp = p.with_suffix(".lib.tmp")
        tmp.write_text(text)
        os.replace(tmp, p)
        print(f"wrote {p} ({time.time() - t0:.0f} s)", flush=True)

    try:
        if a.write_only or not a.cells:
            for cn in a.corners:
                write(cn, {})
        else:
            characterise(a.cells, a.corners, a.jobs, Path(a.build), on_corner=write,
                         log=lambda m: print(m, flush=True))
    except LibertyError as e:
        print(f"liberty: error: {e}", file=sys.stderr)
        return 2
    print(f"liberty: {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
