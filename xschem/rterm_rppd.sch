v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rterm_rppd: differential series termination, one rppd per side (RP: DP to PADP, RN: DN to PADN).
Sizes from the sizing reasoning in cells/rterm_rppd.py and cells/_rterm.py (docstrings):
- R = 46.83 ohm extracted per side, DP to the pad-edge pin PADP: 50 ohm (paper 000 eq. 8 and the text after it:
  driver about 5 ohm + termination 45 ohm = the line) minus our lane's R_out at the pad, 3.17 ohm measured (cells/_rterm.py).
- w 20 um: the driver carries at most 16.5 mA; one contact row per head at 0.3 mA per contact (kit spec 2.15) needs 20 um.
- l 3.08 um: 43.58 ohm device at res_typ with rsh_rppd 260 ohm/sq, rzspec 35 ohm*um per end and weff = w + 0.006 um (kit cornerRES.lib, resistors_mod.lib): 46.83 ohm minus 3.25 ohm of measured wiring (Magic R+C, cells/rterm_rppd.py).
Body (bulk) of both resistors on VSSIO, the cell's substrate net. VDDIO VDD VSS are template rails, unused.} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDIO}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSSIO}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=DP}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=PADP}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=DN}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=PADN}
C {sg13g2_pr/rppd.sym} 0 -50 0 0 {name=RP w=20u l=3.08u model=rppd body=VSSIO spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=DP}
C {lab_pin.sym} 0 -20 0 0 {name=l2 lab=PADP}
C {sg13g2_pr/rppd.sym} 150 -50 0 0 {name=RN w=20u l=3.08u model=rppd body=VSSIO spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -80 0 0 {name=l3 lab=DN}
C {lab_pin.sym} 150 -20 0 0 {name=l4 lab=PADN}
