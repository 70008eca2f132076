v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vm_pad: one bond-pad slot of the voltage-mode lane (cells/_rterm.py pad_slot, placed by cells/vm_driver.py beside the termination).
ESD from the kit: diodevss_4kv (PAD -> VSSIO) and diodevdd_4kv (PAD -> VDDIO), each two emitter fingers of 1.26 x 27.78 um,
the kit pads' own sg13g2_DCNDiode / sg13g2_DCPDiode (sg13g2_io.cdl: 2 x dantenna / dpantenna w=1.26u l=27.78u).} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDIO}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSSIO}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=PAD}
C {sg13g2_pr/diodevss_4kv.sym} 0 -100 0 0 {name=DESD_PAD_N model=diodevss_4kv m=1 spiceprefix=X}
C {lab_pin.sym} -30 -100 0 0 {name=l1 lab=VDDIO}
C {lab_pin.sym} 0 -130 0 0 {name=l2 lab=PAD}
C {lab_pin.sym} 0 -70 0 0 {name=l3 lab=VSSIO}
C {sg13g2_pr/diodevdd_4kv.sym} 150 -100 0 0 {name=DESD_PAD_P model=diodevdd_4kv m=1 spiceprefix=X}
C {lab_pin.sym} 150 -130 0 0 {name=l4 lab=VDDIO}
C {lab_pin.sym} 150 -70 0 0 {name=l5 lab=PAD}
C {lab_pin.sym} 120 -100 0 0 {name=l6 lab=VSSIO}
