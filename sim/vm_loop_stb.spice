* vm_loop_stb: loop gain and phase margin of the voltage-mode driver (paper 000 Fig. 4): vm_ea (A_N) + vm_ea_p (A_P)
* around one vm_slice, feedback R from OUT to VA, current input into VA, V_C = VDDIO / 2.
* Each loop is broken at the amplifier output (GN: A_N + MN, GP: A_P + MP) with Middlebrook's double injection:
* a 0 V series probe Vp (slice side + , amplifier side -) and a current source Ii into the amplifier side, both AC 0
* in the operating point (DC bias undisturbed).  Run 1: Vp AC 1 -> Tv = -v(amp)/v(slice); run 2: Ii AC 1 ->
* Ti = (1 - i_slice)/i_slice; T = (Tv Ti - 1)/(Tv + Ti + 2) (checked on an ideal loop of known gain 5).
* Per loop: the other half's gate is held at its DC operating point by 1 F to ground (AC ground: its output
* transistor is a plain current source), so each loop is seen alone.  Whole loop: both halves active, the probe
* between OUT and the feedback resistor R (where the two loops join).  Loads on OUT (one driver; a differential lane's differential mode is the
* centre-tapped case per side, its common mode into a floating 100 ohm is the open case):
*   none : nothing on OUT;   open : 46.83 ohm series termination (cells/_rterm.py R_TERM_OHM) + 1 pF pad/ESD, open end;
*   ct   : 46.83 ohm + 50 ohm to V_C (half of 100 ohm differential, centre-tapped);  rl: 46.83 ohm + 50 ohm to V_C, no pad C
* Input: ideal current source (DC 0) with 100 fF (stands in for the current DAC's output capacitance).
* Pass band (issue 11): phase margin >= 45 deg on every loop and load; reason: PM 45 deg bounds a second-order
* loop's step overshoot near 20 % and its closed-loop peaking near 1.3; the transient bench holds the 10 % limit.
* Run from the checkout: d=$(mktemp -d); cp $PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit $d; (cd $d && ngspice -b $OLDPWD/sim/vm_loop_stb.spice)
* sim/vm_loop.py runs the same deck on other corners and on extracted netlists (it rewrites the .lib/.include lines).
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/vm_ea.spice
.include ../build/vm_ea_p.spice
.include ../build/vm_slice.spice
.param vio=3.3 ibn=372u ibp=400u rf=1k cin=100f cpad=1p rs=46.83 rt=50
VDD VDDIO 0 {vio}
VDL VDD 0 1.2
VC VC 0 {vio/2}
* one driver with its own bias replicas; GN/GP split into amplifier side (a) and slice side (b)
.subckt drv OUT OUTF VA GNA GNB GPA GPB VDDIO VDD VC
IREFN VDDIO VBN {ibn}
XREFN VBN VBN 0 0 sg13_hv_nmos w=40u l=1u ng=4
IREFP VBP 0 {ibp}
XREFP VBP VBP VDDIO VDDIO sg13_hv_pmos w=160u l=1u ng=8
XAN VDDIO 0 VDD 0 GNA VA VC VBP vm_ea
XAP VDDIO 0 VDD 0 GPA VA VC VBN vm_ea_p
XS VDDIO 0 VDD 0 OUT GPB GNB vm_slice
RF VA OUTF {rf}
CIN VA 0 {cin}
IIN 0 VA 0
.ends
* ---- N loop broken at GN; GP held (AC ground)
X1 O1 O1 A1 GA1 GB1 H1 H1 VDDIO VDD VC drv
CH1 H1 0 1
VP1 GB1 GA1 DC 0 AC 0
II1 0 GA1 DC 0 AC 0
X2 O2 O2 A2 GA2 GB2 H2 H2 VDDIO VDD VC drv
CH2 H2 0 1
VP2 GB2 GA2 DC 0 AC 0
II2 0 GA2 DC 0 AC 0
RS2 O2 P2 {rs}
CP2 P2 0 {cpad}
X3 O3 O3 A3 GA3 GB3 H3 H3 VDDIO VDD VC drv
CH3 H3 0 1
VP3 GB3 GA3 DC 0 AC 0
II3 0 GA3 DC 0 AC 0
RS3 O3 P3 {rs}
CP3 P3 0 {cpad}
RT3 P3 VC {rt}
X4 O4 O4 A4 GA4 GB4 H4 H4 VDDIO VDD VC drv
CH4 H4 0 1
VP4 GB4 GA4 DC 0 AC 0
II4 0 GA4 DC 0 AC 0
RS4 O4 P4 {rs}
RT4 P4 VC {rt}
* ---- P loop broken at GP; GN held (AC ground)
X5 O5 O5 A5 H5 H5 GA5 GB5 VDDIO VDD VC drv
CH5 H5 0 1
VP5 GB5 GA5 DC 0 AC 0
II5 0 GA5 DC 0 AC 0
X6 O6 O6 A6 H6 H6 GA6 GB6 VDDIO VDD VC drv
CH6 H6 0 1
VP6 GB6 GA6 DC 0 AC 0
II6 0 GA6 DC 0 AC 0
RS6 O6 P6 {rs}
CP6 P6 0 {cpad}
X7 O7 O7 A7 H7 H7 GA7 GB7 VDDIO VDD VC drv
CH7 H7 0 1
VP7 GB7 GA7 DC 0 AC 0
II7 0 GA7 DC 0 AC 0
RS7 O7 P7 {rs}
CP7 P7 0 {cpad}
RT7 P7 VC {rt}
X8 O8 O8 A8 H8 H8 GA8 GB8 VDDIO VDD VC drv
CH8 H8 0 1
VP8 GB8 GA8 DC 0 AC 0
II8 0 GA8 DC 0 AC 0
RS8 O8 P8 {rs}
RT8 P8 VC {rt}
* ---- whole loop broken between OUT and R
X9 O9 GB9 A9 N9 N9 M9 M9 VDDIO VDD VC drv
VP9 GB9 O9 DC 0 AC 0
II9 0 O9 DC 0 AC 0
X10 O10 GB10 A10 N10 N10 M10 M10 VDDIO VDD VC drv
VP10 GB10 O10 DC 0 AC 0
II10 0 O10 DC 0 AC 0
RS10 O10 P10 {rs}
CP10 P10 0 {cpad}
X11 O11 GB11 A11 N11 N11 M11 M11 VDDIO VDD VC drv
VP11 GB11 O11 DC 0 AC 0
II11 0 O11 DC 0 AC 0
RS11 O11 P11 {rs}
CP11 P11 0 {cpad}
RT11 P11 VC {rt}
X12 O12 GB12 A12 N12 N12 M12 M12 VDDIO VDD VC drv
VP12 GB12 O12 DC 0 AC 0
II12 0 O12 DC 0 AC 0
RS12 O12 P12 {rs}
RT12 P12 VC {rt}
.control
op
print v(o1) v(o5) v(o9) v(o11) v(a11)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  alter vp$k acmag=1
end
ac dec 40 1k 100G
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  alter vp$k acmag=0
  alter ii$k acmag=1
end
ac dec 40 1k 100G
let pmmin = 360
let k = 0
foreach lp n p w
  foreach ld none open ct rl
    let k = k + 1
    if k > 8
      let tv = -ac1.v(o$&k)/ac1.v(gb$&k)
    else
      let tv = -ac1.v(ga$&k)/ac1.v(gb$&k)
    end
    let ib = -i(vp$&k)
    let ti = (1 - ib)/ib
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac t0 find tdb at=1k
    meas ac fc when tdb=0 fall=last
    meas ac ph find tph at=fc
    let pm = 180 + ph
    echo "STB loop=$lp load=$ld T0_dB=$&t0 fc=$&fc PM=$&pm"
    if pm < pmmin
      let pmmin = pm
    end
  end
end
echo "STB PM_min=$&pmmin"
.endc
.end
