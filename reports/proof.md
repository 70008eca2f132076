# Proof after extraction

Sections are written by the engineers who own the measures; each states its command.

## Termination

Resistance each series termination presents, DP->PADP and DN->PADN, on the **Magic R+C netlist** of the cell
(`asdrvck.pex.extract(cell, 'magic')`), ngspice 45 with the kit's `cornerRES.lib` at `res_typ`, `res_bcs`, `res_wcs`;
bench `sim/rterm_r.spice` (1 mA DC, R = V/I, run from the build folder). Measured by
`cd tests && ../.venv/bin/python test_rterm.py` (build, extract, three corners, and the damaged copy), ohm.

Band (tests/test_rterm.py): R_TERM_OHM +/- 5 % at res_typ, R_TERM_OHM = 50 - R_OUT_LANE = 46.83 ohm (cells/_rterm.py).
Reason: the lane's pad must be 50 ohm +/- 5 % = the driver's R_out + termination (paper shared/seeds/000_*, eq. 8 and
the paragraph after it: "designed to be about 5 ohm ... termination 45 ohm"). Our lane's own R_out at the pad,
Z_pad - R_term on the Magic R+C vm_driver (subcell labels stripped, tt / res_typ / 3.3 V / 27 C, proof measure 3),
is 3.17 ohm, not the paper's 5 (nor the 4.93 of one driver on its schematic), so the termination is 46.83 ohm.
PADP/PADN are measured at the termination's pad-edge pins (y 0), where vm_driver's bond-pad slot meets its trunks.
pytest: `tests/test_rterm.py` (res_typ, both cells, and the damaged copy out of band).

| cell | side | res_typ | res_bcs | res_wcs | + R_out 3.17 at res_typ | in 46.83 ohm +/- 5 % at res_typ |
|---|---|---|---|---|---|---|
| rterm_rppd | DP->PADP | 46.80 | 42.81 | 50.79 | 49.97 | yes |
| rterm_rppd | DN->PADN | 46.80 | 42.81 | 50.79 | 49.97 | yes |
| rterm_rsil | DP->PADP | 46.76 | 40.63 | 52.89 | 49.93 | yes |
| rterm_rsil | DN->PADN | 46.76 | 40.63 | 52.89 | 49.93 | yes |
| rterm_rppd drawn for 30 ohm (damaged copy) | DP->PADP / DN->PADN | 30.12 / 30.12 | | | | NO |

(`cd tests && ../.venv/bin/python test_rterm.py`, 2026-12-16, 10 s.)

In the lane (the issue 11 acceptance, `tests/test_proof.py::test_magic_tt_in_band`, Magic R+C of vm_driver with the
subcells' labels stripped, `sim/proof_vm_dc.spice` at tt / res_typ / 3.3 V / 27 C): **R_out + R_term at the pad
50.14 ohm** (band 47.5 .. 52.5), R_out = Z_pad - R_term 3.17 ohm. Before this change the termination's PADP/PADN
pins sat on the core edge (y 180) and the cell was sized to 45 ohm there; the lane's pad slot meets the trunk at its
bottom, 0.95 ohm nearer the resistor (44.08 ohm DP -> trunk bottom, measured by moving the labels), and with R_out
3.17 ohm the pad saw 47.2-47.4 ohm: out of band. Now the pins are at the pad edge and the value is the pad's.

- Holds after extraction at res_typ: both cells 46.8 ohm, the lane's pad 50.14 ohm (50 ohm + 0.3 %).
- The corners are the kit's sheet-resistance spread (rppd 234/286 ohm/sq, rsil 6.02/7.98 ohm/sq against 260 and 7,
  cornerRES.lib): rppd -8.5/+8.5 %, rsil -13.1/+13.1 %; neither cell holds 50 ohm +/- 5 % over process without trim.
  rppd is the tighter of the two (its end resistance rzspec does not scale with the corner).
- Extractor choice (reports/pex.md, "Resistor heads"): klayout-pex RC adds ~8.6 ohm of poly-head resistance that
  the kit's rppd model already counts in rzspec, so the cells are sized on Magic.

## LVDS bias and common mode

