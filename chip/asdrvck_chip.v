// asdrvck_chip: a pad-ring test chip that uses every asdrvck cell (issue 8, section 3).
// Kit sg13g2_io pads and our ring cells form the pad ring (chip/footprint.tcl places them); the core is
// prbs_core (kit standard cells) plus the row level shifters ls_up/ls_dn placed in the core rows.
// Supplies are not in this netlist: the ORFS/OpenROAD global connections (chip/footprint.tcl) tie
// vdd/VDD, vss/VSS, iovdd/VDDIO, iovss/VSSIO; the one exception is the 3.3 V supply of the core-row
// ls_up cells, which comes from the padres pin of its own analog pad (u_vddls) and is routed as a signal
// net (chip/footprint.tcl):
// the kit pads bring iovdd to no core-side pin.
module asdrvck_chip (
    inout clk_pad, rst_n_pad, err_pad,
    inout iref_pad, vddls_pad, vc_pad, vso_pad,
    inout vmp_pad, vmn_pad, hyp_pad, hyn_pad, rt1p_pad, rt1n_pad, rt2p_pad, rt2n_pad
);
    // the pad nets of our pad cells (lvds_tx, lvds_rx, lvds_c) are not module ports: their bond pads sit on
    // the cells' own pad pins, and a port would send the global router from the die edge to those pins
    wire txp_pad, txn_pad, lcup_pad, lcun_pad, lcdp_pad, lcdn_pad;
    wire clk, rst_n, err, rx, lb;
    wire d_tx, d_c, d_vm, d_hy, d_is;
    wire tx_p, tx_n, vm_p, vm_n, hy_p, hy_n, is_p, is_n, c_p, c_n, c_nb;
    wire vbp, vbn, vbn_tx, vbnea, vcm, gn, gp;
    // core side of the analog pads: their padres pins (pad through the pad's series resistor, see NOTES)
    wire iref, vc, vso, vmp, vmn, hyp, hyn, rt1p, rt1n, rt2p, rt2n;

    // ---- kit pads: digital
    (* keep *) sg13g2_IOPadIn      u_clk   (.pad(clk_pad),   .p2c(clk));
    (* keep *) sg13g2_IOPadIn      u_rst   (.pad(rst_n_pad), .p2c(rst_n));
    (* keep *) sg13g2_IOPadOut4mA  u_err   (.pad(err_pad),   .c2p(err));
    // ---- kit pads: analog, core side on padres (the pad nets themselves are the chip terminals); lvds_tx, lvds_rx and lvds_c
    // drive/receive through pad pins of their own
    (* keep *) sg13g2_IOPadAnalog  u_iref  (.pad(iref_pad), .padres(iref));
    (* keep *) sg13g2_IOPadAnalog  u_vddls (.pad(vddls_pad));
    (* keep *) sg13g2_IOPadAnalog  u_vc    (.pad(vc_pad), .padres(vc));
    (* keep *) sg13g2_IOPadAnalog  u_vso   (.pad(vso_pad), .padres(vso));
    (* keep *) sg13g2_IOPadAnalog  u_vmp   (.pad(vmp_pad), .padres(vmp));
    (* keep *) sg13g2_IOPadAnalog  u_vmn   (.pad(vmn_pad), .padres(vmn));
    (* keep *) sg13g2_IOPadAnalog  u_hyp   (.pad(hyp_pad), .padres(hyp));
    (* keep *) sg13g2_IOPadAnalog  u_hyn   (.pad(hyn_pad), .padres(hyn));
    (* keep *) sg13g2_IOPadAnalog  u_rt1p  (.pad(rt1p_pad), .padres(rt1p));
    (* keep *) sg13g2_IOPadAnalog  u_rt1n  (.pad(rt1n_pad), .padres(rt1n));
    (* keep *) sg13g2_IOPadAnalog  u_rt2p  (.pad(rt2p_pad), .padres(rt2p));
    (* keep *) sg13g2_IOPadAnalog  u_rt2n  (.pad(rt2n_pad), .padres(rt2n));
    // ---- kit pads: supplies
    (* keep *) sg13g2_IOPadVdd     u_vdd0 ();
    (* keep *) sg13g2_IOPadVdd     u_vdd1 ();
    (* keep *) sg13g2_IOPadVss     u_vss0 ();
    (* keep *) sg13g2_IOPadVss     u_vss1 ();
    (* keep *) sg13g2_IOPadIOVdd   u_iovdd0 ();
    (* keep *) sg13g2_IOPadIOVdd   u_iovdd1 ();
    (* keep *) sg13g2_IOPadIOVss   u_iovss0 ();
    (* keep *) sg13g2_IOPadIOVss   u_iovss1 ();

    // ---- digital core
    prbs_core u_core (.clk(clk), .rst_n(rst_n), .rx(rx), .lb(lb), .d_tx(d_tx), .d_c(d_c),
                      .d_vm(d_vm), .d_hy(d_hy), .d_is(d_is), .err(err));
    wire d_txb = ~d_tx, d_vmb = ~d_vm, d_hyb = ~d_hy, d_isb = ~d_is;

    // ---- 1.2 V -> 3.3 V in the core rows; their VDDIO (a pg_pin in the Liberty, so not a Verilog port) is
    // connected to the padres pin of u_vddls by chip/footprint.tcl
    (* keep *) ls_up u_lsu_txp (.A(d_tx),  .X(tx_p));
    (* keep *) ls_up u_lsu_txn (.A(d_txb), .X(tx_n));
    (* keep *) ls_up u_lsu_vmp (.A(d_vm),  .X(vm_p));
    (* keep *) ls_up u_lsu_vmn (.A(d_vmb), .X(vm_n));
    (* keep *) ls_up u_lsu_hyp (.A(d_hy),  .X(hy_p));
    (* keep *) ls_up u_lsu_hyn (.A(d_hyb), .X(hy_n));
    (* keep *) ls_up u_lsu_isp (.A(d_is),  .X(is_p));
    (* keep *) ls_up u_lsu_isn (.A(d_isb), .X(is_n));
    // 3.3 V -> 1.2 V: lshift's OUTB back into the core
    (* keep *) ls_dn u_lsd (.A(c_nb), .X(lb));

    // ---- our ring cells
    (* keep *) lshift     u_lshift (.IN(d_c), .OUT(c_p), .OUTB(c_n));
    assign c_nb = c_n;
    (* keep *) lvds_tx    u_lvds_tx (.DP(tx_p), .DN(tx_n), .OUTP(txp_pad), .OUTN(txn_pad), .VBP(vbp), .VBN(vbn_tx));
    (* keep *) lvds_cmfb  u_cmfb   (.OUTP(txp_pad), .OUTN(txn_pad), .VBP(vbp), .VBN(vbn_tx));
    (* keep *) bias       u_bias   (.IREF(iref), .VBP(vbp), .VBN(vbn));
    (* keep *) bias_aux   u_biasx  (.VBP(vbp), .VBNEA(vbnea), .VCM(vcm));
    (* keep *) lvds_c     u_lvds_c (.DP(c_p), .DN(c_n), .OUTUP(lcup_pad), .OUTUN(lcun_pad), .OUTDP(lcdp_pad),
                                    .OUTDN(lcdn_pad), .VBP(vbp));
    // the two terminations as probes: 45 ohm from the vm_driver / hybrid_tx pad nets to analog pads
    (* keep *) rterm_rppd u_rt_ppd (.PADP(vmp), .PADN(vmn), .DP(rt1p), .DN(rt1n));
    (* keep *) rterm_rsil u_rt_sil (.PADP(hyp), .PADN(hyn), .DP(rt2p), .DN(rt2n));
    // INP/INN: its own pad pins only (a wire with no driver would be tied low by synthesis)
    (* keep *) lvds_rx    u_lvds_rx (.INP(), .INN(), .OUT(rx), .VBP(vbp));
    (* keep *) vm_driver  u_vm     (.INP(vm_p), .INN(vm_n), .PADP(vmp), .PADN(vmn),
                                    .VBP_A(vbp), .VBP_B(vbp), .VBN_A(vbnea), .VBN_B(vbnea));
    (* keep *) hybrid_tx  u_hybrid (.A(hy_p), .AB(hy_n), .PADP(hyp), .PADN(hyn),
                                    .VBP_A(vbp), .VBP_B(vbp), .VBN_A(vbnea), .VBN_B(vbnea), .VBNI(vbn));
    (* keep *) hyb_isrc   u_isrc   (.A(is_p), .AB(is_n), .X(hyp), .Y(hyn), .VBN(vbn));
    // the voltage-mode output slice with its two error amplifiers, loop closed through the pad net
    (* keep *) vm_ea      u_ea_n   (.VA(vso), .VC(vc), .GN(gn), .VBP(vbp));
    (* keep *) vm_ea_p    u_ea_p   (.VA(vso), .VC(vc), .GP(gp), .VBN(vbnea));
    (* keep *) vm_slice   u_slice  (.OUT(vso), .GP(gp), .GN(gn));
endmodule
