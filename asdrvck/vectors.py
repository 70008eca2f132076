"""Run a cell's Verilog test vectors on its Magic-extracted RC netlist in ngspice, and check the levels.

The vector table is the testbench's: tests/cases/tb_<cell>.v holds a header line
`// VECTORS in: A B out: Y Z` and one line per vector `` `VEC(1'b1, 1'b0, 1'b1, 1'bx) `` (inputs, then the
expected outputs). The same lines run in iverilog against verilog/asdrvck.v (tests/test_verilog.py) and here
on the layout: each vector is applied for PERIOD, the outputs are sampled at 90 % of the period and compared
with the Verilog expectation (an expected x or z is not checked; a vector with an x/z input is skipped).

    python -m asdrvck.vectors lshift lvds_tx --corner mos_tt mos_ss [--gds-dir build] [--keep DIR]

Extraction: asdrvck.pex.extract (Magic R + C: extract do resistance/capacitance/coupling, extresist all,
ext2spice extresist on, cthresh 0, on the flattened cell) from the built GDS, i.e. every coupling/area capacitance
Magic finds and each net as a resistor network (`--no-rnet`: pex mode "c", capacitances and coupling only;
Magic's lumped node resistance alone does not reach the SPICE netlist). Magic 8.3.629 double-counts
same-layer sidewall coupling (shared/notes/toolchain.md): the capacitances are pessimistic.

Levels (per corner: supplies from the kit's sg13g2_io Liberty corners, typ 1.2 V / 3.3 V, slow 1.08 V / 3.0 V):
- lshift: IN at 0 / VDD; OUT, OUTB: 1 is > 0.9 VDDIO, 0 is < 0.1 VDDIO; 50 fF on each (sim/lshift_tran.spice).
- lvds_tx: DP, DN at 0 / VDDIO (lshift levels); OUTP/OUTN as a pair into 100 ohm + 1 pF per side: (1, 0) is
  VOD = V(OUTP) - V(OUTN) in +247..+454 mV and (0, 1) in -454..-247 mV, the |VOD| range of TIA/EIA-644 (a standard
  value). Bias as sim/lvds_tx_dc.spice: VBP from 3.5 mA into a diode replica of MCS, VBN from a behavioural
  common-mode loop holding (OUTP + OUTN) / 2 at 1.2 V.
- lvds_c: as lvds_tx on both ports (U: OUTUP/OUTUN, D: OUTDP/OUTDN, 100 ohm + 1 pF per side), |VOD| from 200 mV (the
  V_OD target of paper 001, section 3; cells/lvds_c.py states 245-257 mV) to 454 mV. Bias as sim/lvds_c_dc.spice:
  VBP from I_M = 2.5 mA into a replica of MCS, VBN from 1.06 I_M / 40 into a 1:40 replica of MSK, VCM from a
  behavioural loop holding the mean port common mode at VDDIO / 2.
- lvds_rx: INP/INN around a 1.2 V common mode, 1 is +50 mV and 0 is -50 mV, i.e. |VID| = 100 mV, the
  TIA/EIA-644 receiver threshold; OUT: 1 is > 0.9 VDD, 0 is < 0.1 VDD, 20 fF load. VBP from 300 uA into a diode
  replica of the tail MT (sim/lvds_rx_tran.spice).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB_DIR = ROOT / "tests" / "cases"
PERIOD = 5e-9          # per vector; the slowest stage (lvds_rx tf, ss, VCM 2.0 V) is 1.65 ns (cells/lvds_rx.py)
EDGE = 50e-12
SAMPLE = 0.9           # fraction of the period at which outputs are sampled

# corner -> (ngspice MOS section, VDD, VDDIO): the kit's sg13g2_io Liberty corners typ 1.2/3.3, slow 1.08/3.0
CORNERS = {"mos_tt": (1.2, 3.3), "mos_ss": (1.08, 3.0), "mos_ff": (1.32, 3.6)}
VOD_MIN, VOD_MAX = 0.247, 0.454      # TIA/EIA-644 driver |VOD|
VOD_C_MIN = 0.200                    # lvds_c: the paper's V_OD target (001, section 3), |VOD| 245-257 mV stated
VID = 0.100                          # TIA/EIA-644 receiver threshold
VCM = 1.2


class VectorError(RuntimeError):
    """Bad input or a tool that failed: one line for the user."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


# ------------------------------------------------------------------------------------------------ vector table

@dataclass
class Table:
    cell: str
    inputs: list
    outputs: list
    vectors: list = field(default_factory=list)     # [(ins: tuple of '0'/'1'/'x'/'z', outs: tuple)]


