# Current-density deck (`asdrvck density`) — findings

Measured 2026-12-16 on this machine (KLayout Python 0.30.12, networkx max-flow), kit `$PDK_ROOT/ihp-sg13g2`.
Cells as built from main (`build/*.gds`, before the pad-ring merge a779f3f) and rebuilt after it
(`asdrvck build cells/{vm_slice,hyb_isrc,rterm_rppd,rterm_rsil}.py -o build/density/cells`): the same figures.
Times are wall-clock of one CLI run.

## The limit table

`make density-table` = `.venv/bin/python -m asdrvck.density --table asdrvck/data/jmax.csv` reads the kit's
`libs.doc/doc/SG13G2_os_process_spec.pdf` (Rev. 1.2) with pypdf and writes every row of section 2.15
"Maximum Current Densities" (page 16; 11 years at 105 °C, condition A.v, page 24) and the resistor rows IMRPPD
(p. 11) and IMRHIGH (p. 12). From the PDF: Metal1 1 mA/µm (IMAXM1 0.36 mA for w 0.16–0.36 µm),
Metal2–5 2 mA/µm (0.6 mA for w 0.2–0.3 µm), TopMetal1 15, TopMetal2 16 mA/µm; Cont 0.3, Via1–4 0.4, TopVia1 1.4,
TopVia2 10 mA per cut; rppd 1.2, rhigh 0.6 mA/µm (values as in asdrvck/data/jmax.csv, not retyped here by hand
but copied from that file). `tests/test_density.py` re-reads the PDF and compares the file row for row, and compares
every `DCCURRENTDENSITY AVERAGE` of the tech LEF (13 layers, Metal1…TopMetal2, Via1…TopVia2) with the table: they
all agree. The LEF has no contact limit; the deck takes 0.3 mA per Cont from the spec.

## The model (what is assumed; details in asdrvck/density.py)

