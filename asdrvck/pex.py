"""Parasitic extraction with klayout-pex (2.5D engine, RC mode) on the built cells.

`python -m asdrvck.pex CELL...` runs, per cell,

    kpex extract --pdk ihp_sg13g2 --gds build/CELL.gds --cell CELL --schematic build/CELL.cdl \
                 --2.5D --mode RC --out-dir build/pex/CELL

and writes reports/pex.md: whether extraction succeeded, kpex's own LVS result (it runs the kit LVS deck in
strict-port mode before extracting), runtime, the counts of extracted R and C elements, and the total capacitance
per net. klayout-pex needs Python 3.12: it lives in its own venv (`.venv-pex`, made by `make pex`); this module
runs with any Python and calls the `kpex` executable (--kpex, default .venv-pex/bin/kpex).

Using the extracted netlist in an ngspice bench
-----------------------------------------------
The netlist is build/pex/CELL/CELL__CELL/CELL_k25d_pex_netlist.spice. Its subcircuit has the same name as
build/CELL.spice but **its own port order** (the order of the layout pins, as kpex's LVS found them), and in RC
mode one extra port `sub!`, the substrate node of the well/tap resistors. Ports the layout does not connect to
anything (e.g. VDD/VSS on lvds_tx) are missing. So a bench must not reuse the schematic's positional call:
read the port line (`.SUBCKT CELL ...`, reported per cell in reports/pex.md) and instance it in that order,
tying `sub!` to the substrate/ground (0 or VSSIO). The taps are subcircuits (ntap1/ptap1) from the kit's
resistor library: add `.lib cornerRES.lib res_typ` next to `.lib cornerMOShv.lib mos_tt`. Example:
sim/lvds_tx_pex.spice.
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

SUPPLIES = {"VDDIO", "VSSIO", "VDD", "VSS", "SUB!", "0", "GND"}
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "a": 1e-18}


class PexError(RuntimeError):
    """A pex run could not start: one line for the user."""


def _value(tok: str) -> float:
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[afpnumkg])?\w*", tok.lower())
    if not m:
        raise ValueError(tok)
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


def netlist_path(out_dir: Path, cell: str) -> Path:
    return out_dir / f"{cell}__{cell}" / f"{cell}_k25d_pex_netlist.spice"


def parse_netlist(path: Path) -> dict:
    """Ports, R and C counts, and total capacitance per net of a kpex SPICE netlist. A node belongs to the net
    whose port/net name is its prefix up to the first '.', '#' or ':' (kpex names RC nodes after their net).
    A coupling capacitor counts on both its nets; one between two nodes of the same net counts nowhere."""
    text = path.read_text()
    lines, cur = [], ""
    for ln in text.splitlines():          # join continuation lines
        if ln.startswith("+"):
            cur += " " + ln[1:]
        else:
            if cur:
                lines.append(cur)
            cur = ln
    if cur:
        lines.append(cur)
    ports, n_r, n_c, r_total = [], 0, 0, 0.0
    cap = {}

    def net(node):
        return re.split(r"[.#:]", node, maxsplit=1)[0] if node not in ("sub!",) else node

    for ln in lines:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        k = t[0][0].upper()
        if t[0].upper() == ".SUBCKT":
            ports = t[2:]
        elif k == "R" and len(t) >= 4:
            n_r += 1
            r_total += _value(t[3])
        elif k == "C" and len(t) >= 4:
            n_c += 1
            a, b, v = net(t[1]), net(t[2]), _value(t[3])
            if a != b:
                for n in (a, b):
                    cap[n] = cap.get(n, 0.0) + v
    return {"ports": ports, "R": n_r, "C": n_c, "cap_fF": {n: c * 1e15 for n, c in cap.items()}}


def lvs_result(run_dir: Path, cell: str) -> str:
    log = run_dir / f"{cell}__{cell}" / f"{cell}_lvs.log"
    if not log.exists():
        return "not run"
    t = log.read_text(errors="replace")
    if "Congratulations! Netlists match" in t:
        return "match"
    if "Netlists don't match" in t:
        return "mismatch"
    return "error"


def run_pex(cell: str, build_dir: Path, out_dir: Path, kpex: str, timeout: float) -> dict:
    gds, cdl = build_dir / f"{cell}.gds", build_dir / f"{cell}.cdl"
    shutil.rmtree(out_dir, ignore_errors=True)
    out_dir.mkdir(parents=True)
    env = dict(os.environ)
    env["PATH"] = f"{Path(kpex).resolve().parent}:{env.get('PATH', '')}"   # kpex calls `klayout` of its venv
    t0 = time.time()
    cmd = [kpex, "extract", "--pdk", "ihp_sg13g2", "--gds", str(gds), "--cell", cell, "--schematic", str(cdl),
           "--2.5D", "--mode", "RC", "--out-dir", str(out_dir)]
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, env=env, timeout=timeout)
        rc, log = r.returncode, r.stdout + r.stderr
    except subprocess.TimeoutExpired as e:
        rc, log = "timeout", ((e.stdout or b"").decode(errors="replace") if isinstance(e.stdout, bytes)
                              else (e.stdout or ""))
    secs = time.time() - t0
    (out_dir / "kpex.run.log").write_text(" ".join(cmd) + "\n" + log)
    row = {"cell": cell, "exit": rc, "seconds": secs, "lvs": lvs_result(out_dir, cell)}
    nl = netlist_path(out_dir, cell)
    row["netlist"] = str(nl) if nl.exists() else None
    row["ok"] = rc == 0 and nl.exists()
    if nl.exists():
        row.update(parse_netlist(nl))
    elif rc == "timeout":
        plain = out_dir / f"{cell}__{cell}" / "kpex_plain.log"
        last = plain.read_text(errors="replace").strip().splitlines()[-1:] if plain.exists() else []
        row["error"] = f"killed after {timeout:.0f} s; kpex log ends: " + (last[0].strip()[:90] if last else "-")
    else:
        # the last ERROR/CRITICAL line of kpex's log, as evidence
        errs = [ln.strip() for ln in log.splitlines() if re.search(r"ERROR|CRITICAL|Error|Traceback", ln)]
        row["error"] = errs[-1][:200] if errs else f"exit {rc}, no netlist"
    (out_dir / "result.json").write_text(json.dumps(row, indent=1))
    return row


def _fmt_caps(cap: dict, n=4) -> str:
    sig = sorted(((v, k) for k, v in cap.items() if k.upper() not in SUPPLIES), reverse=True)
    return ", ".join(f"{k} {v:.1f}" for v, k in sig[:n]) or "-"


def report(rows: list[dict]) -> str:
    lines = ["# Parasitic extraction: klayout-pex 2.5D, RC mode", "",
             f"Measured by `python -m asdrvck.pex` (`make pex`) on {time.strftime('%Y-%m-%d')}. "
             "Netlists in build/pex/<cell>/<cell>__<cell>/<cell>_k25d_pex_netlist.spice (not committed). "
             "kpex LVS = the LVS kpex runs itself before extracting (kit deck, strict port mode). "
             "C per net = sum of every extracted capacitor on the net (coupling counted on both nets), fF; "
             "the largest signal (non-supply) nets.", "",
             "| cell | extracted | kpex LVS | s | R | C | largest signal-net C (fF) |", "|---|---|---|---|---|---|---|"]
    for r in rows:
        if r.get("netlist"):
            lines.append(f"| {r['cell']} | {'yes' if r['ok'] else 'netlist, exit ' + str(r['exit'])} | {r['lvs']} | "
                         f"{r['seconds']:.0f} | {r['R']} | {r['C']} | {_fmt_caps(r['cap_fF'])} |")
        else:
            lines.append(f"| {r['cell']} | no ({r['exit']}): {r.get('error', '')} | {r['lvs']} | "
                         f"{r['seconds']:.0f} | - | - | - |")
    lines += ["", "Ports of the extracted subcircuits (instance them in this order; `sub!` = substrate):", ""]
    for r in rows:
        if r.get("ports"):
            lines.append(f"- {r['cell']}: `{' '.join(r['ports'])}`")
    lines += ["", "Total C per net (fF), every net:", ""]
    for r in rows:
        if r.get("cap_fF"):
            lines.append(f"- {r['cell']}: " + ", ".join(f"{k} {v:.1f}" for k, v in
                                                         sorted(r["cap_fF"].items(), key=lambda kv: -kv[1])))
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--build-dir", default="build")
    ap.add_argument("--report", default="reports/pex.md")
    ap.add_argument("--kpex", default=".venv-pex/bin/kpex")
    ap.add_argument("--timeout", type=float, default=3600, help="seconds per cell")
    ap.add_argument("--report-only", action="store_true",
                    help="rebuild the report from build/pex/<cell>/result.json of the last run, without kpex")
    ap.add_argument("-j", "--jobs", type=int, default=max(1, min(8, os.cpu_count() or 1)))
    a = ap.parse_args(argv)
    b = Path(a.build_dir)
    # check every input before running anything
    for cell in a.cells:
        for ext in ("gds", "cdl"):
            if not (b / f"{cell}.{ext}").exists():
                print(f"asdrvck.pex: error: {b / f'{cell}.{ext}'} not found (build the cell first: make cells)",
                      file=sys.stderr)
                return 2
    if not a.report_only and not (Path(a.kpex).exists() or shutil.which(a.kpex)):
        print(f"asdrvck.pex: error: kpex not found at {a.kpex} (make .venv-pex/.done)", file=sys.stderr)
        return 2
    if a.report_only:
        rows = [json.loads((b / "pex" / c / "result.json").read_text()) for c in a.cells]
    else:
        with ThreadPoolExecutor(a.jobs) as ex:
            rows = list(ex.map(lambda c: run_pex(c, b, b / "pex" / c, a.kpex, a.timeout), a.cells))
    text = report(rows)
    if a.report:
        Path(a.report).parent.mkdir(parents=True, exist_ok=True)
        Path(a.report).write_text(text)
    print(text)
    return 0 if all(r["ok"] for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
