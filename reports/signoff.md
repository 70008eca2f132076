# Sign-off: kit DRC (run_drc.py, all rules but density), kit LVS (run_lvs.py, deep), Magic extraction + netgen, our decks (findings; sym on the cells that declare SYMMETRY)

Measured by `python -m asdrvck.signoff` on 2026-12-16.

| cell | DRC markers | DRC rules hit | DRC s | LVS (kit, deep) | LVS s | netgen | netgen s | domains | pins | sym |
|---|---|---|---|---|---|---|---|---|---|---|
| bias | 0 | - | 17 | match | 4 | match | 1 | 0 | 0 | – |
| hyb_isrc | 0 | - | 16 | match | 5 | match | 4 | 0 | 0 | 0 |
| lshift | 0 | - | 20 | match | 5 | match | 2 | 0 | 0 | – |
| lvds_c | 0 | - | 23 | match | 5 | match | 10 | 0 | 0 | 0 |
| lvds_rx | 0 | - | 21 | match | 5 | match | 3 | 0 | 0 | – |
| lvds_tx | 0 | - | 19 | match | 4 | match | 5 | 0 | 0 | 0 |
| rterm_rppd | 0 | - | 15 | match | 4 | match | 1 | 0 | 0 | 0 |
| rterm_rsil | 0 | - | 15 | match | 4 | match | 1 | 0 | 0 | 0 |
| vm_ea | 0 | - | 18 | match | 4 | match | 4 | 0 | 0 | – |
| vm_ea_p | 0 | - | 17 | match | 4 | match | 3 | 0 | 0 | – |
| vm_slice | 0 | - | 16 | match | 4 | match | 3 | 0 | 0 | – |
