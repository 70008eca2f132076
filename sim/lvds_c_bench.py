"""Benches of lvds_c (two-port current-reuse LVDS driver C, paper 001 Fig. 1(c)) beside lvds_tx (driver A), on Magic
R+C extracted netlists (asdrvck.pex.extract(cell, 'magic')), ngspice with the kit models.

    python sim/lvds_c_bench.py [--build-dir build/lvdsc] [--prepare] dc      # VDDIO sweep x 5 MOS corners, C and A
    python sim/lvds_c_bench.py [--build-dir build/lvdsc] eye [--rates 1,2]   # PRBS7 eyes, paper load and 50 ohm line

--prepare builds lvds_c, lvds_tx, lvds_cmfb, bias into --build-dir and Magic R+C extracts them (a few minutes).

DC (one `dc` sweep of VDDIO per corner, DP high, DP = VDDIO, DN = 0; res_typ, 27 C):
- C: lvds_c with VBP from a `bias` cell (IREF 100 uA, cells/bias.py), R_L = 100 ohm per port (paper section 3).
- A: lvds_tx with its own CMFB cell lvds_cmfb (VBN) and a `bias` cell for VBP, R_L = 100 ohm. Equal |V_OD|: A's
  bias gets IREF = 100 uA x 26.6 / 35 = 76 uA, so A's source (240 um, 35 x bias MPD) carries what C's (182.4 um,
  26.6 x MPD) carries at 100 uA; both |V_OD| are measured and printed side by side.
- Supplies: each driver (with its CMFB) and the bias cells on their own ammeter from the one swept VDDIO, so
  I_total of C = lvds_c's own VDDIO current (its loops, references and VBN mirror included) and I_total of A =
  lvds_tx + lvds_cmfb; the bias cells (shared on a chip) are listed apart.
Definitions (paper 001 section 3, used as the paper states them):
- V_cmd.err = |V_CM - V_R| / V_R per port (V_RU = 3 VDDIO / 4, V_RD = VDDIO / 4, Table I footnote); for A against
  lvds_cmfb's reference, measured as V_OS at the same corner and VDDIO 3.3 V (its own set point; lvds_cmfb has no
  VDDIO-fraction reference).
- V_DD,OD: the lowest VDDIO from which |V_OD| >= 200 mV (the paper's V_OD target) on every port up to 3.6 V;
  V_DD,cmerr: the lowest VDDIO from which V_cmd.err <= 10 % on every port; V_DD,min = max of the two.
- eta_R = I_out / I_total with I_out = |V_OD| / R_L (C: the mean of its two ports).
- P_Normal = (1 / (2 eta_R)) (VDDIO / V_OD) for C (eq. 1, two ports, V_OD the ports' mean); for A, one port,
  P_Normal = (1 / eta_R) (VDDIO / V_OD) (= P_total / P_out, which eq. 1 is for two ports).
"""
import argparse
import json
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("lvds_c", "lvds_tx", "lvds_cmfb", "bias")
CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
R_L = 100.0
V_OD_TARGET = 0.200          # paper 001 section 3: "We set a target of V_OD as 200mV"
CMERR_LIMIT = 0.10           # paper 001 section 3: V_DD,cmerr where V_cmd.err = 10 %
IREF_A = 100e-6 * 26.6 / 35  # A's bias reference for the same source current as C (see the docstring)
VSWEEP = (3.6, 1.4, -0.05)   # VDDIO from 3.6 V down (each point starts from the last one)


