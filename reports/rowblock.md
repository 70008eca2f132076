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
- Flow: `tests/cases/rowblock/pdn_guard.tcl` (PRE_PDN_TCL/POST_PDN_TCL): routing obstructions on Via1…TopVia1 /
  Metal2…Metal5 over each ls_up/ls_dn (box + 0.5 µm) during pdngen, removed after; ls_dn placed FIRM too.
  **chip/ needs the same** (chip/config.mk PRE/POST_PDN_TCL, chip/ls_place.tcl placing ls_dn) — not my files.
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
Cuts: every cell fails (ls_up 58 Via1/Via2 shapes uncovered) because `asdrvck/build.py lef_text` writes OBS for
METALS only — outside this task; the cut test is `xfail(strict)` until it loops over METAL_STACK. LEFs rebuilt
from all cells: identical to lef/ (ls_up's changed with its layout).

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
