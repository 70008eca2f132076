* bias + lvds_tx bench: the bias cell (IREF 100 uA in) drives lvds_tx's VBP/VBN; 100 ohm differential load.
* Device netlists: build/bias.spice and build/lvds_tx.spice (`asdrvck build cells/bias.py cells/lvds_tx.py`).
* Run (ngspice wants the kit's .spiceinit in the working directory):
*   export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2; d=$(mktemp -d); cp $PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit $d
*   (cd $d && ngspice -b /work/main/sim/bias_lvds_dc.spice)
* Corners: change mos_tt below to mos_ss / mos_ff / mos_sf / mos_fs.
* Printed per VDDIO: VOD, common mode, TOP, BOT, VBP, VBN, the loop current i(vm), and standalone copies of
* MCS (|Vds| = VDDIO - 1.9 V) and MSK (Vds = 0.9 V) on the same VBP / VBN: isrc, isnk (sink slightly below source).
.lib cornerMOShv.lib mos_tt
.include ../build/bias.spice
.include ../build/lvds_tx.spice
.param vio=3.3
VDD VDDIO 0 {vio}
VZ VDD 0 0
VS VSS 0 0
* chip-level reference: 100 uA into IREF (from VDDIO)
IREF VDDIO IREF 100u
* ports: VDDIO VSSIO VDD VSS IREF VBP VBN
XB VDDIO 0 VDD VSS IREF VBP VBN bias
VDP DP 0 DC {vio} PULSE(0 {vio} 0 50p 50p 950p 2n)
VDN DN 0 DC 0 PULSE({vio} 0 0 50p 50p 950p 2n)
* ports: VDDIO VSSIO VDD VSS OUTP DN OUTN DP VBN VBP
X1 VDDIO 0 VDD VSS OUTP DN OUTN DP VBN VBP lvds_tx
VM OUTP OUTPL 0
RL OUTPL OUTN 100
CP OUTP 0 1p
CN OUTN 0 1p
* standalone copies of the source and the sink (gates only on VBP / VBN, no DC load)
XCS TOPR VBP VDDIO VDDIO sg13_hv_pmos w=240u l=0.5u ng=12 m=1
VTOP TOPR 0 1.9
XSK BOTR VBN 0 0 sg13_hv_nmos w=120u l=0.8u ng=8 m=1
VBOT BOTR 0 0.9
.control
foreach v 3.0 3.3 3.6
  alterparam vio = $v
  reset
  op
  echo "VDDIO=$v, operating point with DP high:"
  print v(outp)-v(outn) (v(outp)+v(outn))/2 v(x1.top) v(x1.bot) v(vbp) v(vbn) i(vm)
  let isrc = i(vtop)
  let isnk = -i(vbot)
  print isrc isnk isnk/isrc
end
alterparam vio = 3.3
reset
tran 2p 6n
let vod = v(outp) - v(outn)
meas tran vod_dp_low find vod at=1.9n
meas tran vod_dp_high find vod at=2.9n
let cm = (v(outp) + v(outn)) / 2
meas tran vcm avg cm from=2n to=6n
meas tran vbn_pp pp v(vbn) from=2n to=6n
meas tran vbp_pp pp v(vbp) from=2n to=6n
.endc
.end
