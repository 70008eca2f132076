* mc_lvds_c: Monte Carlo of lvds_c (current-reuse LVDS driver, paper 001 driver C: U and D ports), run by
* asdrvck/mc.py (setup.inc: the kit's statistical .lib sections, the Magic R+C netlist, .csparam nsamp / seed).
* Bias as sim/proof_lvdsc_im.spice: the cell has its own two common-mode loops and makes its VBN; its one bias
* input VBP from 100 uA (the bias cell's IREF) into a copy of bias's diode MPD (6.86 / 0.50); bench devices mm_ok=0.
* Data DP / DN complementary through 50 ohm, V(PR) = -1 / +1. Loads: 100 ohm across each port, 1 pF per output.
* Per sample: operating points at PR = +1 / -1 (each output's two levels: V_OD, V_OS per port and state);
* transient, DP rising at 0.2 ns and falling at 1.2 ns: skew = t(P output crosses the middle of its levels) -
* t(N output crosses), per port (U, D) and edge (r, f).
.include setup.inc
* rshunt: 1e12 ohm from every node to ground (3 pA at 3.3 V), for the extracted nets that reach no device (singular
* matrix, and a failed operating point in 1 of 20 lvds_tx samples without it)
.options klu method=gear rshunt=1e12
VDD VDDIO 0 {vio}
VDL VDD 0 1.2
IBP VBP 0 100u
XRP VBP VBP VDDIO VDDIO sg13_hv_pmos w=6.86u l=0.5u ng=2 mm_ok=0
* data state: VST (DC, altered for the two operating points) in series with VPT (PWL, 0 at t = 0: ngspice's
* transient op, its fallback when Newton fails, takes a PWL source's t = 0 value, not the altered DC one)
VST PRS 0 DC -1
VPT PR PRS DC 0 PWL(0 0 0.2n 0 0.25n 2 1.2n 2 1.25n 0)
BDP DPX 0 V={vio/2}*(1 + V(PR))
BDN DNX 0 V={vio/2}*(1 - V(PR))
RDP DPX DP 50
RDN DNX DN 50
* ports (LEF order): VDDIO VSSIO VDD VSS OUTUP OUTUN OUTDP OUTDN DN DP VBP
XC VDDIO 0 VDD 0 OUTUP OUTUN OUTDP OUTDN DN DP VBP lvds_c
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
  alter VST dc=1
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
  alter VST dc=-1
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
