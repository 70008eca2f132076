# Parasitic extraction: klayout-pex 2.5D, RC mode

Measured by `python -m asdrvck.pex` (`make pex`) on 2026-12-16. Netlists in build/pex/<cell>/<cell>__<cell>/<cell>_k25d_pex_netlist.spice (not committed). kpex LVS = the LVS kpex runs itself before extracting (kit deck, strict port mode). C per net = sum of every extracted capacitor on the net (coupling counted on both nets), fF; the largest signal (non-supply) nets.

| cell | extracted | kpex LVS | s | R | C | largest signal-net C (fF) |
|---|---|---|---|---|---|---|
| bias | no (timeout): killed after 1500 s; kpex log ends: - NWell (LVS nwell_drw) | mismatch | 1500 | - | - | - |
| hyb_isrc | no (timeout): killed after 1500 s; kpex log ends: LVSDB: found 9pins | mismatch | 1500 | - | - | - |
| lshift | no (timeout): killed after 1500 s; kpex log ends: - NWell (LVS nwell_drw) | mismatch | 1500 | - | - | - |
| lvds_c | no (timeout): killed after 1500 s; kpex log ends: - NWell (LVS nwell_drw) | mismatch | 1500 | - | - | - |
| lvds_rx | no (timeout): killed after 1500 s; kpex log ends: - NWell (LVS nwell_drw) | mismatch | 1500 | - | - | - |
| lvds_tx | no (timeout): killed after 1500 s; kpex log ends: - NWell (LVS nwell_drw) | mismatch | 1500 | - | - | - |
| rterm_rppd | no (timeout): killed after 1500 s; kpex log ends: LVSDB: found 8pins | match | 1500 | - | - | - |
| rterm_rsil | no (timeout): killed after 1500 s; kpex log ends: LVSDB: found 8pins | match | 1500 | - | - | - |
| vm_ea | no (timeout): killed after 1500 s; kpex log ends: - NWell (LVS nwell_drw) | mismatch | 1500 | - | - | - |
| vm_ea_p | no (timeout): killed after 1500 s; kpex log ends: - NWell (LVS nwell_drw) | mismatch | 1500 | - | - | - |
| vm_slice | no (timeout): killed after 1500 s; kpex log ends: - NWell (LVS nwell_drw) | mismatch | 1500 | - | - | - |

Ports of the extracted subcircuits (instance them in this order; `sub!` = substrate):


Total C per net (fF), every net:


## Findings of this run (hand-written, 2026-12-16; evidence in build/pex/<cell>/)

- **No cell finished extracting.** All 11 cells ran in parallel (`make pex PEX_ARGS="--timeout 1500 -j 11"`, 8 cores)
  and were killed at 1500 s each; a separate lvds_tx run with no time limit was still going at 45 min.
  Same cell in `--mode CC` (no resistance network): rterm_rsil done in 6 s. So it is the RC mode that does not finish.
- Where the time goes: a Python stack of the running lvds_tx kpex (gdb + python3.12-gdb.py `py-bt`) is in
  `rcx25/capacitance_distributor.py` `Area.clipped_to_cell` ← `parts` ← `area_fractions` ← `extraction_results.summarize`:
  spreading each capacitance over the resistor-network nodes by clipping it to each node's Voronoi cell, pure Python,
  every candidate site against every other (quadratic in the sites under an area). Every cell carries the template's
  supply-rail stacks: every one of the 11 cells (80 × 180 µm) has 21 840–21 912 Via4, 6 123–6 132 TopVia1, 546–549 TopVia2 and 1 422–2 537 Via3 shapes, i.e. ~30 000
  via resistors/nodes on the supply straps, which overlap each other across the whole cell.
- **kpex's own LVS**: match on rterm_rppd and rterm_rsil, mismatch on the other 9 (the kit's run_lvs.py reports
  match on the cells in reports/signoff.md). kpex runs the deck with `combine_devices=false` and strict port mode:
  in lvds_tx.lvsdb the 44 layout finger devices stay unpaired with the 6 schematic devices (ng=8/12), and the layout
  subcircuit has no VDD/VSS pins (`.SUBCKT lvds_tx VBN OUTP DN OUTN DP VDDIO VBP VSSIO` vs the schematic's 10 ports).
  kpex went on to extract anyway (its log shows the 2.5D engine started after the mismatch).
- Not worked around: no check was turned off; a finished RC netlist needs either a faster capacitance distribution in
  kpex or less via geometry on the rails (cells/template.py), neither of which was in scope.
- Schematic reference (sim/lvds_tx_dc.spice circuit, VDDIO 3.3 V, tt): VOD −351.0 / +350.9 mV, 20–80 % rise/fall
  69.3 ps, IVDD 7.01 mA. No extracted run exists to compare with.
- Since this run the template stitches the supply bands with three via columns per band instead of one every 6 um
  (Via4 21 900 -> 3 400 per cell); `make pex` has not been re-measured to completion after that change.
