"""Planted fault: a detour on the isrc_in branch of hybrid_tx's matched A fan-out (skew).

In the clean lane A drops from its core-edge pin (x 312.07) onto one 2 µm Metal1 track (y 174-176, x 279.44 -
344.70) whose two halves run the same 32.2 µm to the Via1 arrays onto vm_in's riser (x 279.84) and isrc_in's riser
(x 344.30). Here the isrc_in half is cut out between x 314.4 and 342.0 and replaced by a 0.2 µm Metal1 meander
(up to y 179.6 and back, 0.6 µm pitch) over the free Metal1 above the track, as when a branch is lengthened by
hand "to make room": about 200x the resistance of the straight half in front of the ~540 fF switch gate.

The second half of the fault (issue 9, fault 4): `python tests/cases/fault_skew_detour.py --glitch [BUILD_DIR
[OUT_DIR]]` (`make fault-glitch`) extracts the clean and the faulty lane with Magic R+C (asdrvck.pex.extract,
top_labels_only: with the subcells' pin labels Magic's extresist ties hyb_isrc's A pin to the lane pin A and the
meander drops out of the network) and runs one ngspice transient on each (GLITCH_DECK): A and AB switch once up
and once down (50 ps edges through 50 ohm), the pads into 2 x 50 ohm to VDDIO/2, bias as sim/proof_hyb_dc.spice
(asdrvck.proof.setup_text, tt/typ/3.3 V/27 C). The current source's switch pair is gated by A (through the
matched branch) and AB (its own path): when A's branch is late, both switches are off (A rising) or both on
(A falling) for the delay, and the current the lane sinks from the pads, i_cm = (V(PADP) + V(PADN) - VDDIO) / 50,
glitches. Measured per edge on both copies (glitch_metrics): peak and area of the sink current's dropout, i.e. of
i_cm above both its level at the edge and GLITCH_WINDOW later, within DROPOUT_WINDOW of the edge; the faulty copy's difference from the clean (peak,
area of |faulty - clean|) for i_cm and i_diff = (V(PADP) - V(PADN)) / 100; and the shift of i_diff's mid-crossing.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import klayout.db as kdb  # noqa: E402

import fault_common as fc  # noqa: E402

CELL, DECK = "hybrid_tx", "skew"
TITLE = "the isrc_in branch of A's matched fan-out replaced by a 0.2 µm Metal1 meander"
TRACK = kdb.DBox(279.44, 174.0, 344.70, 176.0)
CUT_X1, CUT_X2 = 314.4, 342.0          # the part of the isrc_in half that is replaced
WIRE, PITCH, Y_TOP = 0.2, 0.6, 179.6
EXPECT = {"category": "delay_mismatch", "at": (CUT_X1 + 0.1, 178.0), "words": ["A:isrc_in", "> 10 ps"]}


def detour_boxes():
    """The meander: verticals every PITCH from the cut start, joined alternately at the top and the bottom."""
    out, xs = [], []
    x = CUT_X1 - WIRE / 2
    while x + WIRE <= CUT_X2:
        xs.append(x)
        x += PITCH
    for k, x in enumerate(xs):
        out.append(kdb.DBox(x, TRACK.bottom, x + WIRE, Y_TOP))
        if k + 1 < len(xs):
            y = Y_TOP - WIRE if k % 2 == 0 else TRACK.bottom
            out.append(kdb.DBox(x, y, xs[k + 1] + WIRE, y + WIRE))
    return out, xs[-1] + WIRE


def derive(clean, out):
    ly = fc.read(clean["gds"])
    top = ly.cell(CELL)
    fc.find_top_shape(ly, top, "Metal1", TRACK).delete()
    boxes, x_end = detour_boxes()
    # the track's vm_in half and the entry stay; the isrc_in half starts again after the meander
    fc.box(ly, top, "Metal1", kdb.DBox(TRACK.left, TRACK.bottom, CUT_X1 - WIRE / 2, TRACK.top))
    fc.box(ly, top, "Metal1", kdb.DBox(x_end - WIRE, TRACK.bottom, TRACK.right, TRACK.top))
    for b in boxes:
        fc.box(ly, top, "Metal1", b)
    return fc.write(ly, Path(out) / f"{CELL}_skew_detour.gds")


def deck_args(path):
    return [path, "--pair", "A:vm_in,A:isrc_in"]


# ---------------------------------------------------------------------------------------- the glitch bench

EDGES = (4e-9, 9e-9)        # A rises at the first, falls at the second (s)
EDGE_T = 50e-12             # 10-90 % of the data source, through 50 ohm (a pre-driver's output resistance)
T_STOP = 12e-9
GLITCH_WINDOW = 2e-9        # after each edge: the settled level at its end
DROPOUT_WINDOW = 0.5e-9     # where the switches change over (the detour's delay is ~0.1 ns, the skew deck)
GLITCH_DECK = """* fault_skew_detour glitch bench: hybrid_tx, A/AB switched once up and once down (see the script)
.include setup.inc
.options klu method=gear rshunt=1e12
VDD VDDIO 0 {{vio}}
VDL VDD 0 1.2
VCM VCM 0 {{vio/2}}
XB VBP VBN VDDIO vmbias
XBI VBNI VDDIO isrcbias ion=1
VA AX 0 PWL(0 0 {t1} 0 {t1e} {{vio}} {t2} {{vio}} {t2e} 0)
VAB ABX 0 PWL(0 {{vio}} {t1} {{vio}} {t1e} 0 {t2} 0 {t2e} {{vio}})
RA AX A 50
RAB ABX AB 50
X1 VDDIO 0 VDD 0 A AB PP PN VBP VBN VBP VBN VBNI hybrid_tx
RLP PP VCM 50
RLN PN VCM 50
.control
tran 2p {tstop}
let icm = (v(pp) + v(pn) - 2 * v(vcm)) / 50
let idf = (v(pp) - v(pn)) / 100
wrdata glitch.txt icm idf
.endc
.end
"""


def glitch_deck() -> str:
    return GLITCH_DECK.format(t1=EDGES[0], t1e=EDGES[0] + EDGE_T, t2=EDGES[1], t2e=EDGES[1] + EDGE_T, tstop=T_STOP)


def _ngspice(run: Path, net: Path, timeout=3600) -> Path:
    from asdrvck import proof
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(proof.PDK_ROOT) / proof.PDK / "libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    (run / "setup.inc").write_text(proof.setup_text("glitch", "magic", dict(proof.NOM), net, run, proof.design()))
    (run / "glitch.spice").write_text(glitch_deck())
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=proof.PDK_ROOT, PDK=proof.PDK)
    p = subprocess.run(["ngspice", "-b", "glitch.spice"], cwd=run, capture_output=True, text=True, env=env,
                       timeout=timeout)
    (run / "ngspice.log").write_text(p.stdout + p.stderr)
    out = run / "glitch.txt"
    if not out.exists():
        raise RuntimeError(f"ngspice wrote no {out} (exit {p.returncode}; see {run / 'ngspice.log'})")
    return out


def read_wave(path: Path):
    """(t, i_cm, i_diff) arrays (s, A) from the bench's wrdata file."""
    import numpy as np
    d = np.loadtxt(path)
    return d[:, 0], d[:, 1], d[:, 3]


