* rterm_r: resistance each series termination presents, DP->PADP and DN->PADN, on the Magic R+C netlists.
* Includes are relative to this deck (../build/pex/<cell>/<cell>.magic_rc.spice from make pex or make sim), kit .spiceinit
* in the working folder. Corner: res_typ here; tests/test_rterm.py and reports/proof.md swap in res_bcs / res_wcs.
* Method: 1 mA DC into DP (DN) with PADP (PADN) at 0 V, R = V/I; the rails held at their supplies.
* Pass band (tests/test_rterm.py): R_TERM_OHM +/- 5 % (cells/_rterm.py: 50 ohm minus the lane's R_out at the pad,
* 3.17 ohm measured on the extracted vm_driver; paper 000 eq. 8). PADP/PADN are the pad-edge pins.
.lib cornerRES.lib res_typ
.include ../build/pex/rterm_rppd/rterm_rppd.magic_rc.spice
.include ../build/pex/rterm_rsil/rterm_rsil.magic_rc.spice
* ports: VDDIO VSSIO VDD VSS DP PADP DN PADN (LEF pin order)
XPPD vddio 0 vdd 0 dp1 0 dn1 0 rterm_rppd
XSIL vddio 0 vdd 0 dp2 0 dn2 0 rterm_rsil
VDDIO vddio 0 3.3
VDD vdd 0 1.2
I1 0 dp1 1m
I2 0 dn1 1m
I3 0 dp2 1m
I4 0 dn2 1m
.control
op
echo "RESULT rterm_rppd DP_PADP $&v(dp1) DN_PADN $&v(dn1)"
echo "RESULT rterm_rsil DP_PADP $&v(dp2) DN_PADN $&v(dn2)"
.endc
.end
