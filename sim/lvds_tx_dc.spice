* lvds_tx bench: operating point (DP high) at VDDIO 3.0 / 3.3 / 3.6 V, and a 1 Gb/s transient (1 pF per output).
* Device netlist: build/lvds_tx.spice (written by `asdrvck build cells/lvds_tx.py`).
* Run (ngspice wants the kit's .spiceinit in the working directory):
*   export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2; d=$(mktemp -d); cp $PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit $d
*   (cd $d && ngspice -b /work/main/sim/lvds_tx_dc.spice)
* Corners: change mos_tt below to mos_ss / mos_ff / mos_sf / mos_fs.
* Bias (outside the cell): VBP from 3.5 mA (LVDS standard loop current, TIA/EIA-644) into a diode-connected replica
* of MCS; VBN from an ideal (behavioural) common-mode loop holding (OUTP+OUTN)/2 at 1.2 V (LVDS standard offset voltage).
.lib cornerMOShv.lib mos_tt
.include ../build/lvds_tx.spice
.param vio=3.3
VDD VDDIO 0 {vio}
VZ VDD 0 0
VS VSS 0 0
IREF VBP 0 3.5m
XREF VBP VBP VDDIO VDDIO sg13_hv_pmos w=240u l=0.5u ng=12
* (the loop is low-passed, 1 us, so the transient starts from the settled operating point and does not ring)
BCM VBNX 0 V=1.0 + 20*((V(OUTP)+V(OUTN))/2 - 1.2)
RCM VBNX VBN 1k
CCM VBN 0 1n
VDP DP 0 DC {vio} PULSE(0 {vio} 0 50p 50p 950p 2n)
VDN DN 0 DC 0 PULSE({vio} 0 0 50p 50p 950p 2n)
* ports: VDDIO VSSIO VDD VSS OUTP DN OUTN DP VBN VBP
X1 VDDIO 0 VDD VSS OUTP DN OUTN DP VBN VBP lvds_tx
RL OUTP OUTN 100
CP OUTP 0 1p
CN OUTN 0 1p
.control
foreach v 3.0 3.3 3.6
  alterparam vio = $v
  reset
  op
  echo "VDDIO=$v, operating point with DP high:"
  print v(outp)-v(outn) (v(outp)+v(outn))/2 v(x1.top) v(x1.bot) v(vbp) v(vbn) i(vdd)
end
alterparam vio = 3.3
reset
tran 2p 6n
let vod = v(outp) - v(outn)
meas tran vod_dp_low find vod at=1.9n
meas tran vod_dp_high find vod at=2.9n
meas tran t_fall trig vod val=0.2 fall=1 targ vod val=-0.2 fall=1
meas tran t_rise trig vod val=-0.2 rise=1 targ vod val=0.2 rise=1
meas tran ivdd avg i(vdd) from=2n to=6n
.endc
.end