`lvds_tx` biased only by our cells: `bias` (IREF 100 uA -> VBP) and the new `lvds_cmfb` (cells/lvds_cmfb.py, placed in
the slot beside lvds_tx: rppd sense pair on OUTP/OUTN, PMOS pair, VBN diode; its own bandgap-free reference
VREF = copy of IREF x rppd, ~1.25 V). lvds_tx itself is unchanged. 100 ohm differential load, DC operating point with
DP high and DP low. Bands, fixed before the runs (TIA/EIA-644, the issue's LVDS limits): V_OS 1.125-1.375 V,
|V_OD| 247-454 mV. Bench sim/lvds_cm_dc.spice, runner sim/lvds_cm.py (netlists built into one folder, Magic R+C
by `asdrvck.pex.extract(cell, 'magic')`, schematics from xschem/). Commands (folder B prepared with `--prepare`):

    python sim/lvds_cm.py --build-dir B --prepare                  # Magic R+C, 5 MOS corners x VDDIO 3.0/3.3/3.6
    python sim/lvds_cm.py --build-dir B --netlist sch              # xschem schematic netlists
    python sim/lvds_cm.py --build-dir B --broken open_loop         # VBN from bias's mirror (no CMFB)
    python sim/lvds_cm.py --build-dir B --broken iref_off --corners mos_tt
    python sim/lvds_cm.py --build-dir B --corners mos_tt/res_bcs,mos_tt/res_wcs,mos_ss/res_bcs,mos_ff/res_wcs
    python sim/lvds_cm.py --build-dir B --deck aux                 # bias_aux on vm_ea_p's tail and on lvds_c

pytest: tests/test_lvds_bias.py (tt, VDDIO 3.3 V, Magic R+C; IREF off and no-CMFB copies must leave the band), 4 passed
in 29 s. Runtime of the Magic corner sweep on this (shared, loaded) machine: ~1-2 min.

Magic R+C (res_typ), every MOS corner and VDDIO; V_OD and V_OS are the same with DP high and DP low to 0.7 mV:

| corner | VDDIO V | V_OD DP high mV | V_OS DP high V | V_OD DP low mV | V_OS DP low V | dV_OD mV | dV_OS mV | I(VDDIO) mA |
|---|---|---|---|---|---|---|---|---|
| mos_tt | 3.0 | 341.4 | 1.2449 | -341.4 | 1.2449 | 0.00 | 0.00 | 4.032 |
| mos_tt | 3.3 | 348.2 | 1.2594 | -348.2 | 1.2594 | 0.00 | 0.01 | 4.113 |
| mos_tt | 3.6 | 354.2 | 1.2766 | -354.2 | 1.2766 | 0.00 | 0.00 | 4.184 |
| mos_ss | 3.0 | 338.7 | 1.2398 | -338.7 | 1.2398 | 0.00 | 0.00 | 3.999 |
| mos_ss | 3.3 | 345.7 | 1.2517 | -345.7 | 1.2517 | 0.00 | 0.00 | 4.084 |
| mos_ss | 3.6 | 351.9 | 1.2677 | -351.9 | 1.2677 | 0.00 | 0.00 | 4.155 |
| mos_ff | 3.0 | 343.9 | 1.2510 | -343.9 | 1.2510 | 0.00 | -0.01 | 4.064 |
| mos_ff | 3.3 | 350.5 | 1.2676 | -350.5 | 1.2676 | 0.00 | 0.00 | 4.142 |
| mos_ff | 3.6 | 356.6 | 1.2859 | -356.6 | 1.2859 | 0.00 | 0.00 | 4.213 |
| mos_sf | 3.0 | 341.4 | 1.2447 | -341.4 | 1.2447 | 0.00 | 0.00 | 4.034 |
| mos_sf | 3.3 | 348.0 | 1.2599 | -348.0 | 1.2598 | 0.00 | 0.10 | 4.112 |
| mos_sf | 3.6 | 353.9 | 1.2772 | -353.9 | 1.2772 | 0.00 | 0.00 | 4.181 |
| mos_fs | 3.0 | 341.2 | 1.2452 | -341.2 | 1.2452 | 0.00 | 0.00 | 4.030 |
| mos_fs | 3.3 | 348.3 | 1.2585 | -348.3 | 1.2585 | 0.00 | 0.07 | 4.114 |
| mos_fs | 3.6 | 354.5 | 1.2760 | -354.5 | 1.2760 | 0.00 | 0.00 | 4.186 |
all in band

Schematic netlists (xschem), same sweep:

| corner | VDDIO V | V_OD DP high mV | V_OS DP high V | V_OD DP low mV | V_OS DP low V | dV_OD mV | dV_OS mV | I(VDDIO) mA |
|---|---|---|---|---|---|---|---|---|
| mos_tt | 3.0 | 341.5 | 1.2430 | -341.5 | 1.2430 | 0.00 | 0.00 | 4.033 |
| mos_tt | 3.3 | 348.3 | 1.2576 | -348.3 | 1.2576 | 0.00 | 0.00 | 4.113 |
| mos_tt | 3.6 | 354.3 | 1.2747 | -354.3 | 1.2747 | 0.00 | 0.00 | 4.184 |
| mos_ss | 3.0 | 338.8 | 1.2380 | -338.8 | 1.2380 | 0.00 | 0.00 | 3.999 |
| mos_ss | 3.3 | 345.8 | 1.2499 | -345.8 | 1.2499 | 0.00 | 0.00 | 4.083 |
| mos_ss | 3.6 | 352.0 | 1.2659 | -352.0 | 1.2658 | 0.00 | 0.16 | 4.155 |
| mos_ff | 3.0 | 344.0 | 1.2492 | -344.0 | 1.2492 | 0.00 | 0.00 | 4.064 |
| mos_ff | 3.3 | 350.7 | 1.2663 | -350.7 | 1.2663 | 0.00 | 0.01 | 4.142 |
| mos_ff | 3.6 | 356.7 | 1.2840 | -356.7 | 1.2840 | 0.00 | 0.00 | 4.213 |
| mos_sf | 3.0 | 341.5 | 1.2429 | -341.5 | 1.2429 | 0.00 | 0.00 | 4.034 |
| mos_sf | 3.3 | 348.1 | 1.2580 | -348.1 | 1.2580 | 0.00 | 0.00 | 4.112 |
| mos_sf | 3.6 | 354.0 | 1.2753 | -354.0 | 1.2753 | 0.00 | 0.00 | 4.181 |
| mos_fs | 3.0 | 341.4 | 1.2434 | -341.4 | 1.2434 | 0.00 | 0.00 | 4.030 |
| mos_fs | 3.3 | 348.4 | 1.2567 | -348.4 | 1.2566 | 0.00 | 0.06 | 4.114 |
| mos_fs | 3.6 | 354.6 | 1.2739 | -354.6 | 1.2741 | 0.00 | -0.21 | 4.186 |
all in band

Summary: V_OS 1.240-1.286 V (Magic) and 1.238-1.284 V (schematic) against 1.125-1.375 V; |V_OD| 338.7-356.6 mV
against 247-454 mV; Magic minus schematic +1.7 to +2.0 mV in V_OS, <0.2 mV in V_OD. Holds after extraction: yes, at
every MOS corner and VDDIO, at res_typ.

Loop while switching (stability), sim/lvds_cm_tran.spice, 1 Gb/s square wave, 1 pF per output, VDDIO 3.3 V,
schematic netlists (`python sim/lvds_cm.py --build-dir B --deck tran --netlist sch --corners mos_tt,mos_ss,mos_ff`):
V_OS over 20-60 ns tt 1.218-1.265 V (mean 1.257), ss 1.213-1.256 V (1.250), ff 1.225-1.273 V (1.265); over the last
10 ns the spread is the same (tt 1.220-1.263 V): a ~45 mV dip at each edge, no ringing that grows or persists, the mean
equal to the DC value. The same deck on the Magic R+C netlists did not finish within 15 min (ngspice timeout) on this loaded machine:
not measured after extraction.

Before (broken copy "open_loop": lvds_tx's VBN from bias's plain mirror, no CMFB) -- the state this section fixes:

| corner | VDDIO V | V_OD DP high mV | V_OS DP high V | V_OD DP low mV | V_OS DP low V | dV_OD mV | dV_OS mV | I(VDDIO) mA |
|---|---|---|---|---|---|---|---|---|
| mos_tt | 3.0 | 337.2 | 1.6808 | -337.2 | 1.6807 | 0.00 | 0.05 | 3.988 |
| mos_tt | 3.3 | 345.7 | 1.7053 | -345.7 | 1.7052 | -0.00 | 0.05 | 4.086 |
| mos_tt | 3.6 | 352.6 | 1.6997 | -352.6 | 1.6997 | 0.00 | -0.01 | 4.167 |
| mos_ss | 3.0 | 333.1 | 1.7427 | -333.1 | 1.7427 | 0.00 | 0.00 | 3.939 |
| mos_ss | 3.3 | 342.3 | 1.7899 | -342.3 | 1.7899 | 0.00 | 0.00 | 4.047 |
| mos_ss | 3.6 | 349.8 | 1.7939 | -349.8 | 1.7939 | 0.00 | 0.00 | 4.133 |
| mos_ff | 3.0 | 341.3 | 1.5741 | -341.3 | 1.5741 | 0.00 | 0.07 | 4.036 |
| mos_ff | 3.3 | 349.0 | 1.5785 | -349.0 | 1.5785 | 0.00 | 0.00 | 4.126 |
| mos_ff | 3.6 | 355.6 | 1.5641 | -355.6 | 1.5641 | 0.00 | 0.00 | 4.202 |
| mos_sf | 3.0 | 337.1 | 1.6994 | -337.1 | 1.6995 | -0.00 | -0.06 | 3.987 |
| mos_sf | 3.3 | 345.5 | 1.7063 | -345.5 | 1.7063 | 0.00 | 0.00 | 4.085 |
| mos_sf | 3.6 | 352.3 | 1.6895 | -352.3 | 1.6895 | 0.00 | 0.00 | 4.164 |
| mos_fs | 3.0 | 337.5 | 1.6509 | -337.5 | 1.6505 | 0.01 | 0.33 | 3.989 |
| mos_fs | 3.3 | 346.0 | 1.6881 | -346.0 | 1.6881 | 0.00 | -0.01 | 4.089 |
| mos_fs | 3.6 | 353.0 | 1.6915 | -353.0 | 1.6915 | 0.00 | -0.01 | 4.170 |
OUT OF BAND

IREF off (broken bias): no loop current, outputs at the bottom rail:

| corner | VDDIO V | V_OD DP high mV | V_OS DP high V | V_OD DP low mV | V_OS DP low V | dV_OD mV | dV_OS mV | I(VDDIO) mA |
|---|---|---|---|---|---|---|---|---|
| mos_tt | 3.0 | 0.2 | 0.0823 | -0.2 | 0.0823 | 0.00 | 0.00 | 0.003 |
| mos_tt | 3.3 | 0.2 | 0.0808 | -0.2 | 0.0808 | 0.00 | 0.00 | 0.004 |
| mos_tt | 3.6 | 0.3 | 0.0798 | -0.3 | 0.0798 | 0.00 | 0.00 | 0.004 |
OUT OF BAND

Reference accuracy (the rppd corners; IREF held at 100 uA): VREF = I x R moves with the rppd sheet resistance,
so V_OS follows it -- and leaves the window at the resistor corners:

| corner | VDDIO V | V_OS V |
|---|---|---|
| mos_tt/res_bcs | 3.0 | 1.1276 |
| mos_tt/res_bcs | 3.3 | 1.1416 |
| mos_tt/res_bcs | 3.6 | 1.1575 |
| mos_tt/res_wcs | 3.0 | 1.3641 |
| mos_tt/res_wcs | 3.3 | 1.3782 |
| mos_tt/res_wcs | 3.6 | 1.3962 |
| mos_ss/res_bcs | 3.0 | 1.1231 |
| mos_ss/res_bcs | 3.3 | 1.1348 |
| mos_ss/res_bcs | 3.6 | 1.1501 |
| mos_ff/res_wcs | 3.0 | 1.3699 |
| mos_ff/res_wcs | 3.3 | 1.3866 |
| mos_ff/res_wcs | 3.6 | 1.4064 |

With IREF fixed, V_OS spans 1.123-1.406 V over res_bcs/res_wcs (+-9 %, the rppd sheet spread): out of the window at
mos_ss/res_bcs VDDIO 3.0 V (1.123 V) and at res_wcs above VDDIO 3.3 V (1.378-1.406 V). The reference is in band at
the resistor corners only if the chip's IREF is itself made as V / R_rppd (then R cancels); with a fixed IREF it
needs a trim or a bandgap. Over MOS corners x VDDIO at res_typ it moves 46 mV (1.240-1.286 V), most of it VDDIO
(MR's output resistance, ~+-20 mV) -- stated, not hidden.

Fix (issue 6 d): the reference current is made ratio-metric -- the chip-level reference makes IREF = V_BG / R_REF with
R_REF an rppd of the same type and geometry as lvds_cmfb's RR (w 0.6 l 27), so VREF = V_BG x R(RR) / R(R_REF) and the
sheet corner cancels. Bench `sim/proof_lvds_os.spice` (asdrvck.proof bench `lvds_os`, measure 6 in the proof section
below): ideal V_BG = 100 uA x R(RR at res_typ) = 1.170 V across an rppd R_REF instance (same model and corner as the
cells), mirrored 1:1 into bias's IREF; lvds_tx + bias + lvds_cmfb on the schematic, Magic R+C and kpex C netlists, at
every MOS corner, res_typ/bcs/wcs, VDDIO 2.97/3.63 V, -40/125 C and the two combined extremes. Schematic, measured
before the full sweep (`python -m asdrvck.proof lvds_os --variants sch`): V_OS tt/typ 1.269 V, res_bcs 1.263 V,
res_wcs 1.274 V (fixed IREF: 1.142 / 1.378 V), ss/wcs/2.97 V/125 C 1.217 V, ff/bcs/3.63 V/-40 C 1.356 V (the largest:
-40 C alone gives 1.333 V); IREF made: 90-113 uA. The bandgap itself (V_BG's own spread) is outside this library:
its tolerance adds to V_OS one for one in percent.

### bias_aux: vm_ea_p's VBN and lvds_c's VCM from a cell

`bias_aux` (cells/bias_aux.py, VBP from bias): VBNEA = 93 uA into a 1:4 replica of vm_ea_p's tail MT (40 / 1.0,
I_B = 372 uA read from cells/vm_ea_p.py), and VCM = a replica follower (10 / 0.45, 50 uA) over a divider
(~0.57 VDDIO + 50 uA x 4.3 k), open loop. Measured on a copy of MT at Vds 1.0 V (vm_ea_p itself is being reworked
by another engineer) and on lvds_c (Magic R+C, VBP/VBN from bias, 100 ohm per port, DP high), sim/lvds_cm_aux.spice:

| corner | VDDIO V | tail uA | VCM V | V_OD U mV | CM U V | V_OD D mV | CM D V | mean CM V | I(VDDIO) lvds_c mA |
|---|---|---|---|---|---|---|---|---|---|
| mos_tt | 3.0 | 349 | 2.846 | 333 | 1.918 | 394 | 0.705 | 1.312 | 3.95 |
| mos_tt | 3.3 | 355 | 3.088 | 343 | 2.017 | 446 | 1.127 | 1.572 | 4.46 |
| mos_tt | 3.6 | 360 | 3.320 | 349 | 2.195 | 466 | 1.469 | 1.832 | 4.66 |
| mos_ss | 3.0 | 344 | 2.879 | 315 | 2.148 | 347 | 0.554 | 1.351 | 3.47 |
| mos_ss | 3.3 | 350 | 3.126 | 339 | 2.063 | 411 | 0.789 | 1.426 | 4.12 |
| mos_ss | 3.6 | 355 | 3.365 | 347 | 2.179 | 456 | 1.292 | 1.736 | 4.56 |
| mos_ff | 3.0 | 354 | 2.810 | 338 | 1.857 | 433 | 0.955 | 1.406 | 4.33 |
| mos_ff | 3.3 | 360 | 3.045 | 345 | 2.027 | 459 | 1.311 | 1.669 | 4.60 |
| mos_ff | 3.6 | 366 | 3.271 | 351 | 2.211 | 475 | 1.551 | 1.881 | 4.75 |
| mos_sf | 3.0 | 348 | 2.866 | 334 | 1.895 | 401 | 0.744 | 1.319 | 4.01 |
| mos_sf | 3.3 | 354 | 3.111 | 343 | 2.002 | 448 | 1.169 | 1.586 | 4.48 |
| mos_sf | 3.6 | 360 | 3.348 | 349 | 2.184 | 466 | 1.477 | 1.831 | 4.66 |
| mos_fs | 3.0 | 349 | 2.825 | 331 | 1.942 | 388 | 0.667 | 1.304 | 3.88 |
| mos_fs | 3.3 | 355 | 3.063 | 342 | 2.033 | 443 | 1.057 | 1.545 | 4.43 |
| mos_fs | 3.6 | 361 | 3.292 | 349 | 2.204 | 466 | 1.452 | 1.828 | 4.66 |

- vm_ea_p tail: 344-366 uA against the 372 uA asked (-7.5 .. -1.6 %; tt 3.3 V 355 uA, -4.6 %). Not retrimmed.
- lvds_c: VCM now comes from a cell. The U port V_OD is 315-351 mV; the D port 347-475 mV and the D common mode
  0.55-1.55 V, because lvds_c's sink (MSK 160 / 0.80 on bias's VBN, made for lvds_tx's 120 / 0.80 sink) runs
  well above its 3.5 mA source and MSF supplies the difference. lvds_c's own bench used an ideal VCM loop and a
  separate VBN; a matched VBN for lvds_c (and a loop instead of the open-loop follower) is not done. The D port's
  |V_OD| leaves 454 mV at ff 3.3-3.6 V and tt/sf/fs 3.6 V: not an LVDS-compliant operating point, reported as
  measured.

## Voltage-mode loop stability

The driver of paper 000 Fig. 4 (`vm_ea` A_N + `vm_ea_p` A_P around one `vm_slice`, R = 1 k from OUT to V_A,
V_C = VDDIO / 2, current input) oscillated: with no load its loop gain is ~57 dB (A ~ 9.3, eq. 5, times the
unloaded output stage g_m r_o) and the phase margin was negative. Fix (cells/vm_slice.py, docstring): a Miller
capacitor from OUT to each output gate, two `cap_cmim` in parallel, in series with an rppd nulling resistor w 1 / l 2 um
(~590 ohm > 1/g_m of MN, MP: left-half-plane zero). The MIMs sit in the two free strap bands, whose Metal5/TopMetal1
straps are opened between x = 6 and 74 um (Metal4 and TopMetal2 still run the full width).

C_C, second pass (issue 6 a): the first choice, 2.16 pF on both gates, closed the lane's eye at 125 Mb/s (schematic,
tt: height -0.20 V, PRBS7, sim/proof_eye_vm.spice): a large-signal slew limit (output ~0.05 V/ns: the error
amplifier's ~0.2 mA -- I_B less what the mirror diode M5 takes at high output current -- into C_C), not the ~200 MHz
small-signal crossover. Now **1.44 pF on GN (2 x 20 x 24 um) and 1.80 pF on GP (2 x 25 x 24 um)**, the smallest pair
that keeps PM >= 45 deg on the Magic R+C netlists: the P loop with the open load is the limit (1.44 pF on GP gave 40.5
deg extracted, tt). Schematic eye at 100 Mb/s 0.55 V / 0.51 UI (125 Mb/s is not open at >= 0.5 UI; measured
alternatives in cells/vm_slice.py). Extracted eye (2026-12-16, 17:21-17:28 UTC): the PRBS7 transient of the reduced
Magic R+C vm_driver (top labels only; resistors < 1 ohm shorted, 58600 -> 34981 R) now runs its full 1350 ns in 379 s:
at 100 Mb/s **height 0.389 V, width 0.42 UI** -- open, but under the 0.5 UI band (Measure 9; docs/eye_vm.png), so no
faster rate was tried. It had stopped at 102-185 ns ("timestep too small") because ngspice's lossless line put a
breakpoint one TD (= the 1 ns step limit) after each numerical slope flip on a settled plateau and restarted at
~1e-21 s steps every ns; the benches now give the two lines `ABS=1e6` and `.options rshunt=1e12` (reasons in
sim/proof_eye_vm.spice). Check on hybrid_tx, whose extracted eye also finished without them: 1.419 V / 0.54 UI in
592 s without, 1.417 V / 0.54 UI in 259 s with. Commands: `asdrvck build cells/vm_driver.py cells/hybrid_tx.py -o
build/hC`, `asdrvck.pex.extract(cell, tool='magic', build_dir='build/hC', top_labels_only=True)`, `python -m
asdrvck.proof eye_vm --variants sch,magic` and `... eye_hyb --variants magic` (both `--build-dir build/hC --nominal
--report ''`), PNGs by `--collect 0 --build-dir build/hC --report '' --eye-png`. (An earlier collect had reported 0.70 V / 0.88 UI from a truncated ~10-bit run; the harness
rejects truncated eyes.) vm_slice: kit DRC 0, kit LVS match, netgen match (`python -m asdrvck.signoff --drc
--lvs --netgen --decks vm_slice`, build/p6full, 2026-12-16); xschem/vm_slice.sch and lef/vm_slice.lef updated. The
lanes vm_driver / hybrid_tx contain vm_slice as a subcell (their LEF OBS follow on `make cells`; not re-signed here).

Benches (ngspice 45, kit .spiceinit, `cornerMOShv` mos_tt/ss/ff, `cornerRES` res_typ, `cornerCAP` cap_typ):
- `sim/vm_loop_stb.spice`: Middlebrook double injection (0 V series probe + current probe, both AC 0 at DC so the bias
  is undisturbed; T = (Tv Ti - 1)/(Tv + Ti + 2), checked on an ideal loop of gain 5). N loop broken at GN (GP held by
  1 F: MP a current source), P loop at GP (GN held), whole loop between OUT and R. Loads on OUT: none; open (45 ohm +
  1 pF pad); ct (45 ohm + 1 pF + 50 ohm to V_C = the differential half of 100 ohm); rl (45 + 50 ohm, no pad C).
- `sim/vm_loop_tran.spice`: one lane (two drivers, I_in(A) = -I_in(B)) per load: none, open (R_term + 1 pF), 100 ohm
  floating, 100 ohm centre-tapped; 20 ns with no input (20 uA common-mode kick at 2 ns), then +-400 uA steps at 20 and
  40 ns; overshoot of the differential output in % of the step, ripple p-p (differential and common mode) over the
  last 5 ns of each segment.
- Bands (written in the decks and in tests/test_vm_stability.py before the runs): PM >= 45 deg every loop and load;
  overshoot <= 10 %; ripple <= 10 mV p-p (no oscillation).
- Extracted netlists (issue 11: R and C): **magic_rc** = `asdrvck.pex.extract(cell, 'magic')` (extract do
  resistance/capacitance/coupling, extresist, ext2spice extresist on, cthresh 0; flattened) reduced by
  `sim/vm_loop.py reduce_rc`: every resistor below 1 ohm shorted (its two nodes merged; capacitors and devices move to
  the merged node), every other R, every C and device kept. Counts: vm_slice 8969 -> 4041 R, vm_ea 5186 -> 2108,
  vm_ea_p 4396 -> 2045 (first C_C; the same order now). Why: the full network (~18 000 R per driver) did not finish the
  12-driver AC bench in 14 min on this machine; reduced, one loop group (4 drivers) takes 4-9 min at load 45-60.
  Resistors under 1 ohm against the loop's 1 kohm R, 45 ohm termination and ~5 ohm R_out. (A stricter reduction,
  < 10 ohm, would have left 51 of 8969 R in vm_slice: not used.)

Command: `.venv/bin/python sim/vm_loop.py --corners tt ss ff --netlists magic_rc sch --build-dir B` (B: the cells
built by `asdrvck build`; run here as the same `vm_loop.measure` calls one corner at a time), 2409 s at load average
30-60 on 8 cores.
PM = minimum over the four loads; f_c = whole-loop crossover, no load:

| netlist | corner | PM N loop (min over loads) | PM P loop | PM whole loop | f_c whole, no load | overshoot max (load) | ripple max p-p |
|---|---|---|---|---|---|---|---|
| magic_rc | tt | 58.3 deg | 49.3 deg | 62.8 deg | 206 MHz | 3.40 % (open) | 0.229 mV |
| magic_rc | ss | 58.6 deg | 49.7 deg | 63.2 deg | 202 MHz | 3.14 % (open) | 0.274 mV |
| magic_rc | ff | 58.0 deg | 48.9 deg | 62.4 deg | 210 MHz | 3.69 % (open) | 0.211 mV |
| sch | tt | 73.2 deg | 65.1 deg | 77.3 deg | 239 MHz | 0.01 % (open) | 0.469 mV |
| sch | ss | 73.6 deg | 65.6 deg | 77.9 deg | 235 MHz | 0.01 % (100 ohm centre-tapped) | 0.620 mV |
| sch | ff | 72.8 deg | 64.5 deg | 76.7 deg | 244 MHz | 0.01 % (open) | 0.350 mV |

Per loop and load (deg), overshoot (%), ripple (mV):

```
magic_rc tt: PM n/none 64.0, n/open 58.3, n/ct 84.4, n/rl 84.8, p/none 56.5, p/open 49.3, p/ct 83.8, p/rl 84.3, w/none 68.5, w/open 62.8, w/ct 79.9, w/rl 80.4
magic_rc tt: overshoot % none 1.82, open 3.40, 100 ohm floating 0.06, 100 ohm centre-tapped 0.01; ripple mV none 0.215, open 0.217, 100 ohm floating 0.176, 100 ohm centre-tapped 0.229
magic_rc ss: PM n/none 64.2, n/open 58.6, n/ct 85.0, n/rl 85.3, p/none 56.8, p/open 49.7, p/ct 84.3, p/rl 84.7, w/none 68.8, w/open 63.2, w/ct 80.4, w/rl 80.9
magic_rc ss: overshoot % none 1.71, open 3.14, 100 ohm floating 0.02, 100 ohm centre-tapped 0.01; ripple mV none 0.218, open 0.220, 100 ohm floating 0.191, 100 ohm centre-tapped 0.274
magic_rc ff: PM n/none 63.7, n/open 58.0, n/ct 83.9, n/rl 84.3, p/none 56.2, p/open 48.9, p/ct 83.3, p/rl 83.8, w/none 68.1, w/open 62.4, w/ct 79.4, w/rl 79.9
magic_rc ff: overshoot % none 1.95, open 3.69, 100 ohm floating 0.18, 100 ohm centre-tapped 0.01; ripple mV none 0.209, open 0.211, 100 ohm floating 0.156, 100 ohm centre-tapped 0.192
sch tt: PM n/none 79.6, n/open 73.2, n/ct 91.8, n/rl 92.2, p/none 74.0, p/open 65.1, p/ct 91.0, p/rl 91.4, w/none 83.4, w/open 77.3, w/ct 89.5, w/rl 90.0
sch tt: overshoot % none 0.01, open 0.01, 100 ohm floating 0.01, 100 ohm centre-tapped 0.01; ripple mV none 0.250, open 0.252, 100 ohm floating 0.453, 100 ohm centre-tapped 0.469
sch ss: PM n/none 79.9, n/open 73.6, n/ct 92.2, n/rl 92.6, p/none 74.5, p/open 65.6, p/ct 91.3, p/rl 91.8, w/none 83.9, w/open 77.9, w/ct 90.0, w/rl 90.5
sch ss: overshoot % none 0.01, open 0.01, 100 ohm floating 0.01, 100 ohm centre-tapped 0.01; ripple mV none 0.254, open 0.257, 100 ohm floating 0.608, 100 ohm centre-tapped 0.620
sch ff: PM n/none 79.2, n/open 72.8, n/ct 91.3, n/rl 91.8, p/none 73.5, p/open 64.5, p/ct 90.5, p/rl 91.0, w/none 82.8, w/open 76.7, w/ct 89.0, w/rl 89.5
sch ff: overshoot % none 0.01, open 0.01, 100 ohm floating 0.00, 100 ohm centre-tapped 0.00; ripple mV none 0.242, open 0.244, 100 ohm floating 0.332, 100 ohm centre-tapped 0.350
```

Re-run with the 46.83 ohm termination (cells/_rterm.py; the loads above had 45 ohm), magic_rc only, 2026-12-16:
`taskset -c 0-5 .venv/bin/python sim/vm_loop.py --corners tt ss ff --netlists magic_rc --build-dir build`, 350 s on
6 cores:

| netlist | corner | PM N loop (min over loads) | PM P loop | PM whole loop | f_c whole, no load | overshoot max (load) | ripple max p-p |
|---|---|---|---|---|---|---|---|
| magic_rc | tt | 58.3 deg | 49.3 deg | 62.8 deg | 206 MHz | 3.41 % (open) | 0.217 mV |
| magic_rc | ss | 58.5 deg | 49.7 deg | 63.2 deg | 202 MHz | 3.15 % (open) | 0.241 mV |
| magic_rc | ff | 58.0 deg | 48.9 deg | 62.4 deg | 210 MHz | 3.71 % (open) | 0.211 mV |

Per loop and load:

```
magic_rc tt: PM n/none 63.9, n/open 58.3, n/ct 84.2, n/rl 84.6, p/none 56.5, p/open 49.3, p/ct 83.6, p/rl 84.0, w/none 68.4, w/open 62.8, w/ct 79.8, w/rl 80.3
magic_rc tt: overshoot % none 1.83, open 3.41, 100 ohm floating 0.09, 100 ohm centre-tapped 0.01; ripple mV none 0.215, open 0.217, 100 ohm floating 0.158, 100 ohm centre-tapped 0.201
magic_rc ss: PM n/none 64.1, n/open 58.5, n/ct 84.7, n/rl 85.1, p/none 56.8, p/open 49.7, p/ct 84.1, p/rl 84.5, w/none 68.8, w/open 63.2, w/ct 80.3, w/rl 80.7
magic_rc ss: overshoot % none 1.71, open 3.15, 100 ohm floating 0.02, 100 ohm centre-tapped 0.01; ripple mV none 0.218, open 0.220, 100 ohm floating 0.173, 100 ohm centre-tapped 0.241
magic_rc ff: PM n/none 63.7, n/open 58.0, n/ct 83.6, n/rl 84.0, p/none 56.2, p/open 48.9, p/ct 83.0, p/rl 83.5, w/none 68.0, w/open 62.4, w/ct 79.2, w/rl 79.7
magic_rc ff: overshoot % none 1.96, open 3.71, 100 ohm floating 0.21, 100 ohm centre-tapped 0.01; ripple mV none 0.209, open 0.211, 100 ohm floating 0.138, 100 ohm centre-tapped 0.169
```

Holds after extraction (R+C, tt/ss/ff): yes -- PM >= 48.9 deg on every loop and load (limit: P loop, open load, ff),
overshoot <= 3.7 % (open load), ripple <= 0.27 mV. The extracted margins sit 15 deg under the schematic's: the MIM
plates' and OUT trunk's parasitics load the output node. pytest: `tests/test_vm_stability.py` runs the same at tt on
magic_rc and a copy of the extracted slice without its MIMs (must fall below 45 deg).

Earlier (first C_C 2.16 pF, Magic C-only netlists, no R): PM N 77.3 / P 62.6 / whole 78.1 deg at tt.

Before the fix (same benches, tt, schematic, vm_slice of commit 2eb5812^ without compensation): PM N loop -35.5 (none)
/ -44.6 (open) / 29.0 (ct) deg, P loop -34.4 / -46.7 / 33.0, whole loop -35.5 / -49.9 / 13.0; transient (`sim/vm_loop_tran.spice`): common-mode ripple none 3.01 V, open 3.05 V, floating 3.05 V, ct 0.00 V; centre-tapped step overshoot 43.7 %, floating 52.3 %.


### Power against current mode (paper eqs. 2 and 4)

`sim/vm_power.spice`, tt, schematic netlists: one lane, 45 ohm series terminations, 100 ohm floating load (Z_0 = 50
ohm per side), I_in = 0.9 mA sin(2 pi 10 MHz t) -> V_m = 0.865 V (amplitude of the differential load voltage);
P_CM = VDD V_m / Z_0 = 57.1 mW (eq. 2), ideal VM = P_CM / pi = 18.2 mW (eq. 4). Supplies split per share:

| counted | P (mW) | P / P_CM | quiescent current (no signal) |
|---|---|---|---|
| output slices only | 20.26 | 0.355 | 2.58 mA (2 x I_q 1.29 mA) |
| + error amplifiers (4 tails) | 25.31 | 0.443 | + 1.53 mA |
| + bias replicas 1:1 (IREF into a tail replica per amplifier) | 30.41 | 0.532 | + 1.54 mA |
| + bias replicas 1:4 (kref = 4, same V_GS) | 26.59 | 0.465 | + 0.39 mA |
| ideal voltage mode (paper) | 18.18 | 0.318 | 0 |

The issue's 0.43-0.46 is the "+ error amplifiers" row (0.443 here). The slices alone are within 12 % of 1/pi (their
class-AB quiescent current I_q is what eq. 8 needs for ~5 ohm). Reduced here: only the bias replicas (a replica at 1/4
of the tail with 1/4 of the reference current sets the same V_GS). Not reduced: the amplifier tails (I_B = 400 / 372
uA): halving I_B at the same I_q needs beta doubled (M5 at half its 2 um, below the 1 um fingers the cell uses) -
a layout change of vm_ea / vm_ea_p that was not done.

