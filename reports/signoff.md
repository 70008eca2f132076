# Sign-off: kit DRC (run_drc.py, all rules but density) and LVS (run_lvs.py, deep)

Measured by `python -m asdrvck.signoff` on 2026-12-16.

| cell | DRC markers | DRC rules hit | DRC s | LVS (kit, deep) | LVS s |
|---|---|---|---|---|---|
| rterm_rppd | 0 | - | 19 | match | 4 |
| rterm_rsil | 0 | - | 19 | match | 4 |
| vm_slice | 0 | - | 21 | match | 4 |
