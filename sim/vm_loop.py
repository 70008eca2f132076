"""Run the voltage-mode loop benches (sim/vm_loop_stb.spice, sim/vm_loop_tran.spice) on a MOS corner and on the
schematic netlists (build/<cell>.spice from `asdrvck build`) or Magic R+C extractions (asdrvck.pex.extract, tool
'magic'), and print one markdown table. The decks themselves run as they stand (tt, schematic) under `make sim`.

    .venv/bin/python sim/vm_loop.py [--corners tt ss ff] [--netlists sch magic] [--build-dir build]

Each run copies the deck with its `.lib cornerMOShv.lib mos_tt` line and `.include ../build/<cell>.spice` lines
rewritten into a scratch folder with the kit's .spiceinit and runs ngspice there.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SIM = Path(__file__).resolve().parent
CELLS = ("vm_ea", "vm_ea_p", "vm_slice")
DECKS = {"stb": SIM / "vm_loop_stb.spice", "tran": SIM / "vm_loop_tran.spice"}


def netlists(kind: str, build_dir: Path) -> dict:
    """cell -> netlist path: 'sch' the built netlists, 'magic' a fresh Magic R+C extraction of the built GDS."""
    if kind == "sch":
        return {c: (build_dir / f"{c}.spice").resolve() for c in CELLS}
    if kind == "magic_c":
        return {c: magic_c(c, build_dir) for c in CELLS}
    if kind == "magic":
        sys.path.insert(0, str(SIM.parent))
        from asdrvck.pex import extract
        out = {}
        for c in CELLS:
            out[c] = Path(extract(c, tool="magic", build_dir=str(build_dir),
                                  out_dir=str(build_dir / "vm_loop" / "pex" / c))).resolve()
        return out
    raise ValueError(f"unknown netlist kind {kind!r}")


def magic_c(cell: str, build_dir: Path) -> Path:
    """Magic extraction with capacitance to substrate and coupling (cthresh 0), hierarchical, no resistor network
    (asdrvck.pex.extract mode "c"): the lighter netlist (a few hundred C per cell) that the transients can afford;
    asdrvck.pex's R+C netlist (extresist: ~18 000 R per driver) did not finish the 12-driver AC bench in 14 min on
    this machine."""
    sys.path.insert(0, str(SIM.parent))
    from asdrvck.pex import extract
    return Path(extract(cell, tool="magic", mode="c", build_dir=str(build_dir),
                        out_dir=str(build_dir / "vm_loop" / "magic_c" / cell))).resolve()


# element names of each part of the decks, to split a deck into parts that run in parallel
STB_GROUPS = {"n": (1, 2, 3, 4), "p": (5, 6, 7, 8), "w": (9, 10, 11, 12)}
STB_ELEMENT = re.compile(r"^(?:X|CH|VP|II|RS|CP|RT)(\d+) ", re.M)
TRAN_ELEMENT = re.compile(r"^[XRC]([1-4])[ABLM] ", re.M)


def split(deck: str, text: str, part: str) -> str:
    """The deck with only one part: a loop group of the stb deck ('n', 'p', 'w') or a lane of the tran deck
    ('1'..'4'); the other parts' elements are dropped and the .control loops run over this part only."""
    lines = text.splitlines()
    if deck == "stb":
        ids = STB_GROUPS[part]
        keep = [ln for ln in lines if not ((m := STB_ELEMENT.match(ln + " ")) and int(m[1]) not in ids)]
        out = "\n".join(keep) + "\n"
        allids = " ".join(str(i) for i in range(1, 13))
        out = out.replace(f"foreach k {allids}", "foreach k " + " ".join(map(str, ids)))
        out = re.sub(r"^print v\(o1\).*$", "", out, flags=re.M)
        out = out.replace("let k = 0", f"let k = {ids[0] - 1}").replace("foreach lp n p w", f"foreach lp {part}")
        return out
    keep = [ln for ln in lines if not ((m := TRAN_ELEMENT.match(ln + " ")) and m[1] != part)]
    return "\n".join(keep).replace("foreach ld 1 2 3 4", f"foreach ld {part}") + "\n"


