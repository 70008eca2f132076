* mc_lvds_tx: Monte Carlo of lvds_tx (conventional LVDS driver, paper 001 driver A), run by asdrvck/mc.py.
* setup.inc (written by asdrvck/mc.py): the kit's statistical .lib sections (mos_tt_mismatch + res/cap _mismatch,
* or mos_tt_stat + res/cap _stat: never both), .param vio ..., the netlist under test (Magic R+C, subckt lvds_tx,
* LEF pin order) and .csparam nsamp / seed. Bias outside the cell as sim/proof_eye_lvds.spice: 3.5 mA into a
* replica of the current source, VBN from a behavioural common-mode loop to 1.2 V; bench devices mm_ok=0 (only the
* cell's devices draw mismatch). Data DP / DN complementary through 50 ohm (a pre-driver's output resistance),
* V(PR) = -1 / +1. Load: 100 ohm across OUTP-OUTN, 1 pF from each output to ground.
* Levels are printed as mV (floor) plus the rest in uV (name_u): ngspice echoes 6 digits.
* Per sample (mc_source redraws every instance; setseed fixes the sequence):
*   two operating points, PR = +1 (H) and -1 (L): V_OD and V_OS in each state
*   transient: DP rises at 0.2 ns and falls at 1.2 ns (50 ps edges); each output's threshold is the middle of its
*   own two DC levels; skew = t(OUTP crosses) - t(OUTN crosses), rising DP edge (skr) and falling (skf).
.include setup.inc
* rshunt: 1e12 ohm from every node to ground (3 pA at 3.3 V), for the extracted nets that reach no device (singular
* matrix, and a failed operating point in 1 of 20 lvds_tx samples without it)
.options klu method=gear rshunt=1e12
VDD VDDIO 0 {vio}
VZ VDD 0 0
IREF VBP 0 3.5m
XREF VBP VBP VDDIO VDDIO sg13_hv_pmos w=240u l=0.5u ng=12 mm_ok=0
BCM VBNX 0 V=1.0 + 20*((V(OUTP)+V(OUTN))/2 - 1.2)
RCM VBNX VBN 1k
CCM VBN 0 1n
* data state: VST (DC, altered for the two operating points) in series with VPT (PWL, 0 at t = 0: ngspice's
* transient op, its fallback when Newton fails, takes a PWL source's t = 0 value, not the altered DC one)
VST PRS 0 DC -1
VPT PR PRS DC 0 PWL(0 0 0.2n 0 0.25n 2 1.2n 2 1.25n 0)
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
  alter VST dc=1
  op
  let mcv = v(outp)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set vph = "$&mcf"
  set vph_u = "$&mcr"
  let mcv = v(outn)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set vnh = "$&mcf"
  set vnh_u = "$&mcr"
  alter VST dc=-1
  op
  let mcv = v(outp)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set vpl = "$&mcf"
  set vpl_u = "$&mcr"
  let mcv = v(outn)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set vnl = "$&mcf"
  set vnl_u = "$&mcr"
  let x = ($vph + $vph_u/1e3 + $vpl + $vpl_u/1e3)/2e3
  set thp = "$&x"
  let x = ($vnh + $vnh_u/1e3 + $vnl + $vnl_u/1e3)/2e3
  set thn = "$&x"
  tran 5p 2.2n 0 10p
  meas tran tp1 when v(outp)=$thp cross=1
  meas tran tn1 when v(outn)=$thn cross=1
  meas tran tp2 when v(outp)=$thp cross=2
  meas tran tn2 when v(outn)=$thn cross=2
  let skr = tp1 - tn1
  let skf = tp2 - tn2
  echo "MC $&k vph=$vph vph_u=$vph_u vnh=$vnh vnh_u=$vnh_u vpl=$vpl vpl_u=$vpl_u vnl=$vnl vnl_u=$vnl_u skr=$&skr skf=$&skf"
  destroy all
  let k = k + 1
end
.endc
.end
