# rowblock — ls_up / ls_dn as a router and the PDN see them (issue 8 §2/§3)

A tiny ORFS block (`tests/cases/rowblock/`, ihp-sg13g2 platform as installed): 6 kit flops (+ xor/buffers/fill),
4 × `ls_up` + 2 × `ls_dn`, every pin routed (ls_up VDDIO = port `vddio`, routed as a signal as in chip/),
200 × 150 µm die. `ls_place.tcl` places our cells FIRM on even rows so that the platform's TopMetal1 PDN
stripes (VSS x 39.04/114.64, VDD 76.84/152.44) cross all four ls_up at local x 3.6–4.0 (XB's wiring) and both ls_dn.

## Found (run `base2`: cells and LEF as committed before this work, flow as chip/ runs it)

| rule / check | count | cause |
|---|---|---|
| V1.a 9, V1.b 10, M2.b 5 | on ls_up (14), ls_dn (9), stdcell (1) | PDN via stacks (Via1…TopVia1, 2.2 × 0.44 µm) on the followpins over our cells |
| LVS `ls_up` no match | extra pin `$4` (XB) | VDD stack at (76.84, 68.04) and (152.44, 68.04) lands on XB's Metal2 column (LEF OBS 3.655 1.655 3.945 5.735): XB shorted to VDD |
| CntB.a1 80, CntB.b 72 | ls_up (top VSS rail) | ls_up's tap contacts 0.07 off the site-centre phase merge with the contacts of kit cells in the row above into 0.23 × 0.16 bars |
| NW.f 1 | ls_up | VDDIO island (to y 7.29) 0.12 from the substrate tie of a kit cell in the row above (from 7.41) |

- **pdngen does not read a CORE cell's OBS**: the stacks above sit on OBS rects of ls_up/ls_dn (DEF SPECIALNETS,
  via1_2_2200_440 at those points). The LEF's missing Via OBS is not the cause here: detailed routing reported
  0 violations and no marker touches a signal route. (In the chip the same 2:1 — 304 CntB markers for 8 ls_up vs
  152 for 4 here — suggests its "stdcell" CntB markers are these too; inferred, not re-run.)
- In the first run (`base`, ls_dn placed by the placer) ls_dn sat right under an ls_up: both cells' rail Via1 /
  Metal2 (0.145 µm past the boundary) on the shared VSS rail gave M2.b / V1.b (x 64.1). Not fixed in the cells.

## Fix

- Cells (commit 2733d5d): `_rowcell.row_tap` puts contacts on the kit's site centres (0.24 + k·0.48);
  `ls_up` MPO 0.12 µm lower (island top 7.17), XB via on MPO's gate moved so Metal2 keeps 0.21 to the VDDIO bar.
  `signoff --drc --lvs --netgen ls_up ls_dn`: DRC 0, kit LVS match, netgen match (both); `tests/test_ls_row.py` 6 passed.
- Flow: `chip/pdn_guard.tcl` (was tests/cases/rowblock/pdn_guard.tcl; PRE_PDN_TCL/POST_PDN_TCL of both flows): routing obstructions on Via1…TopVia1 /
  Metal2…Metal5 over each ls_up/ls_dn (box + 0.5 µm) during pdngen, removed after; ls_dn placed FIRM too.
  chip/config.mk uses it too and chip/ls_place.tcl places ls_dn FIRM beside the ls_up (see the chip section).
  A double-height cell must cross its middle VDD rail with metal, so no cell layout can avoid a stack there.

## Results (same block, same placement)

| run | cells | PDN guard | kit DRC (all rules but density) | kit LVS |
|---|---|---|---|---|
| base2 | before | no | 177 (table above) | ls_up no match |
| noguard | fixed | no | 24: V1.a 9, V1.b 10, M2.b 5 | ls_up no match |
| fix | MPO fix, old taps | yes | 152: CntB only | – |
| fix2 | fixed | yes | **0 markers** (whole block) | **match** (all 9 circuits) |

Run times (NUM_CORES=3 on 6 shared cores): ORFS 75 s (first run, machine quieter) to 194 s; kit DRC 114–278 s (--mp=2); LVS 13–21 s.

