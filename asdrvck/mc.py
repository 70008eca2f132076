"""Monte Carlo of the drivers' P/N skew, |V_OD| / V_OS mismatch and vm_driver's quiescent current (issue 10 s3).

`python -m asdrvck.mc` (make mc) runs ngspice Monte Carlo on the Magic R+C extracted netlists (asdrvck.pex.extract)
of vm_driver, hybrid_tx, lvds_tx and lvds_c, twice per cell:

  mismatch  the kit's `_mismatch` sections: cornerMOShv.lib / cornerMOSlv.lib `mos_tt_mismatch`, cornerRES.lib
            `res_typ_mismatch`, cornerCAP.lib `cap_typ_mismatch` (libs.tech/ngspice/models/); every device instance
            draws its own delvto / factuo / dw / dl (sg13g2_moshv_mod_mismatch.lib: `agauss(0, ..._delvto_mm /
            sqrt(m*l*w*1e12), mm_ok)`; Magic writes one instance per finger, so every finger draws);
  stat      the global process sections `mos_tt_stat`, `res_typ_stat`, `cap_typ_stat` (one draw per run for the
            whole die, sg13g2_moshv_stat.lib `gauss(..._norm, sigma, num_sigmas)`), in separate runs: the kit
            defines the same model subcircuits in both, so the two cannot be loaded together (cornerMOShv.lib
            keeps them in separate .LIB sections; its header: "use only typical mean file (this file) for Monte
            Carlo simulations of process tolerance").

Each ngspice process runs a chunk of samples in a `.control` loop: `setseed <seed>` once, then per sample
`mc_source` (re-reads the netlist, so every agauss/gauss is drawn again) and the analyses. Seed of chunk j:
SEED * 100 + j, so a run is repeatable for a given (N, chunks). At most 3 ngspice processes, OMP_NUM_THREADS=1.
Bench decks: sim/mc_<bench>.cir (not .spice: `make sim` runs every sim/*.spice on its own, and these need the
setup.inc this module writes). Bench devices outside the cell (bias replicas) carry mm_ok=0.

vm_driver's quiescent current against an input offset (paper 000 eq. 5 / the text around it: "a typical input
offset voltage of tens of mV will cause a huge change in the output quiescent current", so the amplifier gain is
kept low, about 10): sim/mc_vm_half.cir, one half of the lane (vm_ea_p + vm_ea + vm_slice, R = 1 k feedback, 45 +
50 ohm load) with an offset V_off injected between the two amplifiers' V_C inputs, swept; on the extracted cells
(alpha = 0.1) and on the schematic cells with alpha (split factor M5 / M3, eq. 5) changed at constant alpha * beta
(so eq. 7's I_q stays), to show the gain's part.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import proof
from .pex import extract, lef_pins

ROOT = Path(__file__).resolve().parent.parent
SIM = ROOT / "sim"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = "ihp-sg13g2"
SEED = 10
MAX_PROCS = 3

LIBS = {
    "mismatch": ["cornerMOShv.lib mos_tt_mismatch", "cornerMOSlv.lib mos_tt_mismatch",
                 "cornerRES.lib res_typ_mismatch", "cornerCAP.lib cap_typ_mismatch"],
    "stat": ["cornerMOShv.lib mos_tt_stat", "cornerMOSlv.lib mos_tt_stat",
             "cornerRES.lib res_typ_stat", "cornerCAP.lib cap_typ_stat"],
}

# bench -> deck, cell, expected LEF pin order (the deck's X line), UI (s) for the skew budget
BENCHES = {
    "lvds_tx": dict(deck="mc_lvds_tx.cir", cell="lvds_tx",
                    pins="VDDIO VSSIO VDD VSS OUTP DN OUTN DP VBN VBP"),
    "lvds_c": dict(deck="mc_lvds_c.cir", cell="lvds_c",
                   pins="VDDIO VSSIO VDD VSS OUTUP OUTUN OUTDP OUTDN DN DP VBP"),
    "hybrid_tx": dict(deck="mc_hyb.cir", cell="hybrid_tx",
                      pins="VDDIO VSSIO VDD VSS A AB PADP PADN VBP_A VBN_A VBP_B VBN_B VBNI"),
    "hyb_isrc": dict(deck="mc_isrc.cir", cell="hyb_isrc", pins="VDDIO VSSIO VDD VSS X AB Y A VBN"),
    "vm_driver": dict(deck="mc_vm.cir", cell="vm_driver",
                      pins="VDDIO VSSIO VDD VSS INP INN PADP PADN VBP_A VBN_A VBP_B VBN_B"),
}


class McError(RuntimeError):
    pass


def setup_text(bench: str, mode: str, net: Path, run: Path, nsamp: int, seed: int) -> str:
    """proof.setup_text (the same .param values and bias subcircuits as the proof benches) with the kit's
    statistical sections instead of the corner ones, bias replicas at mm_ok=0, and the loop's nsamp / seed."""
    D = proof.design()
    t = proof.setup_text(bench, "magic", dict(proof.NOM), net, run, D)
    libs = [ln for ln in t.splitlines() if ln.startswith(".lib ")]
    if len(libs) != 4:
        raise McError(f"proof.setup_text changed: {libs}")
    t = "\n".join(ln for ln in t.splitlines() if not ln.startswith(".lib "))
    t = re.sub(r"^(X\S+ .* sg13_hv_[np]mos .*)$", r"\1 mm_ok=0", t, flags=re.M)    # bias replicas: no mismatch
    head = [f"* asdrvck.mc: {mode} run, {nsamp} samples, seed {seed}"] + [f".lib {x}" for x in LIBS[mode]]
    return "\n".join(head) + "\n" + t + f"\n.csparam nsamp={nsamp} seed={seed}\n"