def run_deck(deck: str, corner: str, nets: dict, part: str | None = None) -> str:
    text = DECKS[deck].read_text()
    if part is not None:
        text = split(deck, text, part)
    text = text.replace(".lib cornerMOShv.lib mos_tt", f".lib cornerMOShv.lib mos_{corner}")
    for c, p in nets.items():
        text = text.replace(f".include ../build/{c}.spice", f".include {p}")
    if any("magic_c" in str(p) for p in nets.values()):
        # Magic's rppd body is a node of its own with capacitance only (floating at DC): 1 Tohm to ground on
        # every node gives the operating point a path without touching the loop (1 Tohm against kohm nodes)
        text = text.replace(".control", ".option rshunt=1e12\n.control", 1)
    if "../build/" in text:
        raise RuntimeError(f"{deck}: an include was not rewritten")
    # the machine may set PDK to another kit (Makefile: the same): always the SG13G2 kit
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    env = dict(os.environ, PDK_ROOT=str(pdk.parent), PDK=pdk.name)
    with tempfile.TemporaryDirectory(prefix="vm_loop-") as d:
        shutil.copy(pdk / "libs.tech/ngspice/.spiceinit", d)
        (Path(d) / "deck.spice").write_text(text)
        r = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=d, capture_output=True, text=True, env=env,
                           timeout=3600)
    out = r.stdout + r.stderr
    if r.returncode != 0 or re.search(r"^Error|fatal", out, re.M):
        raise RuntimeError(f"ngspice failed on {deck} {corner}:\n" + out[-3000:])
    return out


def parse(out: str) -> dict:
    """STB / TRAN lines -> {'pm': {(loop, load): deg}, 'fc': ..., 'os': {load: %}, 'ripple': {load: V}}."""
    res = {"pm": {}, "fc": {}, "os": {}, "ripple": {}}
    for m in re.finditer(r"STB loop=(\w) load=(\w+) T0_dB=\S+ fc=(\S+) PM=(\S+)", out):
        res["pm"][(m[1], m[2])] = float(m[4])
        res["fc"][(m[1], m[2])] = float(m[3])
    for m in re.finditer(r"TRAN load=(\d) step1=\S+ os1_pct=(\S+) os2_pct=(\S+) ripple_diff_V=(\S+) "
                         r"ripple_cm_V=(\S+)", out):
        res["os"][m[1]] = max(float(m[2]), float(m[3]))
        res["ripple"][m[1]] = max(float(v) for v in (m[4] + "," + m[5]).split(","))
    return res


def measure(corner: str, kind: str, build_dir: Path = Path("build"), nets: dict | None = None) -> dict:
    """Both decks on one corner, split into their parts (3 loop groups, 4 lanes) run in parallel."""
    nets = nets or netlists(kind, build_dir)
    parts = [("stb", g) for g in STB_GROUPS] + [("tran", str(i)) for i in range(1, 5)]
    with ThreadPoolExecutor(max_workers=len(parts)) as ex:
        outs = list(ex.map(lambda dp: run_deck(dp[0], corner, nets, dp[1]), parts))
    res = {}
    for out in outs:
        for k, v in parse(out).items():
            res.setdefault(k, {}).update(v)
    return res


LOADS = {"1": "none", "2": "open", "3": "100 ohm floating", "4": "100 ohm centre-tapped"}


def table(rows: dict) -> str:
    out = ["| netlist | corner | PM N loop (min over loads) | PM P loop | PM whole loop | f_c whole, no load | "
           "overshoot max (load) | ripple max p-p |", "|---|---|---|---|---|---|---|---|"]
    for (kind, corner), r in rows.items():
        pm = {lp: min(v for (l, _), v in r["pm"].items() if l == lp) for lp in "npw"}
        osl = max(r["os"], key=r["os"].get)
        out.append(f"| {kind} | {corner} | {pm['n']:.1f} deg | {pm['p']:.1f} deg | {pm['w']:.1f} deg | "
                   f"{r['fc'][('w', 'none')] / 1e6:.0f} MHz | {r['os'][osl]:.2f} % ({LOADS[osl]}) | "
                   f"{max(r['ripple'].values()) * 1e3:.3f} mV |")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    ap.add_argument("--netlists", nargs="+", default=["sch", "magic_c"])
    ap.add_argument("--build-dir", default="build")
    a = ap.parse_args(argv)
    b = Path(a.build_dir)
    nets = {k: netlists(k, b) for k in a.netlists}
    jobs = [(k, c) for k in a.netlists for c in a.corners]
    with ThreadPoolExecutor(max_workers=min(2, len(jobs))) as ex:
        res = dict(zip(jobs, ex.map(lambda j: measure(j[1], j[0], b, nets[j[0]]), jobs)))
    print(table(res))
    for (k, c), r in res.items():
        print(f"\n{k} {c}: PM " + ", ".join(f"{lp}/{ld} {v:.1f}" for (lp, ld), v in r["pm"].items()))
        print(f"{k} {c}: overshoot % " + ", ".join(f"{LOADS[l]} {v:.2f}" for l, v in r["os"].items())
              + "; ripple mV " + ", ".join(f"{LOADS[l]} {v * 1e3:.3f}" for l, v in r["ripple"].items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