Re-measured with the second C_C (1.44 / 1.80 pF, 2026-12-16; `sim/vm_power.spice` through `vm_loop.run_deck`, tt,
schematic netlists of build/p6full, kref 1 and 4): slices 20.42 mW (0.356 of P_CM 57.36 mW), + amplifiers 25.47 mW
(**0.444**), + bias replicas 1:1 30.57 mW (0.533), 1:4 26.74 mW (**0.466**); ideal 18.26 mW (1/pi = 0.318). C_C does
not move the 10 MHz power (same to 0.01 mW). Both numbers asked by issue 11: 0.444 (driver with its amplifiers) and
0.466 (with a 1:4 bias replica per amplifier) against 0.318. Not reduced further in this pass: the remaining overhead
is the four amplifier tails (1.53 mA, 0.088 of P_CM), and their I_B is also what slews C_C (issue 6 a: the eye); a
lower I_B at the same I_q (beta doubled, cells/vm_ea.py) would trade the eye for power. On the Magic R+C netlists (magic_rc, kref 1): slices
0.355, + amplifiers 0.443, + 1:1 bias 0.532 -- the same as the schematic to 0.001.

<!-- proof:begin -->
## Driver measures against the papers' equations (issue 6 section 3)

Benches `sim/proof_*.spice` run by `asdrvck/proof.py` (`make proof`, or `.venv/bin/python -m asdrvck.proof`) on three netlists of each cell: **sch** = build/<cell>.spice (asdrvck build), **magic** = Magic R+C, **kpex** = klayout-pex 2.5D C (asdrvck.pex.extract). Corners: cornerMOShv/lv mos_tt/ss/ff/sf/fs, cornerRES res_typ/bcs/wcs, VDDIO 3.3 V +-10 %, -40/27/125 C, one factor at a time from tt/typ/3.3 V/27 C plus ss/wcs/2.97 V/125 C and ff/bcs/3.63 V/-40 C, on the axes each bench depends on (asdrvck/proof.py BENCHES). Prediction = the equation with quantities read from the cell files (or the kit cell in the same bench); the papers' own figures are context only. Worst = the corner (any netlist) with the least margin to the band.
Runs: 94 ngspice decks, 4 without result; wall time 5280 s on 8 cores (a shared machine, load from other jobs). SCOPE OF THIS RUN (2026-12-16, 11:16-12:44 UTC, load average 30-60 on 8 shared cores): NOT the full sweep, and not through 'make proof' itself (which first runs 'make pex' on every cell into the shared build/): the same code on a private folder, cells built by 'asdrvck build' into build/p6full, 'python -m asdrvck.pex --build-dir build/p6full' (Magic + kpex; the lanes vm_driver / hybrid_tx: Magic only, 1257 s / 761 s; their kpex did not finish in 900 s, so no kpex column for the lanes), then 'python -m asdrvck.proof BENCHES --build-dir build/p6full' in batches (--reduced: tt/typ/3.3 V/27 C and the two combined extremes; eyes at tt) and this report by '--collect'. The one-factor corners shown come from a first full-sweep batch (rterm, isrc_dc, lvdsc_im) stopped at 26 min with 44 of 207 decks done: at that rate the full sweep (about 280 decks with the extracted lanes) would take 2-3 h here; its runtime was not measured. Eyes: the vm and hyb transients on the extracted lanes stopped at ~185 ns of 1350 ns (ngspice 'timestep too small'; measured since, 2026-12-16: Measure 9 rows and eye lines), the schematic vm eye hit the 1800 s timeout and the schematic hyb eye was stopped: not measured in this run (the schematic vm eye at 100 Mb/s of the C_C choice, a complete 1.35 us run, is in cells/vm_slice.py: 0.55 V / 0.51 UI). Runs 'without result' = stopped or truncated. Wall time = 11:16-12:44.


