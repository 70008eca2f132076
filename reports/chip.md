# asdrvck_chip — the OpenROAD chip with every cell (issue 8 section 3)

Written by `python -m asdrvck.flow.chip report --out build/chip_clone3/build/chip --lef-dir build/chip_clone3/lef
--also-run build/chip_clone2/build/chip` on the results of `make chip` in a fresh clone of main (build/chip_clone3,
commit 8f4ae38); paths below (build/chip/…) are in that clone. Every number is read from those results (commands
in each section); chip/NOTES.md, appended at the end, says how the chip is built and what the sign-off found.

## Since this run (2026-12-16, later the same day): the row cells under the power grid — not a new `make chip`

The results below are from the run named above. Changed since, and measured on a partial re-run (not a fresh-clone
`make chip`, whose kit DRC of the whole merged GDS takes ~45 min and was not run): the row level shifters' tap
contacts on the kit's site phase and ls_up's VDDIO well 0.24 um below the row above (commit 2733d5d), via OBS in
every LEF (d46b8d4), and the PDN guard (`chip/pdn_guard.tcl` as ORFS PRE/POST_PDN_TCL, ls_dn placed FIRM beside the
ls_up before the power grid, 1e79323): OpenROAD's pdngen drops its via stacks through CORE-cell OBS, which shorted
ls_up's XB to VDD (the "XB becomes a pin" below) and gave the V1.a/V1.b/M2.b/M3.b markers on ls_up. On the chip's ORFS
flow run to the final GDS in a scratch folder with these changes (reports/rowblock.md has the commands):
`tests/cases/rowblock/pdn_vias.tcl` counts 0 of 3288 power-grid vias inside the 9 row cells (30, in 4 of the 8
ls_up, before); routing 0 violations; kit DRC of a clip 15 um around the row cells: 0 markers on them (before:
V1.a 3, V1.b 2, M2.b 1, M3.b 1); kit LVS of the chip: LS_UP and LS_DN match, 38 of 44 circuits match; the top still
does not match (the pad cells' ESD diodes in LVDS_TX, LVDS_RX, LVDS_C, VM_DRIVER__VM_PAD, below).

## Run

- `make chip` on this machine: make chip: 1852 s wall (cells, schematics, ORFS, sign-off), 8 cores, 2026-12-16, exit 0
- of which the ORFS flow: ORFS: 414 s wall, exit 0 (log build/chip/orfs.log)
- an earlier complete `make chip` in another fresh clone (build/chip_clone2/build/chip): make chip: 3817 s wall (cells, schematics, ORFS, sign-off), 8 cores, 2026-12-16, exit 0; ORFS: 834 s wall, exit 0 (log build/chip/orfs.log); DRC 2737.4 s; LVS 669.8 s
- ORFS stages (elapsed, from build/chip/orfs/logs): 1_1_yosys_canonicalize 0:00.43, 1_2_yosys 0:01.17, 1_synth 0:01.97, 2_1_floorplan 0:01.01, 2_2_floorplan_macro 0:00.89, 2_3_floorplan_tapcell 0:01.18, 2_4_floorplan_pdn 0:02.23, 3_1_place_gp_skip_io 0:01.58, 3_2_place_iop 0:00.81, 3_3_place_gp 0:02.68, 3_4_place_resized 0:01.48, 3_5_place_dp 0:01.28, 4_1_cts 0:04.19, 5_1_grt 2:46.10, 5_2_route 1:41.96, 5_3_fillcell 0:00.92, 6_1_fill 0:00.62, 6_1_merge 0:06.37, 6_report 0:14.82

## What is in the routed DEF (build/chip/orfs/results/.../6_final.def)

| cell of ours | instances |
|---|---|
| bias | 1 |
| bias_aux | 1 |
| hyb_isrc | 1 |
| hybrid_tx | 1 |
| ls_dn | 1 |
| ls_up | 8 |
| lshift | 1 |
| lvds_c | 1 |
| lvds_cmfb | 1 |
| lvds_rx | 1 |
| lvds_tx | 1 |
| rterm_rppd | 1 |
| rterm_rsil | 1 |
| vm_driver | 1 |
| vm_ea | 1 |
| vm_ea_p | 1 |
| vm_slice | 1 |

Kit pads: sg13g2_Corner ×4, sg13g2_IOPadAnalog ×12, sg13g2_IOPadIOVdd ×2, sg13g2_IOPadIOVss ×2, sg13g2_IOPadIn ×2, sg13g2_IOPadOut4mA ×1, sg13g2_IOPadVdd ×2, sg13g2_IOPadVss ×2; kit IO fillers 147; kit standard cells (incl. fill/decap/tap) 11691; bond pads 33.

Pins of our ring cells that no router can reach, disconnected by chip/footprint.tcl (18; see the notes below):

| instance | pin | class | net it should carry |
|---|---|---|---|
| u_bias | VBN | enclosed | vbn |
| u_biasx | VBNEA | enclosed | vbnea |
| u_biasx | VCM | enclosed | vcm |
| u_cmfb | VBN | enclosed | vbn_tx |
| u_ea_n | VBP | enclosed | vbp |
| u_ea_p | VBN | enclosed | vbnea |
| u_hybrid | VBP_A | enclosed | vbp |
| u_hybrid | VBN_A | enclosed | vbnea |
| u_hybrid | VBP_B | enclosed | vbp |
| u_hybrid | VBN_B | enclosed | vbnea |
| u_hybrid | VBNI | enclosed | vbn |
| u_isrc | VBN | enclosed | vbn |
| u_lvds_rx | VBP | enclosed | vbp |
| u_lvds_tx | VBN | enclosed | vbn_tx |
| u_vm | VBP_A | enclosed | vbp |
| u_vm | VBN_A | enclosed | vbnea |
| u_vm | VBP_B | enclosed | vbp |
| u_vm | VBN_B | enclosed | vbnea |

Detailed routing: 0 violations left (build/chip/orfs/reports/.../5_route_drc.rpt).

## Timing (OpenSTA, `python -m asdrvck.flow.chip sta`)

- wns 0.000 ns, tns 0.000 ns, worst_slack_max 13.640 ns, worst_slack_min 0.190 ns

Paths through our cells' Liberty arcs (`report_checks -through`; max-delay constrained to the
driver inputs / from lvds_rx OUT, else unconstrained):

