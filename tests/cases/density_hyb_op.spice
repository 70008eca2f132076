* Operating point of hyb_isrc for the current-density deck (asdrvck density --op): I_A out of X (A low).
* The same bias as sim/hyb_isrc_dc.spice (I_A = (V_O2 - V_O1/2)/Z_O = 25 mA, paper 000 eq. 9; VBN from I_A/20
* into a 1:20 replica of tail + switch), with 0 V sources in series with the pins X, Y and VSSIO as ammeters.
* Netlist: the cell's extracted netlist copied as hyb_isrc.net.spice into the run folder (tests/test_density.py
* uses the Magic R+C extraction, asdrvck.pex.extract('hyb_isrc')). Run (kit .spiceinit in the folder):
*   ngspice -b density_hyb_op.spice   -> op.raw;  asdrvck density hyb_isrc.gds --op op.raw --current X=i(vmx)
.lib cornerMOShv.lib mos_tt
* the edge guard-ring strips float in a stand-alone cell (a kit pad beside it ties them): 1e12 ohm to ground
* keeps the matrix non-singular without carrying current that matters (pA per node)
.options rshunt=1e12
.include hyb_isrc.net.spice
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
VA A 0 0
VAB AB 0 {vio}
VMX XL X 0
VMY YL Y 0
VMS VSSIO 0 0
* ports: VDDIO VSSIO VDD VSS X AB Y A VBN
X1 VDDIO VSSIO VDD VSS X AB Y A VBN hyb_isrc
RX VT XL {zo}
RY VT YL {zo}
.control
op
write op.raw
.endc
.end