def read_table(tb: Path) -> Table:
    text = Path(tb).read_text()
    m = re.search(r"//\s*VECTORS\s+in:\s*(.*?)\s+out:\s*(.*)", text)
    if not m:
        raise VectorError(f"{tb}: no '// VECTORS in: ... out: ...' header")
    ins, outs = m.group(1).split(), m.group(2).split()
    cell = Path(tb).stem.removeprefix("tb_")
    t = Table(cell, ins, outs)
    for line in text.splitlines():
        vm = re.match(r"\s*`VEC\((.*)\)\s*$", line)
        if not vm:
            continue
        vals = [v.strip() for v in vm.group(1).split(",")]
        bits = []
        for v in vals:
            bm = re.fullmatch(r"1'b([01xXzZ])", v)
            if not bm:
                raise VectorError(f"{tb}: vector value '{v}' is not 1'b0/1/x/z")
            bits.append(bm.group(1).lower())
        if len(bits) != len(ins) + len(outs):
            raise VectorError(f"{tb}: vector '{line.strip()}' has {len(bits)} values, header wants "
                              f"{len(ins) + len(outs)}")
        t.vectors.append((tuple(bits[:len(ins)]), tuple(bits[len(ins):])))
    if not t.vectors:
        raise VectorError(f"{tb}: no `VEC lines")
    return t


# ------------------------------------------------------------------------------------------------ extraction

def extract(gds: Path, cell: str, work: Path, timeout=600, network: bool = True) -> Path:
    """Magic extraction of `cell` from `gds` (its LEF beside it) into the folder `work`, by asdrvck.pex.extract:
    with `network` (default) R + C (every net an extresist R network, coupling and area C, flattened); without it
    C only (pex mode "c": capacitance and coupling, no R network; Magic's lumped node resistance does not reach the
    SPICE netlist). Returns the wrapped netlist (`.subckt CELL`, LEF pin order)."""
    from .pex import PexError
    from .pex import extract as pex_extract
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise VectorError(f"{gds}: no such GDS")
    try:
        out = pex_extract(cell, tool="magic", mode="rc" if network else "c", build_dir=gds.parent,
                          out_dir=Path(work), timeout=timeout)
    except PexError as e:
        raise VectorError(f"magic extraction of {cell}: {e}") from None
    if not re.search(r"^X\S*\s.*\bsg13_", out.read_text(), re.M):
        raise VectorError(f"magic extraction of {cell} gave no devices ({out})")
    return out


def wrap(netlist: Path, cell: str, ports: list) -> tuple:
    """The extracted netlist (asdrvck.pex: `.subckt CELL <LEF pins>`) plus `.subckt CELL_rc <ports>` calling it in
    the bench's port order; and the bench ports the layout leaves unconnected."""
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise VectorError(f"{netlist}: no .subckt {cell}")
    pins = m.group(1).split()
    if sorted(pins) != sorted(ports):
        raise VectorError(f"{netlist}: pins {pins} are not the bench's ports {ports}")
    info = Path(netlist).with_suffix(".json")
    missing = json.loads(info.read_text()).get("missing_pins", []) if info.exists() else []
    sub = text + f"\n.subckt {cell}_rc {' '.join(ports)}\nXW {' '.join(pins)} {cell}\n.ends\n"
    return sub, missing


# ------------------------------------------------------------------------------------------------ benches

@dataclass
class Bench:
    ports: list          # subckt port order (= LEF pins) for the instance line
    supplies: dict       # port -> 'vio' | 'vd' | '0'
    drive: dict          # input -> (low expr, high expr) in volts (ngspice params vd, vio allowed)
    outs: list           # ('se', node, ref expr) | ('diff', p, n)
    extra: str           # loads and bias


