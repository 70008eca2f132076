* mc_isrc: Monte Carlo of hyb_isrc, the switched current-source slice of the hybrid_tx lane (paper 000 Fig. 6,
* eq. 9), run by asdrvck/mc.py: the slice-level stand-in for the lane's P/N skew (the lane's transient costs about
* 90 s per sample on its Magic R+C netlist, reports/mc.md). setup.inc: the kit's statistical .lib sections, the Magic
* R+C netlist of hyb_isrc, isrcbias (I_A / 20 into a one-finger replica of tail + switch, mm_ok=0) and .csparam.
* X and Y each see the line node of the lane: 25 ohm to VCM = VDDIO / 2 (the voltage-mode half's 5 + 45 ohm source
* in parallel with the 50 ohm load, as in hybrid_tx). A / AB complementary 0 / VDDIO, ideal, 50 ps edges.
* Per sample: operating points with A high (H) / low (L): X and Y levels; transient, A rising at 0.3 ns and falling at
* 1.5 ns: skew = t(X crosses the middle of its levels) - t(Y crosses the middle of its levels), skr / skf.
.include setup.inc
* no KLU: with KLU the transient of this small netlist stops at t = 0 ("timestep too small", node vbni)
* rshunt: 1e12 ohm from every node to ground (3 pA at 3.3 V), for the extracted nets that reach no device (singular
* matrix, and a failed operating point in 1 of 20 lvds_tx samples without it)
.options method=gear rshunt=1e12
VDD VDDIO 0 {vio}
VCM VCM 0 {vio/2}
XBI VBNI VDDIO isrcbias ion=1
* data state: VAS / VABS (DC, altered for the two operating points) in series with VAP / VABP (PWL, 0 at t = 0:
* ngspice's transient op, its fallback when Newton fails, takes a PWL source's t = 0 value, not the DC one)
VAS A1 0 DC 0
VAP A A1 DC 0 PWL(0 0 0.3n 0 0.35n {vio} 1.5n {vio} 1.55n 0)
VABS AB1 0 DC {vio}
VABP AB AB1 DC 0 PWL(0 0 0.3n 0 0.35n {-vio} 1.5n {-vio} 1.55n 0)
X1 VDDIO 0 VDDIO 0 X AB Y A VBNI hyb_isrc
RX X VCM 25
RY Y VCM 25
.control
setseed $&seed
let k = 0
while k < nsamp
  mc_source
  alter VAS dc=$&vio
  alter VABS dc=0
  op
  let mcv = v(x)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set vph = "$&mcf"
  set vph_u = "$&mcr"
  let mcv = v(y)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set vnh = "$&mcf"
  set vnh_u = "$&mcr"
  alter VAS dc=0
  alter VABS dc=$&vio
  op
  let mcv = v(x)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set vpl = "$&mcf"
  set vpl_u = "$&mcr"
  let mcv = v(y)*1e3
  let mcf = floor(mcv)
  let mcr = (mcv - mcf)*1e3
  set vnl = "$&mcf"
  set vnl_u = "$&mcr"
  let x = ($vph + $vph_u/1e3 + $vpl + $vpl_u/1e3)/2e3
  set thp = "$&x"
  let x = ($vnh + $vnh_u/1e3 + $vnl + $vnl_u/1e3)/2e3
  set thn = "$&x"
  tran 5p 2.5n 0 5p
  meas tran tp1 when v(x)=$thp cross=1
  meas tran tn1 when v(y)=$thn cross=1
  meas tran tp2 when v(x)=$thp cross=2
  meas tran tn2 when v(y)=$thn cross=2
  let skr = tp1 - tn1
  let skf = tp2 - tn2
  echo "MC $&k vph=$vph vph_u=$vph_u vnh=$vnh vnh_u=$vnh_u vpl=$vpl vpl_u=$vpl_u vnl=$vnl vnl_u=$vnl_u skr=$&skr skf=$&skf"
  destroy all
  let k = k + 1
end
.endc
.end
