* mc_lvds_tx: Monte Carlo of lvds_tx (conventional LVDS driver, paper 001 driver A), run by asdrvck/mc.py.
* setup.inc (written by asdrvck/mc.py): the kit's statistical .lib sections (mos_tt_mismatch + res/cap _mismatch,
* or mos_tt_stat + res/cap _stat: never both), .param vio ..., the netlist under test (Magic R+C, subckt lvds_tx,
* LEF pin order) and .csparam nsamp / seed. Bias outside the cell as sim/proof_eye_lvds.spice: 3.5 mA into a
* replica of the current source, VBN from a behavioural common-mode loop to 1.2 V; bench devices mm_ok=0 (only the
* cell's devices draw mismatch). Data DP / DN complementary through 50 ohm (a pre-driver's output resistance),
* V(PR) = -1 / +1. Load: 100 ohm across OUTP-OUTN, 1 pF from each output to ground.
* Per sample (mc_source redraws every instance; setseed fixes the sequence):
*   two operating points, PR = +1 (H) and -1 (L): V_OD and V_OS in each state
*   transient: DP rises at 0.2 ns and falls at 1.2 ns (50 ps edges); each output's threshold is the middle of its
*   own two DC levels; skew = t(OUTP crosses) - t(OUTN crosses), rising DP edge (skr) and falling (skf).
.include setup.inc
.options klu method=gear
VDD VDDIO 0 {vio}
VZ VDD 0 0
IREF VBP 0 3.5m
XREF VBP VBP VDDIO VDDIO sg13_hv_pmos w=240u l=0.5u ng=12 mm_ok=0
BCM VBNX 0 V=1.0 + 20*((V(OUTP)+V(OUTN))/2 - 1.2)
RCM VBNX VBN 1k
CCM VBN 0 1n
VPR PR 0 DC -1 PWL(0 -1 0.2n -1 0.25n 1 1.2n 1 1.25n -1)
BDP DPX 0 V={vio/2}*(1 + V(PR))
BDN DNX 0 V={vio/2}*(1 - V(PR))
RDP DPX DP 50
RDN DNX DN 50
X1 VDDIO 0 VDD 0 OUTP DN OUTN DP VBN VBP lvds_tx
RL OUTP OUTN 100
CP OUTP 0 1p
CN OUTN 0 1p
.control
setseed $&seed
let k = 0
while k < nsamp
  mc_source
  alter VPR dc=1
  op
  let x = v(outp)
  set vph = "$&x"
  let x = v(outn)
  set vnh = "$&x"
  alter VPR dc=-1
  op
  let x = v(outp)
  set vpl = "$&x"
  let x = v(outn)
  set vnl = "$&x"
  let x = ($vph + $vpl)/2
  set thp = "$&x"
  let x = ($vnh + $vnl)/2
  set thn = "$&x"
  tran 5p 2.2n 0 10p
  meas tran tp1 when v(outp)=$thp cross=1
  meas tran tn1 when v(outn)=$thn cross=1
  meas tran tp2 when v(outp)=$thp cross=2
  meas tran tn2 when v(outn)=$thn cross=2
  let skr = tp1 - tn1
  let skf = tp2 - tn2
  echo "MC $&k vph=$vph vnh=$vnh vpl=$vpl vnl=$vnl skr=$&skr skf=$&skf"
  destroy all
  let k = k + 1
end
.endc
.end
