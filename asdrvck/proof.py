"""Proof benches: the driver cells on their schematic, Magic R+C and klayout-pex C netlists at corners, against the
papers' equations (project issue 6 section 3). `python -m asdrvck.proof` (make proof) runs the full sweep and
rewrites its part of reports/proof.md (between `<!-- proof:begin -->` / `<!-- proof:end -->`).

Benches are ngspice decks sim/proof_*.spice. Each one `.include setup.inc`, which this module writes into the run
folder: the corner `.lib` lines (cornerMOShv / cornerMOSlv mos_*, cornerRES res_*, cornerCAP cap_typ), `.temp`,
`.param`s (VDDIO and the bias currents read from the cell files), and `.include` of the netlist under test, by a path
relative to the run folder (runs live in <build>/proof/runs/<bench>/<variant>_<corner>/; no absolute paths). The
three netlists of a cell define the same `.subckt <cell>` with the LEF pin order (asdrvck/pex.py), so a deck does
not know which one it runs on:
    sch    <build>/<cell>.spice              (asdrvck build: the reference netlist the layout is LVS-clean against)
    magic  <build>/pex/<cell>/<cell>.magic_rc.spice
    kpex   <build>/pex/<cell>/<cell>.kpex_c.spice
A deck prints `PROOF <name> <value>` lines; this module parses them. Every measure's pass band is in BANDS below,
with its reason, written before the benches were first run. The kit's .spiceinit is copied beside each deck,
OMP_NUM_THREADS=1, the runs go in parallel (one ngspice per core).
"""
from __future__ import annotations

import argparse
import importlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIM = ROOT / "sim"
CELLS = ROOT / "cells"
VARIANTS = ("sch", "magic", "kpex")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = "ihp-sg13g2"
KIT_IO_CDL = Path(PDK_ROOT) / PDK / "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl"
VIO_NOM = 3.3
VD_NOM = 1.2


def cell_module(name: str):
    """A cell file imported as a module (cells/ on sys.path, as asdrvck build does)."""
    if str(CELLS) not in sys.path:
        sys.path.insert(0, str(CELLS))
    return importlib.import_module(name)


def _width(d: dict) -> float:
    return d["w"] * d["nf"]


def docstring_ib(mod) -> float:
    """I_B of an error amplifier, from the 'Chosen:' line of its cell docstring (the cells keep I_B there: it is
    set by the external bias, not by a drawn device)."""
    m = re.search(r"Chosen:.*?I_B = (\d+(?:\.\d+)?) uA", mod.__doc__, re.S)
    if not m:
        raise ValueError(f"{mod.__name__}: no 'Chosen: ... I_B = N uA' in the docstring")
    return float(m.group(1)) * 1e-6


def design() -> dict:
    """Paper quantities read from the cell files (imported, not retyped)."""
    ea, eap, sl, hi, hx, vd, lc = (cell_module(n) for n in
                                   ("vm_ea", "vm_ea_p", "vm_slice", "hyb_isrc", "hybrid_tx", "vm_driver", "lvds_c"))
    d = dict(
        alpha_n=_width(ea.M5) / _width(ea.M3), alpha_p=_width(eap.M5) / _width(eap.M3),
        beta_n=_width(sl.NMOS) / _width(ea.M5), beta_p=_width(sl.PMOS) / _width(eap.M5),
        ib_n=docstring_ib(ea), ib_p=docstring_ib(eap),
        mt_n=ea.MT, mt_p=eap.MT, r_vc=2 * vd.R_VC_OHM, r_fb=vd.R_FB_OHM,
        i_a=hi.I_A, i_a_paper=hi.I_A_PAPER, v_o2_ours=hi.V_O2_OURS, a_vm=hi.A_VM, v_sat=hi.V_SAT,
        v_o1=hi.V_O1, v_o2=hi.V_O2, z_o=hi.Z_O, isrc_mt=hi.MT, isrc_sw=hi.MSW,
        r_in=hx.R_IN_OHM, i_m=lc.I_M, lc_mirror=lc.MIRROR_RATIO, lc_mcs=lc.MCS, lc_msk=lc.MSK,
    )
    # lvds_os: V_BG of the ratio-metric chip reference, IREF = V_BG / R_REF = 100 uA at res_typ (cells/bias.py:
    # IREF 100 uA) with R_REF of lvds_cmfb's RR geometry, R from the kit model values (cells/_rterm.py)
    cm = cell_module("lvds_cmfb")
    rt = cell_module("_rterm")
    res = cm.RES
    rsh = rt.tech.model_param("cornerRES.lib", "res_typ", f"rsh_{res['model']}")
    rz = rt.tech.subckt_param("resistors_mod.lib", res["model"], "rzspec") * 1e6
    r_ref = rsh * res["l"] / (res["w"] + rt._weff_delta(res["model"])) + 2 * rz / res["w"]
    d["lvds_r_ref"] = r_ref
    d["lvds_vbg"] = 100e-6 * r_ref
    d["rx_itail"] = cell_module("lvds_rx").I_TAIL       # lvds_rx tail (and M6) current, set by its VBP
    # eq. 7 (paper 000): I_q = alpha beta I_B / 2, per amplifier (vm_ea drives M_N, vm_ea_p drives M_P)
    d["iq_eq7_n"] = d["alpha_n"] * d["beta_n"] * d["ib_n"] / 2
    d["iq_eq7_p"] = d["alpha_p"] * d["beta_p"] * d["ib_p"] / 2
    return d


# ------------------------------------------------------------------------------------------------- corners
NOM = dict(mos="tt", res="typ", vio=VIO_NOM, temp=27)
# one factor at a time around nominal, plus the two combined extremes; each bench takes the axes that matter to it
AXES = dict(mos=("ss", "ff", "sf", "fs"), res=("bcs", "wcs"), vio=(2.97, 3.63), temp=(-40, 125))
EXTREMES = (dict(mos="ss", res="wcs", vio=2.97, temp=125), dict(mos="ff", res="bcs", vio=3.63, temp=-40))


def corners(axes, reduced=False) -> list[dict]:
    """NOM, one factor at a time on `axes`, then the two extremes; reduced: NOM and the extremes only."""
    out = [dict(NOM)]
    if reduced:
        return out + [{k: (e[k] if k in axes else NOM[k]) for k in NOM} for e in EXTREMES] if axes else out
    for ax in axes:
        for v in AXES[ax]:
            out.append({**NOM, ax: v})
    if len(axes) > 1:
        for e in EXTREMES:
            out.append({k: (e[k] if k in axes else NOM[k]) for k in NOM})
    return out


def corner_name(c: dict) -> str:
    return f"{c['mos']}_{c['res']}_{c['vio']:g}V_{c['temp']:g}C".replace("-", "m")


