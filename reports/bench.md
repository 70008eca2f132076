# Bench: the four asdrvck decks vs the kit's DRC

Measured by `make bench` on 2026-12-16, 8 usable cores (8 in the machine), one run.

| what (all 45 sg13g2_io cells) | seconds, 8 processes (summed over cells) | seconds, 1 process |
|---|---|---|
| asdrvck device/net extraction shared by sym, domains and skew (once per cell) | 23.3 | 19.2 |
| asdrvck sym | 1.8 | 0.7 |
| asdrvck domains | 0.0 | 0.0 |
| asdrvck pins | 0.4 | 0.3 |
| asdrvck skew | 0.5 | 0.4 |
| **all four decks, all cells (elapsed, incl. reading the GDS and starting the workers)** | **6.2** | **20.8** |
| kit `run_drc.py --no_density` on sg13g2_IOPadOut30mA alone | 35.7 | |

Ratio kit DRC (one cell) / our four decks (all cells): **5.78** with 8 processes, 1.72 in one process (> 1 means the decks are faster).
