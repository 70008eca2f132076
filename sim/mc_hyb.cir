* mc_hyb: Monte Carlo of the hybrid_tx lane (paper 000 Fig. 6), run by asdrvck/mc.py (setup.inc: the kit's
* statistical .lib sections, the Magic R+C netlist, vmbias / isrcbias as sim/proof_hyb_dc.spice, .csparam).
* Data A / AB complementary 0 / VDDIO (ideal, 50 ps edges); pads into 2 x 50 ohm to VCM = VDDIO / 2.
* Per sample: operating points with A high (H) and low (L): PADP / PADN levels (V_OD, V_OS per state);
* transient, A rising at 0.3 ns and falling at 2.0 ns: skew = t(PADP crosses the middle of its two DC levels) -
* t(PADN crosses the middle of its levels), rising (skr) and falling (skf) edge of A.
.include setup.inc
* rshunt: 1e12 ohm from every node to ground (3 pA at 3.3 V), for the extracted nets that reach no device (singular
* matrix, and a failed operating point in 1 of 20 lvds_tx samples without it)
.options klu method=gear rshunt=1e12
VDD VDDIO 0 {vio}
VDL VDD 0 1.2
VCM VCM 0 {vio/2}
XB VBP VBN VDDIO vmbias
XBI VBNI VDDIO isrcbias ion=1
* data state: VAS / VABS (DC, altered for the two operating points) in series with VAP / VABP (PWL, 0 at t = 0:
* ngspice's transient op, its fallback when Newton fails, takes a PWL source's t = 0 value, not the DC one)
VAS A1 0 DC 0
VAP A A1 DC 0 PWL(0 0 0.3n 0 0.35n {vio} 2n {vio} 2.05n 0)
VABS AB1 0 DC {vio}
VABP AB AB1 DC 0 PWL(0 0 0.3n 0 0.35n {-vio} 2n {-vio} 2.05n 0)
X1 VDDIO 0 VDD 0 A AB PP PN VBP VBN VBP VBN VBNI hybrid_tx
RLP PP VCM 50
RLN PN VCM 50
.control
setseed $&seed
let k = 0
while k < nsamp
  mc_source
  alter VAS dc=$&vio
  alter VABS dc=0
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
  alter VAS dc=0
  alter VABS dc=$&vio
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
  let x = ($vph + $vph_u/1e3 + $vpl + $vpl_u/1e3)/2e3
  set thp = "$&x"
  let x = ($vnh + $vnh_u/1e3 + $vnl + $vnl_u/1e3)/2e3
  set thn = "$&x"
  tran 5p 3.2n 0 20p
  meas tran tp1 when v(pp)=$thp cross=1
  meas tran tn1 when v(pn)=$thn cross=1
  meas tran tp2 when v(pp)=$thp cross=2
  meas tran tn2 when v(pn)=$thn cross=2
  let skr = tp1 - tn1
  let skf = tp2 - tn2
  echo "MC $&k vph=$vph vph_u=$vph_u vnh=$vnh vnh_u=$vnh_u vpl=$vpl vpl_u=$vpl_u vnl=$vnl vnl_u=$vnl_u skr=$&skr skf=$&skf"
  destroy all
  let k = k + 1
end
.endc
.end