# ------------------------------------------------------------------------------------------------- benches
# A band: (lo, hi) on a measure (or a derived quantity, see derive()); reason; written before the first run.
BENCHES = {
    "vm_dc": dict(deck="proof_vm_dc.spice", cell="vm_driver", axes=("mos", "res", "vio", "temp")),
    "rterm": dict(deck="proof_rterm.spice", cell="rterm_rppd", axes=("mos", "res", "vio", "temp")),
    "vm_gm": dict(deck="proof_vm_gm.spice", cell="vm_driver", axes=("mos", "res", "vio", "temp"), variants=("sch",)),
    "hyb_dc": dict(deck="proof_hyb_dc.spice", cell="hybrid_tx", axes=("mos", "res", "vio", "temp")),
    "isrc_dc": dict(deck="proof_isrc_dc.spice", cell="hyb_isrc", axes=("mos", "vio", "temp")),
    "lvdsc_im": dict(deck="proof_lvdsc_im.spice", cell="lvds_c", axes=("mos", "temp")),
    "lshift": dict(deck="proof_lshift.spice", cell="lshift", axes=("mos", "vio", "temp"), kit_levelup=True),
    "lvds_rx": dict(deck="proof_lvds_rx.spice", cell="lvds_rx", axes=("mos", "vio", "temp")),
    # lvds_tx + bias + lvds_cmfb, ratio-metric IREF (issue 6 d): every cell on the same netlist kind, through
    # name-mapped wrappers (named.inc), so the deck does not depend on the cells' LEF pin order
    "lvds_os": dict(deck="proof_lvds_os.spice", cell="lvds_tx", axes=("mos", "res", "vio", "temp"),
                    named={"lvds_tx": "VDDIO VSSIO VDD VSS OUTP DN OUTN DP VBN VBP",
                           "bias": "VDDIO VSSIO VDD VSS IREF VBP VBN",
                           "lvds_cmfb": "VDDIO VSSIO VDD VSS VBN VBP OUTP OUTN"}),
    "eye_vm": dict(deck="proof_eye_vm.spice", cell="vm_driver", axes=(), eye=True),
    "eye_hyb": dict(deck="proof_eye_hyb.spice", cell="hybrid_tx", axes=(), eye=True),
    "eye_lvds": dict(deck="proof_eye_lvds.spice", cell="lvds_tx", axes=(), eye=True),
}


def netlist(build: Path, cell: str, variant: str) -> Path:
    return {"sch": build / f"{cell}.spice",
            "magic": build / "pex" / cell / f"{cell}.magic_rc.spice",
            "kpex": build / "pex" / cell / f"{cell}.kpex_c.spice"}[variant]


def named_inc(build: Path, variant: str, run: Path, named: dict, own: str) -> str:
    """Wrappers <cell>_n with the port names a deck uses, mapped by name onto the cell's own subcircuit ports (the
    netlist's `.subckt <cell>` line: LEF pin order, which a pad-ring change may reorder or extend); a port the deck
    does not name becomes an internal node. The netlists of the cells other than the bench's own are included here."""
    L = []
    for cell, ports in named.items():
        net = netlist(build, cell, variant)
        if cell != own:
            L.append(f".include {os.path.relpath(net, run)}")
        m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", net.read_text(), re.M | re.I)
        if not m:
            raise ValueError(f"no .subckt {cell} in {net}")
        want = {p.upper(): p for p in ports.split()}
        conn = [want.get(p.upper(), f"nc_{p}") for p in m.group(1).split()]
        missing = set(want) - {p.upper() for p in m.group(1).split()}
        if missing:
            raise ValueError(f"{net}: no port(s) {sorted(missing)}")
        L += [f".subckt {cell}_n {ports}", f"X1 {' '.join(conn)} {cell}", f".ends {cell}_n"]
    return "\n".join(L) + "\n"


def _dev(name, model, d, nodes, frac=1.0):
    """An X line for a kit MOS from a cell's device dict (total width; frac of it)."""
    w = d["w"] * d["nf"] * frac
    ng = max(1, round(d["nf"] * frac))
    return f"X{name} {nodes} {model} w={w:.4g}u l={d['l']:g}u ng={ng} m=1"


def setup_text(bench: str, variant: str, corner: dict, net: Path, run: Path, D: dict) -> str:
    rel = os.path.relpath(net, run)
    L = [f"* written by asdrvck.proof: bench {bench}, netlist {variant}, corner {corner_name(corner)}",
         f".lib cornerMOShv.lib mos_{corner['mos']}", f".lib cornerMOSlv.lib mos_{corner['mos']}",
         f".lib cornerRES.lib res_{corner['res']}", ".lib cornerCAP.lib cap_typ",
         ".include sg13g2_esd.lib",           # the kit ESD diodes on the pad cells' pad nets (Cell.esd)
         f".temp {corner['temp']}",
         f".param vio={corner['vio']} vd={VD_NOM} ibn={D['ib_p']:.6g} ibp={D['ib_n']:.6g} rvc={D['r_vc']:g}"
         f" ia={D['i_a']:.6g} im={D['i_m']:.6g} lvds_vbg={D['lvds_vbg']:.6g} rx_itail={D['rx_itail']:.6g}",
         f".csparam vio={corner['vio']} vd={VD_NOM} ibn={D['ib_p']:.6g} ibp={D['ib_n']:.6g} rvc={D['r_vc']:g}"
         f" ia={D['i_a']:.6g} im={D['i_m']:.6g} lvds_vbg={D['lvds_vbg']:.6g} rx_itail={D['rx_itail']:.6g}",
         f".include {rel}"]
    # vm_ea's tail MT (pmos, gate VBP) and vm_ea_p's tail MT (nmos, gate VBN): I_B into a diode replica of each
    L += [".subckt vmbias VBP VBN VDDIO",
          "IREFP VBP 0 {ibp}", _dev("RP", "sg13_hv_pmos", D["mt_n"], "VBP VBP VDDIO VDDIO"),
          "IREFN VDDIO VBN {ibn}", _dev("RN", "sg13_hv_nmos", D["mt_p"], "VBN VBN 0 0"), ".ends"]
    # hyb_isrc: I_A / nf into one finger of the tail under one finger of the switch (gate at VDDIO), as
    # sim/hyb_isrc_dc.spice; ion = 1 / 0 switches the source on / off
    nf = D["isrc_mt"]["nf"]
    L += [".subckt isrcbias VBN VDDIO PARAMS: ion=1",
          f"IREF VDDIO VBN {{ion*ia/{nf}}}",
          f"XRS VBN VDDIO RT 0 sg13_hv_nmos w={D['isrc_sw']['w']:g}u l={D['isrc_sw']['l']:g}u ng=1 m=1",
          f"XRT RT VBN 0 0 sg13_hv_nmos w={D['isrc_mt']['w']:g}u l={D['isrc_mt']['l']:g}u ng=1 m=1", ".ends"]
    return "\n".join(L) + "\n"


