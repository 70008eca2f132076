* lvds_c bench: current-reuse LVDS driver C (two ports U and D) against two conventional lvds_tx drivers (A).
* Device netlists: build/lvds_c.spice and build/lvds_tx.spice (`asdrvck build cells/lvds_c.py cells/lvds_tx.py`).
* Run (ngspice wants the kit's .spiceinit in the working directory; no .raw is written):
*   export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2; d=$(mktemp -d); cp $PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit $d
*   (cd $d && ngspice -b /work/main/sim/lvds_c_dc.spice)
* Corners: change mos_tt below to mos_ss / mos_ff / mos_sf / mos_fs.
*
* Bias (outside the cells, on their own supply VREF so that i(VDD) is the drivers' current only):
*  lvds_c : VBP from I_M = 2.5 mA (the paper's I_M) into a diode replica of MCS; VBN from I_B = 1.06 I_M / 40 (the
*           paper's mirror ratio 40; 6 % more than I_M so the NMOS follower MSF always conducts) into a 1:40 diode
*           replica of MSK (one 4 um finger; measured: the sink lands ~1-3 % above I_U, not 6 %, the narrow
*           replica runs strong -- still enough to keep MSF on); VCM from an ideal (behavioural, low-passed) loop that holds the mean of the two ports'
*           common modes at VDDIO/2 (the paper's V_RU = 3 VDD/4, V_RD = VDD/4 average to VDD/2).
*  lvds_tx: as in sim/lvds_tx_dc.spice (3.5 mA diode replica for VBP, CM loop at 1.2 V on VBN), two instances (A1, A2)
*           = the two ports of C built conventionally; a third (A3) biased at 2.5 mA for the same VOD as C.
* Loads: 100 ohm (the paper's R_L) across each port, 1 pF per output to ground for the transient.
.lib cornerMOShv.lib mos_tt
.include ../build/lvds_c.spice
.include ../build/lvds_tx.spice
.param vio=3.3 im=2.5m
VDD VDDIO 0 {vio}
VTX VDDTX 0 {vio}
VREF VDDR 0 {vio}
VDP DP 0 DC {vio} PULSE(0 {vio} 0 50p 50p 950p 2n)
VDN DN 0 DC 0 PULSE({vio} 0 0 50p 50p 950p 2n)

* ---- driver C
IBP VBP 0 {im}
XRP VBP VBP VDDR VDDR sg13_hv_pmos w=240u l=0.5u ng=12
IBN VDDR VBN {1.06*im/40}
XRN VBN VBN 0 0 sg13_hv_nmos w=4u l=0.8u ng=1
BCM VCMX 0 V=2.8 - 10*((V(OUTUP)+V(OUTUN)+V(OUTDP)+V(OUTDN))/4 - {vio}/2)
RCM VCMX VCM 1k
CCM VCM 0 1n
* ports: VDDIO VSSIO VDD VSS OUTUP OUTDP OUTUN OUTDN DN DP VBN VCM VBP
XC VDDIO 0 VDDIO 0 OUTUP OUTDP OUTUN OUTDN DN DP VBN VCM VBP lvds_c
RLU OUTUP OUTUN 100
RLD OUTDP OUTDN 100
C1 OUTUP 0 1p
C2 OUTUN 0 1p
C3 OUTDP 0 1p
C4 OUTDN 0 1p

* ---- two conventional drivers A (lvds_tx, 3.5 mA) for the two ports, and one at 2.5 mA
IA VAP 0 3.5m
XRA VAP VAP VDDR VDDR sg13_hv_pmos w=240u l=0.5u ng=12
BA1 VANX 0 V=1.0 + 20*((V(A1P)+V(A1N))/2 - 1.2)
RA1 VANX VAN1 1k
CA1 VAN1 0 1n
BA2 VBNX2 0 V=1.0 + 20*((V(A2P)+V(A2N))/2 - 1.2)
RA2 VBNX2 VAN2 1k
CA2 VAN2 0 1n
XA1 VDDTX 0 VDDTX 0 A1P DN A1N DP VAN1 VAP lvds_tx
XA2 VDDTX 0 VDDTX 0 A2P DN A2N DP VAN2 VAP lvds_tx
RA1L A1P A1N 100
RA2L A2P A2N 100
VTX3 VDDT3 0 {vio}
IA3 VAP3 0 {im}
XRA3 VAP3 VAP3 VDDR VDDR sg13_hv_pmos w=240u l=0.5u ng=12
BA3 VANX3 0 V=1.0 + 20*((V(A3P)+V(A3N))/2 - 1.2)
RA3 VANX3 VAN3 1k
CA3 VAN3 0 1n
XA3 VDDT3 0 VDDT3 0 A3P DN A3N DP VAN3 VAP3 lvds_tx
RA3L A3P A3N 100

.control
foreach v 3.0 3.3 3.6
  alterparam vio = $v
  reset
  op
  echo "VDDIO=$v, DP high:"
  let vod_u = v(outup)-v(outun)
  let vod_d = v(outdp)-v(outdn)
  let cm_u = (v(outup)+v(outun))/2
  let cm_d = (v(outdp)+v(outdn))/2
  let i_c = -i(vdd)
  let i_2a = -i(vtx)
  let vod_a = v(a1p)-v(a1n)
  let i_a25 = -i(vtx3)
  let vod_a25 = v(a3p)-v(a3n)
  let ratio = i_c/i_2a
  let ratio25 = i_c/(2*i_a25)
  let eta = (abs(vod_u)+abs(vod_d))/100/i_c
  print vod_u vod_d cm_u cm_d v(xc.top) v(xc.mid) v(xc.bot) v(vcm) i_c vod_a i_2a ratio vod_a25 i_a25 ratio25 eta
end
alterparam vio = 3.3
reset
tran 2p 6n
let vodu = v(outup) - v(outun)
let vodd = v(outdp) - v(outdn)
meas tran vodu_lo find vodu at=1.9n
meas tran vodu_hi find vodu at=2.9n
meas tran vodd_lo find vodd at=1.9n
meas tran vodd_hi find vodd at=2.9n
meas tran tr_u trig vodu val=-0.15 rise=1 targ vodu val=0.15 rise=1
meas tran tr_d trig vodd val=-0.15 rise=1 targ vodd val=0.15 rise=1
meas tran ic_avg avg i(vdd) from=2n to=6n
meas tran i2a_avg avg i(vtx) from=2n to=6n
.endc
.end
