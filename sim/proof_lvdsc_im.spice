* proof_lvdsc_im: lvds_c (two-port current-reuse LVDS driver, paper 001 Fig. 1(c), driver C) port currents against
* the ideal I_M, VDDIO swept from the low corner (2.97 V = 3.3 V - 10 %) to 3.6 V (paper 001 Fig. 3 compares the
* mirror's output current with I_M over V_DD). The cell has its own two common-mode loops and makes its VBN; its one
* bias input VBP comes here from 100 uA (the bias cell's IREF, cells/bias.py) into a copy of bias's diode MPD
* (6.86 / 0.50), as the bias cell makes it. DP high (static). Loads: 100 ohm per port (the paper's R_L).
* Measures: iu_<V>, id_<V> = |V_OD| / 100 ohm of the U and D ports at VDDIO = <V>.
.include setup.inc
.options klu
VDD VDDIO 0 {vio}
VDP DP 0 {vio}
VDN DN 0 0
IBP VBP 0 100u
XRP VBP VBP VDDIO VDDIO sg13_hv_pmos w=6.86u l=0.5u ng=2
* ports: VDDIO VSSIO VDD VSS OUTUP OUTUN OUTDP OUTDN DN DP VBP
XC VDDIO 0 VDDIO 0 OUTUP OUTUN OUTDP OUTDN DN DP VBP lvds_c
RLU OUTUP OUTUN 100
RLD OUTDP OUTDN 100
.control
foreach v 2.97 3.0 3.1 3.2 3.3 3.4 3.5 3.6
  alter VDD dc=$v
  alter VDP dc=$v
  op
  let iu = abs(v(outup) - v(outun))/100
  let id = abs(v(outdp) - v(outdn))/100
  echo "PROOF iu_$v $&iu"
  echo "PROOF id_$v $&id"
end
.endc
.end
