# Monte Carlo: P/N skew, |V_OD| / V_OS mismatch, vm_driver quiescent current (issue 10 section 3)

`make mc` = `python -m asdrvck.mc --half` (asdrvck/mc.py, benches sim/mc_*.cir). ngspice-45 with the kit models, on
the Magic R+C netlists of `asdrvck.pex.extract(cell, tool='magic')` (the lanes with `top_labels_only=True`, see
below), at most 3 ngspice processes, OMP_NUM_THREADS=1, fixed seed (10; chunk j of a run uses 100 * 10 + j).

## How the kit's statistics are used

- **Mismatch runs**: `.lib cornerMOShv.lib mos_tt_mismatch`, `.lib cornerMOSlv.lib mos_tt_mismatch`,
  `.lib cornerRES.lib res_typ_mismatch`, `.lib cornerCAP.lib cap_typ_mismatch`
  ($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/). In `sg13g2_moshv_mod_mismatch.lib` every `sg13_hv_nmos` /
  `sg13_hv_pmos` instance draws `delvto = agauss(0, sg13g2_hv_nmos_delvto_mm / sqrt(m*l*w*1e12), mm_ok)`, `factuo`,
  and `w` / `l` offsets (`sg13g2_moshv_mismatch.lib`: delvto_mm 7 mV*um (nmos), 4.5 mV*um (pmos), factuo_mm
  0.005 / 0.004, dw_mm = dl_mm = 3 nm); `resistors_mod_mismatch.lib` draws rsh / w / l of every rppd / rsil.
  Magic writes one instance per finger, so every finger draws on its own (the per-finger sigma over nf fingers
  averages to the one of the whole device, as Pelgrom's area law in the kit's formula wants).
  The benches' own devices (bias replicas) carry `mm_ok=0`: only the cell under test draws.
