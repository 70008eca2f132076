* lvds_rx bench: +-100 mV differential input (LVDS standard minimum |VID|, TIA/EIA-644) around a 1.2 V common mode
* (the standard's nominal), 250 MHz square wave (500 Mb/s), 100 ps input edges, 20 fF on OUT.
* Device netlist: build/lvds_rx.spice (written by `asdrvck build cells/lvds_rx.py`), so the drawn sizes are simulated.
* Run (ngspice wants the kit's .spiceinit in the working directory):
*   export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2; d=$(mktemp -d); cp $PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit $d
*   (cd $d && ngspice -b /work/main/sim/lvds_rx_tran.spice)
* Bias (outside the cell): VBP from 300 uA into a diode-connected replica of MT (40/1.0 hv pmos).
* Corners: change mos_tt (both lines) to mos_ss / mos_ff / mos_sf / mos_fs and vd / vio below.
* tr: INP-INN rising zero crossing -> OUT rising through VDD/2; tf: falling -> falling. vcm/vid via .param.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../build/lvds_rx.spice
.param vd=1.2 vio=3.3 vcm=1.2 vid=0.1 cl=20f iref=300u
VIO VDDIO 0 {vio}
VD VDD 0 {vd}
VS VSS 0 0
IREF VBP 0 {iref}
XREF VBP VBP VDDIO VDDIO sg13_hv_pmos w=40u l=1u ng=4
VP INP 0 PULSE({vcm-vid/2} {vcm+vid/2} 1n 100p 100p 1.9n 4n)
VN INN 0 PULSE({vcm+vid/2} {vcm-vid/2} 1n 100p 100p 1.9n 4n)
* ports: VDDIO VSSIO VDD VSS OUT INP INN VBP
X1 VDDIO 0 VDD VSS OUT INP INN VBP lvds_rx
CL OUT 0 {cl}
.tran 2p 14n
.meas tran tr TRIG v(INP) VAL={vcm} RISE=3 TARG v(OUT) VAL='vd/2' RISE=3
.meas tran tf TRIG v(INP) VAL={vcm} FALL=3 TARG v(OUT) VAL='vd/2' FALL=3
.meas tran vhi FIND v(OUT) AT=10.9n
.meas tran vlo FIND v(OUT) AT=12.9n
.meas tran iio AVG i(VIO) FROM=9n TO=13n
.meas tran idd AVG i(VD) FROM=9n TO=13n
.control
run
.endc
.end
