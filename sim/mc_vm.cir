* mc_vm: Monte Carlo of the vm_driver lane (paper 000 Fig. 4), run by asdrvck/mc.py (setup.inc: the kit's
* statistical .lib sections, the Magic R+C netlist, vmbias as sim/proof_vm_dc.spice, .csparam nsamp / seed).
* Input current +-i0 = 1 mA into INP (INN the opposite; V(VI) in mA), pads into 2 x 50 ohm to VCM = VDDIO / 2.
* Per sample:
*   operating points at VI = +1 (H) and -1 (L): PADP / PADN levels (V_OD, V_OS per state);
*   operating point at VI = 0: iq, quiescent current per half, as sim/proof_vm_dc.spice:
*     (I(VDDIO of the lane) - pad current - 2 I_B,n - 2 I_B,p - V_C divider) / 2;
*   AC at VI = 0, differential input current: P/N delay mismatch (small signal) at f = 62.5 MHz (the fundamental
*   of the 8 ns UI of the lane's eye, asdrvck/proof.py EYE): sk62 = -(phase(PADP) - phase(-PADN)) / (2 pi f),
*   i.e. delay(PADP) - delay(PADN); gain ratio |PADP| / |PADN| - 1 (gr1).
* (A large-signal step of the lane takes > 6 ns to cross the middle at 1 mA (the Miller-compensated loop slews),
* about 3 s of ngspice per ns on this netlist: see reports/mc.md for why the lane's skew is small-signal.)
.include setup.inc
* gminsteps=0 srcsteps=0: the lanes operating point is found by ngspices transient op (gmin and source
* stepping both fail on this netlist and cost ~2 s each before it falls back to it)
.options klu gminsteps=0 srcsteps=0
.param i0=1m
VDD VDDIO 0 {vio}
VDL VDD 0 1.2
VCM VCM 0 {vio/2}
XB VBP VBN VDDIO vmbias
V1 VDDIO1 0 {vio}
VI VI 0 DC 0 AC 1
BIP 0 INP I={i0}*V(VI)
BIN 0 INN I={-i0}*V(VI)
X1 VDDIO1 0 VDD 0 INP INN PP PN VBP VBN VBP VBN vm_driver
RLP PP VCM 50
RLN PN VCM 50
.control
setseed $&seed
let k = 0
while k < nsamp
  mc_source
  alter VI dc=1
  op
  let mcv = v(pp)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set vph = "$&mcf"
  set vph_u = "$&mcr"
  let mcv = v(pn)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set vnh = "$&mcf"
  set vnh_u = "$&mcr"
  alter VI dc=-1
  op
  let mcv = v(pp)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set vpl = "$&mcf"
  set vpl_u = "$&mcr"
  let mcv = v(pn)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set vnl = "$&mcf"
  set vnl_u = "$&mcr"
  alter VI dc=0
  op
  let iout = abs((v(pp) - v(vcm))/50) + abs((v(pn) - v(vcm))/50)
  let x = (i(V1)*(-1) - iout - 2*ibp - 2*ibn - vio/rvc)/2
  set iq = "$&x"
  ac lin 1 62.5meg 62.5meg
  let r = v(pp)/(-v(pn))
  let x = -ph(r)/(2*pi*62.5e6)
  set sk62 = "$&x"
  let x = mag(r) - 1
  set gr1 = "$&x"
  echo "MC $&k vph=$vph vph_u=$vph_u vnh=$vnh vnh_u=$vnh_u vpl=$vpl vpl_u=$vpl_u vnl=$vnl vnl_u=$vnl_u iq=$iq sk62=$sk62 gr1=$gr1"
  destroy all
  let k = k + 1
end
.endc
.end