def pdk() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def env():
    return dict(os.environ, PDK_ROOT=str(pdk().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def prepare(b: Path):
    from asdrvck.build import build
    from asdrvck.pex import extract
    b.mkdir(parents=True, exist_ok=True)
    for c in CELLS:
        build(ROOT / "cells" / f"{c}.py", b)
    with ThreadPoolExecutor(3) as ex:
        list(ex.map(lambda c: extract(c, "magic", b), CELLS))


PEX = "magic_rc"     # magic_c: Magic C + coupling, no R network (--pex c; the eyes' transients run ~10x faster)


def netlist(b: Path, cell: str) -> Path:
    return (b / "pex" / cell / f"{cell}.{PEX}.spice").resolve()


def ports(b: Path, cell: str) -> list:
    for ln in netlist(b, cell).read_text().splitlines():
        if ln.lower().startswith(".subckt") and ln.split()[1].lower() == cell:
            return ln.split()[2:]
    raise RuntimeError(f"no .subckt {cell} in {netlist(b, cell)}")


def inst(b: Path, name: str, cell: str, conn: dict) -> str:
    """X line in the extracted netlist's pin order, nets by pin name"""
    p = ports(b, cell)
    missing = set(p) - set(conn)
    if missing:
        raise RuntimeError(f"{cell}: pins {sorted(missing)} not connected by the bench")
    return f"X{name} " + " ".join(conn[x] for x in p) + f" {cell}"


def header(b: Path, corner: str, cells=CELLS) -> str:
    inc = "\n".join(f".include {netlist(b, c)}" for c in cells)
    return f"""* written by sim/lvds_c_bench.py
.lib cornerMOShv.lib {corner}
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_esd.lib
{inc}
.options klu rshunt=1e10 method=gear
"""


def c_and_a(b: Path, with_a: bool = True) -> str:
    """driver C and driver A with their bias cells, supplies through ammeters from VDDIO (with_a=False: C only)"""
    L = ["VMC VDDIO VDDC 0", "VMB VDDIO VDDB 0", "IRC VDDB IRC 100u",
         inst(b, "BC", "bias", dict(VDDIO="VDDB", VSSIO="0", VDD="VD12", VSS="0", IREF="IRC", VBP="VBPC", VBN="NCB")),
         "VD12 VD12X 0 1.2", "RD12 VD12X VD12 1",
         inst(b, "C", "lvds_c", dict(VDDIO="VDDC", VSSIO="0", VDD="VD12", VSS="0", OUTUP="OUTUP", OUTUN="OUTUN",
                                     OUTDP="OUTDP", OUTDN="OUTDN", DP="DP", DN="DN", VBP="VBPC"))]
    if with_a:
        L += ["VMA VDDIO VDDA 0", "IRA VDDB IRA {iref_a}",
              inst(b, "BA", "bias", dict(VDDIO="VDDB", VSSIO="0", VDD="VD12", VSS="0", IREF="IRA", VBP="VBPA",
                                         VBN="NCA")),
              inst(b, "T", "lvds_tx", dict(VDDIO="VDDA", VSSIO="0", VDD="VD12", VSS="0", OUTP="OUTP", OUTN="OUTN",
                                           DP="DP", DN="DN", VBN="VBNA", VBP="VBPA")),
              inst(b, "F", "lvds_cmfb", dict(VDDIO="VDDA", VSSIO="0", VDD="VD12", VSS="0", OUTP="OUTP", OUTN="OUTN",
                                             VBN="VBNA", VBP="VBPA"))]
    return "\n".join(L) + "\n"


def dc_deck(b: Path, corner: str, out: str) -> str:
    lo, hi = VSWEEP[1], VSWEEP[0]
    return header(b, corner) + f""".param iref_a={IREF_A:.6g}
VDD VDDIO 0 3.6
EDP DP 0 VDDIO 0 1
VDN DN 0 0
""" + c_and_a(b) + f"""RLU OUTUP OUTUN {R_L:g}
RLD OUTDP OUTDN {R_L:g}
RLA OUTP OUTN {R_L:g}
.nodeset v(OUTUP)=2.8 v(OUTUN)=2.6 v(OUTDP)=1.0 v(OUTDN)=0.8 v(OUTP)=1.1 v(OUTN)=0.8
.control
dc VDD {hi} {lo} {VSWEEP[2]}
let vodu = v(outup) - v(outun)
let vodd = v(outdp) - v(outdn)
let cmu = (v(outup) + v(outun)) / 2
let cmd = (v(outdp) + v(outdn)) / 2
let vodA = v(outp) - v(outn)
let vosA = (v(outp) + v(outn)) / 2
let ic = i(vmc)
let ia = i(vma)
let ib = i(vmb)
wrdata {out} vodu vodd cmu cmd vodA vosA ic ia ib
.endc
.end
"""


def run_deck(text: str, timeout=3600) -> tuple:
    with tempfile.TemporaryDirectory(prefix="lvdsc-") as d:
        d = Path(d)
        (d / ".spiceinit").write_text((pdk() / "libs.tech/ngspice/.spiceinit").read_text())
        (d / "deck.spice").write_text(text)
        r = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=d, capture_output=True, text=True, env=env(),
                           timeout=timeout)
        files = {p.name: p.read_text() for p in d.glob("*.txt")}
        return r.returncode, r.stdout + r.stderr, files


def dc(b: Path, corner: str) -> dict:
    rc, log, files = run_deck(dc_deck(b, corner, "dc.txt"))
    if "dc.txt" not in files:
        raise RuntimeError(f"{corner}: no dc output\n{log[-3000:]}")
    a = np.loadtxt(files["dc.txt"].splitlines())
    v = a[:, 0]
    cols = dict(vodu=a[:, 1], vodd=a[:, 3], cmu=a[:, 5], cmd=a[:, 7], vodA=a[:, 9], vosA=a[:, 11],
                ic=a[:, 13], ia=a[:, 15], ib=a[:, 17])
    o = np.argsort(v)
    return dict(v=v[o].tolist(), **{k: x[o].tolist() for k, x in cols.items()})


def lowest_ok(v, ok) -> float:
    """lowest VDDIO from which `ok` holds at every point up to the top of the sweep"""
    v, ok = np.asarray(v), np.asarray(ok)
    if not ok[-1]:
        return float("nan")
    bad = np.where(~ok)[0]
    return float(v[bad[-1] + 1]) if len(bad) else float(v[0])


def metrics(d: dict) -> dict:
    v = np.asarray(d["v"])
    vu, vd = np.abs(d["vodu"]), np.abs(d["vodd"])
    eu = np.abs(np.asarray(d["cmu"]) - 0.75 * v) / (0.75 * v)
    ed = np.abs(np.asarray(d["cmd"]) - 0.25 * v) / (0.25 * v)
    va = np.abs(d["vodA"])
    i33 = int(np.argmin(np.abs(v - 3.3)))
    vos_ref = d["vosA"][i33]
    ea = np.abs(np.asarray(d["vosA"]) - vos_ref) / vos_ref
    ic, ia = np.abs(d["ic"]), np.abs(d["ia"])
    vmean = (vu + vd) / 2
    eta_c = vmean / R_L / ic
    eta_a = va / R_L / ia
    pn_c = v / vmean / (2 * eta_c)
    pn_a = v / va / eta_a
    od_c = lowest_ok(v, (vu >= V_OD_TARGET) & (vd >= V_OD_TARGET))
    cm_c = lowest_ok(v, (eu <= CMERR_LIMIT) & (ed <= CMERR_LIMIT))
    od_a = lowest_ok(v, va >= V_OD_TARGET)
    cm_a = lowest_ok(v, ea <= CMERR_LIMIT)
    return dict(v=v, vu=vu, vd=vd, eu=eu, ed=ed, va=va, ea=ea, ic=ic, ia=ia, ib=np.abs(d["ib"]), eta_c=eta_c,
                eta_a=eta_a, pn_c=pn_c, pn_a=pn_a, cmu=np.asarray(d["cmu"]), cmd=np.asarray(d["cmd"]),
                vosA=np.asarray(d["vosA"]),
                vdd_od_c=od_c, vdd_cm_c=cm_c, vdd_min_c=max(od_c, cm_c),
                vdd_od_a=od_a, vdd_cm_a=cm_a, vdd_min_a=max(od_a, cm_a))


def dc_report(b: Path, corners=CORNERS, points=(1.8, 2.0, 2.2, 2.4, 2.6, 3.0, 3.3, 3.6)) -> str:
    with ThreadPoolExecutor(3) as ex:
        raw = dict(zip(corners, ex.map(lambda c: dc(b, c), corners)))
    (b / "lvds_c_dc.json").write_text(json.dumps(raw))
    out = ["| corner | VDDIO V | C: \\|V_OD\\| U / D mV | C: V_CM U / D V | C: V_cmd.err U / D % | C: I_total mA "
           "| C: eta_R % | C: P_Normal | A: \\|V_OD\\| mV | A: I_total mA | A: eta_R % | A: P_Normal | C / A |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    summ = ["| corner | C: V_DD,OD | C: V_DD,cmerr | C: V_DD,min | A: V_DD,OD | A: V_DD,cmerr | A: V_DD,min "
            "| C: eta_R min..max over V_DD,min..3.6 V % |", "|---|---|---|---|---|---|---|---|"]
    for c in corners:
        m = metrics(raw[c])
        for p in points:
            i = int(np.argmin(np.abs(m["v"] - p)))
            if abs(m["v"][i] - p) > 1e-6:
                continue
            out.append(f"| {c} | {p:.1f} | {1e3 * m['vu'][i]:.0f} / {1e3 * m['vd'][i]:.0f} | {m['cmu'][i]:.3f} / "
                       f"{m['cmd'][i]:.3f} | {100 * m['eu'][i]:.1f} / {100 * m['ed'][i]:.1f} | {1e3 * m['ic'][i]:.2f} "
                       f"| {100 * m['eta_c'][i]:.1f} | {m['pn_c'][i]:.2f} | {1e3 * m['va'][i]:.0f} | "
                       f"{1e3 * m['ia'][i]:.2f} | {100 * m['eta_a'][i]:.1f} | {m['pn_a'][i]:.2f} | "
                       f"{m['pn_c'][i] / m['pn_a'][i]:.2f} |")
        sel = m["v"] >= (m["vdd_min_c"] if np.isfinite(m["vdd_min_c"]) else 9) - 1e-9
        er = (f"{100 * m['eta_c'][sel].min():.1f}..{100 * m['eta_c'][sel].max():.1f}" if sel.any() else "-")
        summ.append(f"| {c} | {m['vdd_od_c']:.2f} | {m['vdd_cm_c']:.2f} | {m['vdd_min_c']:.2f} | {m['vdd_od_a']:.2f} "
                    f"| {m['vdd_cm_a']:.2f} | {m['vdd_min_a']:.2f} | {er} |")
    return "\n".join(out) + "\n\n" + "\n".join(summ) + "\n"


def op_deck(b: Path, corner: str, vio: float, netlists: dict) -> str:
    """lvds_c alone with its bias cell at one VDDIO, DP high: prints OP <vod_u> <vod_d> <cm_u> <cm_d> <i_total>"""
    nl = "\n".join(f".include {Path(p).resolve()}" for p in netlists.values())

    def x(name, cell, conn):
        sub = next(ln for ln in Path(netlists[cell]).read_text().splitlines()
                   if ln.lower().startswith(".subckt") and ln.split()[1].lower() == cell)
        return f"X{name} " + " ".join(conn[p] for p in sub.split()[2:]) + f" {cell}"
    return f"""* written by sim/lvds_c_bench.py (op)
.lib cornerMOShv.lib {corner}
.lib cornerRES.lib res_typ
.include sg13g2_esd.lib
{nl}
.options klu rshunt=1e10
VDD VDDIO 0 {vio:g}
VMC VDDIO VDDC 0
VDP DP 0 {vio:g}
VDN DN 0 0
VD12 VD12 0 1.2
IRC VDDIO IRC 100u
{x("B", "bias", dict(VDDIO="VDDIO", VSSIO="0", VDD="VD12", VSS="0", IREF="IRC", VBP="VBP", VBN="NCB"))}
{x("C", "lvds_c", dict(VDDIO="VDDC", VSSIO="0", VDD="VD12", VSS="0", OUTUP="OUTUP", OUTUN="OUTUN", OUTDP="OUTDP",
                       OUTDN="OUTDN", DP="DP", DN="DN", VBP="VBP"))}
RLU OUTUP OUTUN {R_L:g}
RLD OUTDP OUTDN {R_L:g}
.nodeset v(OUTUP)=2.6 v(OUTUN)=2.4 v(OUTDP)=0.9 v(OUTDN)=0.7
.control
op
let vu = v(outup) - v(outun)
let vd = v(outdp) - v(outdn)
let cu = (v(outup) + v(outun)) / 2
let cd = (v(outdp) + v(outdn)) / 2
let ic = i(vmc)
echo "OP $&vu $&vd $&cu $&cd $&ic"
.endc
.end
"""


def op(b: Path, corner: str, vio: float, netlists: dict) -> dict:
    """one operating point of C (see op_deck): |V_OD| per port, V_cmd.err per port, I_total, eta_R"""
    rc, log, _ = run_deck(op_deck(b, corner, vio, netlists), timeout=600)
    line = next((ln for ln in log.splitlines() if ln.startswith("OP ")), None)
    if line is None:
        raise RuntimeError(log[-3000:])
    vu, vd, cu, cd, ic = (float(t) for t in line.split()[1:6])
    ic = abs(ic)
    return dict(vod_u=abs(vu), vod_d=abs(vd), cm_u=cu, cm_d=cd, err_u=abs(cu - 0.75 * vio) / (0.75 * vio),
                err_d=abs(cd - 0.25 * vio) / (0.25 * vio), i_total=ic, eta=(abs(vu) + abs(vd)) / 2 / R_L / ic)


# ---------------------------------------------------------------- eyes
def prbs7(n=127):
    s, out = 0x7F, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


LEAD = 8
NSEC = 20          # LC sections of the 50 ohm, 1 ns line: Z0 = sqrt(2.5n / 1p) = 50 ohm, TD = 20 sqrt(2.5n 1p) = 1 ns


def eye_deck(b: Path, corner: str, ui: float, load: str, vio: float, out: str, with_a: bool = True) -> tuple:
    bits = [1, 0] * (LEAD // 2) + prbs7()
    edge = min(ui / 5, 100e-12)
    pts = [(0.0, bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            pts += [(k * ui, bits[k - 1]), (k * ui + edge, bits[k])]
    tstop = len(bits) * ui
    pwl_p = " ".join(f"{t:.6g} {vio * x:g}" for t, x in pts)
    pwl_n = " ".join(f"{t:.6g} {vio * (1 - x):g}" for t, x in pts)
    L = [header(b, corner, CELLS if with_a else ("lvds_c", "bias")), f".param iref_a={IREF_A:.6g}",
         f"VDD VDDIO 0 {vio:g}", f"VDP DP 0 PWL({pwl_p})", f"VDN DN 0 PWL({pwl_n})", c_and_a(b, with_a)]
    tags = (("OUTUP", "OUTUN", "U"), ("OUTDP", "OUTDN", "D")) + ((("OUTP", "OUTN", "A"),) if with_a else ())
    for p, n, tag in tags:
        for o, s in ((p, "P"), (n, "N")):
            if load == "paper":        # paper 001 Fig. 8 load: L = 2 nH, C_L1 = 0.2 pF, C_L2 = 2.0 pF per output
                L += [f"CL1{tag}{s} {o} 0 0.2p", f"LL{tag}{s} {o} F{tag}{s} 2n", f"CL2{tag}{s} F{tag}{s} 0 2p"]
            else:                      # 50 ohm line, 1 ns, per output: 20 LC sections (2.5 nH, 1 pF; ngspice's
                nodes = [o] + [f"N{tag}{s}{k}" for k in range(1, NSEC)] + [f"F{tag}{s}"]   # lossless T stopped
                for k in range(NSEC):    # with "timestep too small" on the R+C netlists)
                    L += [f"LT{tag}{s}{k} {nodes[k]} {nodes[k + 1]} {2.5e-9:g}", f"CT{tag}{s}{k} {nodes[k + 1]} 0 1p"]
        L.append(f"RF{tag} F{tag}P F{tag}N {R_L:g}")
    L += [".control", f"tran {ui / 50:.4g} {tstop:.6g}",
          f"wrdata {out} v(FUP)-v(FUN) v(FDP)-v(FDN)" + (" v(FAP)-v(FAN)" if with_a else ""), ".endc", ".end"]
    return "\n".join(L) + "\n", bits


EYE_H_MIN = 0.200   # V: +-100 mV, an LVDS receiver's input threshold (TIA/EIA-644, a standard value)


def eye_metrics(t, v, ui, bits, delay_max=3e-9):
    """inner eye height (V) and width (UI fraction) of the differential far-end voltage over the PRBS period: at each
    phase of the UI (100 steps) height = min over 1 bits - max over 0 bits; width = the fraction of the UI where the
    height is >= EYE_H_MIN; the phase offset (line and driver delay) is searched over 0..delay_max"""
    best = (-9.0, 0.0, 0.0)
    for off in np.arange(0, delay_max, ui / 20):
        hs = []
        for ph in np.linspace(0, ui, 101)[:-1]:
            ones, zeros = [], []
            for k in range(LEAD, len(bits)):
                tt = k * ui + ph + off
                if tt > t[-1]:
                    break
                (ones if bits[k] else zeros).append(np.interp(tt, t, v))
            hs.append(min(ones) - max(zeros) if ones and zeros else -9)
        hs = np.asarray(hs)
        cand = (hs.max(), float((hs >= EYE_H_MIN).mean()), off)
        # the offset whose UI window holds the whole opening: widest first, then highest (a window that straddles
        # the crossing has the same peak height but a cut width)
        if (cand[1], cand[0]) > (best[1], best[0]):
            best = cand
    return dict(height=best[0], width=best[1], offset=best[2])


def eye(b: Path, corner: str, ui: float, load: str, vio: float, png: Path = None, with_a: bool = True) -> dict:
    text, bits = eye_deck(b, corner, ui, load, vio, "eye.txt", with_a)
    import time
    t0 = time.time()
    rc, log, files = run_deck(text, timeout=7200)
    if "eye.txt" not in files:
        raise RuntimeError(f"eye {corner} {ui} {load}: no output\n{log[-3000:]}")
    a = np.loadtxt(files["eye.txt"].splitlines())
    t = a[:, 0]
    if t[-1] < len(bits) * ui * 0.999:        # a transient that stopped early (ngspice still writes what it has)
        raise RuntimeError(f"eye {corner} {ui} {load}: transient stopped at {t[-1]:g} s\n{log[-3000:]}")
    res = dict(corner=corner, ui=ui, load=load, vio=vio, seconds=round(time.time() - t0, 1))
    tags = ("U", "D", "A") if with_a else ("U", "D")
    for i, tag in enumerate(tags):
        res[tag] = eye_metrics(t, a[:, 1 + 2 * i], ui, bits)
    if png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        f, ax = plt.subplots(1, len(tags), figsize=(4.4 * len(tags), 4), sharey=True)
        for i, tag in enumerate(tags):
            off = res[tag]["offset"]
            m = t > LEAD * ui + off
            ph = ((t[m] - off) % (2 * ui)) / ui
            v = a[m, 1 + 2 * i]
            brk = np.where(np.diff(ph) < 0)[0] + 1
            for seg_t, seg_v in zip(np.split(ph, brk), np.split(v, brk)):
                ax[i].plot(seg_t, 1e3 * seg_v, lw=0.5, color="C0")
            name = {"U": "lvds_c port U", "D": "lvds_c port D", "A": "lvds_tx (A)"}[tag]
            ax[i].set_title(f"{name}: height {1e3 * res[tag]['height']:.0f} mV, width {res[tag]['width']:.2f} UI",
                            fontsize=9)
            ax[i].set_xlabel("UI")
            ax[i].grid(alpha=0.3)
        ax[0].set_ylabel("far-end differential voltage (mV)")
        lname = "paper load L 2 nH, C_L1 0.2 pF, C_L2 2 pF" if load == "paper" else "50 ohm line pair (1 ns, 20 LC sections), 100 ohm"
        kind = "Magic R+C" if PEX == "magic_rc" else "Magic C (no R)"
        f.suptitle(f"{1e-9 / ui:g} Gb/s per port, {lname}, {corner}, VDDIO {vio:g} V, {kind} netlists", fontsize=10)
        f.tight_layout()
        f.savefig(png, dpi=90)
        plt.close(f)
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("what", choices=("dc", "eye"))
    ap.add_argument("--build-dir", default="build/lvdsc")
    ap.add_argument("--prepare", action="store_true")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--rates", default="1,2,3", help="Gb/s per port")
    ap.add_argument("--loads", default="paper,line")
    ap.add_argument("--vio", type=float, default=3.3)
    ap.add_argument("--png", default="", help="folder for eye PNGs (docs/)")
    ap.add_argument("--no-a", action="store_true", help="eyes of C only (driver A left out: faster)")
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("--pex", choices=("rc", "c"), default="rc", help="Magic R+C (default) or C-only netlists")
    a = ap.parse_args(argv)
    b = Path(a.build_dir)
    global PEX
    PEX = "magic_rc" if a.pex == "rc" else "magic_c"
    if a.pex == "c":
        from asdrvck.pex import extract
        for c in CELLS if not a.no_a else ("lvds_c", "bias"):
            if not netlist(b, c).exists():
                extract(c, "magic", b, mode="c")
    if a.prepare:
        prepare(b)
    corners = a.corners.split(",")
    if a.what == "dc":
        print(dc_report(b, corners))
    else:
        jobs = [(c, 1e-9 / float(r), ld) for c in corners for r in a.rates.split(",") for ld in a.loads.split(",")]

        def one(j):
            c, ui, ld = j
            png = Path(a.png) / f"eye_lvds_c_{ld}_{1e-9 / ui:g}g_{c}.png" if a.png else None
            try:
                return eye(b, c, ui, ld, a.vio, png, with_a=not a.no_a)
            except RuntimeError as e:
                return dict(corner=c, ui=ui, load=ld, error=str(e)[:300])
        with ThreadPoolExecutor(a.jobs) as ex:
            for r in ex.map(one, jobs):
                print(json.dumps(r), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
