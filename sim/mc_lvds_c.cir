* mc_lvds_c: Monte Carlo of lvds_c (current-reuse LVDS driver, paper 001 driver C: U and D ports), run by
* asdrvck/mc.py (setup.inc: the kit's statistical .lib sections, the Magic R+C netlist, .csparam nsamp / seed).
* Bias as sim/proof_lvdsc_im.spice: I_M into a replica of the current source MCS (240 / 0.5), I_M / 40 x 1.06 into
* the sink's 1 : 40 replica (4 / 0.8), VCM from a behavioural loop on the ports' mean; bench devices mm_ok=0.
* Data DP / DN complementary through 50 ohm, V(PR) = -1 / +1. Loads: 100 ohm across each port, 1 pF per output.
* Per sample: operating points at PR = +1 / -1 (each output's two levels: V_OD, V_OS per port and state);
* transient, DP rising at 0.2 ns and falling at 1.2 ns: skew = t(P output crosses the middle of its levels) -
* t(N output crosses), per port (U, D) and edge (r, f).
.include setup.inc
.options klu method=gear
VDD VDDIO 0 {vio}
VDR VDDR 0 {vio}
IBP VBP 0 {im}
XRP VBP VBP VDDR VDDR sg13_hv_pmos w=240u l=0.5u ng=12 mm_ok=0
IBN VDDR VBN {1.06*im/40}
XRN VBN VBN 0 0 sg13_hv_nmos w=4u l=0.8u ng=1 mm_ok=0
BCM VCMX 0 V=2.8 - 10*((V(OUTUP)+V(OUTUN)+V(OUTDP)+V(OUTDN))/4 - V(VDDIO)/2)
RCM VCMX VCM 1k
CCM VCM 0 1n
VPR PR 0 DC -1 PWL(0 -1 0.2n -1 0.25n 1 1.2n 1 1.25n -1)
BDP DPX 0 V={vio/2}*(1 + V(PR))
BDN DNX 0 V={vio/2}*(1 - V(PR))
RDP DPX DP 50
RDN DNX DN 50
XC VDDIO 0 VDDIO 0 OUTUP OUTDP OUTUN OUTDN DN DP VBN VCM VBP lvds_c
RLU OUTUP OUTUN 100
RLD OUTDP OUTDN 100
C1 OUTUP 0 1p
C2 OUTUN 0 1p
C3 OUTDP 0 1p
C4 OUTDN 0 1p
.control
setseed $&seed
let k = 0
while k < nsamp
  mc_source
  alter VPR dc=1
  op
  let mcv = v(outup)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set uph = "$&mcf"
  set uph_u = "$&mcr"
  let mcv = v(outun)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set unh = "$&mcf"
  set unh_u = "$&mcr"
  let mcv = v(outdp)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set dph = "$&mcf"
  set dph_u = "$&mcr"
  let mcv = v(outdn)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set dnh = "$&mcf"
  set dnh_u = "$&mcr"
  alter VPR dc=-1
  op
  let mcv = v(outup)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set upl = "$&mcf"
  set upl_u = "$&mcr"
  let mcv = v(outun)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set unl = "$&mcf"
  set unl_u = "$&mcr"
  let mcv = v(outdp)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set dpl = "$&mcf"
  set dpl_u = "$&mcr"
  let mcv = v(outdn)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set dnl = "$&mcf"
  set dnl_u = "$&mcr"
  let x = ($uph + $uph_u/1e3 + $upl + $upl_u/1e3)/2e3
  set thup = "$&x"
  let x = ($unh + $unh_u/1e3 + $unl + $unl_u/1e3)/2e3
  set thun = "$&x"
  let x = ($dph + $dph_u/1e3 + $dpl + $dpl_u/1e3)/2e3
  set thdp = "$&x"
  let x = ($dnh + $dnh_u/1e3 + $dnl + $dnl_u/1e3)/2e3
  set thdn = "$&x"
  tran 5p 2.2n 0 10p
  meas tran tup1 when v(outup)=$thup cross=1
  meas tran tun1 when v(outun)=$thun cross=1
  meas tran tup2 when v(outup)=$thup cross=2
  meas tran tun2 when v(outun)=$thun cross=2
  meas tran tdp1 when v(outdp)=$thdp cross=1
  meas tran tdn1 when v(outdn)=$thdn cross=1
  meas tran tdp2 when v(outdp)=$thdp cross=2
  meas tran tdn2 when v(outdn)=$thdn cross=2
  let skur = tup1 - tun1
  let skuf = tup2 - tun2
  let skdr = tdp1 - tdn1
  let skdf = tdp2 - tdn2
  echo "MC $&k uph=$uph uph_u=$uph_u unh=$unh unh_u=$unh_u upl=$upl upl_u=$upl_u unl=$unl unl_u=$unl_u dph=$dph dph_u=$dph_u dnh=$dnh dnh_u=$dnh_u dpl=$dpl dpl_u=$dpl_u dnl=$dnl dnl_u=$dnl_u skur=$&skur skuf=$&skuf skdr=$&skdr skdf=$&skdf"
  destroy all
  let k = k + 1
end
.endc
.end