| through | startpoint | endpoint | arrival (ns) | slack (ns) |
|---|---|---|---|---|
| u_lsu_txp/X | u_core.word[3]$_DFF_PN0_ | u_lvds_tx/DP | 1.681 | 16.319 |
| u_lvds_tx/OUTP | - | no path | - | - |
| u_lshift/OUT | u_core.lfsr[0]$_DFF_PN1_ | u_lvds_c/DP | 2.375 | 15.625 |
| u_lsd/X | u_core.lfsr[0]$_DFF_PN1_ | u_core.lb_q[0]$_DFF_PN0_ | 2.422 | 17.798 |
| u_lvds_rx/OUT | u_lvds_rx/OUT | u_core.rx_q[0]$_DFF_PN0_ | 0.010 | 18.179 |

Worst setup path:

```
Startpoint: rst_n_pad (input port clocked by clk)
Endpoint: u_core.cnt[1]$_DFF_PN0_ (recovery check against rising-edge clock clk)
Path Group: asynchronous
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock network delay (propagated)
   2.000    2.000 ^ input external delay
   0.000    2.000 ^ rst_n_pad (inout)
   0.109    2.109 ^ u_rst/p2c (sg13g2_IOPadIn)
   0.241    2.351 ^ fanout5/X (sg13g2_buf_1)
   0.244    2.595 ^ fanout4/X (sg13g2_buf_1)
   0.248    2.843 ^ fanout3/X (sg13g2_buf_1)
   0.005    2.848 ^ u_core.cnt[1]$_DFF_PN0_/RESET_B (sg13g2_dfrbpq_1)
            2.848   data arrival time

  20.000   20.000   clock clk (rise edge)
   0.345   20.345   clock network delay (propagated)
   0.000   20.345   clock reconvergence pessimism
           20.345 ^ u_core.cnt[1]$_DFF_PN0_/CLK (sg13g2_dfrbpq_1)
  -0.178   20.167   library recovery time
           20.167   data required time
-----------------------------------------------------------
           20.167   data required time
           -2.848   data arrival time
-----------------------------------------------------------
           17.319   slack (MET)
```