def glitch_metrics(t, i, edges=EDGES, window=GLITCH_WINDOW, during=DROPOUT_WINDOW):
    """Per edge: the dropout of the current the lane sinks from the pads. i = i_cm (negative: current into the
    lane); ref = the higher of i at the edge and i one window later; peak (A) and area (C) of max(0, i - ref) in
    the changeover interval [edge, edge + during], i.e. how far and how long the sink current falls below both
    its settled levels (both switches of the current source off together)."""
    import numpy as np
    out = []
    for te in edges:
        m = (t >= te) & (t <= te + during)
        tt, ii = t[m], i[m]
        ref = max(np.interp(te, t, i), np.interp(te + window, t, i))
        dev = np.clip(ii - ref, 0.0, None)
        k = int(np.argmax(dev))
        out.append({"edge": te, "peak": float(dev[k]), "t_peak": float(tt[k]),
                    "area": float(np.trapezoid(dev, tt))})
    return out


def difference(a, b, edges=EDGES, window=GLITCH_WINDOW):
    """Per edge: peak (A, signed) and area (C) of b - a (waveforms on their own time points) in the window."""
    import numpy as np
    (ta, ia), (tb, ib) = a, b
    out = []
    for te in edges:
        tt = np.linspace(te, te + window, 2001)
        d = np.interp(tt, tb, ib) - np.interp(tt, ta, ia)
        k = int(np.argmax(np.abs(d)))
        out.append({"edge": te, "peak": float(d[k]), "t_peak": float(tt[k]), "area": float(np.trapezoid(np.abs(d), tt))})
    return out


def crossing(t, i, te, window=GLITCH_WINDOW):
    """First time after te at which i crosses the midpoint of its values at te and te + window (s)."""
    import numpy as np
    mid = (np.interp(te, t, i) + np.interp(te + window, t, i)) / 2
    m = (t >= te) & (t <= te + window)
    tt, s = t[m], np.sign(i[m] - mid)
    k = int(np.argmax(s != s[0]))
    (t0, t1), (i0, i1) = tt[k - 1:k + 1], i[m][k - 1:k + 1]
    return float(t0 + (mid - i0) * (t1 - t0) / (i1 - i0))


