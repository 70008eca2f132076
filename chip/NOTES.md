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
  (ORFS POST_MACRO_PLACE_TCL) places the eight ls_up FIRM on an even (R0) row, and `ls_dn` (double height too)
  after them on the same row, before the PDN: `chip/pdn_guard.tcl` (PRE_PDN_TCL/POST_PDN_TCL) puts routing
  obstructions over them during pdngen only, which otherwise drops its Via1…TopVia1 stacks on them wherever a
  TopMetal1 stripe crosses (pdngen reads no CORE cell OBS; reports/rowblock.md). Checked after the PDN stage with
  tests/cases/rowblock/pdn_vias.tcl: 0 power-grid vias inside the 9 cells (30 inside 4 of the 8 ls_up before).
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