# cells of cells: extracted with only the top cell's labels (asdrvck.pex.extract top_labels_only: with the subcells'
# pin labels Magic's extresist ties every labelled point of a net to one node and shorts the lane wiring between a
# lane pin and its subcells' pins, which is part of what a P/N skew is made of)
LANES = ("vm_driver", "hybrid_tx")


def netlist(cell: str, build: Path) -> Path:
    """The cell's Magic R+C netlist, extracted from build/<cell>.gds into build/mc/pex/<cell>/ (lanes:
    build/mc/pex_top/<cell>/, top labels only), cached by mtime."""
    top = cell in LANES
    out = build / "mc" / ("pex_top" if top else "pex") / cell
    net = out / f"{cell}.magic_rc.spice"
    gds = build / f"{cell}.gds"
    if not gds.exists():
        raise McError(f"{gds} not found (make cells)")
    if not net.exists() or net.stat().st_mtime < gds.stat().st_mtime:
        extract(cell, tool="magic", build_dir=build, out_dir=out, top_labels_only=top)
    return net


def run_chunk(job) -> dict:
    bench, mode, chunk, nsamp, seed, net, build = job
    B = BENCHES[bench]
    run = build / "mc" / "runs" / f"{bench}_{mode}_{chunk}"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    shutil.copy(Path(PDK_ROOT) / PDK / "libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    (run / "setup.inc").write_text(setup_text(bench, mode, net, run, nsamp, seed))
    shutil.copy(SIM / B["deck"], run / B["deck"])
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=PDK_ROOT, PDK=PDK)
    t0 = time.time()
    with open(run / "ngspice.log", "w") as f:        # written as it runs: `grep -c ^MC` shows the progress
        p = subprocess.run(["ngspice", "-b", B["deck"]], cwd=run, stdout=f, stderr=subprocess.STDOUT, env=env,
                           timeout=6 * 3600)
    secs = time.time() - t0
    log = (run / "ngspice.log").read_text(errors="replace")
    samples = []
    for m in re.finditer(r"^MC (\d+) (.*)$", log, re.M):
        d = {}
        for kv in m.group(2).split():
            k, _, v = kv.partition("=")
            try:
                d[k] = float(v)
            except ValueError:
                d[k] = math.nan
        samples.append(d)
    return dict(bench=bench, mode=mode, chunk=chunk, seed=seed, seconds=secs, samples=samples, log=str(run),
                rc=p.returncode)