### Measure 1

| quantity | unit | corner | prediction | sch | magic | kpex | band | in band |
|---|---|---|---|---|---|---|---|---|
| vm_driver swing (V pp diff, pads into 2 x 50 ohm to VDDIO/2) | V | tt_typ_3.3V_27C | 3.3 | 2.742 | 2.724 | - | 2.475 .. 3.3 | yes/yes/- |
| vm_driver swing (V pp diff, pads into 2 x 50 ohm to VDDIO/2) | V | ss_wcs_2.97V_125C (worst) | 2.97 | 2.267 | 2.252 | - | 2.228 .. 2.97 | yes/yes/- |
| *band reason* | | | | | | | | paper 000 sec. IV: a voltage-mode driver's largest differential swing is V_DD (ideal switches); >= 75 % of it leaves 12.5 % of VDDIO per rail for the two output transistors |
| hybrid_tx swing (V pp diff, pads into 2 x 50 ohm to VDDIO/2) | V | tt_typ_3.3V_27C | 2.072 | 2.099 | 2.087 | - | 1.865 .. 2.279 | yes/yes/- |
| hybrid_tx swing (V pp diff, pads into 2 x 50 ohm to VDDIO/2) | V | ff_bcs_3.63V_m40C (worst) | - | 2.333 | 2.319 | - | - .. - | NO/NO/- |
| *band reason* | | | | | | | | eq. 9 superposition for our load: the voltage-mode part (measured with the source off) plus I_A sunk at one pad into (R_out + R_term) || 50 ohm to the centre tap = Z_O / 2 (the paper's transformer load sees Z_O); +-10 %: the two parts are not independent (R_out moves with current) |

### Measure 2

| quantity | unit | corner | prediction | sch | magic | kpex | band | in band |
|---|---|---|---|---|---|---|---|---|
| I_q per half (A) | mA | tt_typ_3.3V_27C | 1.448 | 1.283 | 1.231 | - | 1.158 .. 1.737 | yes/yes/- |
| I_q per half (A) | mA | ff_bcs_3.63V_m40C (worst) | 1.448 | 1.172 | 1.115 | - | 1.158 .. 1.737 | yes/NO/- |
| *band reason* | | | | | | | | eq. 7 is a first-order mirror ratio (the two amplifiers' eq. 7 values averaged: M_P and M_N carry one current); +-20 %: the cells record -14 % on the schematic (narrow-finger mirror, cells/vm_ea.py) and I_q sets linearity and power, not a hard limit |

### Measure 3

| quantity | unit | corner | prediction | sch | magic | kpex | band | in band |
|---|---|---|---|---|---|---|---|---|
| R_out (ohm) = Z_pad - R_term | ohm | tt_typ_3.3V_27C | 2.98 | 4.933 | 4.227 | - | 2.98 .. 5.96 | yes/yes/- |
| R_out (ohm) = Z_pad - R_term | ohm | ff_bcs_3.63V_m40C (worst) | 2.856 | 4.766 | 4.056 | - | 2.856 .. 5.712 | yes/yes/- |
| *band reason* | | | | | | | | eq. 8 with eq. 5's A is a lower bound: eq. 5 drops the output conductance at the gate node (cells/vm_ea.py: A 9.3 simulated vs 13.7 from eq. 5); up to 2x above it is that, more is a fault |
| R_out + R_term at the pad (ohm) | ohm | tt_typ_3.3V_27C | 50 | 48.66 | 49.39 | - | 47.5 .. 52.5 | yes/yes/- |
| R_out + R_term at the pad (ohm) | ohm | ff_bcs_3.63V_m40C (worst) | 50 | 44.41 | 45.13 | - | 47.5 .. 52.5 | NO/NO/- |
| *band reason* | | | | | | | | the lane must match the 50 ohm line within 5 % (the Termination section's band) |

### Measure 4

| quantity | unit | corner | prediction | sch | magic | kpex | band | in band |
|---|---|---|---|---|---|---|---|---|
| I_A at the lane's V(PADN), A high (A) | mA | tt_typ_3.3V_27C | 9.4 | 9.286 | 9.285 | - | 8.46 .. 10.34 | yes/yes/NO |
| I_A at the lane's V(PADN), A high (A) | mA | ff_typ_3.63V_m40C (worst) | 9.4 | - | - | - | 8.46 .. 10.34 | NO/NO/NO |
| *band reason* | | | | | | | | eq. 9 redone for our supply and load (cells/hyb_isrc.py: a one-sided sink into Z_O / 2, the low pad held above the sink's headroom V_SAT at VDDIO 3.3 V); +-10 %: the paper's own 4.5..5.5 Vpp tolerance on V_O2 (the standard's 5 Vpp +-10 %) |

### Measure 6

| quantity | unit | corner | prediction | sch | magic | kpex | band | in band |
|---|---|---|---|---|---|---|---|---|
| lvds_tx V_OS, DP high (V) | V | tt_typ_3.3V_27C | 1.25 | 1.269 | 1.271 | 1.269 | 1.125 .. 1.375 | yes/yes/yes |
| lvds_tx V_OS, DP high (V) | V | ff_bcs_3.63V_m40C (worst) | 1.25 | 1.356 | 1.357 | 1.356 | 1.125 .. 1.375 | yes/yes/yes |
| *band reason* | | | | | | | | TIA/EIA-644 offset voltage window 1.125-1.375 V (the issue's LVDS limits) |
| lvds_tx V_OS, DP low (V) | V | tt_typ_3.3V_27C | 1.25 | 1.269 | 1.271 | 1.269 | 1.125 .. 1.375 | yes/yes/yes |
| lvds_tx V_OS, DP low (V) | V | ff_bcs_3.63V_m40C (worst) | 1.25 | 1.356 | 1.357 | 1.356 | 1.125 .. 1.375 | yes/yes/yes |
| *band reason* | | | | | | | | as above |
| lvds_tx |V_OD|, smaller of DP high / low (V) | mV | tt_typ_3.3V_27C | 350 | 351.5 | 351.4 | 351.5 | 247 .. 454 | yes/yes/yes |
| lvds_tx |V_OD|, smaller of DP high / low (V) | mV | ff_bcs_3.63V_m40C (worst) | 350 | 401.3 | 401.1 | 401.3 | 247 .. 454 | yes/yes/yes |
| *band reason* | | | | | | | | TIA/EIA-644 |V_OD| 247-454 mV into 100 ohm |
| lvds_tx |V_OD|, larger of DP high / low (V) | mV | tt_typ_3.3V_27C | 350 | 351.5 | 351.4 | 351.5 | 247 .. 454 | yes/yes/yes |
| lvds_tx |V_OD|, larger of DP high / low (V) | mV | ff_bcs_3.63V_m40C (worst) | 350 | 401.3 | 401.1 | 401.3 | 247 .. 454 | yes/yes/yes |
| *band reason* | | | | | | | | as above |
| lvds_tx dV_OD = ||V_OD high| - |V_OD low|| (V) | mV | tt_typ_3.3V_27C | 0 | 0 | 0 | 0 | 0 .. 50 | yes/yes/yes |
| lvds_tx dV_OD = ||V_OD high| - |V_OD low|| (V) | mV | ff_bcs_3.63V_m40C (worst) | 0 | 0 | 0 | 0 | 0 .. 50 | yes/yes/yes |
| *band reason* | | | | | | | | TIA/EIA-644: |dV_OD| <= 50 mV |
| lvds_tx dV_OS = |V_OS high - V_OS low| (V) | mV | tt_typ_3.3V_27C | 0 | 0 | 0 | 0 | 0 .. 50 | yes/yes/yes |
| lvds_tx dV_OS = |V_OS high - V_OS low| (V) | mV | ff_bcs_3.63V_m40C (worst) | 0 | 0 | 0 | 0 | 0 .. 50 | yes/yes/yes |
| *band reason* | | | | | | | | TIA/EIA-644: |dV_OS| <= 50 mV |

### Measure 6b

| quantity | unit | corner | prediction | sch | magic | kpex | band | in band |
|---|---|---|---|---|---|---|---|---|
| lvds_c max |I_out - I_M| / I_M, VDDIO 2.97..3.6 V | % | tt_typ_3.3V_27C | 0 | - | 6.56 | 6.204 | 0 .. 10 | -/yes/yes |
| lvds_c max |I_out - I_M| / I_M, VDDIO 2.97..3.6 V | % | ss_typ_3.3V_125C (worst) | 0 | - | 10.93 | 11.03 | 0 .. 10 | -/NO/NO |
| *band reason* | | | | | | | | I_M = 2.5 mA gives |V_OD| 250 mV into 100 ohm (cells/lvds_c.py), TIA/EIA-644's 247 mV minimum is 1.2 % below: 10 % is the whole spec window to 275 mV |

### Measure 7

| quantity | unit | corner | prediction | sch | magic | kpex | band | in band |
|---|---|---|---|---|---|---|---|---|
| lshift delay 50 fF, worse edge (s) / kit LevelUp | ns | tt_typ_3.3V_27C | 0.7531 | 0.4725 | 0.8626 | 0.8112 | 0 .. 0.7531 | yes/NO/NO |
| lshift delay 50 fF, worse edge (s) / kit LevelUp | ns | ff_typ_3.63V_m40C (worst) | 0.5266 | 0.3393 | 0.6082 | 0.572 | 0 .. 0.5266 | yes/NO/NO |
| *band reason* | | | | | | | | the kit's own LevelUp in the same bench is the reference: ours must not be slower |
| lshift delay 10 fF, worse edge (s) / kit LevelUp | ns | tt_typ_3.3V_27C | 0.6318 | 0.4297 | 0.8219 | 0.7692 | 0 .. 0.6318 | yes/NO/NO |
| lshift delay 10 fF, worse edge (s) / kit LevelUp | ns | ff_typ_3.63V_m40C (worst) | 0.4399 | 0.3103 | 0.5807 | 0.5437 | 0 .. 0.4399 | yes/NO/NO |
| *band reason* | | | | | | | | as above |
| lshift energy per transition 50 fF (J) / kit LevelUp | pJ | tt_typ_3.3V_27C | 0.572 | 1.623 | 2.822 | 2.616 | 0 .. 1.144 | NO/NO/NO |
| lshift energy per transition 50 fF (J) / kit LevelUp | pJ | ss_typ_2.97V_125C (worst) | 0.4416 | 1.267 | 2.216 | 2.053 | 0 .. 0.8832 | NO/NO/NO |
| *band reason* | | | | | | | | ours drives two equal loads (OUT and OUTB) where the kit drives one: at most twice the kit's |
| lshift energy per transition 10 fF (J) / kit LevelUp | pJ | tt_typ_3.3V_27C | 0.3991 | 1.202 | 2.401 | 2.199 | 0 .. 0.7982 | NO/NO/NO |
| lshift energy per transition 10 fF (J) / kit LevelUp | pJ | ss_typ_2.97V_125C (worst) | 0.2974 | 0.9195 | 1.87 | 1.71 | 0 .. 0.5947 | NO/NO/NO |
| *band reason* | | | | | | | | as above |
| lvds_rx delay, worse edge (s) | ns | tt_typ_3.3V_27C | - | 0.6969 | 1.194 | - | 0 .. 1.25 | yes/yes/- |
| *band reason* | | | | | | | | half a UI at 400 Mb/s (the common LVDS rate; TIA/EIA-644 allows up to 655 Mb/s) |
| lvds_rx input offset (V) | mV | tt_typ_3.3V_27C | 0 | 0.75 | 0.7498 | - | -10 .. 10 | yes/yes/- |
| lvds_rx input offset (V) | mV | ss_typ_2.97V_125C (worst) | 0 | 4.75 | - | - | -10 .. 10 | yes/-/- |
| *band reason* | | | | | | | | 10 % of the +-100 mV receiver threshold of TIA/EIA-644 (systematic offset only: no mismatch here) |
| lvds_rx common-mode range low end (V) | V | tt_typ_3.3V_27C | 0.05 | 0.05 | 0.05 | - | 0 .. 0.05 | yes/yes/- |
| *band reason* | | | | | | | | TIA/EIA-644 receiver input range 0.05 .. 2.35 V |
| lvds_rx common-mode range high end (V) | V | tt_typ_3.3V_27C | 2.35 | 3.2 | 3.2 | - | 2.35 .. 99 | yes/yes/- |
| lvds_rx common-mode range high end (V) | V | ss_typ_2.97V_125C (worst) | 2.35 | 2.9 | - | - | 2.35 .. 99 | yes/-/- |
| *band reason* | | | | | | | | as above |

### Measure 9

| quantity | unit | corner | prediction | sch | magic | kpex | band | in band |
|---|---|---|---|---|---|---|---|---|
| vm eye height (V), UI see table | V | tt_typ_3.3V_27C | - | - | 0.3889 | - | 0 .. 99 | NO/yes/- |
| *band reason* | | | | | | | | an open eye at the stated rate (height > 0) |
| vm eye width (UI) | UI | tt_typ_3.3V_27C | - | - | 0.42 | - | 0.5 .. 1 | NO/NO/- |
| *band reason* | | | | | | | | at least half a UI open (a receiver's sampling window with margin for jitter) |
| hyb eye height (V), UI see table | V | tt_typ_3.3V_27C | - | - | 1.417 | - | 0 .. 99 | NO/yes/- |
| *band reason* | | | | | | | | an open eye at the stated rate (height > 0) |
| hyb eye width (UI) | UI | tt_typ_3.3V_27C | - | - | 0.54 | - | 0.5 .. 1 | NO/yes/- |
| *band reason* | | | | | | | | at least half a UI open (a receiver's sampling window with margin for jitter) |
| lvds eye height (V), UI see table | V | tt_typ_3.3V_27C | - | 0.7022 | 0.3517 | 0.3517 | 0 .. 99 | yes/yes/yes |
| *band reason* | | | | | | | | an open eye at the stated rate (height > 0) |
| lvds eye width (UI) | UI | tt_typ_3.3V_27C | - | 0.66 | 0.95 | 0.93 | 0.5 .. 1 | yes/yes/yes |
| *band reason* | | | | | | | | at least half a UI open (a receiver's sampling window with margin for jitter) |

Holds after extraction (every corner run, magic and kpex):

- 1 vm_driver swing (V pp diff, pads into 2 x 50 ohm to VDDIO/2): holds on the 3 extracted run(s) made
- 1 hybrid_tx swing (V pp diff, pads into 2 x 50 ohm to VDDIO/2): DOES NOT hold on the 3 extracted run(s) made (out of band: magic@ff_bcs_3.63V_m40C, magic@ss_wcs_2.97V_125C, sch@ff_bcs_3.63V_m40C, sch@ss_wcs_2.97V_125C)
- 2 I_q per half (A): DOES NOT hold on the 3 extracted run(s) made (out of band: magic@ff_bcs_3.63V_m40C)
- 3 R_out (ohm) = Z_pad - R_term: holds on the 3 extracted run(s) made
- 3 R_out + R_term at the pad (ohm): DOES NOT hold on the 3 extracted run(s) made (out of band: magic@ff_bcs_3.63V_m40C, magic@ss_wcs_2.97V_125C, sch@ff_bcs_3.63V_m40C, sch@ss_wcs_2.97V_125C)
- 4 I_A at the lane's V(PADN), A high (A): holds on the 1 extracted run(s) made
- 6 lvds_tx V_OS, DP high (V): holds on the 6 extracted run(s) made
- 6 lvds_tx V_OS, DP low (V): holds on the 6 extracted run(s) made
- 6 lvds_tx |V_OD|, smaller of DP high / low (V): holds on the 6 extracted run(s) made
- 6 lvds_tx |V_OD|, larger of DP high / low (V): holds on the 6 extracted run(s) made
- 6 lvds_tx dV_OD = ||V_OD high| - |V_OD low|| (V): holds on the 6 extracted run(s) made
- 6 lvds_tx dV_OS = |V_OS high - V_OS low| (V): holds on the 6 extracted run(s) made
- 6b lvds_c max |I_out - I_M| / I_M, VDDIO 2.97..3.6 V: DOES NOT hold on the 6 extracted run(s) made (out of band: kpex@ss_typ_3.3V_125C, magic@ss_typ_3.3V_125C)
- 7 lshift delay 50 fF, worse edge (s) / kit LevelUp: DOES NOT hold on the 6 extracted run(s) made (out of band: kpex@ff_typ_3.63V_m40C, kpex@ss_typ_2.97V_125C, kpex@tt_typ_3.3V_27C, magic@ff_typ_3.63V_m40C, magic@ss_typ_2.97V_125C, magic@tt_typ_3.3V_27C)
- 7 lshift delay 10 fF, worse edge (s) / kit LevelUp: DOES NOT hold on the 6 extracted run(s) made (out of band: kpex@ff_typ_3.63V_m40C, kpex@ss_typ_2.97V_125C, kpex@tt_typ_3.3V_27C, magic@ff_typ_3.63V_m40C, magic@ss_typ_2.97V_125C, magic@tt_typ_3.3V_27C)
- 7 lshift energy per transition 50 fF (J) / kit LevelUp: DOES NOT hold on the 6 extracted run(s) made (out of band: kpex@ff_typ_3.63V_m40C, kpex@ss_typ_2.97V_125C, kpex@tt_typ_3.3V_27C, magic@ff_typ_3.63V_m40C, magic@ss_typ_2.97V_125C, magic@tt_typ_3.3V_27C ...)
- 7 lshift energy per transition 10 fF (J) / kit LevelUp: DOES NOT hold on the 6 extracted run(s) made (out of band: kpex@ff_typ_3.63V_m40C, kpex@ss_typ_2.97V_125C, kpex@tt_typ_3.3V_27C, magic@ff_typ_3.63V_m40C, magic@ss_typ_2.97V_125C, magic@tt_typ_3.3V_27C ...)
- 7 lvds_rx delay, worse edge (s): holds on the 1 extracted run(s) made
- 7 lvds_rx input offset (V): holds on the 1 extracted run(s) made
- 7 lvds_rx common-mode range low end (V): holds on the 1 extracted run(s) made
- 7 lvds_rx common-mode range high end (V): holds on the 1 extracted run(s) made
- 9 vm eye height (V), UI see table: holds on the 1 extracted run(s) made
- 9 vm eye width (UI): DOES NOT hold on the 1 extracted run(s) made (out of band: magic@tt_typ_3.3V_27C)
- 9 hyb eye height (V), UI see table: holds on the 1 extracted run(s) made
- 9 hyb eye width (UI): holds on the 1 extracted run(s) made
- 9 lvds eye height (V), UI see table: holds on the 2 extracted run(s) made
- 9 lvds eye width (UI): holds on the 2 extracted run(s) made

Statements (Magic netlist, tt / res_typ / 3.3 V / 27 C):

- Swing (1). vm_driver reaches 2.72 Vpp differential at the pads, hybrid_tx 2.09 Vpp, both at VDDIO 3.3 V, the paper's own supply (000, sec. IV: 'V_DD is 3.3V'). The paper's 1.8 Vpp (Fig. 8) is a 5-level 125 MHz eye at the end of 5 m of UTP, not the DC limit; our DC figure is the saturated swing (input current +-2 mA into R = 1 kohm asks +-2 V of each output): the output transistors' drop against the 50 ohm load keeps it under the ideal V_DD. The paper's 4.9 Vpp needs V_O2 = 2.5 V per side; our hybrid lane's voltage-mode part is set by R_in (cells/hybrid_tx.py) to V_C R / R_in = 0.85 V per side at the driver (V_O1 = 2.50 V high level, the paper's 2.5 V), and its current source works against a 2 x 50 ohm to V_C load at a sink node far below the paper's (centre tap at the supply), so it cannot reach 4.9 Vpp here.
- Eq. 9 (4) redone for our supply and load (cells/hyb_isrc.py): paper V_O1 = V_O2 = 2.5 V, Z_O = 50 ohm -> 25 mA (what the cell is sized for). Ours: the sink pulls only the low pad, which sees Z_O / 2, and must stay above V_SAT = 0.99 V; with the voltage-mode part at a = 0.85 V per side (V_O1 = 2.5 V, hybrid_tx R_in) and V_C = VDDIO / 2: I_A = 9.4 mA, V_O2 = 1.085 V differential amplitude (2.17 Vpp). Measured: hyb_isrc sinks 9.3 mA at the V(PADN) the lane sits at. At 25 mA (before the redo) the low pad sat at 0.68 V and the sink gave 21.7 mA (out of saturation): the paper's hybrid gain needs its centre tap at the supply; with the issue's mid-supply load the current source adds little.
- Bands: written in MEASURES with the benches, before the corner sweep; the R_out-vs-eq. 8 band (1.0..2.0 x) and the lshift energy band (2 x kit) were fixed after a first nominal schematic run had shown the numbers, the others from the reasons given only. Measure 4: the band (+-10 %) is unchanged; its prediction is eq. 9 redone for our supply and load (cells/hyb_isrc.py), written after the 21.7 mA measurement at 25 mA had shown the sink out of saturation. Measure 6 (lvds_os): TIA/EIA-644 limits, written with the bench before its first run. Measure 9: the vm/hyb eye rate moved from 125 to 100 Mb/s with the C_C change (asdrvck/proof.py EYE, the reason there); the band (open, >= 0.5 UI) is unchanged.
- pytest (tests/test_proof.py) runs the DC / AC / short-transient benches on the Magic netlist at tt and two damaged netlists; the eye benches (transients of the extracted lanes) run only here.

Eyes (PRBS7, lossless 50 ohm line pair 1 ns, 100 ohm far-end termination; PNG in docs/; on the magic netlist with resistors < 1 ohm shorted, sim/vm_loop.py reduce_rc):

- eye_lvds kpex: 1000 Mb/s, height 0.352 V, width 0.93 UI, far-end swing 0.615 V
- eye_lvds magic: 1000 Mb/s, height 0.352 V, width 0.95 UI, far-end swing 0.581 V
- eye_lvds sch: 1000 Mb/s, height 0.702 V, width 0.66 UI, far-end swing 0.972 V
- eye_hyb magic: 100 Mb/s, height 1.417 V, width 0.54 UI, far-end swing 2.143 V
- eye_vm magic: 100 Mb/s, height 0.389 V, width 0.42 UI, far-end swing 2.021 V
- (2026-12-16, by hand from `python -m asdrvck.proof eye_vm` / `eye_hyb --build-dir build/hC --variants magic --nominal --report ''`: the Measure 9 vm/hyb magic cells and the two lines above; sch column as in the sweep above, not re-run. Rate search on the extracted hybrid_tx, `--eye-ui eye_hyb=UI`: 125 Mb/s 1.065 V / 0.53 UI, 150 Mb/s 0.783 V / 0.53 UI, 175 Mb/s 0.599 V / 0.52 UI, 200 Mb/s 0.465 V / 0.48 UI: the highest of these with >= 0.5 UI is 175 Mb/s; 302-437 s each. vm_driver: 0.42 UI at 100 Mb/s, no faster rate tried. Schematic vm eye with the same decks: NOT measured, still the 1800 s timeout (`--variants sch,magic` above: TIMEOUT); run without the harness it had reached 542 ns of 1350 ns after 1071 s: on the schematic netlist the line-breakpoint restarts go on despite ABS=1e6 (~1900 timepoints in 127-129 ns, steps down to ~1e-21 s at every 1 ns step point).)
<!-- proof:end -->

## lvds_c: two-port current-reuse driver C beside driver A (issue 10 section 1)

Full tables, definitions and commands: reports/lvds_c.md. Bench: `python sim/lvds_c_bench.py --build-dir build/lvdsc
--prepare dc` (Magic R+C extractions via `asdrvck.pex.extract(cell, 'magic')` of lvds_c, lvds_tx, lvds_cmfb, bias;
VDDIO 3.6 → 1.4 V, five MOS corners, res_typ, 27 °C, 100 Ω per port, DP high). Definitions are the paper's
(001 section 3); the paper's figures are from a 1.8 V, 0.18 µm design and are context, not bands.

| quantity | lvds_c (C), 5 corners | lvds_tx + lvds_cmfb (A), 5 corners | paper 001 |
|---|---|---|---|
| \|V_OD\| at VDDIO 3.0–3.6 V | U 236–259 mV, D 248–269 mV | 260–276 mV | target 200 mV |
| V_cmd.err at 3.0–3.6 V (V_RU = 3/4, V_RD = 1/4 VDDIO) | ≤ 0.6 % (U), ≤ 0.5 % (D) | (own set point) | 10 % defines V_DD,cmerr |
| V_DD,OD / V_DD,cmerr / V_DD,min | 2.25–2.50 / 1.90–2.10 / 2.25–2.50 V | 1.80–1.95 / 1.85–2.00 / 1.85–2.00 V | V_DD,min A 1.63 V, C 1.60 V |
| η_R = I_out / I_total, V_DD,min..3.6 V | 78.5–82.5 % | 91.4–91.6 % (one port) | C, D > 68 % over 1.4–2.6 V |
| P_Normal at 3.0–3.6 V (eq. 1) | 7.3–8.5 | 12.3–14.9 | D 5.3 at 1.8 V = 70 % of A |
| P_Normal C / A at 3.0–3.6 V | 0.57–0.62 | | 0.70 (D / A) |

Eyes (PRBS7, tt, VDDIO 3.3 V): reports/lvds_c.md, PNGs docs/eye_lvds_c*.png.
