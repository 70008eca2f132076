v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvds_c: two-port current-reuse LVDS driver C, paper 001 Tanoi and Endoh Fig. 1c, planar hv devices on VDDIO.
Sizes and the reasoning: cells/lvds_c.py docstring. One loop current: VDDIO - MCS - U port switch cell all PMOS -
MIDU - MPF - MIDD - D port switch cell all NMOS - BOT - MSK - VSSIO.
Up-side loop: CSU = U port CM by RSU1/RSU2, NMOS-pair OTA against VRU = 3 VDDIO/4, output VCMU on the PMOS
follower MPF gate: MIDU = VCMU + VGS. Down-side loop: CSD = D port CM by RSD1/RSD2, PMOS-pair OTA against
VRD = VDDIO/4, output VCMD on the NMOS source follower MSF gate, paper section 2: MSF supplies I_sink - I_U into MIDD.
VRU/VRD: ladder R1-R4 of equal rppd. Bias: VBP from the bias cell; MCS 182.4/0.5 = 26.6 x bias MPD gives I_U ~2.5 mA;
VBN local: MB copy of VBP into the MSK replica MNB. MCU/MCD: MOS caps, dominant pole of each loop.
Bulks: PMOS on VDDIO, NMOS on VSSIO; resistor bodies VSSIO. VDD/VSS: rail pins only.} -400 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDIO}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSSIO}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=OUTUP}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=OUTUN}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=OUTDP}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=OUTDN}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=DN}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=DP}
C {ipin.sym} -400 0 0 0 {name=p11 lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MCS w=182.4u l=0.5u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDDIO}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=TOP}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -400 0 0 {name=MPUP w=160u l=0.4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -430 0 0 {name=l5 lab=TOP}
C {lab_pin.sym} 230 -400 0 0 {name=l6 lab=DN}
C {lab_pin.sym} 270 -370 0 0 {name=l7 lab=OUTUP}
C {lab_pin.sym} 270 -400 0 0 {name=l8 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=MPUN w=160u l=0.4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l9 lab=TOP}
C {lab_pin.sym} 480 -400 0 0 {name=l10 lab=DP}
C {lab_pin.sym} 520 -370 0 0 {name=l11 lab=OUTUN}
C {lab_pin.sym} 520 -400 0 0 {name=l12 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -400 0 0 {name=MLUP w=160u l=0.4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -430 0 0 {name=l13 lab=OUTUP}
C {lab_pin.sym} 730 -400 0 0 {name=l14 lab=DP}
C {lab_pin.sym} 770 -370 0 0 {name=l15 lab=MIDU}
C {lab_pin.sym} 770 -400 0 0 {name=l16 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MLUN w=160u l=0.4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l17 lab=OUTUN}
C {lab_pin.sym} 980 -400 0 0 {name=l18 lab=DN}
C {lab_pin.sym} 1020 -370 0 0 {name=l19 lab=MIDU}
C {lab_pin.sym} 1020 -400 0 0 {name=l20 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -400 0 0 {name=MPF w=160u l=0.4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -430 0 0 {name=l21 lab=MIDU}
C {lab_pin.sym} 1230 -400 0 0 {name=l22 lab=VCMU}
C {lab_pin.sym} 1270 -370 0 0 {name=l23 lab=MIDD}
C {lab_pin.sym} 1270 -400 0 0 {name=l24 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MSF w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l25 lab=VDDIO}
C {lab_pin.sym} -20 -200 0 0 {name=l26 lab=VCMD}
C {lab_pin.sym} 20 -170 0 0 {name=l27 lab=MIDD}
C {lab_pin.sym} 20 -200 0 0 {name=l28 lab=VSSIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -200 0 0 {name=MHDP w=160u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -230 0 0 {name=l29 lab=OUTDP}
C {lab_pin.sym} 230 -200 0 0 {name=l30 lab=DP}
C {lab_pin.sym} 270 -170 0 0 {name=l31 lab=MIDD}
C {lab_pin.sym} 270 -200 0 0 {name=l32 lab=VSSIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=MHDN w=160u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l33 lab=OUTDN}
C {lab_pin.sym} 480 -200 0 0 {name=l34 lab=DN}
C {lab_pin.sym} 520 -170 0 0 {name=l35 lab=MIDD}
C {lab_pin.sym} 520 -200 0 0 {name=l36 lab=VSSIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -200 0 0 {name=MNDP w=160u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -230 0 0 {name=l37 lab=OUTDP}
C {lab_pin.sym} 730 -200 0 0 {name=l38 lab=DN}
C {lab_pin.sym} 770 -170 0 0 {name=l39 lab=BOT}
C {lab_pin.sym} 770 -200 0 0 {name=l40 lab=VSSIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=MNDN w=160u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l41 lab=OUTDN}
C {lab_pin.sym} 980 -200 0 0 {name=l42 lab=DP}
C {lab_pin.sym} 1020 -170 0 0 {name=l43 lab=BOT}
C {lab_pin.sym} 1020 -200 0 0 {name=l44 lab=VSSIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 -200 0 0 {name=MSK w=160u l=0.8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -230 0 0 {name=l45 lab=BOT}
C {lab_pin.sym} 1230 -200 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 1270 -170 0 0 {name=l47 lab=VSSIO}
C {lab_pin.sym} 1270 -200 0 0 {name=l48 lab=VSSIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB w=6.86u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l49 lab=VDDIO}
C {lab_pin.sym} -20 0 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 20 30 0 0 {name=l51 lab=VBN}
C {lab_pin.sym} 20 0 0 0 {name=l52 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 0 0 0 {name=MNB w=5.8u l=0.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l53 lab=VBN}
C {lab_pin.sym} 230 0 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 270 30 0 0 {name=l55 lab=VSSIO}
C {lab_pin.sym} 270 0 0 0 {name=l56 lab=VSSIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MUT w=5.8u l=0.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l57 lab=UT}
C {lab_pin.sym} 480 0 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 520 30 0 0 {name=l59 lab=VSSIO}
C {lab_pin.sym} 520 0 0 0 {name=l60 lab=VSSIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 0 0 0 {name=MU1 w=10u l=0.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l61 lab=UA}
C {lab_pin.sym} 730 0 0 0 {name=l62 lab=CSU}
C {lab_pin.sym} 770 30 0 0 {name=l63 lab=UT}
C {lab_pin.sym} 770 0 0 0 {name=l64 lab=VSSIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MU2 w=10u l=0.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l65 lab=UB}
C {lab_pin.sym} 980 0 0 0 {name=l66 lab=VRU}
C {lab_pin.sym} 1020 30 0 0 {name=l67 lab=UT}
C {lab_pin.sym} 1020 0 0 0 {name=l68 lab=VSSIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 0 0 0 {name=MUPA w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l69 lab=VDDIO}
C {lab_pin.sym} 1230 0 0 0 {name=l70 lab=UA}
C {lab_pin.sym} 1270 30 0 0 {name=l71 lab=UA}
C {lab_pin.sym} 1270 0 0 0 {name=l72 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MUPB w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l73 lab=VDDIO}
C {lab_pin.sym} -20 200 0 0 {name=l74 lab=UB}
C {lab_pin.sym} 20 230 0 0 {name=l75 lab=UB}
C {lab_pin.sym} 20 200 0 0 {name=l76 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 200 0 0 {name=MUPC w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 0 {name=l77 lab=VDDIO}
C {lab_pin.sym} 230 200 0 0 {name=l78 lab=UA}
C {lab_pin.sym} 270 230 0 0 {name=l79 lab=UC}
C {lab_pin.sym} 270 200 0 0 {name=l80 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 200 0 0 {name=MUPD w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l81 lab=VDDIO}
C {lab_pin.sym} 480 200 0 0 {name=l82 lab=UB}
C {lab_pin.sym} 520 230 0 0 {name=l83 lab=VCMU}
C {lab_pin.sym} 520 200 0 0 {name=l84 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 200 0 0 {name=MUNC w=8u l=1.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=l85 lab=UC}
C {lab_pin.sym} 730 200 0 0 {name=l86 lab=UC}
C {lab_pin.sym} 770 230 0 0 {name=l87 lab=VSSIO}
C {lab_pin.sym} 770 200 0 0 {name=l88 lab=VSSIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MUND w=8u l=1.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l89 lab=VCMU}
C {lab_pin.sym} 980 200 0 0 {name=l90 lab=UC}
C {lab_pin.sym} 1020 230 0 0 {name=l91 lab=VSSIO}
C {lab_pin.sym} 1020 200 0 0 {name=l92 lab=VSSIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 200 0 0 {name=MDT w=6.88u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 0 {name=l93 lab=VDDIO}
C {lab_pin.sym} 1230 200 0 0 {name=l94 lab=VBP}
C {lab_pin.sym} 1270 230 0 0 {name=l95 lab=DT}
C {lab_pin.sym} 1270 200 0 0 {name=l96 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MD1 w=10u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l97 lab=DT}
C {lab_pin.sym} -20 400 0 0 {name=l98 lab=CSD}
C {lab_pin.sym} 20 430 0 0 {name=l99 lab=DA}
C {lab_pin.sym} 20 400 0 0 {name=l100 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 400 0 0 {name=MD2 w=10u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 0 {name=l101 lab=DT}
C {lab_pin.sym} 230 400 0 0 {name=l102 lab=VRD}
C {lab_pin.sym} 270 430 0 0 {name=l103 lab=DB}
C {lab_pin.sym} 270 400 0 0 {name=l104 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=MDNA w=8u l=1.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l105 lab=DA}
C {lab_pin.sym} 480 400 0 0 {name=l106 lab=DA}
C {lab_pin.sym} 520 430 0 0 {name=l107 lab=VSSIO}
C {lab_pin.sym} 520 400 0 0 {name=l108 lab=VSSIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 400 0 0 {name=MDNB w=8u l=1.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 0 {name=l109 lab=DB}
C {lab_pin.sym} 730 400 0 0 {name=l110 lab=DB}
C {lab_pin.sym} 770 430 0 0 {name=l111 lab=VSSIO}
C {lab_pin.sym} 770 400 0 0 {name=l112 lab=VSSIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MDNC w=8u l=1.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l113 lab=DC}
C {lab_pin.sym} 980 400 0 0 {name=l114 lab=DA}
C {lab_pin.sym} 1020 430 0 0 {name=l115 lab=VSSIO}
C {lab_pin.sym} 1020 400 0 0 {name=l116 lab=VSSIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 400 0 0 {name=MDND w=8u l=1.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 370 0 0 {name=l117 lab=VCMD}
C {lab_pin.sym} 1230 400 0 0 {name=l118 lab=DB}
C {lab_pin.sym} 1270 430 0 0 {name=l119 lab=VSSIO}
C {lab_pin.sym} 1270 400 0 0 {name=l120 lab=VSSIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MDPC w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l121 lab=VDDIO}
C {lab_pin.sym} -20 600 0 0 {name=l122 lab=DC}
C {lab_pin.sym} 20 630 0 0 {name=l123 lab=DC}
C {lab_pin.sym} 20 600 0 0 {name=l124 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 600 0 0 {name=MDPD w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 570 0 0 {name=l125 lab=VDDIO}
C {lab_pin.sym} 230 600 0 0 {name=l126 lab=DC}
C {lab_pin.sym} 270 630 0 0 {name=l127 lab=VCMD}
C {lab_pin.sym} 270 600 0 0 {name=l128 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=MCU w=20u l=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l129 lab=VSSIO}
C {lab_pin.sym} 480 600 0 0 {name=l130 lab=VCMU}
C {lab_pin.sym} 520 630 0 0 {name=l131 lab=VSSIO}
C {lab_pin.sym} 520 600 0 0 {name=l132 lab=VSSIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 600 0 0 {name=MCD w=20u l=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 570 0 0 {name=l133 lab=VSSIO}
C {lab_pin.sym} 730 600 0 0 {name=l134 lab=VCMD}
C {lab_pin.sym} 770 630 0 0 {name=l135 lab=VSSIO}
C {lab_pin.sym} 770 600 0 0 {name=l136 lab=VSSIO}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R1 w=0.6u l=27u model=rppd body=VSSIO spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l137 lab=VDDIO}
C {lab_pin.sym} 0 1030 0 0 {name=l138 lab=VRU}
C {sg13g2_pr/rppd.sym} 150 1000 0 0 {name=R2 w=0.6u l=27u model=rppd body=VSSIO spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 970 0 0 {name=l139 lab=VRU}
C {lab_pin.sym} 150 1030 0 0 {name=l140 lab=VRM}
C {sg13g2_pr/rppd.sym} 300 1000 0 0 {name=R3 w=0.6u l=27u model=rppd body=VSSIO spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 970 0 0 {name=l141 lab=VRM}
C {lab_pin.sym} 300 1030 0 0 {name=l142 lab=VRD}
C {sg13g2_pr/rppd.sym} 450 1000 0 0 {name=R4 w=0.6u l=27u model=rppd body=VSSIO spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 970 0 0 {name=l143 lab=VRD}
C {lab_pin.sym} 450 1030 0 0 {name=l144 lab=VSSIO}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=RSU1 w=0.6u l=27u model=rppd body=VSSIO spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 0 {name=l145 lab=OUTUP}
C {lab_pin.sym} 600 1030 0 0 {name=l146 lab=CSU}
C {sg13g2_pr/rppd.sym} 750 1000 0 0 {name=RSU2 w=0.6u l=27u model=rppd body=VSSIO spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 970 0 0 {name=l147 lab=OUTUN}
C {lab_pin.sym} 750 1030 0 0 {name=l148 lab=CSU}
C {sg13g2_pr/rppd.sym} 900 1000 0 0 {name=RSD1 w=0.6u l=27u model=rppd body=VSSIO spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 970 0 0 {name=l149 lab=OUTDP}
C {lab_pin.sym} 900 1030 0 0 {name=l150 lab=CSD}
C {sg13g2_pr/rppd.sym} 1050 1000 0 0 {name=RSD2 w=0.6u l=27u model=rppd body=VSSIO spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 970 0 0 {name=l151 lab=OUTDN}
C {lab_pin.sym} 1050 1030 0 0 {name=l152 lab=CSD}
T {ESD, one pair per pad net beside its pad pin (cells/lvds_c.py, asdrvck/build.py Cell.esd): kit diodevss_4kv (pad -> VSSIO) and diodevdd_4kv (pad -> VDDIO),
each two emitter fingers of 1.26 x 27.78 um = the kit pads' own sg13g2_DCNDiode / sg13g2_DCPDiode (sg13g2_io.cdl: 2 x dantenna / dpantenna w=1.26u l=27.78u).} -400 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/diodevss_4kv.sym} 0 1350 0 0 {name=DESD_OUTUP_N model=diodevss_4kv m=1 spiceprefix=X}
C {lab_pin.sym} -30 1350 0 0 {name=l153 lab=VDDIO}
C {lab_pin.sym} 0 1320 0 0 {name=l154 lab=OUTUP}
C {lab_pin.sym} 0 1380 0 0 {name=l155 lab=VSSIO}
C {sg13g2_pr/diodevdd_4kv.sym} 150 1350 0 0 {name=DESD_OUTUP_P model=diodevdd_4kv m=1 spiceprefix=X}
C {lab_pin.sym} 150 1320 0 0 {name=l156 lab=VDDIO}
C {lab_pin.sym} 150 1380 0 0 {name=l157 lab=OUTUP}
C {lab_pin.sym} 120 1350 0 0 {name=l158 lab=VSSIO}
C {sg13g2_pr/diodevss_4kv.sym} 300 1350 0 0 {name=DESD_OUTUN_N model=diodevss_4kv m=1 spiceprefix=X}
C {lab_pin.sym} 270 1350 0 0 {name=l159 lab=VDDIO}
C {lab_pin.sym} 300 1320 0 0 {name=l160 lab=OUTUN}
C {lab_pin.sym} 300 1380 0 0 {name=l161 lab=VSSIO}
C {sg13g2_pr/diodevdd_4kv.sym} 450 1350 0 0 {name=DESD_OUTUN_P model=diodevdd_4kv m=1 spiceprefix=X}
C {lab_pin.sym} 450 1320 0 0 {name=l162 lab=VDDIO}
C {lab_pin.sym} 450 1380 0 0 {name=l163 lab=OUTUN}
C {lab_pin.sym} 420 1350 0 0 {name=l164 lab=VSSIO}
C {sg13g2_pr/diodevss_4kv.sym} 600 1350 0 0 {name=DESD_OUTDP_N model=diodevss_4kv m=1 spiceprefix=X}
C {lab_pin.sym} 570 1350 0 0 {name=l165 lab=VDDIO}
C {lab_pin.sym} 600 1320 0 0 {name=l166 lab=OUTDP}
C {lab_pin.sym} 600 1380 0 0 {name=l167 lab=VSSIO}
C {sg13g2_pr/diodevdd_4kv.sym} 750 1350 0 0 {name=DESD_OUTDP_P model=diodevdd_4kv m=1 spiceprefix=X}
C {lab_pin.sym} 750 1320 0 0 {name=l168 lab=VDDIO}
C {lab_pin.sym} 750 1380 0 0 {name=l169 lab=OUTDP}
C {lab_pin.sym} 720 1350 0 0 {name=l170 lab=VSSIO}
C {sg13g2_pr/diodevss_4kv.sym} 900 1350 0 0 {name=DESD_OUTDN_N model=diodevss_4kv m=1 spiceprefix=X}
C {lab_pin.sym} 870 1350 0 0 {name=l171 lab=VDDIO}
C {lab_pin.sym} 900 1320 0 0 {name=l172 lab=OUTDN}
C {lab_pin.sym} 900 1380 0 0 {name=l173 lab=VSSIO}
C {sg13g2_pr/diodevdd_4kv.sym} 1050 1350 0 0 {name=DESD_OUTDN_P model=diodevdd_4kv m=1 spiceprefix=X}
C {lab_pin.sym} 1050 1320 0 0 {name=l174 lab=VDDIO}
C {lab_pin.sym} 1050 1380 0 0 {name=l175 lab=OUTDN}
C {lab_pin.sym} 1020 1350 0 0 {name=l176 lab=VSSIO}