## Views check (asdrvck/views_check.py check 4, tests/test_views.py)

`lef_covers_gds`: every GDS shape on Metal1…TopMetal2 and Via1…TopVia2 lies under a LEF OBS or a PIN of its own
net. Metals: clean in all 17 cells. Planted: an OBS rect removed from ls_up's LEF and pins A/X swapped are found.
Cuts (d46b8d4): `asdrvck/build.py lef_text` now writes OBS on Via1…TopVia2 too (before: none; ls_up had 58
Via1/Via2 shapes uncovered): every drawn cut, the gaps inside a cut array closed when at most the tech LEF's largest
SPACING of the layer (Via1–4 0.29, TopVia1 0.42, TopVia2 1.06; a router's cut in such a gap would need cut width +
2 × spacing), so one rect per array: vm_driver 106826 cuts → 2450 rects, lshift 9102 → 290, ls_up 58 → 58.
`lef_covers_gds` on all layers: 0 findings for all 17 cells; the strict xfail is gone. New tests: the cut OBS hides
no position where a kit-size cut keeps the smallest SPACING to every drawn cut (all 17); planted: a Via1 OBS rect
removed from ls_up's LEF is found, a Via1 OBS that is the cell's bounding box is found. LEF metal parts unchanged
(every new LEF minus its cut blocks = the committed one). lef/lshift.lef is NOT rewritten here (lshift is being
redrawn; `test_committed_lef_is_the_rebuilt_lef[lshift]` fails until it is regenerated).

## Rows above and below (tests/test_ls_row.py)

The row test now puts full kit rows above (R0, on our top VSS rail) and below (MX, on our bottom VSS rail) of
ls_up / ls_dn (dfrbp_1, nand2_1, xor2_1, decap_4, tiehi, buf_1, a21oi_1, dlygate4sd3_1, nor2_1, fill_1/2), as well
as the kit cells left and right: kit DRC (--no_density) 0 markers for both. Planted on copies of the built GDS:

| copy | kit cells left/right only (old test) | with the rows above and below |
|---|---|---|
| ls_up, rail tap contacts 0.07 off the site phase | 0 markers | CntB.a1 55, CntB.b 52 |
| ls_dn, same | 0 | CntB.a1 26, CntB.b 24 |
| ls_up, VDDIO NWell island 0.12 µm higher | 0 | NW.f 1 |

`pytest tests/test_ls_row.py`: 9 passed in 145 s (was 6 passed in 51 s; 5 kit DRC runs instead of 2, two at a time).

## Rowblock re-run with the cut OBS (build/hB2/rb, LEFs of d46b8d4, cells as committed, PDN guard on)

ORFS (NUM_CORES=2) 126 s, OpenROAD read the LEFs without a warning, detailed routing done, 0 antenna violations;
kit DRC of the block 0 markers (293 s, --mp=2); kit LVS match, all 9 circuits (27 s); ls_up/ls_dn alone: kit LVS
match, netgen match. `tests/cases/rowblock/pdn_vias.tcl` (power-grid vias overlapping an ls_up/ls_dn instance in an
ODB): with the guard 0 of 523 after the PDN stage; without it (ROWBLOCK_PDN_GUARD=0, floorplan only) 45 of 568
(10 or 5 per cell) — pdngen ignores the new cut OBS as it ignores the metal OBS, so the guard stays needed.

## chip/ (PDN guard and ls_dn placed before the PDN)

chip/config.mk: PRE_PDN_TCL/POST_PDN_TCL = chip/pdn_guard.tcl; chip/ls_place.tcl places ls_dn FIRM beside the eight
ls_up (same even row). ORFS `floorplan` (through 2_4_floorplan_pdn) into build/hB2/chip with the LEFs/GDS of
build/hB2, then pdn_vias.tcl on 2_floorplan.odb:

| chip flow | guard | ls_dn placed at PDN | power-grid vias inside ls_up/ls_dn |
|---|---|---|---|
| chip/ before 1e79323 | no | no (placer, later) | 30 (5 or 10 in 4 of 8 ls_up) of 3323 |
| with the change | yes: 81 obstructions (9 cells × 9 layers), removed after | yes, FIRM | **0** of 3288 |