## Kit DRC on the merged GDS (`python -m asdrvck.flow.chip drc`, run_drc.py --no_density)

- all rules but density: finished, 1407 markers in 1367.4 s: Pad.kR 576, Pad.fR_M2 277, CntB.a1 160, CntB.b 144, Pad.d1R 61, Pad.fR_TM2 45, Pad.fR_M3 33, Pad.fR_M4 33, Pad.fR_M5 33, Pad.fR_TM1 33, V1.a 3, TM2.bR 2, V1.b 2, Slt.c.TM2 2, M2.b 1, M3.b 1, NW.f 1

  | rule | where the markers are (instance under the marker's centre) |
  |---|---|
  | CntB.a1 | stdcell 160 |
  | CntB.b | stdcell 144 |
  | M2.b | ours:ls_up 1 |
  | M3.b | ours:ls_up 1 |
  | NW.f | ours:ls_up 1 |
  | Pad.d1R | bond pad 2, kit IO 21, ours:lvds_c 10, ours:lvds_rx 12, ours:lvds_tx 12, ours:vm_driver 4 |
  | Pad.fR_M2 | kit IO 253, ours:lvds_c 8, ours:lvds_rx 6, ours:lvds_tx 6, ours:vm_driver 4 |
  | Pad.fR_M3 | kit IO 23, ours:lvds_c 4, ours:lvds_rx 2, ours:lvds_tx 2, ours:vm_driver 2 |
  | Pad.fR_M4 | kit IO 23, ours:lvds_c 4, ours:lvds_rx 2, ours:lvds_tx 2, ours:vm_driver 2 |
  | Pad.fR_M5 | kit IO 23, ours:lvds_c 4, ours:lvds_rx 2, ours:lvds_tx 2, ours:vm_driver 2 |
  | Pad.fR_TM1 | kit IO 23, ours:lvds_c 4, ours:lvds_rx 2, ours:lvds_tx 2, ours:vm_driver 2 |
  | Pad.fR_TM2 | kit IO 35, ours:lvds_c 4, ours:lvds_rx 2, ours:lvds_tx 2, ours:vm_driver 2 |
  | Pad.kR | bond pad 576 |
  | Slt.c.TM2 | top-level wiring 2 |
  | TM2.bR | top-level wiring 2 |
  | V1.a | ours:ls_up 2, stdcell 1 |
  | V1.b | ours:ls_up 1, stdcell 1 |


## Kit LVS (`python -m asdrvck.flow.chip lvs`)

- **no match** in 402.9 s (extraction 380.6 s); black boxes: layout 13 circuits, reference 14: bondpad_70x70, sg13g2_Corner, sg13g2_Filler1000, sg13g2_Filler200, sg13g2_Filler2000, sg13g2_Filler400, sg13g2_Filler4000, sg13g2_IOPadAnalog, sg13g2_IOPadIOVdd, sg13g2_IOPadIOVss, sg13g2_IOPadIn, sg13g2_IOPadOut4mA, sg13g2_IOPadVdd, sg13g2_IOPadVss

| circuit | kit deck result |
|---|---|
| ASDRVCK_CHIP | skipped (a subcircuit does not match) |
| LS_UP | no match |
| LVDS_RX | no match |
| LVDS_TX | no match |
| VM_DRIVER | skipped (a subcircuit does not match) |
| VM_DRIVER__VM_PAD | no match |

Circuits that match (38): BIAS, BIAS_AUX, HYBRID_TX, HYBRID_TX__HYB_ISRC, HYBRID_TX__RTERM_RPPD, HYBRID_TX__VM_EA, HYBRID_TX__VM_EA_P, HYBRID_TX__VM_FB_IN, HYBRID_TX__VM_SLICE, HYB_ISRC, LSHIFT, LS_DN, LVDS_C, LVDS_CMFB, RTERM_RPPD, RTERM_RSIL, SG13G2_A21OI_1, SG13G2_AND2_1, SG13G2_AND2_2, SG13G2_BUF_1, SG13G2_BUF_16, SG13G2_BUF_8, SG13G2_DECAP_4, SG13G2_DECAP_8, SG13G2_DFRBPQ_1, SG13G2_INV_1, SG13G2_MUX2_1, SG13G2_NAND3B_1, SG13G2_XNOR2_1, SG13G2_XOR2_1, VM_DRIVER__RTERM_RPPD, VM_DRIVER__VM_EA, VM_DRIVER__VM_EA_P, VM_DRIVER__VM_FB, VM_DRIVER__VM_SLICE, VM_EA, VM_EA_P, VM_SLICE

## How the chip is built (chip/, asdrvck/flow/chip.py)

- Design: `chip/prbs_core.v` (PRBS7 x^7+x^6+1, 4:1 serializer, receive checker with a sticky `err`) is the only
  synthesised logic (kit `sg13g2_stdcell`); `chip/asdrvck_chip.v` instances the pads, our cells and the core.
  Data path: core → 8 × `ls_up` (core rows, 1.2 → 3.3 V) → `lvds_tx` DP/DN, `vm_driver` INP/INN, `hybrid_tx` A/AB,
  `hyb_isrc` A/AB; core → `lshift` (pad pitch) → `lvds_c` DP/DN; `lshift` OUTB → `ls_dn` → core (loop-back);
  `lvds_rx` (its own pad pins) → core. Bias: `bias` (IREF from a kit analog pad) → VBP/VBN of every cell that
  takes them; `bias_aux` → VBNEA, VCM; `lvds_cmfb` senses lvds_tx OUTP/OUTN and drives its VBN. `lvds_c`'s two
  ports go out through `rterm_rppd` and `rterm_rsil`; `vm_slice` with `vm_ea`/`vm_ea_p` closes its loop through
  the pad net `vso_pad`.
- Pad ring (`chip/footprint.tcl`, after the platform's pad.tcl): die 2800 × 1500 µm, IO rows at 140 µm (bond pad
  70 + seal-ring offset 70). Our cells sit IN the IO rows like the kit pads: CLASS PAD masters (today lvds_tx,
  lvds_rx, lvds_c) through `place_pad`; CLASS BLOCK masters placed with odb in the south/north rows in the orientation
  `place_pad` gives a pad of that row (they have no R90 symmetry, so not on east/west). Their rails abut the kit
  pads' and fillers' (`place_io_fill`, `connect_by_abutment`). Kit pads get bond pads by `place_bondpad`; our
  CLASS PAD cells get one `bondpad_70x70` per TopMetal2 pad pin at y = 0, 5 µm in as the kit's.
- Pad-facing nets of CLASS BLOCK cells (vm_driver, hybrid_tx, hyb_isrc, rterm_*, vm_slice), IREF and the
  references leave at the core edge, so they are routed through the core area to kit `sg13g2_IOPadAnalog`
  pads, on the pads' core-side **`padres`** pin: the pad net itself is a chip terminal that `place_bondpad`
  makes a special net, which the routers skip (the first chip left every analog pad net unrouted), and its
  terminal on the bond pad cannot be reached from the core. So every analog connection passes the pad's
  `sg13g2_SecondaryProtection` (an rppd of 586.9 Ω, w = 1 µm, kit sg13g2_io.cdl): fine for IREF, the
  references, the probes and ls_up's supply, **not** for the driver outputs (vm_driver, hybrid_tx,
  hyb_isrc) at their rated currents — a limitation of this chip, not of the cells.
  The pad nets of our CLASS PAD cells are internal nets (no module port): their bond pads sit on the cells'
  own pad pins, and a port made the global router run from the die edge to those pins. Routing is blocked
  on Metal1…TopMetal1 between the IO rows and the die edge for the same reason.
