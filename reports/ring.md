# Pad-ring cells (issue 8 sections 1, 2, 4) — measured on branch `ring`

## Metal3 rails (template: cells/template.py EDGE_M3, asdrvck/build.py Cell.rails()/edge_rails())
- Kit pad Metal3 bands (sg13g2_io.lef, IOPadOut4mA): iovss 7–32.5, 34.5–60, 126–134; iovdd 66–91.5, 93.5–119;
  vss 140–158; vdd 160–178 µm. Full-width bands would cover 7–178 of the 180 µm height: every cell routes in-cell
  on Metal3 (straps, drain bars, lane tracks in y 150–176), so ours are **edge rails**: Metal3 at the kit heights from
  each cell edge to 4.6 µm inside, tied to the net by Via3 (cuts ≥ Vn.b1/2 from the edge so abutted cuts keep V3.b).
- vdd/vss swap between Metal3 and Metal4 in the kit pad (Metal4 vdd 140–155.8, vss 162.2–178): VSS Metal3 rises
  into a Metal4 tab in the kit's Metal4 gap 155.8–162.2; VDD Metal3 drops in a column onto the vdd Metal4 band.
- Lane slots (place()) leave out VDD/VSS edge rails (the lanes wire across slot edges in y 150–176); the lane draws
  them at its outer edges (abutted_rails()). Same-named slot cells in a lane GDS therefore differ from the
  stand-alone GDS of that cell (matters when both are merged into one chip GDS).
- In-cell Metal3 keepout from the edges: 4.6 + Mn.f = 5.2 µm (was 4.6 + Mn.e); hyb_isrc's strap at x 4.84 gave
  M3.f:2 with the 0.24 µm keepout.
- LEF: PORTs on Metal3 (edge rails) and Metal4…TopMetal2 (full width) for every supply.

## Sign-off (`.venv/bin/python -m asdrvck.signoff --drc --lvs --netgen --decks <cells> --report '' -j 8`)
bias, hyb_isrc, lshift, lvds_c, lvds_cmfb, lvds_rx, lvds_tx, rterm_rppd, rterm_rsil, vm_ea, vm_ea_p, vm_slice,
vm_driver, hybrid_tx: kit DRC 0 markers; kit LVS and netgen match where a schematic exists (vm_slice and the lanes
have none); domains/pins/sym 0. bias_aux (version before main 1cb05bc): kit DRC 0 (`--drc --decks`), 75 s. Kit DRC 353–875 s per cell at load average ~80.
Before the Via3 inset: vm_driver V3.b 1484, hybrid_tx V3.b 1696 (cuts of abutted slots' edge rails 0.1 µm apart).

## Pad cells (PAD_NETS in the cell file; Cell.pad_pin(); LEF CLASS PAD <dir>, SITE sg13g2_ioSite, SYMMETRY X Y R90)
- lvds_tx: two 80 µm slots (OUTP, OUTN each a bond pad), driver centred on the slot edge (mirror symmetry kept),
  trunks down to kit-position pad pins (x 5–75 / 85–155, y 0–3, Metal2…TopMetal2); Liberty area 28800.
- Not done, with the reason measured on the built GDS (shapes in y 0–6.5): hyb_isrc and lvds_c use bias slot 0
  (TopMetal2 y 2.5–4.5, x 16–64) in the pad-pin band; vm_slice has via stacks at y 1.5–6.5 (x 12–16, 56–64);
  vm_driver/hybrid_tx carry stacks at y 1.5–6.5 in slots 2, 5 and 6; rterm_* and lvds_rx have 2 pad nets in one
  slot and are lane slots (rterm) — they need the 2-slot treatment of lvds_tx.

## Abutment (tests/test_abutment.py; `python tests/test_abutment.py OUTDIR` prints the numbers)
- Array (all 15 pad-template cells, then mirrored) and strip (IOPadOut4mA | cell | Filler200 | cell mirrored |
  IOPadIn per cell): LayoutToNetlist on Metal3…TopMetal2: every kit supply band, Metal3 included, probed 1 µm inside
  both edges of every placed cell, is one net per row; four supplies, four nets. The same probe on the main-branch
  cells splits iovss/iovdd/vdd/vss Metal3 (kit pads vs fillers vs ours).
- Kit DRC (--no_density, full deck) on 83 boundary windows (±10 µm, flat), markers within ±6 µm of a boundary:
  0 with our cells, 0 with the kit cells alone (14 ring cells, before bias_aux); 1171 s for both runs.
