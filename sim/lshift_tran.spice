* lshift bench: 1.2 V -> 3.3 V level shifter, 50 fF on OUT and on OUTB, 100 MHz, 50 ps input edges.
* Device netlist: build/lshift.spice (written by `asdrvck build cells/lshift.py`), so the drawn sizes are simulated.
* Run (ngspice wants the kit's .spiceinit in the working directory):
*   export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2; d=$(mktemp -d); cp $PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit $d
*   (cd $d && ngspice -b /work/main/sim/lshift_tran.spice)
* Corners: change mos_tt (both lines) to mos_ss / mos_ff / mos_sf / mos_fs and vd / vio below
* (checked: tt 1.2/3.3, ss 1.08/3.0, sf 1.08/3.6, fs 1.08/3.0, ff 1.32/3.6).
* tr: IN rise -> OUT rise, tf: IN fall -> OUT fall (50 % to 50 %); sr/sf: OUT 10-90 %; qio: VDDIO charge per cycle.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../build/lshift.spice
.param vd=1.2 vio=3.3 cl=50f
VD VDD 0 {vd}
VS VSS 0 0
VIO VDDIO 0 {vio}
VIN IN 0 PULSE(0 {vd} 1n 50p 50p 5n 10n)
* ports: VDDIO VSSIO VDD VSS IN OUT OUTB
X1 VDDIO 0 VDD VSS IN OUT OUTB lshift
CL OUT 0 {cl}
CLB OUTB 0 {cl}
.tran 5p 22n
.meas tran tr TRIG v(IN) VAL='vd/2' RISE=2 TARG v(OUT) VAL='vio/2' RISE=2
.meas tran tf TRIG v(IN) VAL='vd/2' FALL=2 TARG v(OUT) VAL='vio/2' FALL=2
.meas tran trb TRIG v(IN) VAL='vd/2' FALL=2 TARG v(OUTB) VAL='vio/2' RISE=2
.meas tran tfb TRIG v(IN) VAL='vd/2' RISE=2 TARG v(OUTB) VAL='vio/2' FALL=2
.meas tran sr TRIG v(OUT) VAL='0.1*vio' RISE=2 TARG v(OUT) VAL='0.9*vio' RISE=2
.meas tran sf TRIG v(OUT) VAL='0.9*vio' FALL=2 TARG v(OUT) VAL='0.1*vio' FALL=2
.meas tran qio INTEG i(VIO) FROM=10n TO=20n
.meas tran ilk_hi FIND i(VIO) AT=5.9n
.meas tran ilk_lo FIND i(VIO) AT=10.9n
.control
run
.endc
.end