def run(bench: str, mode: str, n: int, build="build", procs: int = MAX_PROCS, seed: int = SEED) -> dict:
    """n samples of `bench` in `mode`, split over min(procs, 3) ngspice processes."""
    build = Path(build).resolve()
    B = BENCHES[bench]
    pins = lef_pins(build, B["cell"])
    if " ".join(pins) != B["pins"]:
        raise McError(f"{B['cell']}: LEF pins {' '.join(pins)} != the deck's {B['pins']} (update {B['deck']})")
    net = netlist(B["cell"], build)
    procs = max(1, min(procs, MAX_PROCS, n))
    sizes = [n // procs + (1 if j < n % procs else 0) for j in range(procs)]
    jobs = [(bench, mode, j, sizes[j], seed * 100 + j, net, build) for j in range(procs)]
    t0 = time.time()
    with ThreadPoolExecutor(procs) as ex:
        parts = list(ex.map(run_chunk, jobs))
    samples = [s for p in parts for s in p["samples"]]
    return dict(bench=bench, mode=mode, n=n, seed=seed, procs=procs, wall=time.time() - t0,
                cpu=sum(p["seconds"] for p in parts), samples=samples, chunks=parts)


# ------------------------------------------------------------------------------ vm half lane: I_q against offset
ALPHAS = (0.3, 0.2, 0.1, 0.05, 0.025)     # split factor alpha = M5 / M3 of both amplifiers (eq. 5)
HALF_N = 200                              # Monte Carlo samples per half-lane variant (op only, seconds each)


def _sch_subckt(text: str, name: str) -> str:
    m = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise McError(f"no subckt {name}")
    return m.group(0)


def _with_alpha(sub: str, alpha: float) -> str:
    """An amplifier subcircuit with M5 = alpha * M3 and M4 = (1 - alpha) * M3 (finger width kept)."""
    dev = {m.group(1): m for m in re.finditer(r"^(XMM\d) .* w=([\d.]+)u .* ng=(\d+)", sub, re.M)}
    w3, ng3 = float(dev["XMM3"].group(2)), int(dev["XMM3"].group(3))
    wf = w3 / ng3
    for name, frac in (("XMM5", alpha), ("XMM4", 1 - alpha)):
        ng = max(1, round(frac * ng3))
        w = frac * w3
        line = dev[name].group(0)
        new = re.sub(r"w=[\d.]+u", f"w={w:.4g}u", line)
        new = re.sub(r"ng=\d+", f"ng={ng}", new)
        if w / ng < 0.15:
            raise McError(f"alpha {alpha}: finger width {w / ng} um below the minimum")
        sub = sub.replace(line, new)
    del wf
    return sub


def half_cells(variant: str, build: Path, out: Path) -> str:
    """The three cells of a half lane: 'magic' (Magic R+C of the built cells) or 'a<alpha>' (schematic cells of
    build/vm_driver.spice, amplifiers at that alpha). Writes out/half_cells.spice, returns its name."""
    if variant == "magic":
        text = "".join(f".include {os.path.relpath(netlist(c, build), out)}\n" for c in ("vm_ea", "vm_ea_p", "vm_slice"))
    else:
        a = float(variant[1:])
        sch = (build / "vm_driver.spice").read_text()
        text = "\n".join([_with_alpha(_sch_subckt(sch, "vm_ea"), a), _with_alpha(_sch_subckt(sch, "vm_ea_p"), a),
                          _sch_subckt(sch, "vm_slice")]) + "\n"
    (out / "half_cells.spice").write_text(text)
    return "half_cells.spice"


def half_run(variant: str, nsamp: int, build: Path, seed: int = SEED) -> dict:
    mode = "mismatch" if nsamp else "tt"
    run = build / "mc" / "runs" / f"half_{variant}_{mode}"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    shutil.copy(Path(PDK_ROOT) / PDK / "libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    cells = half_cells(variant, build, run)
    D = proof.design()
    # proof.setup_text for the .params and vmbias; its netlist include is replaced by the half-lane cells
    t = proof.setup_text("vm_half", variant, dict(proof.NOM), run / cells, run, D)
    if mode == "mismatch":
        t = "\n".join(ln for ln in t.splitlines() if not ln.startswith(".lib "))
        t = "\n".join(f".lib {x}" for x in LIBS["mismatch"]) + "\n" + \
            re.sub(r"^(X\S+ .* sg13_hv_[np]mos .*)$", r"\1 mm_ok=0", t, flags=re.M)
    (run / "setup.inc").write_text(t + f"\n.csparam nsamp={nsamp} seed={seed * 100 + 50}\n")
    shutil.copy(SIM / "mc_vm_half.cir", run / "mc_vm_half.cir")
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=PDK_ROOT, PDK=PDK)
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", "mc_vm_half.cir"], cwd=run, capture_output=True, text=True, env=env)
    log = p.stdout + p.stderr
    (run / "ngspice.log").write_text(log)
    res = dict(variant=variant, mode=mode, n=nsamp, seconds=time.time() - t0, run=str(run))
    if nsamp:
        res["iq"] = [float(m.group(1)) for m in re.finditer(r"^MC \d+ iq=(\S+)", log, re.M)]
    else:
        res["sweep"] = [tuple(float(x) for x in m.groups()) for m in
                        re.finditer(r"^HALF (\S+) (\S+) (\S+)", log, re.M)]
    return res


def half_sweep(build: Path, n: int = HALF_N, n_magic: int = HALF_N) -> Path:
    """I_q against V_off (nominal) and the I_q spread (mismatch, n samples) of the half lane, extracted (alpha 0.1)
    and schematic at each alpha of ALPHAS; build/mc/results/vm_half.json."""
    import json
    build = Path(build).resolve()
    jobs = [(v, k) for v in ["magic"] + [f"a{a:g}" for a in ALPHAS] for k in (0, n_magic if v == "magic" else n)]
    jobs.sort(key=lambda j: -(j[1] * (20 if j[0] == "magic" else 1)))      # longest first
    with ThreadPoolExecutor(MAX_PROCS) as ex:
        res = list(ex.map(lambda j: half_run(j[0], j[1], build), jobs))
    out = build / "mc" / "results" / "vm_half.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=0))
    return out


def save(res: dict, build: Path) -> Path:
    import json
    out = Path(build) / "mc" / "results" / f"{res['bench']}_{res['mode']}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    keep = {k: v for k, v in res.items() if k != "chunks"}
    keep["chunks"] = [{k: v for k, v in c.items() if k != "samples"} for c in res["chunks"]]
    out.write_text(json.dumps(keep, indent=0))
    return out


# ------------------------------------------------------------------------------------------------- report
# UI per cell (s) for the skew budget: lvds_tx 1 ns (1 Gb/s, the rate of its eye in asdrvck/proof.py EYE), lvds_c
# 1 ns per port (paper 001: 2 Gb/s over the two ports), hybrid_tx / hyb_isrc and vm_driver 8 ns (proof EYE).
UI = dict(lvds_tx=1e-9, lvds_c=1e-9, hyb_isrc=8e-9, hybrid_tx=8e-9, vm_driver=8e-9)
BUDGET_FRAC = 0.05          # P/N skew budget: 5 % of the UI (reasoning in reports/mc.md)


def skew_budget(bench: str) -> float:
    return BUDGET_FRAC * UI[bench]


def levels(s: dict) -> dict:
    """Node levels in V: a deck prints a level as <name> (mV, floor) and <name>_u (the rest, uV), since ngspice
    echoes 6 digits; runs before that change printed <name> in V (10 uV resolution)."""
    out = {k: v for k, v in s.items() if not k.endswith("_u")}
    for k in out:
        if f"{k}_u" in s:
            out[k] = s[k] * 1e-3 + s[f"{k}_u"] * 1e-6
    return out


def measures(bench: str, s: dict) -> dict:
    """Derived measures of one sample (V, A, s). H / L: the two data states."""
    out = {}
    s = levels(s)
    def pair(prefix, ph, nh, pl, nl):
        vod_h, vod_l = ph - nh, pl - nl
        out[f"{prefix}vod"] = (abs(vod_h) + abs(vod_l)) / 2
        out[f"{prefix}dvod"] = abs(vod_h) - abs(vod_l)
        out[f"{prefix}vos"] = (ph + nh + pl + nl) / 4
        out[f"{prefix}dvos"] = (ph + nh) / 2 - (pl + nl) / 2
    if bench == "lvds_c":
        for port, p, n in (("U", "up", "un"), ("D", "dp", "dn")):
            pair(f"{port}_", s[f"{p}h"], s[f"{n}h"], s[f"{p}l"], s[f"{n}l"])
            out[f"{port}_skr"] = s[f"sk{port.lower()}r"]
            out[f"{port}_skf"] = s[f"sk{port.lower()}f"]
        return out
    pair("", s["vph"], s["vnh"], s["vpl"], s["vnl"])
    for k in ("skr", "skf", "iq", "sk62", "gr1"):
        if k in s:
            out[k] = s[k]
    if bench == "hyb_isrc":        # X / Y sit on fixed 25 ohm to V_C: their mean is the bench's, not a measure
        del out["vos"], out["dvos"]
    return out


UNIT = {"vod": (1e3, "mV"), "dvod": (1e3, "mV"), "vos": (1e3, "mV"), "dvos": (1e3, "mV"), "skr": (1e12, "ps"),
        "skf": (1e12, "ps"), "sk62": (1e12, "ps"), "iq": (1e3, "mA"), "gr1": (1e2, "%")}
LABEL = {"vod": "|V_OD| (mean of the two states)", "dvod": "delta |V_OD| (state H - state L)",
         "vos": "V_OS (mean of the two states)", "dvos": "delta V_OS (state H - state L)",
         "skr": "P/N skew, rising data edge", "skf": "P/N skew, falling data edge",
         "sk62": "P/N delay mismatch, small signal, 62.5 MHz", "iq": "quiescent current per half",
         "gr1": "P/N gain mismatch, small signal, 62.5 MHz"}


def _unit(key):
    return UNIT[key.split("_")[-1]]


def stats(vals):
    import numpy as np
    v = np.array([x for x in vals if not math.isnan(x)])
    if len(v) < 2:
        return None
    m, sd = float(v.mean()), float(v.std(ddof=1))
    return dict(n=len(v), mean=m, sigma=sd, lo=m - 3 * sd, hi=m + 3 * sd, worst=max(abs(m - 3 * sd), abs(m + 3 * sd)),
                min=float(v.min()), max=float(v.max()))


def load_results(build: Path) -> dict:
    import json
    out = {}
    for p in sorted((Path(build) / "mc" / "results").glob("*.json")):
        out[p.stem] = json.loads(p.read_text())
    return out


def histogram(bench: str, key: str, series: dict, png: Path, budget=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sc, unit = _unit(key)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=90)
    for mode, vals in series.items():
        v = [x * sc for x in vals if not math.isnan(x)]
        if v:
            ax.hist(v, bins=30, alpha=0.6, label=f"{mode} (N={len(v)})")
    allv = [abs(x) for vals in series.values() for x in vals if not math.isnan(x)]
    note = ""
    if budget and allv and max(allv) > 0.5 * budget:       # budget lines only where they do not hide the data
        for b in (-budget * sc, budget * sc):
            ax.axvline(b, color="r", ls="--", lw=1)
    elif budget:
        note = f" (budget +-{budget * sc:.0f} {unit}, off scale)"
    ax.set_xlabel(f"{key} [{unit}]{note}")
    ax.set_ylabel("samples")
    ax.set_title(f"{bench}: {LABEL[key.split('_')[-1]]}", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def write_report(build: Path, report: Path, command: str = "python -m asdrvck.mc", docs: Path = ROOT / "docs"):
    """The tables of reports/mc.md between <!-- mc:begin --> / <!-- mc:end --> (the rest of the file is prose
    kept as it is), and docs/mc_<bench>_<measure>.png."""
    R = load_results(build)
    docs.mkdir(exist_ok=True)
    L = [f"Command: `{command}` (results: build/mc/results/*.json, runs and logs: build/mc/runs/)", ""]
    for bench in BENCHES:
        runs = {m: R.get(f"{bench}_{m}") for m in ("mismatch", "stat")}
        runs = {m: r for m, r in runs.items() if r}
        if not runs:
            continue
        L.append(f"### {bench}")
        L.append("")
        for m, r in runs.items():
            ns = len(r["samples"])
            L.append(f"- {m}: N = {ns} of {r['n']}, seed {r['seed']}, {r['procs']} ngspice processes, "
                     f"{r['wall']:.0f} s wall, {r['cpu'] / max(ns, 1):.1f} s of ngspice per sample "
                     f"(shared machine)")
        L.append("")
        L.append("| measure | run | N | mean | sigma | mean - 3 sigma | mean + 3 sigma | min | max | budget |")
        L.append("|---|---|---|---|---|---|---|---|---|---|")
        der = {m: [measures(bench, s) for s in r["samples"]] for m, r in runs.items()}
        keys = list(next(iter(der.values()))[0].keys()) if next(iter(der.values())) else []
        for key in keys:
            sc, unit = _unit(key)
            short = key.split("_")[-1]
            budget = skew_budget(bench) if short in ("skr", "skf", "sk62") else None
            series = {m: [d[key] for d in ds] for m, ds in der.items()}
            for m, vals in series.items():
                st = stats(vals)
                if not st:
                    continue
                bud = ""
                if budget:
                    bud = f"+-{budget * sc:.0f} {unit}: " + ("inside" if st["worst"] <= budget else "**outside**")
                L.append(f"| {key} [{unit}] | {m} | {st['n']} | {st['mean'] * sc:.4g} | {st['sigma'] * sc:.3g} | "
                         f"{st['lo'] * sc:.4g} | {st['hi'] * sc:.4g} | {st['min'] * sc:.4g} | {st['max'] * sc:.4g} | "
                         f"{bud} |")
            png = docs / f"mc_{bench}_{key}.png"
            histogram(bench, key, series, png, budget)
        L.append("")
        L.append("Histograms: " + ", ".join(f"[{k}](../docs/mc_{bench}_{k}.png)" for k in keys))
        L.append("")
    H = R.get("vm_half")
    if H:
        L += half_section(H, docs)
    text = report.read_text() if report.exists() else "# Monte Carlo\n\n<!-- mc:begin -->\n<!-- mc:end -->\n"
    a, b = text.index("<!-- mc:begin -->"), text.index("<!-- mc:end -->")
    report.write_text(text[:a] + "<!-- mc:begin -->\n" + "\n".join(L) + "\n" + text[b:])


def half_section(H, docs: Path) -> list:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    L = ["### vm_driver half lane: quiescent current against input offset (sim/mc_vm_half.cir)", "",
         "| cells | alpha | eq. 5 factor 1/alpha - 1/2 | I_q at V_off = 0 [mA] | dI_q/dV_off at 0 [uA/mV] | "
         "I_q at -20 / +20 mV [mA] | MC N | MC I_q mean [mA] | MC I_q sigma [mA] | sigma / mean |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    fig2, ax2 = plt.subplots(figsize=(5, 3.2), dpi=90)
    sig = []
    for v in dict.fromkeys(r["variant"] for r in H):
        sw = next((r for r in H if r["variant"] == v and not r["n"]), None)
        mcr = next((r for r in H if r["variant"] == v and r["n"]), None)
        alpha = 0.1 if v == "magic" else float(v[1:])
        name = "Magic R+C (as built)" if v == "magic" else "schematic"
        row = [name, f"{alpha:g}", f"{1 / alpha - 0.5:.1f}"]
        if sw and sw.get("sweep"):
            a = np.array(sw["sweep"])
            x, iq = a[:, 0], a[:, 1]
            i0 = float(np.interp(0, x, iq))
            slope = float(np.gradient(iq, x)[np.argmin(abs(x))])
            row += [f"{i0 * 1e3:.3f}", f"{slope * 1e6 / 1e3:.1f}",
                    f"{np.interp(-0.02, x, iq) * 1e3:.3f} / {np.interp(0.02, x, iq) * 1e3:.3f}"]
            ax.plot(x * 1e3, iq * 1e3, "-" if v != "magic" else "k--", label=f"{name}, alpha {alpha:g}")
        else:
            row += ["-", "-", "-"]
        if mcr and mcr.get("iq"):
            st = stats(mcr["iq"])
            row += [str(st["n"]), f"{st['mean'] * 1e3:.3f}", f"{st['sigma'] * 1e3:.3f}", f"{st['sigma'] / st['mean']:.2f}"]
            if v != "magic":
                sig.append((alpha, st["sigma"] * 1e3))
        else:
            row += ["-"] * 4
        L.append("| " + " | ".join(row) + " |")
    ax.set_xlabel("V_off between A_N and A_P [mV]")
    ax.set_ylabel("I_q [mA]")
    ax.set_title("vm_driver half: quiescent current vs input offset", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(docs / "mc_vm_iq_offset.png")
    if sig:
        sig.sort()
        ax2.plot([1 / a - 0.5 for a, _ in sig], [s for _, s in sig], "o-")
        ax2.set_xlabel("eq. 5 gain factor 1/alpha - 1/2")
        ax2.set_ylabel("sigma(I_q) [mA], mismatch MC")
        ax2.set_title("vm_driver half (schematic): I_q spread vs amplifier gain", fontsize=9)
        fig2.tight_layout()
        fig2.savefig(docs / "mc_vm_iq_gain.png")
    plt.close(fig)
    plt.close(fig2)
    L += ["", "Plots: [I_q vs V_off](../docs/mc_vm_iq_offset.png), [sigma(I_q) vs gain](../docs/mc_vm_iq_gain.png)", ""]
    return L


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m asdrvck.mc", description=__doc__.split("\n")[0])
    ap.add_argument("--benches", nargs="*", default=["lvds_tx", "hyb_isrc", "lvds_c", "vm_driver"])
    ap.add_argument("--modes", nargs="*", default=["mismatch", "stat"])
    ap.add_argument("-n", type=int, default=200, help="samples per bench and mode (default 200)")
    ap.add_argument("--n-bench", nargs="*", default=[], help="BENCH:MODE=N overrides")
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--procs", type=int, default=MAX_PROCS)
    ap.add_argument("--build", default="build")
    ap.add_argument("--half", action="store_true", help="also the vm half-lane offset sweep (sim/mc_vm_half.cir)")
    ap.add_argument("--half-n-magic", type=int, default=HALF_N, help="MC samples of the extracted half lane")
    ap.add_argument("--half-only", action="store_true", help="only the half-lane runs (no bench runs)")
    ap.add_argument("--report", default="reports/mc.md", help="write the report ('' = no report)")
    ap.add_argument("--no-run", action="store_true", help="only the report, from build/mc/results")
    ap.add_argument("--docs", default=str(ROOT / "docs"), help="where the histogram PNGs go (default docs/)")
    a = ap.parse_args(argv)
    over = {}
    for s in a.n_bench:
        k, _, v = s.partition("=")
        over[k] = int(v)
    build = Path(a.build)
    if not a.no_run:
        for mode in ([] if a.half_only else a.modes):
            for b in a.benches:
                n = over.get(f"{b}:{mode}", a.n)
                if n <= 0:
                    continue
                r = run(b, mode, n, build, a.procs, a.seed)
                p = save(r, build)
                bad = sum(1 for s in r["samples"] if any(math.isnan(v) for v in s.values()))
                print(f"{b} {mode}: {len(r['samples'])}/{n} samples ({bad} with a failed measure), "
                      f"{r['wall']:.0f} s wall, {r['cpu'] / max(1, len(r['samples'])):.1f} s per sample -> {p}",
                      flush=True)
        if a.half:
            p = half_sweep(build, a.n, a.half_n_magic)
            print(f"vm half-lane offset sweep -> {p}", flush=True)
    if a.report:
        write_report(build, Path(a.report), command=" ".join(["python -m asdrvck.mc"] + (argv or sys.argv[1:])), docs=Path(a.docs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
