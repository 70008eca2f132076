* proof_lvds_os: lvds_tx biased by our own cells -- bias (IREF -> VBP) and lvds_cmfb (common-mode loop, VREF =
* IREF copy x rppd) -- into 100 ohm differential; DC operating point with DP high and DP low. Netlists: the three of
* each cell (schematic, Magic R+C, kpex C) through the harness's name-mapped wrappers (named.inc: <cell>_n with the
* ports named below, whatever the cell's LEF pin order is).
* The reference current is ratio-metric (issue 6 d): the chip-level reference makes IREF = V_BG / R_REF with R_REF
* an rppd of the same type and geometry as lvds_cmfb's RR (w 0.6 l 27, cells/lvds_cmfb.py RES), so VREF = V_BG x
* R(RR) / R(R_REF) does not move with the rppd sheet corner. Modelled here: an ideal V_BG across R_REF (an rppd
* instance, same model and corner as the cells) and an ideal current mirror (F element) into bias's IREF.
* V_BG = 100 uA x R(RR) at res_typ (param vbg, harness: lvds_vbg), so IREF = 100 uA at res_typ as cells/bias.py.
* Measures: vod_h / vos_h (DP high), vod_l / vos_l (DP low), isup (VDDIO current, DP high), iref (the IREF made).
.include setup.inc
.include named.inc
VDD VDDIO 0 {vio}
VZ VDD 0 0
* chip-level reference: V_BG over R_REF (rppd, same type as RR), mirrored 1:1 into IREF
VBG BG 0 {lvds_vbg}
VSN BG RF 0
XRREF RF 0 0 rppd w=0.6u l=27u m=1 b=0
FREF VDDIO IREF VSN 1
XB VDDIO 0 VDD 0 IREF VBP VBNOL bias_n
XF VDDIO 0 VDD 0 VBN VBP OUTP OUTN lvds_cmfb_n
VDP DP 0 {vio}
VDN DN 0 0
XT VDDIO 0 VDD 0 OUTP DN OUTN DP VBN VBP lvds_tx_n
RL OUTP OUTN 100
* the outputs' common mode is a high-impedance node (held by the loop only): as sim/lvds_cm_dc.spice
.options rshunt=1e10
.nodeset v(VBP)=2.0 v(VBN)=1.2 v(VBNOL)=1.2 v(OUTP)=1.4 v(OUTN)=1.1
.control
op
let vod = v(outp) - v(outn)
let vos = (v(outp) + v(outn)) / 2
let isup = -i(vdd)
let iref = i(vsn)
echo "PROOF vod_h $&vod"
echo "PROOF vos_h $&vos"
echo "PROOF isup $&isup"
echo "PROOF iref $&iref"
alter VDP dc=0
alter VDN dc=$&vio
op
let vod = v(outp) - v(outn)
let vos = (v(outp) + v(outn)) / 2
echo "PROOF vod_l $&vod"
echo "PROOF vos_l $&vos"
.endc
.end
