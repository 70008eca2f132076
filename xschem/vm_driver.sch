v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vm_driver: one differential lane of the transimpedance voltage-mode line driver (cells/vm_driver.py docstring).} -400 -400 0 0 0.3 0.3 {}
T {Paper 000 (Park, Lee, Jeong) section III, Fig. 4: per half an NMOS-side loop (A_N = vm_ea, M_N) and a PMOS-side loop} -400 -375 0 0 0.3 0.3 {}
T {(A_P = vm_ea_p, M_P; M_P/M_N = vm_slice) hold the input node V_A (INP / INN) at V_C = VDDIO/2, so V_O = V_C - I_in R.} -400 -350 0 0 0.3 0.3 {}
T {vm_fb: feedback R = 1 kohm per half (value from the vm_ea docstring bench) and the V_C divider.} -400 -325 0 0 0.3 0.3 {}
T {rterm_rppd: 45 ohm series termination OUT -> PAD after the ~5 ohm driver (paper section III). vm_pad: the bond pads of PADP and PADN with the kit ESD (issue 8).} -400 -300 0 0 0.3 0.3 {}
T {Bias VBP_x / VBN_x: lane pins, driven outside this cell.} -400 -275 0 0 0.3 0.3 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDDIO}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=VSSIO}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -10 0 0 {name=p4 lab=VSS}
C {ipin.sym} -400 20 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 50 0 0 {name=p6 lab=INN}
C {iopin.sym} -400 80 0 0 {name=p7 lab=PADP}
C {iopin.sym} -400 110 0 0 {name=p8 lab=PADN}
C {ipin.sym} -400 140 0 0 {name=p9 lab=VBP_A}
C {ipin.sym} -400 170 0 0 {name=p10 lab=VBN_A}
C {ipin.sym} -400 200 0 0 {name=p11 lab=VBP_B}
C {ipin.sym} -400 230 0 0 {name=p12 lab=VBN_B}
C {vm_ea_p.sym} 0 0 0 0 {name=XEAP_A}
C {lab_pin.sym} -100 10 0 0 {name=l1 lab=VDDIO}
C {lab_pin.sym} -100 30 0 0 {name=l2 lab=VSSIO}
C {lab_pin.sym} -100 50 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -100 70 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} -100 90 0 0 {name=l5 lab=INP}
C {lab_pin.sym} -100 110 0 0 {name=l6 lab=VC}
C {lab_pin.sym} -100 130 0 0 {name=l7 lab=VBN_A}
C {lab_pin.sym} 100 10 2 0 {name=l8 lab=GP_A}
C {vm_ea.sym} 400 0 0 0 {name=XEAN_A}
C {lab_pin.sym} 300 10 0 0 {name=l9 lab=VDDIO}
C {lab_pin.sym} 300 30 0 0 {name=l10 lab=VSSIO}
C {lab_pin.sym} 300 50 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 300 70 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 300 90 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 300 110 0 0 {name=l14 lab=VC}
C {lab_pin.sym} 300 130 0 0 {name=l15 lab=VBP_A}
C {lab_pin.sym} 500 10 2 0 {name=l16 lab=GN_A}
C {vm_slice.sym} 800 0 0 0 {name=XSL_A}
C {lab_pin.sym} 700 10 0 0 {name=l17 lab=VDDIO}
C {lab_pin.sym} 700 30 0 0 {name=l18 lab=VSSIO}
C {lab_pin.sym} 700 50 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 700 70 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 700 90 0 0 {name=l21 lab=GP_A}
C {lab_pin.sym} 700 110 0 0 {name=l22 lab=GN_A}
C {lab_pin.sym} 900 10 2 0 {name=l23 lab=OUT_A}
C {vm_slice.sym} 0 300 0 0 {name=XSL_B}
C {lab_pin.sym} -100 310 0 0 {name=l24 lab=VDDIO}
C {lab_pin.sym} -100 330 0 0 {name=l25 lab=VSSIO}
C {lab_pin.sym} -100 350 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} -100 370 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} -100 390 0 0 {name=l28 lab=GP_B}
C {lab_pin.sym} -100 410 0 0 {name=l29 lab=GN_B}
C {lab_pin.sym} 100 310 2 0 {name=l30 lab=OUT_B}
C {vm_ea.sym} 400 300 0 0 {name=XEAN_B}
C {lab_pin.sym} 300 310 0 0 {name=l31 lab=VDDIO}
C {lab_pin.sym} 300 330 0 0 {name=l32 lab=VSSIO}
C {lab_pin.sym} 300 350 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 300 370 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 300 390 0 0 {name=l35 lab=INN}
C {lab_pin.sym} 300 410 0 0 {name=l36 lab=VC}
C {lab_pin.sym} 300 430 0 0 {name=l37 lab=VBP_B}
C {lab_pin.sym} 500 310 2 0 {name=l38 lab=GN_B}
C {vm_ea_p.sym} 800 300 0 0 {name=XEAP_B}
C {lab_pin.sym} 700 310 0 0 {name=l39 lab=VDDIO}
C {lab_pin.sym} 700 330 0 0 {name=l40 lab=VSSIO}
C {lab_pin.sym} 700 350 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 700 370 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 700 390 0 0 {name=l43 lab=INN}
C {lab_pin.sym} 700 410 0 0 {name=l44 lab=VC}
C {lab_pin.sym} 700 430 0 0 {name=l45 lab=VBN_B}
C {lab_pin.sym} 900 310 2 0 {name=l46 lab=GP_B}
C {rterm_rppd.sym} 0 600 0 0 {name=XRT}
C {lab_pin.sym} -100 610 0 0 {name=l47 lab=VDDIO}
C {lab_pin.sym} -100 630 0 0 {name=l48 lab=VSSIO}
C {lab_pin.sym} -100 650 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -100 670 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} -100 690 0 0 {name=l51 lab=OUT_A}
C {lab_pin.sym} 100 610 2 0 {name=l52 lab=PADP}
C {lab_pin.sym} -100 710 0 0 {name=l53 lab=OUT_B}
C {lab_pin.sym} 100 630 2 0 {name=l54 lab=PADN}
C {vm_fb.sym} 400 600 0 0 {name=XFB}
C {lab_pin.sym} 300 610 0 0 {name=l55 lab=VDDIO}
C {lab_pin.sym} 300 630 0 0 {name=l56 lab=VSSIO}
C {lab_pin.sym} 300 650 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 300 670 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 300 690 0 0 {name=l59 lab=INP}
C {lab_pin.sym} 300 710 0 0 {name=l60 lab=INN}
C {lab_pin.sym} 500 610 2 0 {name=l61 lab=OUT_A}
C {lab_pin.sym} 500 630 2 0 {name=l62 lab=OUT_B}
C {lab_pin.sym} 500 650 2 0 {name=l63 lab=VC}
C {vm_pad.sym} 800 600 0 0 {name=XPAD_PADP}
C {lab_pin.sym} 700 610 0 0 {name=l70 lab=VDDIO}
C {lab_pin.sym} 700 630 0 0 {name=l71 lab=VSSIO}
C {lab_pin.sym} 700 650 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 700 670 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 900 610 2 0 {name=l74 lab=PADP}
C {vm_pad.sym} 800 800 0 0 {name=XPAD_PADN}
C {lab_pin.sym} 700 810 0 0 {name=l75 lab=VDDIO}
C {lab_pin.sym} 700 830 0 0 {name=l76 lab=VSSIO}
C {lab_pin.sym} 700 850 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 700 870 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 900 810 2 0 {name=l79 lab=PADN}