def terminal_resistance(netlist: Path, net: str) -> dict:
    """Effective resistance (ohm) from the port node `net` to every device terminal on the net, over the net's
    resistor network in a Magic R+C netlist (nodes NET, NET.tN, NET.nN): {device name: ohm}."""
    import numpy as np
    on = lambda n: n == net or n.startswith(net + ".")      # noqa: E731
    lines = Path(netlist).read_text().splitlines()
    res = [(t[1], t[2], float(t[3])) for t in (ln.split() for ln in lines)
           if t and t[0][0] in "Rr" and len(t) > 3 and on(t[1]) and on(t[2])]
    nodes = sorted({a for a, _, _ in res} | {b for _, b, _ in res} | {net})
    ix = {n: k for k, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, r in res:
        i, j, y = ix[a], ix[b], 1.0 / max(r, 1e-6)
        g[i, i] += y
        g[j, j] += y
        g[i, j] -= y
        g[j, i] -= y
    keep = [k for k in range(len(nodes)) if k != ix[net]]
    z = np.linalg.inv(g[np.ix_(keep, keep)]) if keep else np.zeros((0, 0))
    pos = {nodes[k]: q for q, k in enumerate(keep)}
    out = {}
    for t in (ln.split() for ln in lines):
        if t and t[0][0] in "Xx":
            for n in t[1:5]:
                if on(n):
                    out[t[0]] = 0.0 if n == net else float(z[pos[n], pos[n]]) if n in pos else float("inf")
    return out


def glitch(build: Path, out: Path, jobs: int = 2) -> dict:
    """Extract the clean lane from build/ and the faulty copy derived from it (Magic R+C, top labels only), run
    the bench on both, return the metrics."""
    from asdrvck.pex import extract
    build, out = Path(build), Path(out)
    clean = {ext: build / f"{CELL}.{ext}" for ext in ("gds", "lef", "cdl", "spice")}
    dirs = {"clean": out / "clean", "faulty": out / "faulty"}
    for d in dirs.values():
        shutil.rmtree(d, ignore_errors=True)
        d.mkdir(parents=True)
    for ext in ("gds", "lef", "cdl", "spice"):
        shutil.copy(clean[ext], dirs["clean"] / f"{CELL}.{ext}")
        if ext != "gds":
            shutil.copy(clean[ext], dirs["faulty"] / f"{CELL}.{ext}")
    shutil.move(str(derive(clean, dirs["faulty"])), dirs["faulty"] / f"{CELL}.gds")

    def one(v):
        net = extract(CELL, "magic", build_dir=dirs[v], top_labels_only=True, timeout=3600)
        return v, read_wave(_ngspice(dirs[v] / "tran", net.resolve()))

    with ThreadPoolExecutor(jobs) as ex:
        waves = dict(ex.map(one, dirs))
    res = {v: {"icm": glitch_metrics(t, icm), "cross": [crossing(t, idf, te) for te in EDGES]}
           for v, (t, icm, idf) in waves.items()}
    for v in dirs:
        r = terminal_resistance(dirs[v] / "pex" / CELL / f"{CELL}.magic_rc.spice", "A")
        res[v]["r_A"] = r
    res["difference_icm"] = difference(waves["clean"][:2], waves["faulty"][:2])
    res["difference_idf"] = difference(waves["clean"][::2], waves["faulty"][::2])
    return res


def glitch_table(res: dict) -> str:
    rows = ["| A edge | copy | sink-current dropout peak (mA) | at (ns) | dropout area (pC) | i_diff mid-crossing (ns) |",
            "|---|---|---|---|---|---|"]
    for k, te in enumerate(EDGES):
        edge = "rise" if k == 0 else "fall"
        for v in ("clean", "faulty"):
            g = res[v]["icm"][k]
            rows.append(f"| {edge} at {te * 1e9:g} ns | {v} | {g['peak'] * 1e3:.2f} | {g['t_peak'] * 1e9:.3f} | "
                        f"{g['area'] * 1e12:.3f} | {res[v]['cross'][k] * 1e9:.3f} |")
        d, e = res["difference_icm"][k], res["difference_idf"][k]
        rows.append(f"| {edge} | faulty - clean: i_cm (i_diff) | {d['peak'] * 1e3:+.2f} ({e['peak'] * 1e3:+.2f}) | "
                    f"{d['t_peak'] * 1e9:.3f} | {d['area'] * 1e12:.3f} ({e['area'] * 1e12:.3f}) | "
                    f"{(res['faulty']['cross'][k] - res['clean']['cross'][k]) * 1e12:+.1f} ps |")
    return "\n".join(rows)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--resistance"]:     # NETLIST NET: port -> device terminals over the net's R network
        for dev, r in sorted(terminal_resistance(Path(sys.argv[2]), sys.argv[3]).items(), key=lambda kv: kv[1]):
            print(f"{dev} {r:.2f}")
    elif sys.argv[1:2] == ["--glitch"]:
        import json
        b = Path(sys.argv[2] if len(sys.argv) > 2 else "build")
        o = Path(sys.argv[3] if len(sys.argv) > 3 else b / "faults" / "glitch")
        r = glitch(b, o)
        (o / "glitch.json").write_text(json.dumps(r, indent=1))
        print(glitch_table(r))
    else:
        fc.cli_main(sys.modules[__name__])
