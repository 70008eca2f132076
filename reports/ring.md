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

## ESD on the pad nets (issue 8 s1; asdrvck/build.py Cell.esd, generate_esd)
- Devices: the kit's own fixed-layout ESD diodes from its KLayout pycell `esd` (libs.tech/klayout/python/
  sg13g2_pycell_lib/ihp/esd_code.py, run in a batch KLayout): `diodevss_4kv` (pad -> VSSIO) and `diodevdd_4kv`
  (pad -> VDDIO), 14.32 x 37.05 um each, one of each per pad net. The kit's Magic scripts were not usable: the
  Magic diodevdd_2kv has no Recog.esd layer (the kit LVS extracts these devices from Recog.esd, rule_decks/
  esd_derivations.lvs) and `magic::gencell sg13g2::diodevss_2kv` fails ("can't read instname"), measured here.
- Size: the kit pads' protection is sg13g2_DCPDiode (pad -> iovdd, 2 x dpantenna w=1.26u l=27.78u) and
  sg13g2_DCNDiode (iovss -> pad, 2 x dantenna w=1.26u l=27.78u) in IOPadOut4mA/16mA/30mA and IOPadIn
  (libs.ref/sg13g2_io/cdl/sg13g2_io.cdl). The 4kv devices have exactly two emitter fingers of 1.26 x 27.78 um
  (p+ in NWell / n+ in the substrate, measured on the pycell GDS); tests/test_build.py compares both with the CDL.
- Placement: beside the pad pin, x 5.8-41.8 of the slot (mirrored in a right-hand slot), y 4.5-71; PAD combs joined
  between the two devices and run down on Metal2 into the pad pin; VSS comb and the diodevdd's p+ ring via stacks
  into the VSSIO Metal4 bands; VDD comb and the diodevss's n+ ring on Metal2 columns up to the VDDIO band (66).
- Netlists: CDL `D<name> VDD PAD VSS diodev*_4kv m=1` (kit symbol pin order vdd pad vss; the kit reader maps them
  to its Esd3Term); schematics use the kit symbols sg13g2_pr/diodev*_4kv.sym (asdrvck/schematic.py knows them).
  The kit's Magic tech has no ESD extraction rule (ihp-sg13g2-extract.tech: none for diodev*), so for netgen the
  extraction script marks the ESD cells `property device primitive` with ports VDD PAD VSS: Magic writes them as
  black-box X calls, netgen compares their connections; the kit KLayout LVS extracts and compares them in full.
- Cells: lvds_tx (OUTP, OUTN), lvds_rx (INP, INN; now a two-slot pad cell, CLASS PAD INPUT, the receiver centred on
  the slot edge, inputs from the pad pins up Metal2 columns at x 43.5 / 116.5 and across on Metal4 at y 137),
  vm_driver (PADP, PADN: two `vm_pad` slots beside the termination, cells/_rterm.py pad_slot; the lane is 10 slots,
  800 um; the rterm trunks run down to y 0 and are bridged along the pad edge, y 0-13, 26 mA at 2 mA/um).
- Not done: hybrid_tx (PADP is also hyb_isrc's X, which meets the termination's trunk across the slot edge 4|5, and
  hyb_isrc's slot bottom is taken, y 2.5: docstring); lvds_c (another engineer's 4-pad cell: pad pins, no ESD yet,
  strict xfail in tests/test_build.py); rterm_* stay lane slots (two pad nets in one slot; in the lane the pads
  are vm_pad's).
- Sign-off (kit DRC --no_density, kit LVS deep vs the schematic, Magic + netgen; `asdrvck.signoff --drc --lvs
  --netgen --decks`): lvds_tx 0 / match / match (DRC 89 s), lvds_rx 0 / match / match (147 s), vm_driver 0 / match /
  match (221 s), rterm_rppd and rterm_rsil 0 / match / match, hybrid_tx (rterm trunks longer) 0 / match / match.

## Guard rings at the kit pads' heights (cells/template.py EDGE_RINGS, Cell.edge_rings)
- Measured on the kit GDS (sg13g2_IOPadOut4mA, shapes touching x = 0): n+ tap rings in NWell at y 6-61 (NWell
  5.38-61.62), 148.35-148.65 (Metal1 148.42-148.58), 166.85-167.15 (Metal1 166.92-167.08); p+ tap rings in pSD at
  y 65-140.17 and 156.85-157.15 (Metal1 156.92-157.08). NWell reaches 0.62 um past the pad edge (NW.e1 = 0.62),
  pSD 0.18. The kit Filler200 splits the tall rings (6-33 | 34-61, 65-89.56 | 90.56-114.62 | 115.62-140.17).
- Every pad-template cell (and each lane at its outer edges) now carries a strip of each ring at both edges:
  Metal1 0-1.62 um at the pad's Metal1 heights, Activ inset 0.62 (NW.e1, so the well/implant enclosures stay
  inside our boundary), NWell / pSD around it. Not tied inside our cells (p strips sit on the substrate, n strips
  in their own NWell): they continue the neighbour's ring, which its own pad ties (probed on the kit pad:
  65-140 = iovss, 157 = vss, 167 = vdd; 6-61 and 148 are not on iovdd/iovss through Metal1-Metal4).
- tests/test_abutment.py: at every boundary of the array and the strip that involves one of our cells, each ring's
  Metal1 is one net 0.3 um either side (LayoutToNetlist) and each n ring's NWell one shape; a planted cut of the
  ring Metal1 at one boundary must break all five rings there.
- Sign-off with the ring strips, all 15 pad-template cells built from HEAD 3a29d11 + this template (kit DRC
  --no_density via asdrvck.signoff.run_drc, kit LVS deep + Magic/netgen vs the schematics, decks): DRC 0 markers
  on every cell (bias 151 s, bias_aux 158, hyb_isrc 153, hybrid_tx 448, lshift 175, lvds_c 361, lvds_cmfb 170,
  lvds_rx 274, lvds_tx 237, rterm_rppd 161, rterm_rsil 143, vm_driver 477, vm_ea 185, vm_ea_p 163, vm_slice 186;
  load average ~60); kit LVS and netgen match on all 15; domains/pins/sym 0. `make test`'s tests/test_abutment.py
  + test_template.py: 12 passed, 1 skipped (the boundary-window DRC, ASDRVCK_ABUT_DRC), 263 s.
- Kit DRC (--no_density, --mp=3) on the 89 boundary windows of the array and the strip (tests/test_abutment.py
  attributable(), with the ring strips and the ESD, cells built as above): 0 markers with our cells, 0 with the kit
  cells alone, 0 attributable; 1207 s (build/ring3/abut.py, the test's functions with --mp=3).
