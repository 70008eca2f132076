* proof_eye_hyb: transient eye of the hybrid_tx lane, PRBS7 (prbs.inc from the harness) on A, AB its complement
* (0 / VDDIO, edges UI / 10), pads into a lossless 50 ohm line pair (T, 1 ns) terminated in 100 ohm (2 x 50 ohm
* to a centre tap held by 1 nF). Bias as proof_hyb_dc. Writes eye.txt (time, far-end differential voltage).
.include setup.inc
.include prbs.inc
.options klu method=gear rshunt=1e12
* rshunt: 1 Tohm from every node to ground (3 pA at 3.3 V): the Magic R+C netlists leave ~25 capacitor-only nodes
* (e.g. the lane's edge guard-ring strips, flagged FLOATING by Magic); without it the operating point is singular
* (gmin and source stepping fail, ngspice falls back to its transient op). As sim/mc_hyb.cir, sim/vm_loop.py.
VDD VDDIO 0 {vio}
VDL VDD 0 1.2
XB VBP VBN VDDIO vmbias
XBI VBNI VDDIO isrcbias ion=1
* data through 50 ohm (a pre-driver's output resistance; an ideal source stalled the kpex transient)
BA AX 0 V={vio/2}*(1 + V(PR))
BAB ABX 0 V={vio/2}*(1 - V(PR))
RA AX A 50
RAB ABX AB 50
X1 VDDIO 0 VDD 0 A AB PP PN VBP VBN VBP VBN VBNI hybrid_tx
* ABS=1e6 on the lines (2026-12-16): ngspice's lossless line (TRA) schedules a breakpoint one TD after any timepoint
* where the slope of its port wave changes by >= REL * max slope + ABS (REL 1, ABS 1 V/s by default). On a settled
* plateau the wave creeps (5e5 V/s on the vm plateau at 130 ns) and numerical noise flips its slope, which sets such
* breakpoints one TD (1 ns = the step limit here) after the last point: the next step then ends a rounding error
* short of one, ngspice restarts at 0.1 x that gap (dctran.c) and climbs back (seen on the extracted vm_driver: ~40
* points within 1e-20 s of each 1 ns step point from 105 ns on); one of those 1e-21 s steps fails ('timestep too
* small' at 102-185 ns, trouble with vdl#branch or vbp) or the run crawls (1 ns/min). ABS = 1e6 V/s (1 mV/ns)
* keeps every data-edge corner (slopes >= 5e7 V/s: the slew-limited vm edges, 0.05-0.2 V/ns) as a breakpoint
* and drops the noise ones; the line (Z0, TD, lossless) and every tolerance of the solution (reltol, abstol,
* vntol, trtol, step limit) are unchanged.
T1 PP 0 FP 0 Z0=50 TD=1n ABS=1e6
T2 PN 0 FN 0 Z0=50 TD=1n ABS=1e6
RFP FP CT 50
RFN FN CT 50
CCT CT 0 1n
.control
tran $&ui2 $&tstop 0 $&ui2
let vdiff = v(fp) - v(fn)
wrdata eye.txt vdiff
let vmax = maximum(vdiff)
echo "PROOF vmax $&vmax"
.endc
.end