BENCHES = {
    "lshift": Bench(
        ports=["VDDIO", "VSSIO", "VDD", "VSS", "IN", "OUT", "OUTB"],
        supplies={"VDDIO": "vio", "VSSIO": "0", "VDD": "vd", "VSS": "0"},
        drive={"IN": ("0", "vd")},
        outs=[("se", "OUT", "vio"), ("se", "OUTB", "vio")],
        extra="CL1 OUT 0 50f\nCL2 OUTB 0 50f\n"),
    "lvds_tx": Bench(
        ports=["VDDIO", "VSSIO", "VDD", "VSS", "OUTP", "DN", "OUTN", "DP", "VBN", "VBP"],
        supplies={"VDDIO": "vio", "VSSIO": "0", "VDD": "vd", "VSS": "0"},
        drive={"DP": ("0", "vio"), "DN": ("0", "vio")},
        outs=[("diff", "OUTP", "OUTN", VOD_MIN, VOD_MAX)],
        extra=("RL OUTP OUTN 100\nCP OUTP 0 1p\nCN OUTN 0 1p\n"
               "IREF VBP 0 3.5m\nXREF VBP VBP VDDIO VDDIO sg13_hv_pmos w=240u l=0.5u ng=12\n"
               f"BCM VBNX 0 V=1.0 + 20*((V(OUTP)+V(OUTN))/2 - {VCM})\nRCM VBNX VBN 1k\nCCM VBN 0 1n\n")),
    "lvds_c": Bench(
        # both common-mode loops are inside the cell (cells/lvds_c.py): VBP from a bias mirror is its only bias
        ports=["VDDIO", "VSSIO", "VDD", "VSS", "OUTUP", "OUTUN", "OUTDP", "OUTDN", "DN", "DP", "VBP"],
        supplies={"VDDIO": "vio", "VSSIO": "0", "VDD": "vd", "VSS": "0"},
        drive={"DP": ("0", "vio"), "DN": ("0", "vio")},
        outs=[("diff", "OUTUP", "OUTUN", VOD_C_MIN, VOD_MAX), ("diff", "OUTDP", "OUTDN", VOD_C_MIN, VOD_MAX)],
        extra=("RLU OUTUP OUTUN 100\nRLD OUTDP OUTDN 100\n"
               "C1 OUTUP 0 1p\nC2 OUTUN 0 1p\nC3 OUTDP 0 1p\nC4 OUTDN 0 1p\n"
               "IBP VBP 0 100u\nXRP VBP VBP VDDIO VDDIO sg13_hv_pmos w=6.86u l=0.5u ng=2\n")),
    "lvds_rx": Bench(
        ports=["VDDIO", "VSSIO", "VDD", "VSS", "OUT", "INP", "INN", "VBP"],
        supplies={"VDDIO": "vio", "VSSIO": "0", "VDD": "vd", "VSS": "0"},
        drive={"INP": (f"{VCM - VID / 2}", f"{VCM + VID / 2}"), "INN": (f"{VCM - VID / 2}", f"{VCM + VID / 2}")},
        outs=[("se", "OUT", "vd")],
        extra="CL OUT 0 20f\nIREF VBP 0 300u\nXREF VBP VBP VDDIO VDDIO sg13_hv_pmos w=40u l=1.0u ng=4\n"),
}


def _pwl(values: list, lo: str, hi: str) -> str:
    """PWL source text for a 0/1 sequence, one value per PERIOD, EDGE-long ramps."""
    pts = []
    level = lambda b: hi if b == "1" else lo
    pts.append(f"0 {{{level(values[0])}}}")
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = k * PERIOD
            pts.append(f"{t:.4g} {{{level(values[k - 1])}}}")
            pts.append(f"{t + EDGE:.4g} {{{level(values[k])}}}")
    return "PWL(" + " ".join(pts) + ")"


def deck(cell: str, table: Table, subckt: str, corner: str) -> tuple:
    """(deck text, [(vector index, check)]) for the applicable vectors of the table."""
    if cell not in BENCHES:
        raise VectorError(f"no analog bench for '{cell}' (have: {', '.join(BENCHES)})")
    if corner not in CORNERS:
        raise VectorError(f"unknown corner '{corner}' (have: {', '.join(CORNERS)})")
    b = BENCHES[cell]
    if set(table.inputs) != set(b.drive):
        raise VectorError(f"tb_{cell}.v inputs {table.inputs} != bench inputs {list(b.drive)}")
    vd, vio = CORNERS[corner]
    vecs = [(i, v) for i, v in enumerate(table.vectors) if all(x in "01" for x in v[0])]
    lines = [f"* {cell}: Verilog vectors of tests/cases/tb_{cell}.v on the Magic RC netlist, {corner}",
             f".lib cornerMOSlv.lib {corner}", f".lib cornerMOShv.lib {corner}",
             ".lib cornerRES.lib res_typ",        # lvds_c's reference ladder is rppd (kit subckt)
             ".options rshunt=1e12",              # the edge guard-ring strips float in a stand-alone cell
             f".param vd={vd} vio={vio}", subckt]
    for port, lvl in b.supplies.items():
        lines.append(f"V{port} {port} 0 {{{lvl}}}" if lvl != "0" else f"V{port} {port} 0 0")
    for k, name in enumerate(table.inputs):
        seq = [v[0][k] for _, v in vecs]
        lo, hi = b.drive[name]
        lines.append(f"VIN_{name} {name} 0 {_pwl(seq, lo, hi)}")
    lines.append(f"XDUT {' '.join(b.ports)} {cell}_rc")
    lines.append(b.extra)
    checks = []
    for j, (i, (ins, outs)) in enumerate(vecs):
        t = (j + SAMPLE) * PERIOD
        exp = dict(zip(table.outputs, outs))
        for o in b.outs:
            if o[0] == "se":
                _, node, ref = o
                if exp[node] not in "01":
                    continue
                name = f"v{j}_{node}".lower()
                lines.append(f".meas tran {name} find v({node}) at={t:.4g}")
                checks.append((i, name, ("se", exp[node], ref)))
            else:
                _, p, n, vmin, vmax = o
                pair = exp[p] + exp[n]
                if pair not in ("10", "01"):
                    continue
                name = f"v{j}_{p}_{n}".lower()
                node = f"VD_{p}_{n}"
                if f"B{node} " not in "\n".join(lines):
                    lines.append(f"B{node} {node} 0 V=V({p})-V({n})")
                lines.append(f".meas tran {name} find v({node}) at={t:.4g}")
                checks.append((i, name, ("diff", pair, (vmin, vmax))))
    lines += [f".tran 20p {len(vecs) * PERIOD:.4g}", ".end"]
    return "\n".join(lines) + "\n", checks