- **Pins no router can reach** (found by this chip; lef/ as of the run): a ring-cell pin is reachable if a
  shape touches the core edge (y = 180) or is a TopMetal2 shape at y ≥ 133 µm (above the highest TopMetal2
  rail, iovss 127.5–132.5, sg13g2_io.md); pad pins (y = 0) get their bond pad. The other bias straps —
  TopMetal2 at y 2.5–4.5, 62–64 and 121.5–123.5 — lie between the supply rails, which run the full cell
  width on Metal3…TopMetal2, next to kit pads whose OBS cover Metal1…TopMetal1: no path exists. These
  pins are disconnected in the chip (`chip/footprint.tcl`) and listed in
  `build/chip/orfs/reports/…/chip_pins.txt` (table below); the bias nets they should carry (VBN of bias,
  VBNEA/VCM of bias_aux, lvds_cmfb → lvds_tx VBN, the VBP/VBN pins of vm_ea, vm_ea_p, vm_driver, hybrid_tx,
  hyb_isrc, lvds_rx) are therefore NOT connected on this chip. Fixing it is a LEF/cell change (issue 8 §1:
  bias pins reachable from the core edge), not done here.
- `ls_up` is double height (VSS at both edges, VDD in the middle); detailed placement put it on rows of the
  wrong rail parity (VSS pins on VDD followpins; found by PSM's connectivity check), so `chip/ls_place.tcl`
  (ORFS POST_MACRO_PLACE_TCL) places the eight ls_up FIRM on an even (R0) row. `ls_dn` (single height) is
  placed by the placer.
- Global routing runs without timing-driven rip-up (`-critical_nets_percentage 0`): OpenROAD 26Q2 crashed
  (signal 11 in est::MakeWireParasitics::layerRC) in that mode on this design.
- Timing: 50 MHz clock at the clk pad; `set_max_delay` (period − 2 ns) to the driver inputs (lvds_tx,
  lvds_c, vm_driver, hybrid_tx, hyb_isrc) and from lvds_rx OUT, so that paths through ls_up/lshift/our cells'
  Liberty arcs are checked; `sta` also prints one unconstrained path through each timed cell of ours.
- 3.3 V for the core-row `ls_up`: neither the kit pads nor ours bring iovdd to a core-side pin, so `ls_up`'s
  VDDIO is a net of its own, `vddls`, from the core-side `padres` pin of its own analog pad `u_vddls` (so
  through that pad's series resistor; the bond pad is tied to IOVDD off chip), routed as a signal net: the
  ls_up VDDIO terminal is typed SIGNAL and the net made non-special in the run's database (not in lef/).
- Liberty: the run reads `lib/` through `build/chip/asdrvck_<corner>.lib`, a generated copy in which the 24
  analog (bias) pins are `inout` instead of `input` (every bias strap is INPUT in the LEF and Liberty, also on
  the cells that drive it, and ORFS synthesis ties an undriven net to `sg13g2_tielo`); the kit's
  `sg13g2_IOPadAnalog` has no Liberty in the platform, so it gets a generated pins-only stub
  (`build/chip/asdrvck_chip_stubs.lib`). Our analog cells and ls_up/ls_dn carry no timing arcs in lib/ at the
  time of the run: they are timing black boxes in STA.
- `eliminate_dead_logic` (ORFS floorplan) removed the two ls_up cells that drive lvds_tx: `chip/constraint.sdc`
  marks every instance dont_touch in OpenROAD, `chip/footprint.tcl` lifts it before the global connections.
- LVS black boxes (narrow, stated): the kit IO cells (`sg13g2_IOPad*`, `sg13g2_Corner`, `sg13g2_Filler*`) and
  the bond pads keep their pins and lose their content on BOTH sides (layout netlist from the kit deck's
  extraction, reference from OpenROAD `write_cdl` + CDL of the masters); everything else — the kit
  standard cells, every cell of ours (against `build/<cell>.sch.cdl`), the top-level nets — is compared by
  the kit deck (`run_lvs.py --layout_netlist`) with its own options.
- **GDS merge: same-named cells with different geometry.** Our GDS files share subcell names whose contents
  differ (the lanes hybrid_tx / vm_driver embed vm_ea, vm_ea_p, vm_slice, rterm_rppd, hyb_isrc and their
  device cells; the standalone files have cells of the same names with other geometry: 26 such names,
  XOR non-empty, measured on the clone's build/). Read into one layout by the merge, same-named cells
  become one with all versions overlaid: the first chips had VDD, VSS, IOVSS and hybrid_tx's PADN shorted
  (kit LVS: net `PADN|VDD|VSS` inside hybrid_tx). `make chip` therefore merges copies
  (`build/chip/gds/<cell>.gds`, `asdrvck.flow.chip uniquify-gds`) in which every subcell of <cell> is
  renamed `<cell>__<name>` (top cells keep their names; no kit cell is in these files), and the LVS
  reference renames our schematics' subcircuits the same way. A cell-library fix (unique names per
  source, or one version per name) belongs to the cells.

## Runs behind this report

- Results above: `make chip` in a fresh clone of main at 8f4ae38 (build/chip_clone3; the run was
  interrupted once and restarted, so ORFS reused its synthesis/placement stages and that run's times are
  not a clean measurement).
- Run time: the complete `make chip` in a fresh clone of main at 1889f52 (build/chip_clone2; the same flow
  before three fixes: analog pads on padres, ls_up supply routed, GDS uniquified), listed in the Run
  section: 3817 s wall on 8 shared cores (another engineer's CI ran at the same time), of which ORFS
  834 s and kit DRC 2737 s (3 parts, side by side with LVS 670 s). That exceeds the `make test` budget and
  would take CI past 60 minutes, so the chip is not in `make test` or `.ci/run`.

## What the sign-off found (final fresh-clone run; numbers in the sections above)

- Kit LVS does not match at the top. With the kit IO cells black-boxed on both sides, 38 of the 44 compared
  circuits match (every kit standard cell used, and bias, bias_aux, hyb_isrc, hybrid_tx, lshift, ls_dn,
  lvds_c, lvds_cmfb, rterm_rppd, rterm_rsil, vm_ea, vm_ea_p, vm_slice and the lanes' sub-circuits); no match:
  - `ls_up`: in the chip its internal node XB becomes a pin (a top-level shape touches it); the ls_up
    instances are also where the only non-pad DRC markers of our cells sit (M2.b, M3.b, V1.a/b, NW.f):
    the router's view of ls_up (its LEF: no Via1/Via2 OBS) and its GDS disagree near its pins;
  - `lvds_tx`, `lvds_rx`, `vm_driver`'s `vm_pad`: their ESD diodes (`diodevdd_4kv`/`diodevss_4kv`) match
    in each cell's own LVS (rerun here on the clone's GDS: lvds_tx, lvds_rx match) but not in the chip,
    where the pad/VDDIO/VSSIO terminals of those devices land on other nets; and at the top level IOVSS
    and VSS are one layout net (`IOVSS|VSS`) — not chased further in this session;
  - the top circuit is skipped because of these.
- Kit DRC (--no_density) does not pass: most markers are the kit's own (recommended `Pad.*R` rules on the
  kit pads and on the bond pads placed as ORFS's pad.tcl places them, `CntB.a1`/`CntB.b` inside kit
  standard cells); the table above attributes every rule to the instance under each marker.
- Density (run_drc.py --density_only) was not run in this session.