- The current given for a net (`--current NET=mA`) enters at the cell's LEF pin ports (all of them) and leaves
  through the source/drain diffusion of the net's NMOS fingers — and, checked separately, of its PMOS fingers (a
  driver pulls up or down, the full current goes through one side). Inside a group the current splits over the
  fingers by width. `NET=mA@OTHER` keeps only the devices whose other source/drain is on OTHER
  (e.g. `iovss=30@pad`: the pad driver's NMOS, not the level shifters on the same supply).
- The net's metal is cut into tiles; touching tiles exchange at most J × common edge length, a via/contact edge
  carries (cuts) × I_cut. Max-flow from the pin to the fingers; if it is smaller than the current, the minimum cut
  is marked (width or cut count, limit, current that must cross it), and every further cut of the same capacity
  in series. The flow chooses its own paths, so a pass is necessary, not sufficient (real current divides by
  resistance). The spec's fixed IMAX of minimum-width lines is not applied (J × w is lower: conservative).
- DC (average) limits only: the spec gives no RMS/peak limits, so switching currents are not covered.

## Our cells at their bench currents

| command | result | time |
|---|---|---|
| `asdrvck density build/hyb_isrc.gds --current X=25 --current Y=25 --current VSSIO=25` | exit 0, clean: 25.0 mA carried into 240 µm (X, Y) and 400 µm (VSSIO) | 4.2 s |
| `asdrvck density build/vm_slice.gds --current OUT=16.5 --current VDDIO=16.5 --current VSSIO=16.5` | exit 1: VDDIO, VSSIO clean; **OUT carries 16.00 mA < 16.5 mA** into the NMOS and the PMOS | 5.7 s |

**Finding on `vm_slice` (left to the cell's owner, not changed here):** the OUT trunk is Metal2 8.00 µm wide
(x 56–64; `cells/vm_slice.py`: "OUT trunk, Metal2, 8 um (16 mA)") and nothing runs in parallel with it between the
pin (y 178–180) and the drain straps: 8 µm × 2 mA/µm = 16.00 mA, 3 % under the driver's maximum
VDD/(4 Z0) = 16.5 mA. The deck marks 5 trunk sections on the NMOS path (y 56.0, 61.5, 64.0, 96.4, 105.2) and
1 on the PMOS path (y 105.2), each "Metal2 section 8.00 um wide, limit 16.00 mA"; at `--current OUT=16.0` it is
clean (tests/test_density.py::test_vm_slice_out_trunk_finding). A trunk ≥ 8.25 µm or a Metal3 strap in parallel
fixes it.

**Finding on `hyb_isrc` at its bench operating point:** with the current taken from ngspice instead of the nominal
25 mA, X is over. `tests/cases/density_hyb_op.spice` (the bias of sim/hyb_isrc_dc.spice, A low, 0 V ammeters on
X, Y, VSSIO) on the Magic R+C extracted netlist (`asdrvck.pex.extract('hyb_isrc')`), mos_tt, `op` + `write op.raw`;
then `asdrvck density build/hyb_isrc.gds --op op.raw --current "X=i(vmx)" --current "VSSIO=i(vms)"`:
I(VMX) = 25.25 mA (I(VMS) 25.25 mA, I(VMY) 1e-8 mA); exit 1, X carries 25.20 mA: "Metal2 section 12.60 um wide,
limit 25.20 mA … 25.25 mA must cross" (the X trunk, `TRUNK_W = 12.6 um` sized for 25.0 mA in cells/hyb_isrc.py);
VSSIO clean. 0.2 % over at tt; the cell docstring measured 25.2–25.5 mA over corners, so the trunk wants
≥ 12.8 µm. (tests/test_density.py::test_currents_from_extracted_operating_point: the deck fires on X exactly
when the bench current exceeds 25.20 mA.) Left to the cell's owner.

**Mended: `vm_slice` OUT** — the trunk is now 8.5 µm (17.0 mA): `asdrvck density build/vm_slice.gds --current
OUT=16.5` exits 0; at 17.5 mA it marks the trunk (tests/test_density.py::test_vm_slice_out_trunk). vm_slice,
vm_driver and hybrid_tx re-signed: kit DRC 0, kit LVS and netgen match.

**Finding on `rterm_rppd` / `rterm_rsil`** (the 45 Ω series terminations, in series with the driver's output,
so at the same 16.5 mA): `asdrvck density build/rterm_rppd.gds --current PADP=16.5 --current DP=16.5 --current
PADN=16.5 --current DN=16.5` exits 1 (1.7 s; rterm_rsil the same): each resistor head is one row of 53 contacts,
53 × 0.3 mA = 15.90 mA (PADP/PADN side, y 44.3), and the DP/DN head is reached through 24 Via1 plus 0.74 µm of
Metal2 beside them, 11.08 mA (rsil: 10.76 mA). The rppd body itself (18 µm × 1.2 mA/µm = 21.6 mA) is fine.
Left to the cells' owner (a second contact row and a Via1 array over the head).
**Mended (7eaf89f):** the generator gives one contact row per head, so the resistors are 20 µm
wide (~58 contacts per head) and the DP/DN trunk's Metal2 now covers the whole head (every Via1 fed from above):
`asdrvck density build/rterm_rppd.gds --current PADP=16.5 --current DP=16.5 --current PADN=16.5 --current DN=16.5`
exits 0 (rterm_rsil the same); tests/test_density.py::test_resistor_body follows the cell file's width.

Headroom (flow when far more is asked, `--current X=100 ...`; an upper bound of what the drawn wiring carries):
hyb_isrc X and Y 25.20 mA (the 12.6 µm Metal2 trunk), VSSIO 78.4 mA; vm_slice VSSIO 28.8 mA (72 Via2 cuts),
VDDIO 59.9 mA.

## Planted faults (tests/cases/fault_density_*.py, run by tests/test_faults.py)

| fault | command | marker |
|---|---|---|
| `fault_density_strap`: vm_slice's NMOS source strap (VSSIO, Metal3) 0.6 µm tall instead of 8.74 µm, its Via2/Via3 with it | `asdrvck density build/density/vm_slice_density_strap.gds --current VSSIO=16.5` | exit 1; over_limit "Via2 section 4 cut(s), limit 1.60 mA … 16.50 mA must cross" on the sliver (y 38.2–38.4); 4.7 s |
| `fault_density_via`: hyb_isrc's X trunk→strap Via2 array (513 cuts) cut to one | `asdrvck density build/density/hyb_isrc_density_via.gds --current X=25` | exit 1; over_limit "Via2 section 1 cut(s), limit 0.40 mA … 25.00 mA must cross" on the remaining cut (9.32, 54.25); 2.1 s |

The fault for vm_slice is on its VSSIO strap, not on OUT, because the clean OUT already fails at 16.5 mA (above):
a fault there could not pass the "clean cell passes" half of tests/test_faults.py. Both faults: the clean cell
with the same command exits 0. Derive the copies with `python tests/cases/fault_density_strap.py build build/density`.

## The kit's output pads at their rated currents

`asdrvck density $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds --cell sg13g2_IOPadOut<N>mA --lef
$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef --current pad=<N> --current iovdd=<N>@pad --current iovss=<N>@pad`
(in `make density`):

| pad | pad → NMOS | pad → PMOS | iovdd → PMOS | iovss → NMOS | time |
|---|---|---|---|---|---|
| IOPadOut4mA | 2.44 mA (Metal2 1.22 µm) | 1.22 mA (Metal2 0.61 µm) | 4.00 clean | 4.00 clean | 21 s |
| IOPadOut16mA | 9.76 mA (Metal2 4.88 µm) | 4.88 mA (Metal2 2.44 µm) | 16.00 clean | 15.70 (Cont, 39 cuts 11.70 mA < 12.00 mA) | 27 s |
| IOPadOut30mA | 9.76 mA (Metal2 4.88 µm) | 9.76 mA (Metal2 4.88 µm; 12 sections) | 30.00 clean | 29.30 (Cont, 91 cuts 27.30 < 28.00 mA) | 37 s |

(mA = what the drawn wiring carries to that device group; a figure below the rating is a finding.) On the pad side
the kit's drivers hang on 0.61 µm Metal2 lines from the pad pin (cross-sections of the pad net's Metal2 at
y = 5, 40, 65: 4 mA pad one line, x 39.7–40.3; 16 mA four, 2.44 µm; 30 mA eight, 4.88 µm). The wide Metal2 beside
them in the 4 and 16 mA pads (x 43.6–53.9, 48.1–53.9) goes to the ESD diodes; below the PMOS the current can
also cross over through the diodes' Metal1 bars, hence twice the line width on the NMOS side (1.22, 4.88 µm). So by the spec's DC (average) electromigration limits the kit pads cannot sink or source
their rated current continuously; the ratings are drive strengths (the 30 mA pad sinks ~12.5 mA at 0.4 V,
shared/notes/sg13g2_io.md) for switching signals, whose average current is far lower. The deck has no RMS/peak
limit to check them against (the spec gives none). Markers: build/density/IOPadOut*mA.density.lyrdb.

## Not done / limits

- Currents from an ngspice operating point: only voltage-source currents (`i(VSRC)`, put a 0 V source on the pin);
  device terminal currents from the raw file are not mapped to layout devices.
- Per-terminal currents other than `NET=mA@OTHER`; unlabelled internal nets (e.g. hyb_isrc's tail node T) cannot be
  named and are not checked.
- Lanes (vm_driver, hybrid_tx) and the lvds_* cells not run. rhigh is in the table, but the shared extraction
  (asdrvck.netlist) knows rppd and rsil only.
- The IMAX plateau of minimum-width lines is not applied (conservative), see the model.