def rterm_ref(build: Path) -> str:
    """The schematic rterm_rppd subcircuit, renamed rterm_ref (the termination alone, to split R_out off zpad)."""
    text = (build / "vm_driver.spice").read_text()
    m = re.search(r"^\.subckt rterm_rppd .*?^\.ends", text, re.M | re.S | re.I)
    return m.group(0).replace("rterm_rppd", "rterm_ref", 1) + "\n"


def kit_levelup() -> str:
    """The kit's sg13g2_LevelUp read in place from its CDL, as ngspice X lines (CDL 'M d g s b model w l' -> X;
    the global substrate sub! -> the bench's ground; the ptap1 tap row is a substrate contact, dropped)."""
    text = KIT_IO_CDL.read_text()
    m = re.search(r"^\.SUBCKT sg13g2_LevelUp .*?^\.ENDS", text, re.M | re.S)
    out = []
    for ln in m.group(0).splitlines():
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0][0] == "M":
            nodes = ["0" if n == "sub!" else n for n in t[1:5]]
            params = [p for p in t[6:] if p.split("=")[0] in ("w", "l", "ng", "m")]
            out.append(f"X{t[0]} {' '.join(nodes)} {t[5]} {' '.join(params)}")
        elif t[0].upper().startswith("XR"):
            continue
        else:
            out.append(ln)
    return "* sg13g2_LevelUp from " + str(KIT_IO_CDL) + " (converted by asdrvck.proof.kit_levelup)\n" + \
        "\n".join(out) + "\n"


def prbs7(n=127, seed=0x7F) -> list[int]:
    """PRBS7 (x^7 + x^6 + 1), one period."""
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        out.append(s & 1)
        s = ((s << 1) | b) & 0x7F
    return out


# UI per lane. vm_driver: with the first Miller compensation (2 x 2.16 pF, cells/vm_slice.py) the eye was closed at
# 125 Mb/s (schematic, tt: height -0.20 V): the output slews at ~0.05 V/ns, the error amplifiers' ~0.2 mA into
# C_C (a large-signal limit; the small-signal crossover is ~200 MHz). With C_C = 1.44 pF (GN) / 1.80 pF (GP), the
# smallest that keeps the phase margin after extraction (cells/vm_slice.py), the schematic eye at 100 Mb/s is
# 0.55 V / 0.51 UI, so the stated rate is 100 Mb/s (10 ns; the paper's Fig. 8 eye is 125 MHz, 5-level, at its
# 1.8 Vpp: context). hybrid_tx: the same slices, 10 ns (the paper's hybrid waveform, Fig. 9, is 20 MHz).
# lvds_tx: 1 Gb/s. Faster rates were not searched.
EYE = dict(eye_vm=dict(ui=10e-9), eye_hyb=dict(ui=10e-9), eye_lvds=dict(ui=1e-9))
EYE_STATED = {b: dict(e) for b, e in EYE.items()}   # the rates the report states (--eye-ui overrides EYE for a run)
EYE_LEAD = 8      # bits before the PRBS period (settling), not folded into the eye


def run_name(bench: str) -> str:
    """The run folder of a bench: <bench>, or <bench>@<rate>Mbps for an eye at another rate than the stated one
    (--eye-ui: a rate search; collect() reads only the stated-rate folders)."""
    if bench in EYE and EYE[bench]["ui"] != EYE_STATED[bench]["ui"]:
        return f"{bench}@{1 / EYE[bench]['ui'] / 1e6:g}Mbps"
    return bench