- **Global (stat) runs**, separately: `mos_tt_stat`, `res_typ_stat`, `cap_typ_stat` (`sg13g2_moshv_stat.lib`:
  `gauss(<param>_norm, sigma, num_sigmas)`, one draw for the whole circuit per run; "values are one-sigma
  deviations"). The two kinds are separate `.LIB` sections of cornerMOShv.lib that define the same model
  subcircuits, so they cannot be loaded together; the file's header says "use only typical mean file (this file)
  for Monte Carlo simulations of process tolerance".
- Per sample, in one ngspice `.control` loop per process: `setseed <seed>` once, then `mc_source` (re-reads the
  netlist, so every `agauss` / `gauss` is drawn again; the first parse, before `setseed`, is never used), then the
  analyses. A stat run gives delta |V_OD| = delta V_OS = 0 within 10 uV in every sample (both halves of a bridge move
  alike), which tests/test_mc.py checks.

## Measures

- Two DC states (data high H / low L): |V_OD| = mean of |V_OD,H| and |V_OD,L|, delta |V_OD| = |V_OD,H| - |V_OD,L|,
  V_OS = mean of the two states' (P + N) / 2, delta V_OS = V_OS,H - V_OS,L.
- **P/N skew**: one data edge each way; each output's threshold is the middle of its own two DC levels;
  skew = t(P output crosses) - t(N output crosses), rising (skr) and falling (skf) data edge.
- "3 sigma bound" = mean -/+ 3 sigma; a skew is inside its budget when both ends are.
- **Skew budget: 5 % of the UI** (our allocation, not a number from the papers): a P/N skew dt turns into a common-mode
  pulse of width dt at every transition and moves the differential zero crossing by about dt / 2; we give the
  driver's P/N skew 5 % of the UI and leave the rest of a receiver's timing margin to ISI, the line and the receiver.
  UI per cell: lvds_tx 1 ns (1 Gb/s, its eye rate in asdrvck/proof.py EYE), lvds_c 1 ns per port (paper 001: 2 Gb/s
  over its two ports), hyb_isrc / hybrid_tx and vm_driver 8 ns (proof EYE). So 50 ps for the LVDS cells, 400 ps for
  the voltage-mode and hybrid lanes (asdrvck.mc.UI, BUDGET_FRAC).

## What was run, and what was not

All numbers below are measured on this machine (8 cores shared with five other engineers' DRC/LVS/ngspice jobs,
load average 30-55 during the runs): the seconds per sample are wall time of the ngspice processes and 2-5x what
an idle machine gives (lvds_tx: 8.3 s per sample measured alone at 09:50, 22-37 s in the runs).

- **Cells**: built from `git archive f758d41` into build/mc/head (`asdrvck build ... -o build`), so the numbers
  belong to that commit's layouts (lvds_tx with its ESD diodes, lvds_c as the two-port driver with its own CM loops);
  other engineers' uncommitted cell edits of the time are not in them. asdrvck/mc.py and sim/mc_*.cir as committed
  with this report (symlinked into the archive). Commands: `build/mc/queue3.sh`, `build/mc/queue4.sh` (not in git),
  i.e. in build/mc/head with `PYTHONPATH=$PWD`:

      python -m asdrvck.mc --half --half-only -n 200 --half-n-magic 50 --report ''
      python -m asdrvck.mc --modes mismatch --benches lvds_tx -n 60 --report ''
      python -m asdrvck.mc --modes mismatch --benches lvds_c -n 30 --report ''
      python -m asdrvck.mc --modes mismatch --benches hyb_isrc -n 200 --report ''
      python -m asdrvck.mc --modes stat --benches hyb_isrc -n 30 --report ''
      python -m asdrvck.mc --modes stat --benches lvds_tx -n 9 --report ''
      python -m asdrvck.mc --modes stat --benches lvds_c -n 9 --report ''
      python -m asdrvck.mc --modes mismatch --benches vm_driver -n 45 --report ''
      python -m asdrvck.mc --modes stat --benches vm_driver -n 15 --report ''
      python -m asdrvck.mc --no-run --report ../../../reports/mc.md        # tables and docs/mc_*.png

- **N >= 200 was reached only for hyb_isrc (mismatch) and the schematic half-lane variants.** lvds_tx 60, lvds_c 30,
  the Magic half lane 50, the vm_driver lane 45, and the stat runs 9-30 samples: the time did not allow more on the
  shared machine (`make mc` asks 200 of each; at the per-sample times below that is ~25 min for lvds_tx, ~60 min for
  lvds_c and ~2.5 h for the vm_driver lane with 3 processes on an idle machine). An earlier lvds_tx run of **N = 200**
  (seed 10, 2499 s wall, 37 s per sample) on the layout of commit 4769101 (before lvds_tx's ESD diodes, same bench
  but levels printed at 10 uV resolution): |V_OD| 350.64 mV, sigma 0.86 mV; skew rising 26.29 ps, sigma 0.35 ps
  (3 sigma 25.24..27.33 ps); falling -26.71 ps, sigma 0.076 ps (-26.93..-26.48 ps): the same picture as the 60 samples
  on f758d41 below.
- **hybrid_tx lane: no Monte Carlo on the lane.** One sample (two operating points and a 10 ns transient with both
  data edges) took 44-88 s on its Magic R+C netlist (41684 R, 9069 C, 391 devices), so it is measured at slice level:
  `hyb_isrc`, the lane's switched current source, whose fast current step sets where the lane's outputs cross (the
  voltage-mode part follows slowly, proof EYE's 8 ns UI), with X / Y each on 25 ohm to V_C (the voltage-mode
  half's 5 + 45 ohm in parallel with the 50 ohm load) and its I_A from cells/hyb_isrc.py through `isrcbias`
  (proof.setup_text). The lane's routing mismatch between the two halves is not in that number.
- **vm_driver lane: the skew is small signal.** A 1 mA input step takes > 6 ns to move the lane's outputs past their
  middle (the Miller-compensated loop slews; measured on sample 0: PADP 2.14 -> 1.84 V in 6 ns against a 1.65 V
  middle), about 3 s of ngspice per simulated ns, so a transient skew per sample would cost minutes. The lane's P/N
  delay mismatch is measured in AC at 62.5 MHz (the 8 ns UI's fundamental): delay(PADP) - delay(PADN) from the
  phase of PADP / (-PADN), and the gain mismatch |PADP / PADN| - 1. The lane's operating points fall back to
  ngspice's transient op every time (gmin and source stepping fail), which is most of its ~60-90 s per sample.
- Solver aids: the benches add `.options rshunt=1e12` (1 TOhm from every node to ground, 3 pA at 3.3 V) because
  one lvds_tx operating point in 20 failed without it (an extracted net that reaches no device: singular matrix);
  the vm_driver lane bench does not, because with it 5 of 6 of the lane's operating points failed (0 of 9 without).
  A sample with a failed measure would be dropped from the statistics and counted in the run line; none was in the
  runs below.
- **Numerical floor of the skews**: the same hyb_isrc sample with KLU + gmin 1e-15 and with the sparse solver gave
  skews 0.06 ps apart; sigmas of a few 0.1 ps are near that floor.
- The extracted half lane's I_q sigma (N = 50) is about half the schematic one at the same alpha (N = 200), with the
  same nominal I_q and the same dI_q/dV_off; not explained here (both draw per device with the kit formula; Magic
  writes one instance per finger with as/ad given, the schematic one instance per device).

Findings
- **lvds_c's P/N skew is outside the 50 ps budget, by its mean, not by mismatch**: about -105 / +99 ps (U port,
  rising / falling) and +99 / -95 ps (D port); mismatch adds sigma 0.3-4.5 ps. One output of each port crosses
  ~100 ps before the other on every sample and in both directions: a systematic P/N asymmetry of the stacked bridge
  (the U port's outputs sit at 2.48 V, the D port's at 0.83 V, each output pulled up by one device kind and down by
  the other). lvds_tx is inside (25 ps, systematic as well, sigma 0.3 ps).
- **vm_driver lane (N = 45, mismatch)**: I_q per half 1.18 mA, sigma 0.11 mA (9 %), 3 sigma 0.85..1.51 mA; small-signal
  P/N delay mismatch at 62.5 MHz sigma 78 ps (3 sigma -245..+224 ps, inside the 400 ps budget), gain mismatch sigma
  2.3 %; delta V_OS 3.8 mV mean, of which ~3 mV is systematic (it stays in the global runs, where the two halves
  draw alike). hyb_isrc: skew -1.1 / +1.0 ps, sigma 0.06 ps: far inside its budget.
- **I_q against offset (paper 000, eq. 5 and the text before it)**: on the as-built half lane (alpha = 0.1, eq. 5
  factor 9.5) an offset of 20 mV between A_N and A_P moves I_q from 1.29 mA to 2.37 / 0.41 mA (50 uA per mV); the
  mismatch Monte Carlo gives I_q sigma / mean 0.14 (extracted) to 0.25 (schematic). With the amplifiers' gain raised
  by alpha (eq. 5) at constant alpha * beta (eq. 7's I_q unchanged, 1.29-1.30 mA in every variant), the slope grows
  20 -> 99 uA/mV and the I_q sigma 0.13 -> 0.65 mA from factor 2.8 to 39.5: the paper's remedy, a low gain, is what
  keeps the offset-driven I_q spread small. The offset sweep itself is deterministic (nominal models); the sigmas are
  the kit's mismatch on every device of the half lane (amplifiers and slice).

<!-- mc:begin -->
Command: `python -m asdrvck.mc --no-run --report /work/main/reports/mc.md --docs /work/main/docs` (results: build/mc/results/*.json, runs and logs: build/mc/runs/)

### lvds_tx

- mismatch: N = 60 of 60, seed 10, 3 ngspice processes, 451 s wall, 22.3 s of ngspice per sample (shared machine)
- stat: N = 9 of 9, seed 10, 3 ngspice processes, 41 s wall, 13.1 s of ngspice per sample (shared machine)

| measure | run | N | mean | sigma | mean - 3 sigma | mean + 3 sigma | min | max | budget |
|---|---|---|---|---|---|---|---|---|---|
| vod [mV] | mismatch | 60 | 350.6 | 0.903 | 347.8 | 353.3 | 348.6 | 352.9 |  |
| vod [mV] | stat | 9 | 350.4 | 0.372 | 349.3 | 351.5 | 349.9 | 350.9 |  |
| dvod [mV] | mismatch | 60 | 0.004008 | 0.0204 | -0.05719 | 0.06521 | -0.03977 | 0.06755 |  |
| dvod [mV] | stat | 9 | -1.303e-05 | 5.1e-07 | -1.456e-05 | -1.15e-05 | -1.4e-05 | -1.2e-05 |  |
| vos [mV] | mismatch | 60 | 1214 | 0.0569 | 1214 | 1214 | 1214 | 1214 |  |
| vos [mV] | stat | 9 | 1214 | 0.6 | 1212 | 1216 | 1213 | 1215 |  |
| dvos [mV] | mismatch | 60 | 0.0001451 | 0.00165 | -0.004793 | 0.005083 | -0.004207 | 0.005314 |  |
| dvos [mV] | stat | 9 | -1.863e-05 | 2.17e-07 | -1.928e-05 | -1.798e-05 | -1.9e-05 | -1.85e-05 |  |
| skr [ps] | mismatch | 60 | 25 | 0.298 | 24.1 | 25.89 | 24.24 | 25.6 | +-50 ps: inside |
| skr [ps] | stat | 9 | 25.19 | 0.331 | 24.19 | 26.18 | 24.73 | 25.82 | +-50 ps: inside |
| skf [ps] | mismatch | 60 | -25.57 | 0.0746 | -25.79 | -25.34 | -25.72 | -25.43 | +-50 ps: inside |
| skf [ps] | stat | 9 | -25.74 | 0.362 | -26.83 | -24.65 | -26.47 | -25.25 | +-50 ps: inside |

Histograms: [vod](../docs/mc_lvds_tx_vod.png), [dvod](../docs/mc_lvds_tx_dvod.png), [vos](../docs/mc_lvds_tx_vos.png), [dvos](../docs/mc_lvds_tx_dvos.png), [skr](../docs/mc_lvds_tx_skr.png), [skf](../docs/mc_lvds_tx_skf.png)

### lvds_c

- mismatch: N = 30 of 30, seed 10, 3 ngspice processes, 575 s wall, 56.2 s of ngspice per sample (shared machine)
- stat: N = 9 of 9, seed 10, 3 ngspice processes, 103 s wall, 30.8 s of ngspice per sample (shared machine)

| measure | run | N | mean | sigma | mean - 3 sigma | mean + 3 sigma | min | max | budget |
|---|---|---|---|---|---|---|---|---|---|
| U_vod [mV] | mismatch | 30 | 239.7 | 0.676 | 237.7 | 241.8 | 238.5 | 241 |  |
| U_vod [mV] | stat | 9 | 239.6 | 0.354 | 238.6 | 240.7 | 239.2 | 240.2 |  |
| U_dvod [mV] | mismatch | 30 | -0.01458 | 0.037 | -0.1257 | 0.09655 | -0.1185 | 0.05444 |  |
| U_dvod [mV] | stat | 9 | -8.847e-05 | 3.17e-06 | -9.799e-05 | -7.895e-05 | -9.3e-05 | -8.26e-05 |  |
| U_vos [mV] | mismatch | 30 | 2478 | 5.86 | 2461 | 2496 | 2469 | 2490 |  |
| U_vos [mV] | stat | 9 | 2477 | 0.265 | 2476 | 2478 | 2477 | 2478 |  |
| U_dvos [mV] | mismatch | 30 | 0.2468 | 0.63 | -1.643 | 2.137 | -1.098 | 1.635 |  |
| U_dvos [mV] | stat | 9 | 6.833e-06 | 2.69e-05 | -7.38e-05 | 8.747e-05 | -2.5e-06 | 7.85e-05 |  |
| U_skr [ps] | mismatch | 30 | -105.3 | 0.341 | -106.3 | -104.3 | -106.1 | -104.6 | +-50 ps: **outside** |
| U_skr [ps] | stat | 9 | -105.4 | 0.444 | -106.8 | -104.1 | -106.1 | -104.7 | +-50 ps: **outside** |
| U_skf [ps] | mismatch | 30 | 99.14 | 0.5 | 97.64 | 100.6 | 98.2 | 100.2 | +-50 ps: **outside** |
| U_skf [ps] | stat | 9 | 99.37 | 0.481 | 97.93 | 100.8 | 98.73 | 100.3 | +-50 ps: **outside** |
| D_vod [mV] | mismatch | 30 | 246.7 | 3.67 | 235.7 | 257.7 | 238.8 | 255.8 |  |
| D_vod [mV] | stat | 9 | 248 | 0.569 | 246.3 | 249.7 | 247.3 | 248.9 |  |
| D_dvod [mV] | mismatch | 30 | 0.001773 | 0.0248 | -0.07278 | 0.07632 | -0.04951 | 0.04741 |  |
| D_dvod [mV] | stat | 9 | 9.745e-05 | 8.91e-07 | 9.478e-05 | 0.0001001 | 9.67e-05 | 9.9e-05 |  |
| D_vos [mV] | mismatch | 30 | 827.6 | 5.62 | 810.8 | 844.5 | 818 | 837.6 |  |
| D_vos [mV] | stat | 9 | 827.8 | 0.111 | 827.4 | 828.1 | 827.6 | 827.9 |  |
| D_dvos [mV] | mismatch | 30 | 0.05148 | 0.813 | -2.389 | 2.492 | -1.531 | 1.515 |  |
| D_dvos [mV] | stat | 9 | -2.495e-05 | 5.34e-07 | -2.655e-05 | -2.334e-05 | -2.562e-05 | -2.45e-05 |  |
| D_skr [ps] | mismatch | 30 | 98.8 | 3.37 | 88.68 | 108.9 | 93.23 | 108.6 | +-50 ps: **outside** |
| D_skr [ps] | stat | 9 | 97.9 | 0.76 | 95.62 | 100.2 | 96.78 | 99.09 | +-50 ps: **outside** |
| D_skf [ps] | mismatch | 30 | -94.94 | 4.47 | -108.3 | -81.54 | -109.1 | -88.28 | +-50 ps: **outside** |
| D_skf [ps] | stat | 9 | -93.58 | 0.756 | -95.85 | -91.31 | -94.55 | -92.54 | +-50 ps: **outside** |

Histograms: [U_vod](../docs/mc_lvds_c_U_vod.png), [U_dvod](../docs/mc_lvds_c_U_dvod.png), [U_vos](../docs/mc_lvds_c_U_vos.png), [U_dvos](../docs/mc_lvds_c_U_dvos.png), [U_skr](../docs/mc_lvds_c_U_skr.png), [U_skf](../docs/mc_lvds_c_U_skf.png), [D_vod](../docs/mc_lvds_c_D_vod.png), [D_dvod](../docs/mc_lvds_c_D_dvod.png), [D_vos](../docs/mc_lvds_c_D_vos.png), [D_dvos](../docs/mc_lvds_c_D_dvos.png), [D_skr](../docs/mc_lvds_c_D_skr.png), [D_skf](../docs/mc_lvds_c_D_skf.png)

### hyb_isrc

- mismatch: N = 200 of 200, seed 10, 3 ngspice processes, 1499 s wall, 22.3 s of ngspice per sample (shared machine)
- stat: N = 30 of 30, seed 10, 3 ngspice processes, 208 s wall, 20.5 s of ngspice per sample (shared machine)

| measure | run | N | mean | sigma | mean - 3 sigma | mean + 3 sigma | min | max | budget |
|---|---|---|---|---|---|---|---|---|---|
| vod [mV] | mismatch | 200 | 598.8 | 0.798 | 596.4 | 601.2 | 596.5 | 601.3 |  |
| vod [mV] | stat | 30 | 598.8 | 0.502 | 597.3 | 600.3 | 597.9 | 599.7 |  |
| dvod [mV] | mismatch | 200 | -2.545e-05 | 0.048 | -0.1441 | 0.1441 | -0.1062 | 0.156 |  |
| dvod [mV] | stat | 30 | 0.0004389 | 6.93e-06 | 0.0004181 | 0.0004597 | 0.000426 | 0.000464 |  |
| skr [ps] | mismatch | 200 | -1.091 | 0.0606 | -1.273 | -0.909 | -1.241 | -0.9311 | +-400 ps: inside |
| skr [ps] | stat | 30 | -1.163 | 0.324 | -2.134 | -0.1916 | -1.735 | -0.5267 | +-400 ps: inside |
| skf [ps] | mismatch | 200 | 1.018 | 0.053 | 0.8593 | 1.177 | 0.889 | 1.17 | +-400 ps: inside |
| skf [ps] | stat | 30 | 1.095 | 0.326 | 0.1155 | 2.074 | 0.443 | 1.677 | +-400 ps: inside |

Histograms: [vod](../docs/mc_hyb_isrc_vod.png), [dvod](../docs/mc_hyb_isrc_dvod.png), [skr](../docs/mc_hyb_isrc_skr.png), [skf](../docs/mc_hyb_isrc_skf.png)

### vm_driver

- mismatch: N = 45 of 45, seed 10, 3 ngspice processes, 308 s wall, 20.5 s of ngspice per sample (shared machine)
- stat: N = 15 of 15, seed 10, 3 ngspice processes, 116 s wall, 23.2 s of ngspice per sample (shared machine)

| measure | run | N | mean | sigma | mean - 3 sigma | mean + 3 sigma | min | max | budget |
|---|---|---|---|---|---|---|---|---|---|
| vod [mV] | mismatch | 45 | 990.6 | 2.76 | 982.3 | 998.8 | 983.4 | 997.3 |  |
| vod [mV] | stat | 15 | 985.8 | 10.3 | 954.8 | 1017 | 966.5 | 1004 |  |
| dvod [mV] | mismatch | 45 | -0.1767 | 2.51 | -7.693 | 7.339 | -4.304 | 5.491 |  |
| dvod [mV] | stat | 15 | -0.1288 | 0.376 | -1.258 | 1.001 | -1.024 | 0.219 |  |
| vos [mV] | mismatch | 45 | 1654 | 1.55 | 1650 | 1659 | 1650 | 1657 |  |
| vos [mV] | stat | 15 | 1654 | 0.279 | 1653 | 1655 | 1654 | 1655 |  |
| dvos [mV] | mismatch | 45 | 3.764 | 3.41 | -6.459 | 13.99 | -3.463 | 11.99 |  |
| dvos [mV] | stat | 15 | 2.982 | 0.308 | 2.057 | 3.907 | 2.176 | 3.242 |  |
| iq [mA] | mismatch | 45 | 1.179 | 0.111 | 0.8457 | 1.512 | 0.9831 | 1.436 |  |
| iq [mA] | stat | 15 | 1.228 | 0.056 | 1.06 | 1.396 | 1.19 | 1.342 |  |
| sk62 [ps] | mismatch | 45 | -10.59 | 78.2 | -245.2 | 224 | -197.8 | 183.9 | +-400 ps: inside |
| sk62 [ps] | stat | 15 | -20.24 | 0.38 | -21.38 | -19.1 | -20.93 | -19.51 | +-400 ps: inside |
| gr1 [%] | mismatch | 45 | -1.586 | 2.31 | -8.515 | 5.343 | -6.316 | 4.56 |  |
| gr1 [%] | stat | 15 | -1.148 | 0.0188 | -1.205 | -1.092 | -1.174 | -1.114 |  |

Histograms: [vod](../docs/mc_vm_driver_vod.png), [dvod](../docs/mc_vm_driver_dvod.png), [vos](../docs/mc_vm_driver_vos.png), [dvos](../docs/mc_vm_driver_dvos.png), [iq](../docs/mc_vm_driver_iq.png), [sk62](../docs/mc_vm_driver_sk62.png), [gr1](../docs/mc_vm_driver_gr1.png)

### vm_driver half lane: quiescent current against input offset (sim/mc_vm_half.cir)

| cells | alpha | eq. 5 factor 1/alpha - 1/2 | I_q at V_off = 0 [mA] | dI_q/dV_off at 0 [uA/mV] | I_q at -20 / +20 mV [mA] | MC N | MC I_q mean [mA] | MC I_q sigma [mA] | sigma / mean |
|---|---|---|---|---|---|---|---|---|---|
| Magic R+C (as built) | 0.1 | 9.5 | 1.288 | -50.0 | 2.371 / 0.405 | 50 | 1.272 | 0.174 | 0.14 |
| schematic | 0.3 | 2.8 | 1.290 | -20.1 | 1.697 / 0.897 | 200 | 1.285 | 0.131 | 0.10 |
| schematic | 0.2 | 4.5 | 1.290 | -29.4 | 1.895 / 0.727 | 200 | 1.287 | 0.192 | 0.15 |
| schematic | 0.1 | 9.5 | 1.290 | -50.1 | 2.373 / 0.406 | 200 | 1.296 | 0.329 | 0.25 |
| schematic | 0.05 | 19.5 | 1.290 | -75.2 | 3.031 / 0.173 | 200 | 1.267 | 0.475 | 0.38 |
| schematic | 0.025 | 39.5 | 1.297 | -98.8 | 3.807 / 0.078 | 200 | 1.373 | 0.649 | 0.47 |

Plots: [I_q vs V_off](../docs/mc_vm_iq_offset.png), [sigma(I_q) vs gain](../docs/mc_vm_iq_gain.png)

<!-- mc:end -->
