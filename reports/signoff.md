# Sign-off: kit DRC (run_drc.py, all rules but density), kit LVS (run_lvs.py, deep), Magic extraction + netgen, our decks (findings; sym on the cells that declare SYMMETRY)

Measured by `python -m asdrvck.signoff` on 2026-12-16.

| cell | DRC markers | DRC rules hit | DRC s | LVS (kit, deep) | LVS s | netgen | netgen s | domains | pins | sym |
|---|---|---|---|---|---|---|---|---|---|---|
| bias | 0 | - | 29 | match | 7 | match | 4 | 0 | 0 | – |
| hyb_isrc | 0 | - | 27 | match | 6 | match | 8 | 0 | 0 | 0 |
| lshift | 0 | - | 33 | match | 6 | match | 5 | 0 | 0 | – |
| lvds_c | 0 | - | 37 | match | 5 | match | 19 | 0 | 0 | 0 |
| lvds_rx | 0 | - | 32 | match | 5 | match | 8 | 0 | 0 | – |
| lvds_tx | 0 | - | 31 | match | 5 | match | 10 | 0 | 0 | 0 |
| rterm_rppd | 0 | - | 23 | match | 5 | match | 3 | 0 | 0 | 0 |
| rterm_rsil | 0 | - | 23 | match | 4 | match | 7 | 0 | 0 | 0 |
| vm_ea | 0 | - | 30 | match | 6 | match | 9 | 0 | 0 | – |
| vm_ea_p | 0 | - | 29 | match | 5 | match | 6 | 0 | 0 | – |
| vm_slice | 0 | - | 29 | match | 5 | match | 6 | 0 | 0 | – |