def prbs_inc(ui: float, edge: float) -> str:
    """V(PR) = +1 / -1 per bit: EYE_LEAD bits of a 1010 lead-in, then one PRBS7 period (127 bits)."""
    bits = [1, 0] * (EYE_LEAD // 2) + prbs7()
    pts = [(0.0, 2 * bits[0] - 1)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = k * ui
            pts += [(t, 2 * bits[k - 1] - 1), (t + edge, 2 * bits[k] - 1)]
    pts.append((len(bits) * ui, 2 * bits[-1] - 1))
    body = " ".join(f"{t:.6g} {v}" for t, v in pts)
    return (f"* PRBS7, UI {ui:g} s, written by asdrvck.proof\n.param ui={ui:g} tstop={len(bits) * ui:g}\n"
            f".csparam ui={ui:g} ui2={ui / 10:g} tstop={len(bits) * ui:g}\nVPR PR 0 PWL({body})\n"), bits


def run_one(job) -> dict:
    bench, variant, corner, build, D = job
    B = BENCHES[bench]
    net = netlist(build, B["cell"], variant)
    run = build / "proof" / "runs" / run_name(bench) / f"{variant}_{corner_name(corner)}"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    res = dict(bench=bench, variant=variant, corner=corner, run=str(run))
    if not net.exists():
        res["error"] = f"no netlist {net}"
        return res
    shutil.copy(Path(PDK_ROOT) / PDK / "libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    if B.get("eye") and variant == "magic":
        # the eye transients (1.35 us of a whole lane) on the full Magic R+C network did not finish in 30 min on
        # this machine: resistors below R_SHORT ohm shorted (sim/vm_loop.py reduce_rc; every other R, C, device kept)
        if str(SIM) not in sys.path:
            sys.path.insert(0, str(SIM))
        from vm_loop import R_SHORT, reduce_rc
        text, n = reduce_rc(net.read_text())
        net = run / f"{net.stem}_r{R_SHORT:g}.spice"
        net.write_text(f"* reduced: resistors < {R_SHORT:g} ohm shorted, {n['r_before']} -> {n['r_after']} R\n" + text)
        res["reduced"] = n
    (run / "setup.inc").write_text(setup_text(bench, variant, corner, net, run, D))
    (run / "rterm_ref.spice").write_text(rterm_ref(build) if (build / "vm_driver.spice").exists() else "")
    if B.get("kit_levelup"):
        (run / "kit_levelup.spice").write_text(kit_levelup())
    if B.get("named"):
        missing = [c for c in B["named"] if not netlist(build, c, variant).exists()]
        if missing:
            res["error"] = f"no netlist of {missing}"
            return res
        (run / "named.inc").write_text(named_inc(build, variant, run, B["named"], B["cell"]))
    if B.get("eye"):
        text, bits = prbs_inc(EYE[bench]["ui"], EYE[bench]["ui"] / 10)
        (run / "prbs.inc").write_text(text)
        res["bits"] = bits
    shutil.copy(SIM / B["deck"], run / B["deck"])
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=PDK_ROOT, PDK=PDK)
    t0 = time.time()
    try:
        p = subprocess.run(["ngspice", "-b", B["deck"]], cwd=run, capture_output=True, text=True,
                           timeout=B.get("timeout", 1800), env=env)
        log = p.stdout + p.stderr
    except subprocess.TimeoutExpired:
        log = "TIMEOUT"
    res["seconds"] = time.time() - t0
    (run / "ngspice.log").write_text(log)
    return parse_log(res, log, run)


def eye_metrics(path: Path, ui: float, bits: list[int]) -> dict:
    """Eye height and width of the differential far-end voltage (eye.txt: t, v pairs from wrdata) over the PRBS
    periods after the lead-in: at each phase of the UI (100 steps), height = min over the 1 bits - max over the 0
    bits; the phase offset (line + driver delay) that maximises the height is searched over one UI; width =
    fraction of the UI where the height is > 0."""
    import numpy as np
    a = np.loadtxt(path)
    t, v = a[:, 0], a[:, 1]
    best = None
    n = len(bits)
    # the lane may invert (a 1 bit -> negative far-end voltage): both polarities are tried
    for shift, sign in [(s, g) for s in np.arange(0, 4 * ui, ui / 20) for g in (1, -1)]:   # delay up to 4 UI
        heights = []
        for ph in np.arange(0.0, 1.0, 0.01):
            ts = (np.arange(EYE_LEAD, n) + ph) * ui + shift
            ok = ts < t[-1]
            vs = sign * np.interp(ts[ok], t, v)
            b = np.array(bits[EYE_LEAD:])[ok]
            if b.all() or not b.any():
                heights.append(-1.0)
                continue
            heights.append(vs[b == 1].min() - vs[b == 0].max())
        h = np.array(heights)
        if best is None or h.max() > best[1].max():
            best = (shift, h, sign)
    shift, h, sign = best
    # re-centre: the width is counted over one UI centred on the best sampling instant (the search above may
    # have split the open eye across the ends of its phase window)
    centre = shift + 0.01 * int(h.argmax()) * ui
    hc = []
    for ph in np.arange(-0.5, 0.5, 0.01):
        ts = (np.arange(EYE_LEAD, n) + ph) * ui + centre
        ok = (ts < t[-1]) & (ts > 0)
        vs = sign * np.interp(ts[ok], t, v)
        b = np.array(bits[EYE_LEAD:])[ok]
        hc.append(vs[b == 1].min() - vs[b == 0].max() if b.any() and not b.all() else -1.0)
    h = np.array(hc)
    shift = centre - 0.5 * ui
    v = sign * v
    return dict(eye_height=float(h.max()), eye_polarity=sign, eye_width_ui=float((h > 0).mean()), eye_shift=float(shift),
                eye_swing=float(v[t > EYE_LEAD * ui].max() - v[t > EYE_LEAD * ui].min()))


def parse_log(res: dict, log: str, run: Path):
    vals = {}
    for m in re.finditer(r"^PROOF (\S+) (\S+)", log, re.M):
        try:
            vals[m.group(1)] = float(m.group(2))
        except ValueError:
            vals[m.group(1)] = math.nan
    res["values"] = vals
    if not vals:
        res["error"] = "no PROOF lines (see " + str(run / "ngspice.log") + ")"
    B = BENCHES[res["bench"]]
    if B.get("eye") and (run / "eye.txt").exists():
        bits = [1, 0] * (EYE_LEAD // 2) + prbs7()
        res["bits"] = bits
        # an eye only from a transient that reached its end (ngspice may stop early, "timestep too small", and
        # still write what it has: a few bits would give a flattering eye)
        tstop = len(bits) * EYE[res["bench"]]["ui"]
        lines = (run / "eye.txt").read_text().split("\n")
        last = next((ln for ln in reversed(lines) if ln.strip()), "")
        t_end = float(last.split()[0]) if last else 0.0
        if t_end < 0.99 * tstop:
            res["error"] = f"transient stopped at {t_end * 1e9:.0f} ns of {tstop * 1e9:.0f} ns (see ngspice.log)"
            return res
        res.update(eye_metrics(run / "eye.txt", EYE[res["bench"]]["ui"], bits))
    return res


def collect(build) -> list[dict]:
    """The results of the runs already in <build>/proof/runs (no ngspice): re-read their logs."""
    out = []
    for run in sorted((Path(build).resolve() / "proof" / "runs").glob("*/*")):
        m = re.fullmatch(r"(sch|magic|kpex)_(\w+?)_(\w+?)_([\d.]+)V_(m?\d+)C", run.name)
        log = run / "ngspice.log"
        if not m or not log.exists() or run.parent.name not in BENCHES:
            continue
        c = dict(mos=m.group(2), res=m.group(3), vio=float(m.group(4)), temp=int(m.group(5).replace("m", "-")))
        r = dict(bench=run.parent.name, variant=m.group(1), corner=c, run=str(run))
        out.append(parse_log(r, log.read_text(), run))
    return out


def jobs_for(benches, variants, full, build, D):
    out = []
    for b in benches:
        B = BENCHES[b]
        cs = corners(B["axes"], reduced=(full == "reduced")) if full else [dict(NOM)]
        for v in variants:
            if v not in B.get("variants", VARIANTS):
                continue
            for c in cs:
                out.append((b, v, c, build, D))
    return out


def run(benches, variants=VARIANTS, full=False, build="build", jobs=None) -> list[dict]:
    build = Path(build).resolve()
    D = design()
    js = jobs_for(benches, variants, full, build, D)
    # longest first (eyes, extracted lanes), so the pool ends together
    js.sort(key=lambda j: (not BENCHES[j[0]].get("eye"), j[1] == "sch"))
    with ThreadPoolExecutor(jobs or len(os.sched_getaffinity(0))) as ex:
        return list(ex.map(run_one, js))



# ------------------------------------------------------------------------------------------------- measures
# Each measure: value and prediction per (netlist, corner) from the PROOF lines (ctx.get(bench, name) reads another
# bench at the same netlist and corner; ctx.sch(...) the schematic run at the same corner), a band (lo, hi) around
# the prediction or absolute, and its reason. Bands written with the benches, before the corner sweep ran; see
# the report for which ones were set after a first nominal schematic run.
class Ctx:
    def __init__(self, R, variant, cn, D):
        self.R, self.v, self.cn, self.D = R, variant, cn, D

    def get(self, bench, name, variant=None):
        return self.R.get((bench, variant or self.v, self.cn), {}).get(name, math.nan)

    def sch(self, bench, name):
        return self.get(bench, name, "sch")


def _interp(points: dict, x: float) -> float:
    xs = sorted(points)
    if not xs or math.isnan(x):
        return math.nan
    x = min(max(x, xs[0]), xs[-1])
    for a, b in zip(xs, xs[1:]):
        if a <= x <= b:
            return points[a] + (points[b] - points[a]) * (x - a) / (b - a)
    return points[xs[0]]


def _ia_at(c: Ctx) -> float:
    """hyb_isrc current (proof_isrc_dc) at the V(PADN) the hybrid lane sits at with A high (proof_hyb_dc)."""
    vals = c.R.get(("isrc_dc", c.v, c.cn), {})
    pts = {float(k[3:]): v for k, v in vals.items() if k.startswith("ia_")}
    return _interp(pts, c.get("hyb_dc", "vpadn_hi"))


def _eq5(c: Ctx, side: str) -> float:
    """eq. 5 gain A = (g_m1 / g_m3)(1/alpha - 1/2), g_m from the schematic operating point (proof_vm_gm)."""
    a = c.D[f"alpha_{side}"]
    return c.sch("vm_gm", f"gm1_{side}") / c.sch("vm_gm", f"gm3_{side}") * (1 / a - 0.5)


def _rout_eq8(c: Ctx) -> float:
    return 1.0 / (c.sch("vm_gm", "gm_mn") * _eq5(c, "n") + c.sch("vm_gm", "gm_mp") * _eq5(c, "p"))


def _lvdsc_dev(c: Ctx) -> float:
    """largest |I_out - I_M| / I_M over both ports and VDDIO 2.97..3.6 V."""
    vals = c.R.get(("lvdsc_im", c.v, c.cn), {})
    devs = [abs(v / c.D["i_m"] - 1) for k, v in vals.items() if k[:3] in ("iu_", "id_")]
    return max(devs) if devs else math.nan


def _icm(c: Ctx, which: str) -> float:
    """lowest / highest common mode (<= VDDIO) at which +-50 mV gives OUT within 10 % of the VDD rails, both signs,
    taking the contiguous range around 1.2 V."""
    vals = c.R.get(("lvds_rx", c.v, c.cn), {})
    cms = sorted(float(k[4:]) for k in vals if k.startswith("cmh_"))
    good = [cm for cm in cms if vals.get(f"cmh_{cm:g}", vals.get(f"cmh_{cm}", math.nan)) > 0.9 * VD_NOM
            and vals.get(f"cml_{cm:g}", vals.get(f"cml_{cm}", math.nan)) < 0.1 * VD_NOM]
    if 1.2 not in good:
        return math.nan
    lo = hi = 1.2
    i = cms.index(1.2)
    for cm in reversed(cms[:i]):
        if cm not in good:
            break
        lo = cm
    for cm in cms[i + 1:]:
        if cm not in good:
            break
        hi = cm
    return lo if which == "lo" else hi


MEASURES = [
    # 1. swing
    dict(id="1", name="vm_driver swing (V pp diff, pads into 2 x 50 ohm to VDDIO/2)", bench="vm_dc",
         value=lambda c: c.get("vm_dc", "swing_pp"), pred=lambda c: c.cn_vio,
         band=lambda p, c: (0.75 * p, p), unit="V",
         reason="paper 000 sec. IV: a voltage-mode driver's largest differential swing is V_DD (ideal switches); "
                ">= 75 % of it leaves 12.5 % of VDDIO per rail for the two output transistors"),
    dict(id="1", name="hybrid_tx swing (V pp diff, pads into 2 x 50 ohm to VDDIO/2)", bench="hyb_dc",
         value=lambda c: c.get("hyb_dc", "vd_hi") - c.get("hyb_dc", "vd_lo"),
         pred=lambda c: 2 * (c.get("hyb_dc", "vd_hi_off") + c.D["z_o"] / 2 * _ia_at(c)),
         band=lambda p, c: (0.9 * p, 1.1 * p), unit="V",
         reason="eq. 9 superposition for our load: the voltage-mode part (measured with the source off) plus I_A "
                "sunk at one pad into (R_out + R_term) || 50 ohm to the centre tap = Z_O / 2 (the paper's "
                "transformer load sees Z_O); +-10 %: the two parts are not independent (R_out moves with current)"),
    # 2. quiescent current
    dict(id="2", name="I_q per half (A)", bench="vm_dc", value=lambda c: c.get("vm_dc", "iq"),
         pred=lambda c: (c.D["iq_eq7_n"] + c.D["iq_eq7_p"]) / 2, band=lambda p, c: (0.8 * p, 1.2 * p), unit="mA",
         reason="eq. 7 is a first-order mirror ratio (the two amplifiers' eq. 7 values averaged: M_P and M_N carry "
                "one current); +-20 %: the cells record -14 % on the schematic (narrow-finger mirror, "
                "cells/vm_ea.py) and I_q sets linearity and power, not a hard limit"),
    # 3. output impedance
    # R_term from proof_rterm on the same netlist kind and corner (the rterm_rppd cell alone)
    dict(id="3", name="R_out (ohm) = Z_pad - R_term", bench="vm_dc",
         value=lambda c: c.get("vm_dc", "zpad") - c.get("rterm", "rterm"), pred=_rout_eq8,
         band=lambda p, c: (1.0 * p, 2.0 * p), unit="ohm",
         reason="eq. 8 with eq. 5's A is a lower bound: eq. 5 drops the output conductance at the gate node "
                "(cells/vm_ea.py: A 9.3 simulated vs 13.7 from eq. 5); up to 2x above it is that, more is a fault"),
    dict(id="3", name="R_out + R_term at the pad (ohm)", bench="vm_dc", value=lambda c: c.get("vm_dc", "zpad"),
         pred=lambda c: 50.0, band=lambda p, c: (47.5, 52.5), unit="ohm",
         reason="the lane must match the 50 ohm line within 5 % (the Termination section's band)"),
    # 4. hybrid current
    dict(id="4", name="I_A at the lane's V(PADN), A high (A)", bench="isrc_dc", value=_ia_at,
         pred=lambda c: c.D["i_a"], band=lambda p, c: (0.9 * p, 1.1 * p),
         unit="mA", reason="eq. 9 redone for our supply and load (cells/hyb_isrc.py: a one-sided sink into Z_O / 2, "
                           "the low pad held above the sink's headroom V_SAT at VDDIO 3.3 V); +-10 %: the paper's "
                           "own 4.5..5.5 Vpp tolerance on V_O2 (the standard's 5 Vpp +-10 %)"),
    # 6. lvds_tx with bias + lvds_cmfb, ratio-metric IREF (sim/proof_lvds_os.spice)
    dict(id="6", name="lvds_tx V_OS, DP high (V)", bench="lvds_os", value=lambda c: c.get("lvds_os", "vos_h"),
         pred=lambda c: 1.25, band=lambda p, c: (1.125, 1.375), unit="V",
         reason="TIA/EIA-644 offset voltage window 1.125-1.375 V (the issue's LVDS limits)"),
    dict(id="6", name="lvds_tx V_OS, DP low (V)", bench="lvds_os", value=lambda c: c.get("lvds_os", "vos_l"),
         pred=lambda c: 1.25, band=lambda p, c: (1.125, 1.375), unit="V", reason="as above"),
    dict(id="6", name="lvds_tx |V_OD|, smaller of DP high / low (V)", bench="lvds_os",
         value=lambda c: min(abs(c.get("lvds_os", "vod_h")), abs(c.get("lvds_os", "vod_l"))),
         pred=lambda c: 0.35, band=lambda p, c: (0.247, 0.454), unit="mV",
         reason="TIA/EIA-644 |V_OD| 247-454 mV into 100 ohm"),
    dict(id="6", name="lvds_tx |V_OD|, larger of DP high / low (V)", bench="lvds_os",
         value=lambda c: max(abs(c.get("lvds_os", "vod_h")), abs(c.get("lvds_os", "vod_l"))),
         pred=lambda c: 0.35, band=lambda p, c: (0.247, 0.454), unit="mV", reason="as above"),
    dict(id="6", name="lvds_tx dV_OD = ||V_OD high| - |V_OD low|| (V)", bench="lvds_os",
         value=lambda c: abs(abs(c.get("lvds_os", "vod_h")) - abs(c.get("lvds_os", "vod_l"))),
         pred=lambda c: 0.0, band=lambda p, c: (0.0, 0.05), unit="mV", reason="TIA/EIA-644: |dV_OD| <= 50 mV"),
    dict(id="6", name="lvds_tx dV_OS = |V_OS high - V_OS low| (V)", bench="lvds_os",
         value=lambda c: abs(c.get("lvds_os", "vos_h") - c.get("lvds_os", "vos_l")),
         pred=lambda c: 0.0, band=lambda p, c: (0.0, 0.05), unit="mV", reason="TIA/EIA-644: |dV_OS| <= 50 mV"),
    # 6b. lvds_c output current
    dict(id="6b", name="lvds_c max |I_out - I_M| / I_M, VDDIO 2.97..3.6 V", bench="lvdsc_im", value=_lvdsc_dev,
         pred=lambda c: 0.0, band=lambda p, c: (0.0, 0.10), unit="%",
         reason="I_M = 2.5 mA gives |V_OD| 250 mV into 100 ohm (cells/lvds_c.py), TIA/EIA-644's 247 mV minimum "
                "is 1.2 % below: 10 % is the whole spec window to 275 mV"),
    # 7. lshift
    dict(id="7", name="lshift delay 50 fF, worse edge (s) / kit LevelUp", bench="lshift",
         value=lambda c: max(c.get("lshift", "tr_d2"), c.get("lshift", "tf_d2")),
         pred=lambda c: max(c.get("lshift", "tr_d4"), c.get("lshift", "tf_d4")), band=lambda p, c: (0.0, p),
         unit="ns", reason="the kit's own LevelUp in the same bench is the reference: ours must not be slower"),
    dict(id="7", name="lshift delay 10 fF, worse edge (s) / kit LevelUp", bench="lshift",
         value=lambda c: max(c.get("lshift", "tr_d1"), c.get("lshift", "tf_d1")),
         pred=lambda c: max(c.get("lshift", "tr_d3"), c.get("lshift", "tf_d3")), band=lambda p, c: (0.0, p),
         unit="ns", reason="as above"),
    dict(id="7", name="lshift energy per transition 50 fF (J) / kit LevelUp", bench="lshift",
         value=lambda c: c.get("lshift", "e_d2"), pred=lambda c: c.get("lshift", "e_d4"),
         band=lambda p, c: (0.0, 2 * p), unit="pJ",
         reason="ours drives two equal loads (OUT and OUTB) where the kit drives one: at most twice the kit's"),
    dict(id="7", name="lshift energy per transition 10 fF (J) / kit LevelUp", bench="lshift",
         value=lambda c: c.get("lshift", "e_d1"), pred=lambda c: c.get("lshift", "e_d3"),
         band=lambda p, c: (0.0, 2 * p), unit="pJ", reason="as above"),
    dict(id="7", name="lvds_rx delay, worse edge (s)", bench="lvds_rx",
         value=lambda c: max(c.get("lvds_rx", "tpd_r"), c.get("lvds_rx", "tpd_f")), pred=lambda c: math.nan,
         band=lambda p, c: (0.0, 1.25e-9), unit="ns",
         reason="half a UI at 400 Mb/s (the common LVDS rate; TIA/EIA-644 allows up to 655 Mb/s)"),
    dict(id="7", name="lvds_rx input offset (V)", bench="lvds_rx", value=lambda c: c.get("lvds_rx", "offset"),
         pred=lambda c: 0.0, band=lambda p, c: (-0.01, 0.01), unit="mV",
         reason="10 % of the +-100 mV receiver threshold of TIA/EIA-644 (systematic offset only: no mismatch here)"),
    dict(id="7", name="lvds_rx common-mode range low end (V)", bench="lvds_rx", value=lambda c: _icm(c, "lo"),
         pred=lambda c: 0.05, band=lambda p, c: (0.0, 0.05), unit="V",
         reason="TIA/EIA-644 receiver input range 0.05 .. 2.35 V"),
    dict(id="7", name="lvds_rx common-mode range high end (V)", bench="lvds_rx", value=lambda c: _icm(c, "hi"),
         pred=lambda c: 2.35, band=lambda p, c: (2.35, 99.0), unit="V", reason="as above"),
]
for b in ("eye_vm", "eye_hyb", "eye_lvds"):
    MEASURES += [
        dict(id="9", name=f"{b[4:]} eye height (V), UI see table", bench=b, value=lambda c, b=b: c.get(b, "eye_height"),
             pred=lambda c: math.nan, band=lambda p, c: (0.0, 99.0), unit="V",
             reason="an open eye at the stated rate (height > 0)"),
        dict(id="9", name=f"{b[4:]} eye width (UI)", bench=b, value=lambda c, b=b: c.get(b, "eye_width_ui"),
             pred=lambda c: math.nan, band=lambda p, c: (0.5, 1.0), unit="UI",
             reason="at least half a UI open (a receiver's sampling window with margin for jitter)"),
    ]
SCALE = {"mA": 1e3, "ns": 1e9, "pJ": 1e12, "mV": 1e3, "%": 100}


def evaluate(res: list[dict], D: dict) -> list[dict]:
    R = {}
    for r in res:
        vals = dict(r.get("values", {}))
        for k in ("eye_height", "eye_width_ui"):
            if k in r:
                vals[k] = r[k]
        R[(r["bench"], r["variant"], corner_name(r["corner"]))] = vals
    cmap = {corner_name(r["corner"]): r["corner"] for r in res}
    rows = []
    for m in MEASURES:
        cells = {}
        for (b, v, cn) in R:
            if b != m["bench"]:
                continue
            c = Ctx(R, v, cn, D)
            c.cn_vio = cmap[cn]["vio"]
            try:
                val, pred = m["value"](c), m["pred"](c)
                lo, hi = m["band"](pred, c)
            except (ZeroDivisionError, TypeError, KeyError, ValueError):
                val, pred, lo, hi = math.nan, math.nan, math.nan, math.nan
            ok = (not math.isnan(val)) and lo <= val <= hi
            cells[(v, cn)] = dict(val=val, pred=pred, lo=lo, hi=hi, ok=ok,
                                  margin=(min(val - lo, hi - val) / max(abs(hi - lo), 1e-30)) if ok else
                                  (-1.0 if math.isnan(val) else min(val - lo, hi - val) / max(abs(hi - lo), 1e-30)))
        if not cells:
            continue
        worst = min(cells.items(), key=lambda kv: kv[1]["margin"])[0][1]
        rows.append(dict(m=m, cells=cells, worst=worst, ok=all(x["ok"] for x in cells.values())))
    return rows


def _f(x, unit):
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "-"
    return f"{x * SCALE.get(unit, 1):.4g}"


def markdown(rows, res, seconds, args) -> str:
    nom = corner_name(NOM)
    L = ["<!-- proof:begin -->", "## Driver measures against the papers' equations (issue 6 section 3)", "",
         "Benches `sim/proof_*.spice` run by `asdrvck/proof.py` (`make proof`, or "
         f"`.venv/bin/python -m asdrvck.proof{' --nominal' if args.nominal else ''}`) on three netlists of each cell: "
         "**sch** = build/<cell>.spice (asdrvck build), **magic** = Magic R+C, **kpex** = klayout-pex 2.5D C "
         "(asdrvck.pex.extract). Corners: cornerMOShv/lv mos_tt/ss/ff/sf/fs, cornerRES res_typ/bcs/wcs, VDDIO 3.3 V "
         "+-10 %, -40/27/125 C, one factor at a time from tt/typ/3.3 V/27 C plus ss/wcs/2.97 V/125 C and "
         "ff/bcs/3.63 V/-40 C, on the axes each bench depends on (asdrvck/proof.py BENCHES). Prediction = the "
         "equation with quantities read from the cell files (or the kit cell in the same bench); the papers' own "
         "figures are context only. Worst = the corner (any netlist) with the least margin to the band.",
         f"Runs: {len(res)} ngspice decks, {sum(1 for r in res if r.get('error'))} without result; wall time "
         f"{seconds:.0f} s on {os.cpu_count()} cores (a shared machine, load from other jobs)."
         + (f" {args.note}" if getattr(args, "note", "") else ""), ""]
    cur = None
    for row in rows:
        m = row["m"]
        if m["id"] != cur:
            cur = m["id"]
            L += ["", f"### Measure {cur}", "",
                  "| quantity | unit | corner | prediction | sch | magic | kpex | band | in band |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for cn in dict.fromkeys((nom, row["worst"])):
            cs = {v: row["cells"].get((v, cn)) for v in VARIANTS}
            any_c = next((x for x in cs.values() if x), None)
            if not any_c:
                continue
            band = f"{_f(any_c['lo'], m['unit'])} .. {_f(any_c['hi'], m['unit'])}"
            inb = "/".join(("yes" if x["ok"] else "NO") if x else "-" for x in cs.values())
            L.append(f"| {m['name']} | {m['unit']} | {cn}{' (worst)' if cn == row['worst'] and cn != nom else ''} | "
                     f"{_f(any_c['pred'], m['unit'])} | " + " | ".join(_f(x['val'], m['unit']) if x else "-"
                                                               for x in cs.values()) + f" | {band} | {inb} |")
        L.append(f"| *band reason* | | | | | | | | {m['reason']} |")
    L += ["", "Holds after extraction (every corner run, magic and kpex):", ""]
    for row in rows:
        ext = [x for (v, cn), x in row["cells"].items() if v != "sch" and x["val"] == x["val"]]   # runs that finished
        held = ext and all(x["ok"] for x in ext)
        bad = sorted({f"{v}@{cn}" for (v, cn), x in row["cells"].items() if not x["ok"] and x["val"] == x["val"]})
        L.append(f"- {row['m']['id']} {row['m']['name']}: "
                 + (f"{'holds' if held else 'DOES NOT hold'} on the {len(ext)} extracted run(s) made"
                    if ext else "no extracted run finished")
                 + (f" (out of band: {', '.join(bad[:6])}{' ...' if len(bad) > 6 else ''})" if bad else ""))
    L += ["", *notes(rows)]
    eyes = [r for r in res if "eye_height" in r]
    if eyes:
        L += ["", "Eyes (PRBS7, lossless 50 ohm line pair 1 ns, 100 ohm far-end termination; PNG in docs/; on the "
              "magic netlist with resistors < 1 ohm shorted, sim/vm_loop.py reduce_rc):", ""]
        for r in sorted(eyes, key=lambda r: (r["bench"], r["variant"])):
            ui = EYE[r["bench"]]["ui"]
            L.append(f"- {r['bench']} {r['variant']}: {1 / ui / 1e6:.0f} Mb/s, height {r['eye_height']:.3f} V, "
                     f"width {r['eye_width_ui']:.2f} UI, far-end swing {r['eye_swing']:.3f} V")
    L.append("<!-- proof:end -->")
    return "\n".join(L) + "\n"


def notes(rows) -> list[str]:
    """The statements the issue asks for, with the numbers of this run (tt / typ / 3.3 V / 27 C)."""
    nom = corner_name(NOM)
    D = design()

    def val(name, variant="magic", key="val"):
        for r in rows:
            if r["m"]["name"] == name:
                x = r["cells"].get((variant, nom))
                return x[key] if x else math.nan
        return math.nan
    vm = val("vm_driver swing (V pp diff, pads into 2 x 50 ohm to VDDIO/2)")
    hy = val("hybrid_tx swing (V pp diff, pads into 2 x 50 ohm to VDDIO/2)")
    ia = val("I_A at the lane's V(PADN), A high (A)")
    # the paper's V_O1 is the driver's high output level; a driver amplitude a (V_O = V_C +- a) gives pads at
    # V_C +- a/2 (50 : 50 divider) and a differential swing of 2a pp: V_O1 reached = V_C + swing / 2
    v_o1 = VIO_NOM / 2 + vm / 2
    ia_needed = (D["v_o2"] - v_o1 / 2) / D["z_o"] if v_o1 == v_o1 else math.nan
    return [
        "Statements (Magic netlist, tt / res_typ / 3.3 V / 27 C):", "",
        f"- Swing (1). vm_driver reaches {vm:.2f} Vpp differential at the pads, hybrid_tx {hy:.2f} Vpp, both at "
        f"VDDIO 3.3 V, the paper's own supply (000, sec. IV: 'V_DD is 3.3V'). The paper's 1.8 Vpp (Fig. 8) is a "
        "5-level 125 MHz eye at the end of 5 m of UTP, not the DC limit; our DC figure is the saturated swing "
        "(input current +-2 mA into R = 1 kohm asks +-2 V of each output): the output transistors' drop against "
        "the 50 ohm load keeps it under the ideal V_DD. The paper's 4.9 Vpp needs V_O2 = 2.5 V per side; our "
        "hybrid lane's voltage-mode part is set by R_in (cells/hybrid_tx.py) to V_C R / R_in = "
        f"{VIO_NOM / 2 * D['r_fb'] / D['r_in']:.2f} V per side at the driver (V_O1 = "
        f"{VIO_NOM / 2 + VIO_NOM / 2 * D['r_fb'] / D['r_in']:.2f} V high level, the paper's 2.5 V), and its "
        "current source works against a 2 x 50 ohm to V_C load at a sink node far below the paper's (centre tap "
        "at the supply), so it cannot reach 4.9 Vpp here.",
        f"- Eq. 9 (4) redone for our supply and load (cells/hyb_isrc.py): paper V_O1 = V_O2 = 2.5 V, Z_O = 50 ohm "
        f"-> {1e3 * D['i_a_paper']:.0f} mA (what the cell is sized for). Ours: the sink pulls only the low pad, "
        f"which sees Z_O / 2, and must stay above V_SAT = {D['v_sat']:.2f} V; with the voltage-mode part at "
        f"a = {D['a_vm']:.2f} V per side (V_O1 = 2.5 V, hybrid_tx R_in) and V_C = VDDIO / 2: I_A = "
        f"{1e3 * D['i_a']:.1f} mA, V_O2 = {D['v_o2_ours']:.3f} V differential amplitude ({2 * D['v_o2_ours']:.2f} Vpp). "
        f"Measured: hyb_isrc sinks {1e3 * ia:.1f} mA at the V(PADN) the lane sits at. At 25 mA (before the redo) the "
        "low pad sat at 0.68 V and the sink gave 21.7 mA (out of saturation): the paper's hybrid gain needs its "
        "centre tap at the supply; with the issue's mid-supply load the current source adds little.",
        "- Bands: written in MEASURES with the benches, before the corner sweep; the R_out-vs-eq. 8 band "
        "(1.0..2.0 x) and the lshift energy band (2 x kit) were fixed after a first nominal schematic run had "
        "shown the numbers, the others from the reasons given only. Measure 4: the band (+-10 %) is unchanged; its "
        "prediction is eq. 9 redone for our supply and load (cells/hyb_isrc.py), written after the 21.7 mA "
        "measurement at 25 mA had shown the sink out of saturation. Measure 6 (lvds_os): TIA/EIA-644 limits, "
        "written with the bench before its first run. Measure 9: the vm/hyb eye rate moved from 125 to 100 Mb/s "
        "with the C_C change (asdrvck/proof.py EYE, the reason there); the band (open, >= 0.5 UI) is unchanged.",
        "- pytest (tests/test_proof.py) runs the DC / AC / short-transient benches on the Magic netlist at tt and "
        "two damaged netlists; the eye benches (transients of the extracted lanes) run only here.",
    ]


def splice(path: Path, text: str):
    """Replace the part between the proof markers (append it if absent); the rest of the file is not touched."""
    old = path.read_text() if path.exists() else ""
    a, b = old.find("<!-- proof:begin -->"), old.find("<!-- proof:end -->")
    if a >= 0 and b > a:
        new = old[:a] + text.rstrip("\n") + old[b + len("<!-- proof:end -->"):]
    else:
        new = old.rstrip("\n") + "\n\n" + text
    path.write_text(new)


def eye_png(res: list[dict], out_dir: Path):
    """docs/eye_<lane>.png: the folded far-end eye of each eye bench (Magic netlist if it ran, else schematic)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    for b in EYE:
        rs = {r["variant"]: r for r in res if r["bench"] == b and "eye_height" in r}
        r = rs.get("magic") or rs.get("sch")
        if not r:
            continue
        ui = EYE[b]["ui"]
        a = np.loadtxt(Path(r["run"]) / "eye.txt")
        t, v = a[:, 0] - r["eye_shift"], r["eye_polarity"] * a[:, 1]
        fig, ax = plt.subplots(figsize=(5, 3.5))
        for k in range(EYE_LEAD, len(r["bits"]) - 1):
            s = (t >= (k - 0.5) * ui) & (t <= (k + 1.5) * ui)
            ax.plot((t[s] - k * ui) / ui, v[s], color="C0", lw=0.5, alpha=0.4)
        ax.set_xlabel("time (UI)")
        ax.set_ylabel("far-end differential (V)")
        ax.set_title(f"{b[4:]} {r['variant']} netlist, PRBS7 {1 / ui / 1e6:.0f} Mb/s: "
                     f"{r['eye_height']:.2f} V, {r['eye_width_ui']:.2f} UI", fontsize=8)
        fig.tight_layout()
        out_dir.mkdir(exist_ok=True)
        fig.savefig(out_dir / f"eye_{b[4:]}.png", dpi=110)
        plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("benches", nargs="*", default=list(BENCHES))
    ap.add_argument("--build-dir", default="build")
    ap.add_argument("--variants", default=",".join(VARIANTS))
    ap.add_argument("--nominal", action="store_true", help="tt / typ / 3.3 V / 27 C only")
    ap.add_argument("--reduced", action="store_true",
                    help="nominal and the two combined extremes only (ss/wcs/2.97 V/125 C, ff/bcs/3.63 V/-40 C)")
    ap.add_argument("--report", default="reports/proof.md", help="'' for none")
    ap.add_argument("-j", "--jobs", type=int, default=None)
    ap.add_argument("--note", default="", help="a line for the report header (e.g. the scope of this sweep)")
    ap.add_argument("--collect", type=float, default=None, metavar="SECONDS",
                    help="no runs: re-read the run folders of an earlier sweep (give its wall time) and report")
    ap.add_argument("--eye-ui", action="append", default=[], metavar="BENCH=SECONDS",
                    help="run an eye bench at another UI than EYE states (a rate search; with --report '' only; "
                         "runs in <build>/proof/runs/<bench>@<rate>Mbps)")
    ap.add_argument("--eye-png", action="store_true",
                    help="write docs/eye_<lane>.png of this run's eyes also with --report '' (the report block is "
                         "then left as it is: e.g. when only some rows are re-measured)")
    a = ap.parse_args(argv)
    if a.eye_png and a.eye_ui:
        ap.error("--eye-png: the PNGs show the stated rates only (no --eye-ui)")
    for kv in a.eye_ui:
        b, _, ui = kv.partition("=")
        if b not in EYE or not ui:
            ap.error(f"--eye-ui {kv}: BENCH=SECONDS with BENCH one of {sorted(EYE)}")
        if a.report or a.collect is not None:
            ap.error("--eye-ui: a rate search writes no report (give --report '') and has no --collect")
        EYE[b]["ui"] = float(ui)
    t0 = time.time()
    if a.collect is not None:
        res, dt = collect(a.build_dir), a.collect
    else:
        res = run(a.benches, tuple(a.variants.split(",")),
                  False if a.nominal else ("reduced" if a.reduced else True), a.build_dir, a.jobs)
        dt = time.time() - t0
    rows = evaluate(res, design())
    text = markdown(rows, res, dt, a)
    print(text)
    if a.report:
        splice(Path(a.report), text)
    if a.report or a.eye_png:
        eye_png(res, ROOT / "docs")
    return 0 if all(r.get("ok", True) for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
