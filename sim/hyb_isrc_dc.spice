* hyb_isrc bench: the switched current source delivers I_A into 50 ohm line loads.
* Device netlist: build/hyb_isrc.spice (written by `asdrvck build cells/hyb_isrc.py`).
* Run (ngspice wants the kit's .spiceinit in the working directory):
*   export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2; d=$(mktemp -d); cp $PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit $d
*   (cd $d && ngspice -b /work/main/sim/hyb_isrc_dc.spice)
* Corners: change mos_tt below to mos_ss / mos_ff / mos_sf / mos_fs.
* I_A from the paper's eq. (9) (shared/seeds/000_6409ff71bce2458b.txt): I_A = (V_O2 - V_O1/2) / Z_O.
* Load: X and Y each Z_O = 50 ohm to a termination (centre-tap) voltage VT, 3.3 V: the sink node then sits at
* VT - Z_O*I_A. VBN (outside the cell): I_A/20 into a 1:20 diode replica of the tail (one 20 um finger) stacked
* under a 1:20 replica of the switch (one 12 um finger, gate at VDDIO), so the replica tail sees a similar Vds.
.lib cornerMOShv.lib mos_tt
.include ../build/hyb_isrc.spice
.param vo2=2.5 vo1=2.5 zo=50
.param ia={(vo2 - vo1/2)/zo}
.param vio=3.3 vt=3.3
VDD VDDIO 0 {vio}
VZ VDD 0 0
VS VSS 0 0
VTT VT 0 {vt}
IREF VDDIO VBN {ia/20}
XRS VBN VDDIO RT 0 sg13_hv_nmos w=12u l=0.45u ng=1 m=1
XRT RT VBN 0 0 sg13_hv_nmos w=20u l=0.7u ng=1 m=1
VA A 0 DC {vio} PULSE(0 {vio} 0 1n 1n 24n 50n)
VAB AB 0 DC 0 PULSE({vio} 0 0 1n 1n 24n 50n)
* ports: VDDIO VSSIO VDD VSS X AB Y A VBN
X1 VDDIO 0 VDD VSS X AB Y A VBN hyb_isrc
RX VT X {zo}
RY VT Y {zo}
CX X 0 5p
CY Y 0 5p
.control
op
echo "A high (VT = 3.3 V):"
print @iref[dc] v(vbn) v(x) v(y) v(x1.t) (v(vt)-v(y))/50 (v(vt)-v(x))/50 v(x)-v(y)
* sink-node range: sweep the termination voltage, current out of Y vs V(Y)
dc VTT 1.3 3.6 0.01
let iy = (v(vt) - v(y))/50
let vy = v(y)
meas dc iy_at_2v05 find iy when vy=2.05
meas dc iy_at_1v5 find iy when vy=1.5
meas dc iy_at_1v0 find iy when vy=1.0
meas dc vy_2pct find vy when iy=24.5m
meas dc vy_5pct find vy when iy=23.75m
* 20 MHz toggling (the paper's Fig. 9 test frequency), VT 3.3 V
tran 0.1n 200n
let vd = v(x) - v(y)
meas tran vd_a_high find vd at=70n
meas tran vd_a_low find vd at=95n
let iyt = (v(vt) - v(y))/50
let ixt = (v(vt) - v(x))/50
meas tran iy_a_high find iyt at=70n
meas tran ix_a_low find ixt at=95n
meas tran iy_a_low find iyt at=95n
.endc
.end
