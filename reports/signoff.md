# Sign-off: kit DRC (run_drc.py, all rules but density), kit LVS (run_lvs.py, deep), Magic extraction + netgen, our decks (findings; sym on the cells that declare SYMMETRY)

Measured by `python -m asdrvck.signoff` on 2026-12-16.

| cell | DRC markers | DRC rules hit | DRC s | LVS (kit, deep) | LVS s | netgen | netgen s | domains | pins | sym |
|---|---|---|---|---|---|---|---|---|---|---|
| lshift | 0 | - | 27 | match | 5 | match | 6 | 0 | 0 | – |
| lvds_tx | 0 | - | 25 | match | 5 | match | 9 | 0 | 0 | 0 |
| rterm_rppd | 0 | - | 21 | match | 5 | match | 3 | 0 | 0 | 0 |
| rterm_rsil | 0 | - | 20 | match | 5 | match | 7 | 0 | 0 | 0 |
| vm_slice | 0 | - | 22 | match | 5 | match | 6 | 0 | 0 | – |