The block keeps the 24 obstructions it had before (none left by the guard). The rest of the flow with the change
(build/hB2/chip, NUM_CORES=2): placement keeps all 9 FIRM (R0, one even row; DPL 0 row-alignment problems),
detailed routing ends with 0 violations, 6_final.gds merged (ORFS stages 102 s in total by their logs).
Kit DRC (--no_density) of a clip of 6_final.gds 15 µm around the nine cells (the whole chip takes ~45 min, not
run; tests/cases/rowblock/clip_drc.py, ~100 s): with the change 666 markers, every one within 3 µm of the clip edge
(cut shapes, e.g. M1.a 430), **0 on or within 1 µm of a row cell, 0 elsewhere inside**. The same flow from the
chip/ before 1e79323 (no guard, ls_dn placed by the placer) run to 6_final the same way: V1.a 3, V1.b 2, M2.b 1, M3.b 1 on the
row cells (the PDN stacks), rest at the clip edge. Kit LVS of the chip (`python -m asdrvck.flow.chip lvs`, schematics
of this checkout, 114 s): top still no match, 38 of 44 circuits match, now **LS_UP and LS_DN match** (reports/chip.md:
LS_UP no match, XB a pin, from the PDN stack); no match: LVDS_TX, LVDS_RX, LVDS_C, VM_DRIVER__VM_PAD (the pads' ESD
diodes, as in reports/chip.md; LVDS_C has had its ESD since 8c081f8), hence the top and VM_DRIVER skipped.

## Commands

    export PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk OMP_NUM_THREADS=1; B=build/hB; W=$B/fix2
    .venv/bin/asdrvck build cells/ls_up.py cells/ls_dn.py -o $B
    .venv/bin/python -m asdrvck.signoff --drc --lvs --netgen --build-dir $B ls_up ls_dn   # also $B/*.sch.cdl
    mkdir -p $W && cp $B/ls_up.lef $B/ls_dn.lef $W/
    .venv/bin/python -m asdrvck.flow.chip uniquify-gds --cells ls_up ls_dn --gds-dir $B --out $W/gds
    (cd $W && env -u PDK TMPDIR=/tmp make -f /opt/orfs/flow/Makefile FLOW_HOME=/opt/orfs/flow NUM_CORES=3 \
      DESIGN_CONFIG=/work/main/tests/cases/rowblock/config.mk WORK_HOME=$PWD/orfs \
      ROWBLOCK_LEF_DIR=$PWD ROWBLOCK_GDS_DIR=$PWD/gds)        # ROWBLOCK_PDN_GUARD=0: without the guard
    .venv/bin/python tests/cases/rowblock/drc_block.py $W     # kit DRC, markers per instance -> $W/drc.json
    .venv/bin/python tests/cases/rowblock/lvs_block.py $W --build $B   # kit LVS -> $W/lvs.json
    # power-grid vias inside our row cells after the PDN stage
    (cd $W && ODB=orfs/results/ihp-sg13g2/rowblock/base/2_floorplan.odb openroad -exit -no_splash -no_init \
      /work/main/tests/cases/rowblock/pdn_vias.tcl)
    PDK=ihp-sg13g2 .venv/bin/pytest -q tests/test_ls_row.py
    # chip/ with the guard (inputs as `make chip-flow` makes them, into C=build/hB2/chip, LEFs/GDS of build/hB2)
    (cd $C && env -u PDK make -f /opt/orfs/flow/Makefile FLOW_HOME=/opt/orfs/flow NUM_CORES=2 \
      DESIGN_CONFIG=/work/main/chip/config.mk WORK_HOME=$C/orfs CHIP_LEF_DIR=$C/lef CHIP_GDS_DIR=$C/gds CHIP_BUILD=$C)
    .venv/bin/python tests/cases/rowblock/clip_drc.py $C/orfs/results/ihp-sg13g2/asdrvck_chip/base $C/clip $C/ls_insts.txt
    .venv/bin/python -m asdrvck.flow.chip lvs --work $C/orfs --out $C/lvsout --build build/hB2
