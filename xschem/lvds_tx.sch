v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvds_tx: conventional current-steering LVDS driver, paper 001 (Tanoi and Endoh) Fig. 1(a), driver A.
Sizes from the sizing reasoning in cells/lvds_tx.py (docstring), for 3.5 mA (TIA/EIA-644) into 100 ohm, 3.3 V hv devices:
- MCS 240/0.50 (12 fingers): hv PMOS ~20 uA/um at |Vgs| 1.3 V; |Vds| >= 1.09 V at ss, VDDIO 3.0 V; L above minimum for r_out
- MPP/MPN 160/0.40 (8 fingers): gate drive only TOP ~1.9 V; keeps TOP - OUTP ~0.5 V, the headroom MCS needs
- MNP/MNN 40/0.45 (4 fingers): gate 3.3 V over a source at ~0.8 V, drop OUTN - BOT ~0.18 V
- MSK 120/0.80 (8 fingers): Vdsat ~0.5 V < BOT ~0.8 V at ss, L above minimum for r_out
DP high (DN low): MPP and MNN on, current TOP -> OUTP -> load -> OUTN -> BOT, OUTP high.
Bulks: PMOS wells on VDDIO, NMOS on VSSIO (plain taps in the layout). VDD/VSS are rail pins only.} -400 -900 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDIO}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSSIO}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=DN}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=OUTN}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=DP}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=VBN}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=VBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -400 0 0 {name=MCS w=240u l=0.5u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -370 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 130 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 170 -430 0 0 {name=l3 lab=VDDIO}
C {lab_pin.sym} 170 -400 0 0 {name=l4 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MPP w=160u l=0.4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -220 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=DN}
C {lab_pin.sym} 20 -280 0 0 {name=l7 lab=TOP}
C {lab_pin.sym} 20 -250 0 0 {name=l8 lab=VDDIO}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -250 0 0 {name=MPN w=160u l=0.4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -220 0 0 {name=l9 lab=OUTN}
C {lab_pin.sym} 280 -250 0 0 {name=l10 lab=DP}
C {lab_pin.sym} 320 -280 0 0 {name=l11 lab=TOP}
C {lab_pin.sym} 320 -250 0 0 {name=l12 lab=VDDIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MNP w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=DN}
C {lab_pin.sym} 20 -70 0 0 {name=l15 lab=BOT}
C {lab_pin.sym} 20 -100 0 0 {name=l16 lab=VSSIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MNN w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} 280 -100 0 0 {name=l18 lab=DP}
C {lab_pin.sym} 320 -70 0 0 {name=l19 lab=BOT}
C {lab_pin.sym} 320 -100 0 0 {name=l20 lab=VSSIO}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 50 0 0 {name=MSK w=120u l=0.8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 20 0 0 {name=l21 lab=BOT}
C {lab_pin.sym} 130 50 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 170 80 0 0 {name=l23 lab=VSSIO}
C {lab_pin.sym} 170 50 0 0 {name=l24 lab=VSSIO}
T {ESD, one pair per pad net beside its pad pin (cells/lvds_tx.py, asdrvck/build.py Cell.esd): kit diodevss_4kv (pad -> VSSIO) and diodevdd_4kv (pad -> VDDIO),
each two emitter fingers of 1.26 x 27.78 um = the kit pads' own sg13g2_DCNDiode / sg13g2_DCPDiode (sg13g2_io.cdl: 2 x dantenna / dpantenna w=1.26u l=27.78u).} -400 200 0 0 0.3 0.3 {}
C {sg13g2_pr/diodevss_4kv.sym} 0 350 0 0 {name=DESD_OUTP_N model=diodevss_4kv m=1 spiceprefix=X}
C {lab_pin.sym} -30 350 0 0 {name=l40 lab=VDDIO}
C {lab_pin.sym} 0 320 0 0 {name=l41 lab=OUTP}
C {lab_pin.sym} 0 380 0 0 {name=l42 lab=VSSIO}
C {sg13g2_pr/diodevdd_4kv.sym} 150 350 0 0 {name=DESD_OUTP_P model=diodevdd_4kv m=1 spiceprefix=X}
C {lab_pin.sym} 150 320 0 0 {name=l43 lab=VDDIO}
C {lab_pin.sym} 150 380 0 0 {name=l44 lab=OUTP}
C {lab_pin.sym} 120 350 0 0 {name=l45 lab=VSSIO}
C {sg13g2_pr/diodevss_4kv.sym} 300 350 0 0 {name=DESD_OUTN_N model=diodevss_4kv m=1 spiceprefix=X}
C {lab_pin.sym} 270 350 0 0 {name=l46 lab=VDDIO}
C {lab_pin.sym} 300 320 0 0 {name=l47 lab=OUTN}
C {lab_pin.sym} 300 380 0 0 {name=l48 lab=VSSIO}
C {sg13g2_pr/diodevdd_4kv.sym} 450 350 0 0 {name=DESD_OUTN_P model=diodevdd_4kv m=1 spiceprefix=X}
C {lab_pin.sym} 450 320 0 0 {name=l49 lab=VDDIO}
C {lab_pin.sym} 450 380 0 0 {name=l50 lab=OUTN}
C {lab_pin.sym} 420 350 0 0 {name=l51 lab=VSSIO}