def judge(check, value: float, vd: float, vio: float) -> tuple:
    kind, exp, ref = check
    if kind == "se":
        r = {"vio": vio, "vd": vd}[ref]
        ok = value > 0.9 * r if exp == "1" else value < 0.1 * r
        want = f"> {0.9 * r:.3g}" if exp == "1" else f"< {0.1 * r:.3g}"
    else:
        s = 1 if exp == "10" else -1
        vmin, vmax = ref
        ok = vmin <= s * value <= vmax
        want = f"{s * vmin:+.3f}..{s * vmax:+.3f}"
    return ok, want


@dataclass
class Result:
    cell: str
    corner: str
    rows: list          # (vector index, inputs, expected, measure name, value, want, ok)

    @property
    def ok(self):
        return bool(self.rows) and all(r[-1] for r in self.rows)


def simulate(cell: str, netlist: Path, corner: str, work: Path, table: Table | None = None,
             timeout=600) -> Result:
    table = table or read_table(TB_DIR / f"tb_{cell}.v")
    sub, missing = wrap(netlist, cell, BENCHES[cell].ports)
    text, checks = deck(cell, table, sub, corner)
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", work / ".spiceinit")
    (work / "vectors.spice").write_text(text)
    env = dict(os.environ, PDK_ROOT=str(pdk_root().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "vectors.spice"], cwd=work, capture_output=True, text=True,
                       timeout=timeout, env=env)
    (work / "ngspice.log").write_text(p.stdout + p.stderr)
    vals = {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^\s*(v\d+_\w+)\s*=\s*([-+\d.eE]+)", p.stdout, re.M)}
    vd, vio = CORNERS[corner]
    rows = []
    for i, name, chk in checks:
        if name not in vals:
            raise VectorError(f"{cell} {corner}: ngspice gave no '{name}' (exit {p.returncode}); "
                              f"see {work / 'ngspice.log'}")
        ok, want = judge(chk, vals[name], vd, vio)
        ins, outs = table.vectors[i]
        rows.append((i + 1, "".join(ins), "".join(outs), name.split("_", 1)[1], vals[name], want, ok))
    return Result(cell, corner, rows)


def run(cells, corners, gds_dir: Path, work: Path, jobs: int = 8, network: bool = True) -> list:
    todo = [(c, k) for c in cells for k in corners]
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        ext = {c: ex.submit(extract, gds_dir / f"{c}.gds", c, work / c / "magic", network=network) for c in cells}
        nets = {c: f.result() for c, f in ext.items()}
        futs = [ex.submit(simulate, c, nets[c], k, work / c / k) for c, k in todo]
        return [f.result() for f in futs]


def report(results) -> str:
    out = []
    for r in results:
        out.append(f"{r.cell} {r.corner}: {'PASS' if r.ok else 'FAIL'}")
        for n, ins, exp, what, val, want, ok in r.rows:
            out.append(f"  vec {n:2d} in {ins} expect {exp}  {what:10s} {val:+.4f} V  (want {want})"
                       f"{'' if ok else '  <-- MISMATCH'}")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m asdrvck.vectors", description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--corner", nargs="+", default=["mos_tt", "mos_ss"])
    ap.add_argument("--gds-dir", type=Path, default=Path("build"))
    ap.add_argument("--keep", type=Path, help="scratch folder to keep (default: a temporary one)")
    ap.add_argument("--no-rnet", action="store_true", help="capacitances only, no extresist R network")
    ap.add_argument("-j", "--jobs", type=int, default=4)
    a = ap.parse_args(argv)
    try:
        if a.keep:
            res = run(a.cells, a.corner, a.gds_dir, a.keep, a.jobs, not a.no_rnet)
        else:
            with tempfile.TemporaryDirectory() as d:
                res = run(a.cells, a.corner, a.gds_dir, Path(d), a.jobs, not a.no_rnet)
    except (VectorError, subprocess.TimeoutExpired) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(report(res))
    return 0 if all(r.ok for r in res) else 1


if __name__ == "__main__":
    sys.exit(main())
