# Sign-off: kit DRC (run_drc.py, all rules but density), kit LVS (run_lvs.py, deep), Magic extraction + netgen, our decks (findings; sym on the cells that declare SYMMETRY)

Measured by `python -m asdrvck.signoff --drc --lvs --netgen --decks CELL...` (`make signoff`); run times per cell in build/signoff/timing.md.

| cell | DRC markers | DRC rules hit | LVS (kit, deep) | netgen | domains | pins | sym |
|---|---|---|---|---|---|---|---|
| bias | 0 | - | match | match | 0 | 0 | – |
| bias_aux | 0 | - | match | match | 0 | 0 | – |
| hyb_isrc | 0 | - | match | match | 0 | 0 | 0 |
| hybrid_tx | 0 | - | match | match | 0 | 0 | – |
| ls_dn | 0 | - | match | match | 0 | 0 | – |
| ls_up | 0 | - | match | match | 0 | 0 | – |
| lshift | 0 | - | match | match | 0 | 0 | – |
| lvds_c | 0 | - | match | match | 0 | 0 | – |
| lvds_cmfb | 0 | - | match | match | 0 | 0 | – |
| lvds_rx | 0 | - | match | match | 0 | 0 | – |
| lvds_tx | 0 | - | match | match | 0 | 0 | 0 |
| rterm_rppd | 0 | - | match | match | 0 | 0 | 0 |
| rterm_rsil | 0 | - | match | match | 0 | 0 | 0 |
| vm_driver | 0 | - | match | match | 0 | 0 | – |
| vm_ea | 0 | - | match | match | 0 | 0 | – |
| vm_ea_p | 0 | - | match | match | 0 | 0 | – |
| vm_slice | 0 | - | match | match | 0 | 0 | – |
