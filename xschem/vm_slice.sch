v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vm_slice: output devices of the voltage-mode driver and their Miller compensation. Sizes from cells/vm_slice.py:
- MP 300 / 0.40 and MN 150 / 0.45: the paper's 300 um / 150 um output devices (paper 000, implementation section),
  L at the kit's hv minimum
- Miller capacitor OUT -> gate per output device, two cap_cmim in parallel, 20 x 24 um on MN (1.44 pF) and 25 x 24 um on MP (1.80 pF), kit 1.5 fF per um2,
  with a series rppd 1 / 2 um nulling resistor (about 590 ohm, above 1 / g_m of MN and MP so the zero is in the
  left half plane); chosen with sim/vm_loop_stb.spice for phase margin >= 45 deg on both loops, every load (issue 11)
- the resistors' substrate on VSSIO. VDD, VSS: template pins, unused.} -400 -900 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDIO}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSSIO}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=GP}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=GN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP w=300u l=0.4u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=VDDIO}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MN w=150u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=GN}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=VSSIO}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VSSIO}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=CN1 model=cap_cmim w=20e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l9 lab=ZN}
C {lab_pin.sym} 400 -170 0 0 {name=l10 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=CN2 model=cap_cmim w=20e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l11 lab=ZN}
C {lab_pin.sym} 600 -170 0 0 {name=l12 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CP1 model=cap_cmim w=25e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l13 lab=ZP}
C {lab_pin.sym} 0 30 0 0 {name=l14 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CP2 model=cap_cmim w=25e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l15 lab=ZP}
C {lab_pin.sym} 200 30 0 0 {name=l16 lab=OUT}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RZN w=1u l=2u model=rppd body=VSSIO spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=GN}
C {lab_pin.sym} 400 30 0 0 {name=l18 lab=ZN}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RZP w=1u l=2u model=rppd body=VSSIO spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l19 lab=GP}
C {lab_pin.sym} 600 30 0 0 {name=l20 lab=ZP}
