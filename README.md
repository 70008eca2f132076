# asdrvck — I/O driver cells for IHP SG13G2, and the layout QA that proves them

Driver cells at pad-ring pitch beside the kit's `sg13g2_io` (3.3 V `sg13_hv_*` and 1.2 V `sg13_lv_*` devices),
built from the kit's Magic device generators and wired with `klayout.db`, signed off in the kit's own KLayout DRC
and LVS; and extra QA decks the kit lacks (`sym`, `domains`, `pins`, `skew`) that return KLayout marker databases.

## Set-up and use — two commands

Needs the tools of this machine on PATH (Magic, Netgen, KLayout, ngspice) and the kit in `$PDK_ROOT/ihp-sg13g2`.
Each command creates the project venv (`.venv`, Python 3.11, the package installed editable) by itself.

    make all     # build every cell, kit DRC + LVS, every deck; summary to stdout and reports/
    make test    # the tests

Other flows: `make cells`, `make drc`, `make lvs`, `make lvs-netgen` (Magic extraction + netgen; both against the
cells' xschem schematics, `make schematics`, see `xschem/README.md`),
`make io-report` (every deck on the kit's sg13g2_io), `make bench`,
`make views` (every view regenerated: LEF, schematic netlists, Liberty rewritten from lef/ and its tables; then the
views agreement checks, `make views-check`).
`make pex`: every cell extracted twice, Magic R+C and klayout-pex 2.5D C (its own venv `.venv-pex`, Python 3.12) →
build/pex/<cell>/<cell>.magic_rc.spice / .kpex_c.spice (drop-in for build/<cell>.spice: same subckt, LEF pin order),
reports/pex.md; in Python `asdrvck.pex.extract(cell, tool='magic'|'kpex', build_dir='build')` (Magic options:
`mode='c'` capacitance only, `top_labels_only=True` without the subcells' labels, see reports/faults.md).
`make liberty`: NLDM Liberty of the timed cells (lshift, lvds_tx, lvds_rx, ls_up, ls_dn, lvds_c) at the kit's sg13g2_io corners, ngspice on the Magic RC
netlists → lib/asdrvck_<corner>.lib and reports/liberty.md (about 25 min per corner on 8 busy cores).
Every shipped cell is in every corner's file (area and pins from lef/ when written; timing tables for lshift,
lvds_tx, lvds_rx, ls_up, ls_dn, lvds_c; the analog cells and lanes with pins and pg_pins only);
`make liberty-views` rewrites them from lef/ without simulating (e.g. after a cell's size changes),
`make sta-pad` runs OpenSTA on our cells into the kit's IOPadOut4mA (tests/cases/sta_pad.tcl).
`make kit-xor`: XOR of every cell and subcell against every kit io/stdcell cell, 8 orientations → reports/kit_xor.md.
`make fault-glitch`: planted fault 4 in ngspice, the extracted clean and skew-detour hybrid_tx → reports/faults.md.
`make mc`: ngspice Monte Carlo on the Magic R+C netlists with the kit's `_mismatch` sections and, in separate runs,
its `_stat` (global) sections, fixed seed, at most 3 ngspice processes (`asdrvck/mc.py`, benches `sim/mc_*.cir`):
P/N skew, |V_OD| and V_OS mismatch of lvds_tx, lvds_c, hyb_isrc (the hybrid lane's switched source) and vm_driver,
and vm_driver's quiescent current against an injected amplifier offset (paper 000 eq. 5) → reports/mc.md,
docs/mc_*.png; `tests/test_mc.py` runs 20 samples of lvds_tx against the stated skew budget.
`make chip`: a pad-ring chip that uses every cell (`chip/`: PRBS core of kit standard cells, `ls_up`/`ls_dn` in the
core rows, our ring cells between kit pads), run by OpenROAD-flow-scripts as installed (`ORFS_FLOW`, default
/opt/orfs/flow, ihp-sg13g2 platform in place) → build/chip (merged GDS `build/chip/orfs/results/…/6_final.gds`),
then kit DRC/LVS of the merged GDS, OpenSTA, `docs/chip.png`, `docs/cell_<cell>.png` → reports/chip.md (how it is
built: chip/NOTES.md; helpers `python -m asdrvck.flow.chip`). Not in `make test`: tests/test_chip.py checks the
results when they exist (or with `ASDRVCK_CHIP=1`).

## The CLI (same calls in Python)

    asdrvck build cells/vm_slice.py      # -> build/vm_slice.gds .lef .cdl .spice   (asdrvck.build(path))
    asdrvck sym build/vm_slice.gds --axis y           # asdrvck.check_symmetry(layout, cell, axis)
    asdrvck domains build/x.gds --vdd33 VDDIO --vdd12 VDD   # asdrvck.check_domains(...)
    asdrvck pins lef/x.lef --grid m1m2                # asdrvck.check_pins(lef_path, grid)
    asdrvck skew build/x.gds --pair A:vm_in,A:isrc_in # asdrvck.check_skew(...)
    asdrvck density build/x.gds --current OUT=16.5    # asdrvck.check_density(layout, cell, currents)

Decks exit 0 when clean, 1 with findings, 2 on bad input, and write `build/<stem>.<deck>.lyrdb`
(open it in KLayout's marker browser).
Planted faults on the shipped cells (one script each in `tests/cases/fault_*.py`) and the marker each deck puts
on them: `reports/faults.md` (`python tests/cases/fault_report.py`).

`density`: the DC current of a net (`--current NET=mA`, `NET=mA@OTHER` for the devices between NET and OTHER
only, or `NET=i(VSRC)` from an ngspice operating point given with `--op RAW`) from its LEF pin to the source/drain fingers of its NMOS and of its PMOS, as a max-flow over the net's metal
tiles, vias and contacts against the process spec's electromigration limits (section 2.15, read from the kit PDF
into `asdrvck/data/jmax.csv` by `make density-table`, checked against the tech LEF's DCCURRENTDENSITY); marks the
narrowest cross-section or fewest cuts that cannot carry it. `make density`, findings in `reports/density.md`.

## Layout

- `cells/template.py` — the pad-pitch template: cell size from the kit pad LEF, Metal1/Metal2 pin tracks from the
  tech LEF, supply straps on the pads' rail bands (Metal4…TopMetal2), bias straps on TopMetal2 that never reach the
  cell edge. `cells/<cell>.py` — one file per cell, `define(c)` places and wires devices; `cells/_*.py` are helpers.
  Lanes are cells of cells: `c.slots(n)` widens the cell to n pad-pitch slots, `c.place('<cell>', x, mirror=, nets=)`
  instances another cell file's layout (not a copy) and returns its pins for wiring, `c.abutted_rails()` declares
  the slots' rails; CDL/SPICE become hierarchical (one subcircuit per slot cell, X calls in the lane).
- `asdrvck/` — `tech.py` (reads the kit), `lef.py`, `build.py`, `signoff.py`, one module per deck, `cli.py`.
- `lef/` — the cells' LEF (copied from `build/` by `make cells`; OBS on every metal and cut layer, so a router's view
  covers every GDS shape that is not a pin of its net: `asdrvck.views_check`, tests/test_views.py); `reports/` — short measured reports.
- `tests/cases/` — inputs we write ourselves; `tests/fixtures/` — inputs taken from elsewhere (source named).
- `verilog/asdrvck.v` — behavioural models (LEF pins, supplies under `USE_POWER_PINS`, no `specify` until Liberty);
  testbenches `tests/cases/tb_<cell>.v`; `python -m asdrvck.vectors lshift lvds_tx` runs the same vectors on the
  Magic RC-extracted layout in ngspice (mos_tt, mos_ss).

## Cells

| cell | what | status |
|---|---|---|
| `vm_slice` | voltage-mode driver output slice, hv PMOS 300/0.40 + hv NMOS 150/0.45, Miller compensation OUT→gate (cmim 1.44 pF on GN, 1.80 pF on GP, + rppd ~590 Ω each; loop stability in reports/proof.md) | DRC/LVS clean |
| `rterm_rppd` | differential series termination, 46.83 Ω = 50 Ω minus the lane's own R_out at the pad (3.17 Ω extracted), rppd 20 µm wide (one contact row per head carries 16.5 mA, `asdrvck density`): 46.80 Ω per side DP → pad-edge PADP after Magic R+C extraction at res_typ, subcell labels stripped; vm_driver's pad sees 50.14 Ω (tests/test_rterm.py, tests/test_proof.py, reports/proof.md) | DRC/LVS clean |
| `rterm_rsil` | differential series termination, 46.83 Ω as rterm_rppd, rsil 20 µm wide: 46.76 Ω per side after Magic R+C extraction at res_typ, subcell labels stripped (tests/test_rterm.py, reports/proof.md) | DRC/LVS clean |
| `vm_ea` | NMOS-side error amplifier of the voltage-mode driver (eq. 5–8; α = 0.1, β = 75): A = 9.3, I_q = 1.29 mA, R_out 10.7 Ω for this half (simulated) | DRC/LVS clean |
| `vm_ea_p` | PMOS-side error amplifier (complement of `vm_ea`, I_q balanced at 1.29 mA); both amps around `vm_slice`: R_out 4.93 Ω closed loop (paper ~5 Ω) | DRC/LVS clean |
| `lvds_tx` | conventional LVDS driver (A): hv current source, H-bridge, sink; VBP/VBN on own bias straps; pad cell (2 slots, 160 µm, CLASS PAD OUTPUT): OUTP/OUTN pad pins with the kit ESD (`diodevss_4kv` + `diodevdd_4kv`, Cell.esd) | DRC/LVS clean, mirror-symmetric |
| `hyb_isrc` | hybrid driver's switched current-source slice, sized for the paper's I_A = 25 mA (eq. 9), run at 9.4 mA (eq. 9 redone for our supply and load, cells/hyb_isrc.py) (hv nmos tail + switch pair) | DRC/LVS clean, mirror-symmetric |
| `lvds_c` | two-port current-reuse LVDS driver (paper 001 driver C), pad cell 4 slots (OUTUP/OUTUN/OUTDP/OUTDN pad pins): PMOS U cell over NMOS D cell, both CM loops inside (PMOS follower up-side, NMOS source follower down-side, V_RU = 3/4, V_RD = 1/4 VDDIO), VBP from `bias`; kit ESD (diodevss_4kv + diodevdd_4kv) on each of the four pad nets (87-89 fF per output); Magic R+C: eta_R 80-82 %, P_Normal 0.57-0.62 x driver A at 3.0-3.6 V (reports/lvds_c.md) | DRC/LVS clean |
| `lvds_rx` | LVDS receiver: hv PMOS-input comparator (VBP bias slot, tail 700 µA), hv level-down to VDD, lv output inverter; pad cell (2 slots, 160 µm, CLASS PAD INPUT): INP/INN pad pins with the kit ESD | DRC/LVS clean |
| `bias` | IREF (100 µA) → VBP/VBN for `lvds_tx` on the same bias slots; its VBN is the open-loop option (V_OS 1.56–1.79 V); with `lvds_cmfb` the common mode is regulated | DRC/LVS clean |
| `lvds_cmfb` | common-mode feedback beside `lvds_tx`: rppd sense pair on OUTP/OUTN, own 1.25 V reference (IREF copy × rppd), PMOS pair → lvds_tx's VBN; V_OS 1.240–1.286 V, \|V_OD\| 339–357 mV after Magic R+C extraction over MOS corners × VDDIO 3.0–3.6 V (reports/proof.md, tests/test_lvds_bias.py) | DRC/LVS clean |
| `bias_aux` | from bias's VBP: VBNEA for `vm_ea_p` (1:4 replica of its tail, 344–366 µA of the 372 µA asked) and VCM for `lvds_c` (open-loop replica follower over a divider) | DRC/LVS clean |
| `lshift` | 1.2 V → 3.3 V level shifter (lv inverter, hv latch, buffers, OUT/OUTB), pad pitch; `ls_up` does the same job in a core row in 131 µm². Against the kit's LevelUp (proof Measure 7) out of band after extraction: tt Magic R+C worse edge 0.82 / 0.86 ns at 10 / 50 fF (kit 0.63 / 0.75), 2.40 / 2.82 pJ per transition (band 2 × kit: 0.80 / 1.14); the limit (wiring C of the tall columns, ≥ 1 µm fingers) and a sizing that fits: cells/lshift.py, `sim/lshift_sizing.py` | DRC/LVS clean; Measure 7 out of band |
| `ls_up` | 1.2 V → 3.3 V level shifter, core row cell (CoreSite, double height 7.56 µm, 17.28 µm wide), VDDIO on an in-cell Metal2 bar; tt 10 fF 0.33/0.61 ns vs kit LevelUp 0.53/0.62 ns (schematic netlist, reports/ls_row.md); tap contacts on the kit's site phase; routed among kit cells under the platform's power grid (reports/rowblock.md: the grid needs the PDN guard, chip/pdn_guard.tcl) | DRC clean alone, in a row between kit stdcells and with kit rows above and below, LVS clean |
| `ls_dn` | 3.3 V → 1.2 V level shifter, core row cell (6.24 × 7.56 µm), hv inverter then lv inverter on VDD | DRC clean alone, in a row and with kit rows above and below, LVS clean |
| `vm_driver` | lane (cell of cells, 10 slots = 800 µm, CLASS PAD OUTPUT): paper Fig. 4 voltage-mode driver from instances of `vm_ea_p`, `vm_ea`, `vm_slice` ×2 each, `rterm_rppd`, `vm_fb` and two `vm_pad` (PADP/PADN pad pins with the kit ESD) (R = 1 kΩ ×2, V_C = VDDIO/2 divider 2 × 10 kΩ), Metal3 routing over y 150–176 | DRC clean, kit LVS + netgen match vs its hierarchical schematic |
| `hybrid_tx` | lane, 9 slots = 720 µm: `vm_driver` slots + `hyb_isrc` (Fig. 6); A fans out to `vm_in` (R_in 1.94 kΩ) and `isrc_in` on matched Metal1 branches (`asdrvck skew --pair A:vm_in,A:isrc_in`) | DRC clean, kit LVS + netgen match vs its hierarchical schematic |

Benches on the built netlists: `sim/lvds_tx_dc.spice`, `sim/lshift_tran.spice` (ngspice with the kit models).

See `reports/signoff.md` for the measured sign-off table, `reports/proof.md` for the benches against the papers'
equations (`make proof`: schematic, Magic R+C and klayout-pex C netlists at corners), `reports/liberty.md`,
`reports/ls_row.md`, `reports/faults.md` (planted faults and the CI damage suite), `reports/kit_xor.md`.

## Tests and CI

`make test` (what `.ci/run` runs) rebuilds every cell from source, runs kit DRC (`--no_density`) on every cell,
kit LVS (deep) and Magic + netgen against the independent xschem schematics, our decks on every cell, the planted
faults and the damage suite, the views agreement checks (LEF = rebuilt LEF, LEF pins on their GDS nets, the same pins
in LEF / Verilog / schematic / Liberty), the Verilog testbenches and the same vectors on Magic-extracted netlists at
mos_tt and mos_ss, the tt extracted benches of `make proof`, the loop-stability and termination benches, a
re-simulated Liberty arc per characterised cell, and the row-cell level shifters between kit stdcells and with kit
rows above and below; the views checks include that the LEF's OBS and pins cover every metal and cut shape.
It also runs the density deck's planted faults, the 20-sample Monte Carlo, lvds_c's two-port operating point and
the abutment connectivity tests (rails and guard rings one net across every boundary), and the kit DRC
(`--no_density`) of the abutment windows: every boundary of our ring cells side by side, mirrored and between kit
pads and fillers, less the kit cells' own markers (`ASDRVCK_ABUT_DRC=0` skips it). Not in it: `make chip` (~1 h),
the full `make proof` / `make mc` sweeps.
Time (`/usr/bin/time bash .ci/run` on a clean clone, `CI=true`): 8 cores, 9ff3b8e, machine otherwise idle:
1462 s = 24 min 22 s (645 passed, 6 skipped; 4120 s user CPU, 287 % CPU: most of the suite runs one tool at a time;
8784ae4 took 1683 s = 28 min 3 s).
2 cores (`taskset -c 6,7`, the other 6 cores busy with other work), e0c4bb0 (before the kit-rows-above/below DRC of
tests/test_ls_row.py, the via-OBS views checks and lvds_c's Liberty arc joined): 3464 s = 57 min 43 s (598 passed,
6 skipped, 17 xfailed). Longest items on those 2 cores: tests/test_proof.py's extraction and benches 960 s, kit DRC
of every cell 325 s, the vectors on extracted netlists 323 s, the abutment-window kit DRC 268 s, the loop-stability
benches 263 s, the cells' kit LVS + netgen 246 s, the Monte Carlo 211 s.
