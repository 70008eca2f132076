v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvds_rx: LVDS receiver. Sizes from the sizing reasoning in cells/lvds_rx.py (docstring):
- MT tail and M6 gain-stage load: hv pmos 40 / 1.0 (4 fingers), same unit so M6 carries the 300 uA tail current
- M1 / M2 input pair: hv pmos 40 / 0.4 (4 fingers), gm at 150 uA each, matching by area
- M3 / M4 mirror load: hv nmos 4 / 0.45 (2 fingers); M5 gain: hv nmos 8 / 0.45 = 2 x the load (no systematic offset)
- N7 / P7 hv inverter on VDDIO: 1 / 2 um (2 fingers, L 0.45 / 0.40)
- N8 / P8 level-down hv inverter on VDD/VSS: 2 x the first, 2 / 4 um
- N9 / P9 lv output inverter on VDD/VSS: nmos 2 um, pmos 4 um (2 fingers, L 0.13)
Substrate: one p-substrate net, every nmos bulk on VSSIO (N8, N9 sources on VSS); P8 / P9 wells on VDD.} -400 -750 0 0 0.3 0.3 {}
C {iopin.sym} -400 -350 0 0 {name=p1 lab=VDDIO}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=VSSIO}
C {iopin.sym} -400 -290 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p4 lab=VSS}
C {opin.sym} -400 -230 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=INP}
C {ipin.sym} -400 -170 0 0 {name=p7 lab=INN}
C {ipin.sym} -400 -140 0 0 {name=p8 lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -350 0 0 {name=MT w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -320 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 80 -350 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 120 -380 0 0 {name=l11 lab=VDDIO}
C {lab_pin.sym} 120 -350 0 0 {name=l12 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1 w=40u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l13 lab=X1}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 20 -230 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 20 -200 0 0 {name=l16 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M2 w=40u l=0.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 0 {name=l17 lab=X2}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 220 -230 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 220 -200 0 0 {name=l20 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -50 0 0 {name=M3 w=4u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l21 lab=X1}
C {lab_pin.sym} -20 -50 0 0 {name=l22 lab=X1}
C {lab_pin.sym} 20 -20 0 0 {name=l23 lab=VSSIO}
C {lab_pin.sym} 20 -50 0 0 {name=l24 lab=VSSIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -50 0 0 {name=M4 w=4u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -80 0 0 {name=l25 lab=X2}
C {lab_pin.sym} 180 -50 0 0 {name=l26 lab=X1}
C {lab_pin.sym} 220 -20 0 0 {name=l27 lab=VSSIO}
C {lab_pin.sym} 220 -50 0 0 {name=l28 lab=VSSIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -200 0 0 {name=M6 w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -170 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 330 -200 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 370 -230 0 0 {name=l31 lab=VDDIO}
C {lab_pin.sym} 370 -200 0 0 {name=l32 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 -50 0 0 {name=M5 w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -80 0 0 {name=l33 lab=Y}
C {lab_pin.sym} 330 -50 0 0 {name=l34 lab=X2}
C {lab_pin.sym} 370 -20 0 0 {name=l35 lab=VSSIO}
C {lab_pin.sym} 370 -50 0 0 {name=l36 lab=VSSIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -200 0 0 {name=P7 w=4u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -170 0 0 {name=l37 lab=Z}
C {lab_pin.sym} 480 -200 0 0 {name=l38 lab=Y}
C {lab_pin.sym} 520 -230 0 0 {name=l39 lab=VDDIO}
C {lab_pin.sym} 520 -200 0 0 {name=l40 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -50 0 0 {name=N7 w=2u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 0 {name=l41 lab=Z}
C {lab_pin.sym} 480 -50 0 0 {name=l42 lab=Y}
C {lab_pin.sym} 520 -20 0 0 {name=l43 lab=VSSIO}
C {lab_pin.sym} 520 -50 0 0 {name=l44 lab=VSSIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -200 0 0 {name=P8 w=8u l=0.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -170 0 0 {name=l45 lab=W}
C {lab_pin.sym} 630 -200 0 0 {name=l46 lab=Z}
C {lab_pin.sym} 670 -230 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 670 -200 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 -50 0 0 {name=N8 w=4u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -80 0 0 {name=l49 lab=W}
C {lab_pin.sym} 630 -50 0 0 {name=l50 lab=Z}
C {lab_pin.sym} 670 -20 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 670 -50 0 0 {name=l52 lab=VSSIO}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=P9 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l53 lab=OUT}
C {lab_pin.sym} 780 -200 0 0 {name=l54 lab=W}
C {lab_pin.sym} 820 -230 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 820 -200 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=N9 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -80 0 0 {name=l57 lab=OUT}
C {lab_pin.sym} 780 -50 0 0 {name=l58 lab=W}
C {lab_pin.sym} 820 -20 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 820 -50 0 0 {name=l60 lab=VSSIO}
C {sg13g2_pr/ntap1.sym} 950 -200 0 0 {name=R1 model=ntap1 spiceprefix=X w=0.78e-6 l=0.78e-6}
C {lab_pin.sym} 950 -230 0 0 {name=l61 lab=VDDIO}
C {lab_pin.sym} 950 -170 0 0 {name=l62 lab=VDDIO}
C {sg13g2_pr/ntap1.sym} 1000 -200 0 0 {name=R2 model=ntap1 spiceprefix=X w=0.78e-6 l=0.78e-6}
C {lab_pin.sym} 1000 -230 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1000 -170 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/ptap1.sym} 950 -50 0 0 {name=R3 model=ptap1 spiceprefix=X w=0.78e-6 l=0.78e-6}
C {lab_pin.sym} 950 -80 0 0 {name=l65 lab=VSSIO}
C {lab_pin.sym} 950 -20 0 0 {name=l66 lab=VSSIO}
T {ESD, one pair per pad net beside its pad pin (cells/lvds_rx.py, asdrvck/build.py Cell.esd): kit diodevss_4kv (pad -> VSSIO) and diodevdd_4kv (pad -> VDDIO),
each two emitter fingers of 1.26 x 27.78 um = the kit pads' own sg13g2_DCNDiode / sg13g2_DCPDiode (sg13g2_io.cdl: 2 x dantenna / dpantenna w=1.26u l=27.78u).} -400 250 0 0 0.3 0.3 {}
C {sg13g2_pr/diodevss_4kv.sym} 0 400 0 0 {name=DESD_INP_N model=diodevss_4kv m=1 spiceprefix=X}
C {lab_pin.sym} -30 400 0 0 {name=l80 lab=VDDIO}
C {lab_pin.sym} 0 370 0 0 {name=l81 lab=INP}
C {lab_pin.sym} 0 430 0 0 {name=l82 lab=VSSIO}
C {sg13g2_pr/diodevdd_4kv.sym} 150 400 0 0 {name=DESD_INP_P model=diodevdd_4kv m=1 spiceprefix=X}
C {lab_pin.sym} 150 370 0 0 {name=l83 lab=VDDIO}
C {lab_pin.sym} 150 430 0 0 {name=l84 lab=INP}
C {lab_pin.sym} 120 400 0 0 {name=l85 lab=VSSIO}
C {sg13g2_pr/diodevss_4kv.sym} 300 400 0 0 {name=DESD_INN_N model=diodevss_4kv m=1 spiceprefix=X}
C {lab_pin.sym} 270 400 0 0 {name=l86 lab=VDDIO}
C {lab_pin.sym} 300 370 0 0 {name=l87 lab=INN}
C {lab_pin.sym} 300 430 0 0 {name=l88 lab=VSSIO}
C {sg13g2_pr/diodevdd_4kv.sym} 450 400 0 0 {name=DESD_INN_P model=diodevdd_4kv m=1 spiceprefix=X}
C {lab_pin.sym} 450 370 0 0 {name=l89 lab=VDDIO}
C {lab_pin.sym} 450 430 0 0 {name=l90 lab=INN}
C {lab_pin.sym} 420 400 0 0 {name=l91 lab=VSSIO}
