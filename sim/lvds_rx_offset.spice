* lvds_rx bench: input-referred offset, Monte Carlo over device mismatch (kit _mismatch sections), 40 draws.
* INN at 1.2 V, INP swept; offset = INP - INN where OUT crosses VDD/2 (mV). Device netlist: build/lvds_rx.spice.
* Run: export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2; d=$(mktemp -d); cp $PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit $d
*      (cd $d && ngspice -b /work/main/sim/lvds_rx_offset.spice)
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.include ../build/lvds_rx.spice
VIO VDDIO 0 3.3
VD VDD 0 1.2
VS VSS 0 0
IREF VBP 0 300u
XREF VBP VBP VDDIO VDDIO sg13_hv_pmos w=40u l=1u ng=4
VP INP 0 1.2
VN INN 0 1.2
X1 VDDIO 0 VDD VSS OUT INP INN VBP lvds_rx
.control
setseed 7
let k=0
let offs=vector(40)
while k < 40
  mc_source
  dc VP 1.1 1.3 0.0002
  meas dc vt WHEN v(OUT)=0.6
  let offs[k]=(vt-1.2)*1000
  let k=k+1
end
print mean(offs) 
let s=sqrt(mean((offs-mean(offs))^2))
print s
print vecmax(abs(offs))
.endc
.end
