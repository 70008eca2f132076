# lvds_c — two-port current-reuse LVDS driver (driver C), measured after Magic R+C extraction

Paper: `shared/seeds/001_48548f6eac7af9a7.txt` (Tanoi and Endoh, current-reuse LVDS driver), Fig. 1(c) driver C.
Cell: `cells/lvds_c.py` (reading of the paper, sizing), schematic `xschem/lvds_c.sch`. Issue 10 section 1.

## What the cell is
- One loop current: VDDIO → MCS (PMOS source on bias's VBP) → U switch cell (4 PMOS) → MIDU → MPF (PMOS follower,
  up-side loop) → MIDD → D switch cell (4 NMOS) → BOT → MSK (sink, local VBN) → VSSIO; MSF (NMOS source follower,
  VDDIO → MIDD) is the down-side loop's element, as the paper says ("NMOS source follower in the down-side loop").
- Both common-mode loops are in the cell: sense pairs (rppd 11.6 kΩ) on each port, a ladder of four equal rppd for
  V_RU = 3·VDDIO/4 and V_RD = VDDIO/4 (the paper's Table I references), one symmetrical OTA per loop, MOS
  capacitors for the dominant poles. The only bias input is VBP from the `bias` cell (IREF 100 µA).
- Pad cell: 4 × 80 µm = 320 × 180 µm, LEF CLASS PAD OUTPUT, SITE sg13g2_ioSite, pad pins OUTUP / OUTUN / OUTDP /
  OUTDN at the kit position in slots 0–3. Pins (stable): VDDIO VSSIO VDD VSS OUTUP OUTUN OUTDP OUTDN DN DP VBP.
- ESD: the kit's diodevss_4kv + diodevdd_4kv on each pad net (Cell.esd), beside each pad pin — see "ESD in place"
  below (2026-12-16).

## Sign-off
`.venv/bin/python -m asdrvck.signoff --drc --lvs --netgen --decks --report '' --build-dir build/lvdsc_dev/so lvds_c`
(after `asdrvck build cells/lvds_c.py -o build/lvdsc_dev/so`): kit DRC 0 markers (87 s), kit LVS (deep) match,
Magic + netgen "Circuits match uniquely" against `xschem/lvds_c.sch` (41 devices after parallel merge, 28 nets),
domains 0, pins 0. No SYMMETRY (the cell holds two different OTAs; it is no longer mirror-symmetric).

## DC: VDDIO sweep × five MOS corners, beside driver A
Command: `python sim/lvds_c_bench.py --build-dir build/lvdsc --prepare dc` (builds lvds_c, lvds_tx, lvds_cmfb,
bias, extracts each with `asdrvck.pex.extract(cell, 'magic')`, then one `dc` sweep 3.6 → 1.4 V per corner;
res_typ, 27 °C, DP high, 100 Ω per port; 8 min here). Definitions are the paper's (section 3) and are written in
the bench's docstring: V_cmd.err = |V_CM − V_R|/V_R per port; V_DD,OD = lowest VDDIO from which every port has
|V_OD| ≥ 200 mV (the paper's target) up to 3.6 V; V_DD,cmerr = the same for V_cmd.err ≤ 10 %; V_DD,min = the higher;
η_R = I_out/I_total (I_out = |V_OD|/R_L, C: mean of its ports; I_total = the cell's own VDDIO current, its loops,
ladder and VBN mirror included; A: lvds_tx + lvds_cmfb); P_Normal = (1/(2η_R))·(VDD/V_OD) (eq. 1) for C, and
(1/η_R)·(VDD/V_OD) for the one-port A (P_total/P_out, what eq. 1 is for two ports). Driver A at equal |V_OD| and
load: its bias cell gets IREF = 76 µA so its source carries C's current (both |V_OD| listed: A is 5–8 % higher).
The two `bias` cells (0.27 mA each at 3.3 V) are outside both I_total.

| corner | VDDIO V | C: \|V_OD\| U / D mV | C: V_CM U / D V | C: V_cmd.err U / D % | C: I_total mA | C: eta_R % | C: P_Normal | A: \|V_OD\| mV | A: I_total mA | A: eta_R % | A: P_Normal | C / A |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt | 1.8 | 121 / 191 | 1.524 / 0.408 | 12.9 / 9.3 | 2.30 | 68.0 | 8.47 | 173 | 1.87 | 92.5 | 11.24 | 0.75 |
| mos_tt | 2.0 | 154 / 212 | 1.642 / 0.489 | 9.5 / 2.2 | 2.53 | 72.3 | 7.57 | 235 | 2.54 | 92.7 | 9.17 | 0.83 |
| mos_tt | 2.2 | 183 / 224 | 1.755 / 0.545 | 6.4 / 0.8 | 2.67 | 76.2 | 7.10 | 245 | 2.66 | 92.0 | 9.76 | 0.73 |
| mos_tt | 2.4 | 206 / 233 | 1.867 / 0.598 | 3.7 / 0.4 | 2.77 | 79.1 | 6.92 | 251 | 2.74 | 91.7 | 10.41 | 0.66 |
| mos_tt | 2.6 | 222 / 240 | 1.985 / 0.649 | 1.8 / 0.1 | 2.86 | 80.9 | 6.95 | 256 | 2.80 | 91.6 | 11.08 | 0.63 |
| mos_tt | 3.0 | 241 / 251 | 2.256 / 0.751 | 0.3 / 0.2 | 3.00 | 82.1 | 7.42 | 264 | 2.88 | 91.5 | 12.43 | 0.60 |
| mos_tt | 3.3 | 249 / 259 | 2.477 / 0.828 | 0.1 / 0.3 | 3.09 | 82.3 | 7.89 | 269 | 2.94 | 91.5 | 13.42 | 0.59 |
| mos_tt | 3.6 | 256 / 265 | 2.701 / 0.904 | 0.0 / 0.4 | 3.17 | 82.3 | 8.40 | 274 | 2.99 | 91.5 | 14.38 | 0.58 |
| mos_ss | 1.8 | 107 / 179 | 1.547 / 0.376 | 14.6 / 16.4 | 2.16 | 66.1 | 9.55 | 135 | 1.48 | 91.5 | 14.53 | 0.66 |
| mos_ss | 2.0 | 138 / 205 | 1.671 / 0.473 | 11.4 / 5.5 | 2.45 | 69.9 | 8.35 | 228 | 2.45 | 93.1 | 9.40 | 0.89 |
| mos_ss | 2.2 | 168 / 219 | 1.787 / 0.542 | 8.3 / 1.4 | 2.62 | 73.9 | 7.70 | 248 | 2.68 | 92.3 | 9.62 | 0.80 |
| mos_ss | 2.4 | 193 / 229 | 1.900 / 0.596 | 5.5 / 0.7 | 2.73 | 77.2 | 7.37 | 245 | 2.67 | 91.8 | 10.66 | 0.69 |
| mos_ss | 2.6 | 212 / 236 | 2.013 / 0.648 | 3.2 / 0.3 | 2.82 | 79.6 | 7.28 | 258 | 2.81 | 91.6 | 11.02 | 0.66 |
| mos_ss | 3.0 | 236 / 248 | 2.263 / 0.750 | 0.6 / 0.0 | 2.96 | 81.8 | 7.58 | 266 | 2.90 | 91.5 | 12.33 | 0.61 |
| mos_ss | 3.3 | 245 / 255 | 2.479 / 0.827 | 0.2 / 0.2 | 3.05 | 82.1 | 8.03 | 267 | 2.92 | 91.5 | 13.50 | 0.59 |
| mos_ss | 3.6 | 252 / 262 | 2.702 / 0.903 | 0.1 / 0.3 | 3.13 | 82.2 | 8.52 | 264 | 2.89 | 91.5 | 14.90 | 0.57 |
| mos_ff | 1.8 | 137 / 202 | 1.498 / 0.432 | 11.0 / 4.0 | 2.41 | 70.1 | 7.59 | 213 | 2.29 | 93.2 | 9.05 | 0.84 |
| mos_ff | 2.0 | 170 / 217 | 1.612 / 0.494 | 7.5 / 1.1 | 2.59 | 74.6 | 6.92 | 240 | 2.60 | 92.4 | 9.02 | 0.77 |
| mos_ff | 2.2 | 197 / 228 | 1.723 / 0.547 | 4.4 / 0.5 | 2.72 | 78.2 | 6.62 | 248 | 2.70 | 91.8 | 9.65 | 0.69 |
| mos_ff | 2.4 | 216 / 237 | 1.838 / 0.599 | 2.1 / 0.2 | 2.81 | 80.4 | 6.59 | 254 | 2.77 | 91.6 | 10.32 | 0.64 |
| mos_ff | 2.6 | 229 / 244 | 1.965 / 0.650 | 0.8 / 0.0 | 2.90 | 81.6 | 6.74 | 258 | 2.82 | 91.5 | 11.00 | 0.61 |
| mos_ff | 3.0 | 245 / 255 | 2.253 / 0.752 | 0.1 / 0.3 | 3.04 | 82.3 | 7.30 | 266 | 2.91 | 91.5 | 12.34 | 0.59 |
| mos_ff | 3.3 | 252 / 262 | 2.476 / 0.828 | 0.0 / 0.4 | 3.13 | 82.3 | 7.79 | 271 | 2.96 | 91.4 | 13.33 | 0.58 |
| mos_ff | 3.6 | 259 / 269 | 2.700 / 0.905 | 0.0 / 0.5 | 3.21 | 82.2 | 8.30 | 276 | 3.01 | 91.4 | 14.29 | 0.58 |
| mos_sf | 1.8 | 133 / 190 | 1.500 / 0.405 | 11.1 / 10.1 | 2.28 | 70.6 | 7.90 | 190 | 2.05 | 92.8 | 10.20 | 0.77 |
| mos_sf | 2.0 | 164 / 211 | 1.620 / 0.489 | 8.0 / 2.3 | 2.52 | 74.3 | 7.17 | 237 | 2.56 | 92.5 | 9.11 | 0.79 |
| mos_sf | 2.2 | 191 / 223 | 1.736 / 0.546 | 5.2 / 0.8 | 2.66 | 77.7 | 6.84 | 246 | 2.68 | 91.9 | 9.73 | 0.70 |
| mos_sf | 2.4 | 211 / 232 | 1.852 / 0.598 | 2.9 / 0.4 | 2.77 | 80.2 | 6.75 | 252 | 2.75 | 91.7 | 10.40 | 0.65 |
| mos_sf | 2.6 | 226 / 239 | 1.974 / 0.649 | 1.2 / 0.1 | 2.85 | 81.6 | 6.85 | 256 | 2.80 | 91.6 | 11.08 | 0.62 |
| mos_sf | 3.0 | 242 / 251 | 2.254 / 0.751 | 0.2 / 0.2 | 2.99 | 82.4 | 7.38 | 264 | 2.88 | 91.5 | 12.43 | 0.59 |
| mos_sf | 3.3 | 250 / 258 | 2.477 / 0.828 | 0.1 / 0.3 | 3.08 | 82.5 | 7.87 | 269 | 2.94 | 91.5 | 13.43 | 0.59 |
| mos_sf | 3.6 | 256 / 265 | 2.701 / 0.904 | 0.0 / 0.4 | 3.16 | 82.4 | 8.38 | 273 | 2.99 | 91.4 | 14.40 | 0.58 |
| mos_fs | 1.8 | 109 / 193 | 1.551 / 0.412 | 14.9 / 8.5 | 2.31 | 65.2 | 9.17 | 155 | 1.68 | 92.1 | 12.61 | 0.73 |
| mos_fs | 2.0 | 142 / 213 | 1.669 / 0.489 | 11.2 / 2.1 | 2.54 | 69.9 | 8.06 | 233 | 2.51 | 92.9 | 9.24 | 0.87 |
| mos_fs | 2.2 | 174 / 224 | 1.779 / 0.545 | 7.8 / 0.9 | 2.67 | 74.4 | 7.43 | 244 | 2.65 | 92.1 | 9.78 | 0.76 |
| mos_fs | 2.4 | 199 / 233 | 1.887 / 0.597 | 4.8 / 0.4 | 2.78 | 77.9 | 7.13 | 251 | 2.73 | 91.7 | 10.43 | 0.68 |
| mos_fs | 2.6 | 218 / 240 | 1.999 / 0.649 | 2.5 / 0.2 | 2.86 | 80.1 | 7.08 | 256 | 2.79 | 91.6 | 11.09 | 0.64 |
| mos_fs | 3.0 | 239 / 252 | 2.258 / 0.751 | 0.4 / 0.2 | 3.00 | 81.8 | 7.47 | 264 | 2.89 | 91.5 | 12.42 | 0.60 |
| mos_fs | 3.3 | 248 / 259 | 2.478 / 0.828 | 0.1 / 0.3 | 3.09 | 82.1 | 7.92 | 269 | 2.94 | 91.5 | 13.40 | 0.59 |
| mos_fs | 3.6 | 255 / 266 | 2.701 / 0.904 | 0.0 / 0.4 | 3.18 | 82.1 | 8.42 | 274 | 3.00 | 91.5 | 14.37 | 0.59 |

| corner | C: V_DD,OD | C: V_DD,cmerr | C: V_DD,min | A: V_DD,OD | A: V_DD,cmerr | A: V_DD,min | C: eta_R min..max over V_DD,min..3.6 V % |
|---|---|---|---|---|---|---|---|
| mos_tt | 2.35 | 2.00 | 2.35 | 1.85 | 1.95 | 1.95 | 78.5..82.3 |
| mos_ss | 2.50 | 2.10 | 2.50 | 1.95 | 2.00 | 2.00 | 78.6..82.2 |
| mos_ff | 2.25 | 1.90 | 2.25 | 1.80 | 1.85 | 1.85 | 78.9..82.3 |
| mos_sf | 2.30 | 1.90 | 2.30 | 1.85 | 1.90 | 1.90 | 79.1..82.5 |
| mos_fs | 2.45 | 2.10 | 2.45 | 1.90 | 1.95 | 1.95 | 78.5..82.1 |

Paper figures, as context (another node, 1.8 V design, not a pass/fail): V_DD,min A 1.63 V, C 1.60 V; η_R of C and
D above 68 % over V_DD 1.4–2.6 V; P_Normal of D 5.3 at 1.8 V and 200 mV, 70 % of A (paper 001 section 3).

- Ours at 3.0–3.6 V: |V_OD| U 236–259 mV, D 248–269 mV; V_cmd.err ≤ 0.6 % on both ports; η_R 80–82 % (A 91.5 %,
  one port, no second load to reuse the current); P_Normal 7.3–8.5 against A's 12.3–14.9: C / A = 0.57–0.62,
  i.e. C needs ~60 % of A's power per delivered output power (the paper: 70 % for D).
- V_DD,min: C 2.25–2.50 V, A 1.85–2.00 V over the five corners. C is limited by V_DD,OD of the U port: with the port
  at 3/4 VDDIO, MCS and the U high-side switch share VDDIO/4 − V_OD/2 (0.5 V at 2.4 V) and MCS leaves saturation; its
  V_DD,cmerr (U port) is 1.90–2.10 V. Relative to the 3.3 V design point this is 0.68–0.76 × VDD against the
  paper's 1.60 / 1.8 = 0.89 × VDD: the planar hv devices here (|V_th| ~0.7–1 V with body effect) cost more headroom
  than the paper's 0.18 µm devices. The current reuse holds: η_R stays ≥ 78.5 % from V_DD,min to 3.6 V in every
  corner (≥ 68 %, the paper's level, from 1.8–2.0 V up).
- The D port carries ~4 % more than the U port: MSF supplies I_sink − I_U into MIDD by design (an NMOS follower can
  only source); the sink is set 6 % above the source (cells/lvds_c.py).

## Eyes
PRBS7 (127 bits after an 8-bit 1010 lead-in), DP/DN rail to rail at VDDIO with edges of min(UI/5, 100 ps), tt,
res_typ, VDDIO 3.3 V, far-end differential voltage per port. Loads per output: the paper's (Fig. 8: C_L1 = 0.2 pF at
the pin, L = 2 nH, C_L2 = 2.0 pF at the far end) or an ideal 50 Ω line of 1 ns; 100 Ω across the far ends.
Eye height = the largest over sampling phases of (lowest 1 − highest 0); width = the fraction of the UI where that
height is ≥ 200 mV (±100 mV, an LVDS receiver's input threshold, TIA/EIA-644, a standard value). "Reaches" = an eye
with width ≥ 0.5 UI by that measure, on both ports.
Commands: C and A together on Magic R+C netlists (`python sim/lvds_c_bench.py --build-dir build/lvdsc eye --rates 1,2
--loads paper --png docs`; 38 min per 1 Gb/s run on this loaded machine, load average ~45 on 8 cores); C alone on
Magic C-only netlists (`asdrvck.pex.extract(cell, 'magic', mode='c')`, no R network, ~1 min per run):
`python sim/lvds_c_bench.py --build-dir build/lvdsc eye --no-a --pex c -j 4 --rates 1,2,4,6 --loads paper,line
--png docs`. The 50 Ω line is 20 LC sections (2.5 nH, 1 pF: Z0 50 Ω, 1 ns): ngspice's lossless T element stopped with
"timestep too small" on the R+C netlists (measured, 2 Gb/s at 59 ns and 1 Gb/s at 14 ns).

| Gb/s per port | load | netlists | U height mV / width UI | D height mV / width UI | A height mV | PNG |
|---|---|---|---|---|---|---|
| 1 | paper | Magic R+C, C and A | 493 / – | 506 / – | 537 | – |
| 2 | paper | Magic R+C, C and A | 465 / – | 494 / – | 484 | – |
| 1 | paper | Magic C (no R), C only | 491 / 0.96 | 505 / 0.95 | – | docs/eye_lvds_c_paper_1g.png |
| 1 | line | Magic C (no R), C only | 486 / 0.92 | 502 / 0.92 | – | docs/eye_lvds_c_line_1g.png |
| 2 | paper | Magic C (no R), C only | 469 / 0.90 | 498 / 0.90 | – | docs/eye_lvds_c_paper_2g.png |
| 2 | line | Magic C (no R), C only | 476 / 0.80 | 489 / 0.80 | – | docs/eye_lvds_c_line_2g.png |
| 4 | paper | Magic C (no R), C only | 395 / 0.76 | 401 / 0.74 | – | docs/eye_lvds_c_paper_4g.png |

Highest rate tried that both ports reach (width >= 0.5 UI at >= 200 mV), per load: paper 4 Gb/s per port (6 Gb/s not finished), line 2 Gb/s per port (the 4 and 6 Gb/s line runs did not finish
before the deadline: the real limit is not measured); the paper: 1 Gb/s per port, 2 Gb/s over two ports, driver D at 1.7 V / 70 C / SS, Fig. 8).

The R+C runs' widths are not listed: they were measured with an earlier width definition (height > 0, in a UI window
that could straddle the crossing), not comparable with the rows below; their heights are.

## ESD in place (2026-12-16, issues 8 and 10 section 1)
Commit 8c081f8: `Cell.esd` on all four pad nets (slots 0 / 2 as drawn, x 5.9–39.8 / 165.9–199.8 µm; slots 1 / 3
mirrored, x 120.2–154.1 / 280.2–314.1 µm; y 4.5–41.6 µm, supply columns to y 70.5 µm). To clear slots 1 and 2 the
OTA / VBN columns moved up one band (PMOS row y 106, NMOS row y 79 under VDDIO band 0; NMOS sources and rings on a
Metal1 VSSIO bus down into VSSIO band 1 at x 160), MCD went from (168.2, 20) to (60, 47) (mirror of MCU), VCMU and
VCMD run on Metal4 in the 91.5–93.5 µm gap between the VDDIO bands. Circuit, device sizes, pins, pad pins, U and D
blocks unchanged; `xschem/lvds_c.sch` gained the eight diodes (DESD_<net>_N / _P).
- Sign-off: `python -m asdrvck.signoff --drc --lvs --netgen --decks --build-dir build/hA --report '' lvds_c` after
  `asdrvck build cells/lvds_c.py -o build/hA`: kit DRC 0 markers (76 s), kit LVS (deep) match, netgen match, domains
  0, pins 0.
- Two-port operating point (the bench of tests/test_lvds_c.py: `lvds_c_bench.op`, mos_tt, res_typ, VDDIO 3.3 V, DP
  high, 100 Ω per port, VBP from bias's schematic netlist), before (1f3b013) → after (8c081f8), measured with
  /tmp scripts calling `bench.op` on builds of each revision:

  | netlist | \|V_OD\| U / D mV | V_CM U / D V | V_cmd.err U / D % | I_total mA | η_R % |
  |---|---|---|---|---|---|
  | schematic, before | 249.27 / 258.85 | 2.4779 / 0.8271 | 0.12 / 0.26 | 3.0857 | 82.33 |
  | schematic + ESD, after | 249.27 / 258.85 | 2.4779 / 0.8271 | 0.12 / 0.26 | 3.0857 | 82.33 |
  | Magic R+C, before | 248.99 / 258.48 | 2.4774 / 0.8276 | 0.10 / 0.32 | 3.0833 | 82.29 |
  | Magic R+C, after | 248.99 / 258.11 | 2.4774 / 0.8277 | 0.10 / 0.32 | 3.0802 | 82.32 |

  The diodes are reverse biased at these pad voltages: the schematic figures agree to the printed digits (one
  ESD pair leaks 1.4–1.9 pA at 0.70–2.60 V, ngspice op on `sg13g2_esd.lib`). The Magic R+C change (D port −0.37 mV,
  I_total −3 µA) is the moved OTA wiring; Magic does not extract the kit ESD devices (0 diodes in
  `lvds_c.magic_rc.spice`), so neither the junction capacitance nor the leakage is in the extracted netlist.
- Capacitance the ESD adds per output: 87–89 fF (diodevss_4kv + diodevdd_4kv, ngspice AC at 1 MHz, pad at
  0.70 / 0.96 / 2.35 / 2.60 V, VDDIO 3.3 V). Not in the eye table above (it predates the ESD; the eyes run on the Magic
  netlists, which lack the diodes).
- Open: `sim/lvds_c_bench.py` does not include `sg13g2_esd.lib` in its decks, so the schematic operating point of
  tests/test_lvds_c.py (`[sch]` and both broken copies) now stops with "unknown subckt … diodevss_4kv". With that
  include added (the figures above), the schematic op passes the paper's limits and both broken copies still fail
  them (V_cmd.err D 23.9 %, U 14.0 %).
