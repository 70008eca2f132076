* lvds_c bench: two-port current-reuse LVDS driver C (cells/lvds_c.py) with its own common-mode loops, on the
* schematic netlist (`python -m asdrvck.schematic lvds_c` -> build/lvds_c.sch.spice; for the layout netlist change
* the .include to ../build/lvds_c.spice or a Magic-extracted one). VBP from the bias cell (build/bias.spice, IREF
* 100 uA), as on chip. Loads: 100 ohm per port (paper 001 section 3, R_L). DP high.
* Run (ngspice wants the kit's .spiceinit in the working directory; no .raw is written):
*   export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2; d=$(mktemp -d); cp $PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit $d
*   (cd $d && ngspice -b /work/main/sim/lvds_c_dc.spice)
* Corners: change mos_tt below to mos_ss / mos_ff / mos_sf / mos_fs. sim/lvds_c_bench.py runs the full sweeps.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include /work/main/build/bias.spice
.include /work/main/build/lvds_c.sch.spice
VDD VDDIO 0 3.3
VDP DP 0 3.3
VDN DN 0 0
IREF VDDIO IREF 100u
XB VDDIO 0 VDDIO 0 IREF VBP VBNX bias
* ports: VDDIO VSSIO VDD VSS OUTUP OUTUN OUTDP OUTDN DN DP VBP
XC VDDIO 0 VDDIO 0 OUTUP OUTUN OUTDP OUTDN DN DP VBP lvds_c
RLU OUTUP OUTUN 100
RLD OUTDP OUTDN 100
.control
foreach v 2.2 2.4 2.6 2.8 3.0 3.3 3.6
  alter VDD dc=$v
  alter VDP dc=$v
  op
  let vod_u = v(outup)-v(outun)
  let vod_d = v(outdp)-v(outdn)
  let cm_u = (v(outup)+v(outun))/2
  let cm_d = (v(outdp)+v(outdn))/2
  let v_ru = 0.75*$v
  let v_rd = 0.25*$v
  let i_total = -i(vdd)
  echo "VDDIO = $v"
  print vod_u vod_d cm_u v_ru cm_d v_rd v(xc.top) v(xc.midu) v(xc.midd) v(xc.bot) v(xc.vcmu) v(xc.vcmd) i_total
end
.endc
.end
