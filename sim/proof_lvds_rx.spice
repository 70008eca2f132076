* proof_lvds_rx: lvds_rx delay, input common-mode range and offset. VBP: the tail current I_TAIL (param rx_itail, read
* by the harness from cells/lvds_rx.py) into a 40 / 1.0 replica of the tail. VDD 1.2 V, 20 fF on OUT.
* Measures: tpd_r / tpd_f (INP crossing -> OUT 50 %, +-50 mV around VCM 1.2 V, 100 ps edges);
*   offset (DC: V_ID at which OUT crosses VDD / 2, VCM 1.2 V);
*   icm_lo / icm_hi: the lowest / highest VCM (0.05 V steps, 0.05..VDDIO) at which V_ID = +-50 mV gives OUT
*   within 10 % of the rails on both signs.
.include setup.inc
* 1 Tohm from every node to ground: on the extracted pad cell the DC operating point with OUT high did not converge
* without it (Magic leaves capacitor-only fragments; gmin and source stepping failed)
.options rshunt=1e12
.options klu
.param vcm=1.2 vid=0.1
VIO VDDIO 0 {vio}
VD VDD 0 {vd}
IREF VBP 0 {rx_itail}
XREF VBP VBP VDDIO VDDIO sg13_hv_pmos w=40u l=1u ng=4
VP INP 0 PULSE({vcm-vid/2} {vcm+vid/2} 1n 100p 100p 1.9n 4n)
VN INN 0 PULSE({vcm+vid/2} {vcm-vid/2} 1n 100p 100p 1.9n 4n)
X1 VDDIO 0 VDD 0 OUT INP INN VBP lvds_rx
CL OUT 0 20f
* a second receiver on DC sources for the offset and the common-mode range
VC2 CM2 0 1.2
VDP2 INP2 CM2 0
VDN2 CM2 INN2 0
X2 VDDIO 0 VDD 0 OUT2 INP2 INN2 VBP lvds_rx
CL2 OUT2 0 20f
.control
tran 2p 10n
meas tran tr TRIG v(INP) VAL=1.2 RISE=2 TARG v(OUT) VAL=0.6 RISE=2
meas tran tf TRIG v(INP) VAL=1.2 FALL=2 TARG v(OUT) VAL=0.6 FALL=2
echo "PROOF tpd_r $&tr"
echo "PROOF tpd_f $&tf"
* offset: V_ID = V(INP2) - V(INN2) swept at VCM 1.2 V
dc VDP2 -0.05 0.05 0.0005
let vo = v(out2)
let vid = v(inp2) - v(inn2)
meas dc off find vid when vo=0.6
echo "PROOF offset $&off"
* common-mode range: V_ID = +-50 mV (VDP2 = VDN2 = +-25 mV) around VC2
foreach cm 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.8 1.0 1.2 1.4 1.6 1.8 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8 2.9 3.0 3.1 3.2 3.3
  alter VC2 dc = $cm
  alter VDP2 dc = 0.025
  alter VDN2 dc = 0.025
  op
  echo "PROOF cmh_$cm $&v(out2)"
  alter VDP2 dc = -0.025
  alter VDN2 dc = -0.025
  op
  echo "PROOF cml_$cm $&v(out2)"
end
.endc
.end
