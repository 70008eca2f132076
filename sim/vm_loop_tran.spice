* vm_loop_tran: transients of one voltage-mode lane (paper 000 Fig. 4): two drivers A / B, each vm_ea + vm_ea_p
* around a vm_slice with feedback R = 1 k from OUT to VA and V_C = VDDIO / 2; differential input current
* I_in(A) = -I_in(B) (ideal current sources with 100 fF, the DAC's output capacitance).  Four lanes, one per load:
*   none  : OUT A / B bare;   open : 46.83 ohm series termination (cells/_rterm.py R_TERM_OHM) + 1 pF pad each, open ends;
*   float : 46.83 ohm + 1 pF each, 100 ohm between the pads (common mode unloaded);
*   ct    : 46.83 ohm + 1 pF each, 50 ohm from each pad to V_C (centre-tapped 100 ohm).
* Input: I_in = 0 for 20 ns (no input: does the lane oscillate? a 20 uA common-mode kick at 2 ns starts it), a
* step to +400 uA at 20 ns and to -400 uA at 40 ns (0.5 ns edges), end 60 ns.  Measured on the driver outputs (the regulated nodes) of each lane:
*   ripple peak-to-peak of the differential v(oa)-v(ob) and of the common mode (v(oa)+v(ob))/2 over the last 5 ns
*   of each 20 ns segment (after settling), and the overshoot of the differential step beyond its final value
*   (final = mean of the last 5 ns), in % of the step.
* Pass band (issue 11, written before the run): overshoot <= 10 % (a second-order loop with PM ~ 60 deg, the
* transmitter's edge must not ring into the line); ripple <= 10 mV p-p (no oscillation: an oscillating lane swings
* ~3 V; 10 mV is far above the solver noise and far below a 400 mV step).
* Run from the checkout: d=$(mktemp -d); cp $PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit $d; (cd $d && ngspice -b $OLDPWD/sim/vm_loop_tran.spice)
* sim/vm_loop.py runs the same deck on other corners and on extracted netlists.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/vm_ea.spice
.include ../build/vm_ea_p.spice
.include ../build/vm_slice.spice
.param vio=3.3 ibn=372u ibp=400u rf=1k cin=100f cpad=1p rs=46.83 rt=50 i0=400u
VDD VDDIO 0 {vio}
VDL VDD 0 1.2
VC VC 0 {vio/2}
.subckt drv OUT IN VDDIO VDD VC
IREFN VDDIO VBN {ibn}
XREFN VBN VBN 0 0 sg13_hv_nmos w=40u l=1u ng=4
IREFP VBP 0 {ibp}
XREFP VBP VBP VDDIO VDDIO sg13_hv_pmos w=160u l=1u ng=8
XAN VDDIO 0 VDD 0 GN VA VC VBP vm_ea
XAP VDDIO 0 VDD 0 GP VA VC VBN vm_ea_p
XS VDDIO 0 VDD 0 OUT GP GN vm_slice
RF VA OUT {rf}
CIN VA 0 {cin}
* the input current enters VA: V(IN) is the current in A (1 V = 1 A) through a unit transconductance
GIN 0 VA IN 0 1
.ends
VID ID 0 PWL(0 0 20n 0 20.5n {i0} 40n {i0} 40.5n {-i0} 60n {-i0})
* a common-mode kick (20 uA into both inputs for 1 ns at 2 ns) so a common-mode oscillation can start
VIK IK 0 PWL(0 0 2n 0 2.2n 20u 3n 20u 3.2n 0)
EINA INA 0 VOL='V(ID) + V(IK)'
EINB INB 0 VOL='-V(ID) + V(IK)'

* lane 1: no load
X1A O1A INA VDDIO VDD VC drv
X1B O1B INB VDDIO VDD VC drv
* lane 2: open
X2A O2A INA VDDIO VDD VC drv
X2B O2B INB VDDIO VDD VC drv
R2A O2A P2A {rs}
R2B O2B P2B {rs}
C2A P2A 0 {cpad}
C2B P2B 0 {cpad}
* lane 3: 100 ohm floating
X3A O3A INA VDDIO VDD VC drv
X3B O3B INB VDDIO VDD VC drv
R3A O3A P3A {rs}
R3B O3B P3B {rs}
C3A P3A 0 {cpad}
C3B P3B 0 {cpad}
R3L P3A P3B {2*rt}
* lane 4: centre-tapped 2 x 50 ohm to V_C
X4A O4A INA VDDIO VDD VC drv
X4B O4B INB VDDIO VDD VC drv
R4A O4A P4A {rs}
R4B O4B P4B {rs}
C4A P4A 0 {cpad}
C4B P4B 0 {cpad}
R4L P4A VC {rt}
R4M P4B VC {rt}
.control
tran 20p 60n 0 40p
let osmax = 0
let rpmax = 0
foreach ld 1 2 3 4
  let vd = v(o{$ld}a) - v(o{$ld}b)
  let vcm = (v(o{$ld}a) + v(o{$ld}b))/2
  meas tran f0 avg vd from=15n to=20n
  meas tran f1 avg vd from=35n to=40n
  meas tran f2 avg vd from=55n to=60n
  meas tran mn1 min vd from=20n to=40n
  meas tran mx2 max vd from=40n to=60n
  meas tran r0 pp vd from=15n to=20n
  meas tran r1 pp vd from=35n to=40n
  meas tran r2 pp vd from=55n to=60n
  meas tran c0 pp vcm from=15n to=20n
  meas tran c1 pp vcm from=35n to=40n
  meas tran c2 pp vcm from=55n to=60n
  let os1 = 100*(f1 - mn1)/(f0 - f1)
  let os2 = 100*(mx2 - f2)/(f2 - f1)
  let os = max(os1, os2)
  let rp = max(max(max(r0, r1), max(r2, c0)), max(c1, c2))
  echo "TRAN load=$ld step1=$&f1 os1_pct=$&os1 os2_pct=$&os2 ripple_diff_V=$&r0,$&r1,$&r2 ripple_cm_V=$&c0,$&c1,$&c2"
  if os > osmax
    let osmax = os
  end
  if rp > rpmax
    let rpmax = rp
  end
end
echo "TRAN overshoot_max_pct=$&osmax ripple_max_V=$&rpmax"
.endc
.end
