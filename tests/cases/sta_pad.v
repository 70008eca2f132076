// OpenSTA netlist (tests/cases/sta_pad.tcl): our lvds_rx drives the kit's sg13g2_IOPadOut4mA (its c2p input, the
// pad's 1.2 V core side); a core signal through our ls_up and ls_dn row level shifters drives a second kit pad.
// Supplies are not connected (STA needs none); bias pins are top-level ports.
module sta_pad (INP, INN, VBP, D, PAD_RX, PAD_LS);
  input INP, INN, VBP, D;
  output PAD_RX, PAD_LS;
  wire rx_out, d33, d12;
  lvds_rx u_rx (.INP(INP), .INN(INN), .VBP(VBP), .OUT(rx_out));
  sg13g2_IOPadOut4mA u_pad_rx (.c2p(rx_out), .pad(PAD_RX));
  ls_up u_up (.A(D), .X(d33));
  ls_dn u_dn (.A(d33), .X(d12));
  sg13g2_IOPadOut4mA u_pad_ls (.c2p(d12), .pad(PAD_LS));
endmodule
