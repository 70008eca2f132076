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
DECKS = {"stb": SIM / "vm_loop_stb.spice", "tran": SIM / "vm_loop_tran.spice", "power": SIM / "vm_power.spice"}


def netlists(kind: str, build_dir: Path) -> dict:
    """cell -> netlist path: 'sch' the built netlists, 'magic' a fresh Magic R+C extraction of the built GDS."""
    if kind == "sch":
        return {c: (build_dir / f"{c}.spice").resolve() for c in CELLS}
    if kind == "magic_c":
        return {c: magic_c(c, build_dir) for c in CELLS}
    if kind == "magic_rc":
        return {c: magic_rc(c, build_dir) for c in CELLS}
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


R_SHORT = 1.0      # ohm: magic_rc shorts the extracted resistors below this (see reduce_rc)
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "a": 1e-18}


def _value(tok: str) -> float:
    m = re.fullmatch(r"([-+\d.eE]+)(meg|[fpnumkga])?", tok.lower())
    return float(m[1]) * _SI.get(m[2] or "", 1.0)


def reduce_rc(text: str, r_short: float = R_SHORT) -> tuple[str, dict]:
    """The Magic R+C netlist (asdrvck.pex, extresist) with every resistor below r_short ohm shorted: the nodes it
    joins become one (union-find per subcircuit; two ports are never merged), capacitors and devices move to the
    merged node, capacitors that end on one node are dropped. Nothing else changes: every resistor >= r_short, every
    capacitor between distinct nodes and every device stay. Returns the text and counts (R before / after)."""
    lines, out, i = text.splitlines(), [], 0
    n_r = n_r2 = 0
    while i < len(lines):
        ln = lines[i]
        if not ln.lower().startswith(".subckt"):
            out.append(ln)
            i += 1
            continue
        j = i
        while not lines[j].lower().startswith(".ends"):
            j += 1
        ports, parent = set(ln.split()[2:]), {}

        def find(a):
            while parent.get(a, a) != a:
                a = parent[a]
            return a
        body = [b.split() for b in lines[i + 1:j]]
        for t in body:
            if t and t[0][0] in "Rr":
                n_r += 1
                if _value(t[3]) < r_short:
                    a, b = find(t[1]), find(t[2])
                    if a != b and not (a in ports and b in ports):
                        if a in ports:
                            parent[b] = a
                        else:
                            parent[a] = b
        out.append(ln)
        for t in body:
            if not t or t[0][0] not in "RrCcXx":
                out.append(" ".join(t))
                continue
            if t[0][0] in "RrCc":
                a, b = find(t[1]), find(t[2])
                if a == b:
                    continue
                n_r2 += t[0][0] in "Rr"
                out.append(" ".join([t[0], a, b] + t[3:]))
                continue
            k = len(t)
            while k > 1 and "=" in t[k - 1]:
                k -= 1
            out.append(" ".join([t[0]] + [find(x) for x in t[1:k - 1]] + t[k - 1:]))
        out.append(lines[j])
        i = j + 1
    return "\n".join(out) + "\n", {"r_before": n_r, "r_after": n_r2}


def magic_rc(cell: str, build_dir: Path) -> Path:
    """Magic R+C (asdrvck.pex.extract, extresist) reduced by reduce_rc: the full network (~18 000 R per driver) did
    not finish the 12-driver AC bench in 14 min on this machine; with resistors below R_SHORT = 1 ohm shorted
    (against the loop's 1 kohm R, the 45 ohm termination and the ~5 ohm R_out) it keeps ~45 % of them."""
    sys.path.insert(0, str(SIM.parent))
    from asdrvck.pex import extract
    full = Path(extract(cell, tool="magic", build_dir=str(build_dir),
                        out_dir=str(build_dir / "vm_loop" / "magic_rc" / cell))).resolve()
    text, n = reduce_rc(full.read_text())
    out = full.with_name(f"{cell}.magic_rc_r{R_SHORT:g}.spice")
    out.write_text(f"* {full.name} with resistors < {R_SHORT:g} ohm shorted (sim/vm_loop.py reduce_rc): "
                   f"{n['r_before']} -> {n['r_after']} resistors\n" + text)
    return out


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
    if any("magic_c" in str(p) or "magic_rc" in str(p) for p in nets.values()):
        # (magic_rc: Magic also leaves a floating capacitor-only fragment here and there, e.g. in vm_slice)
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
