// Self-checking testbench for the lvds_c model (verilog/asdrvck.v): both ports carry DP.
// VECTORS in: DP DN out: OUTUP OUTUN OUTDP OUTDN
`timescale 1ns/10ps
module tb_lvds_c;
	reg DP, DN;
	wire OUTUP, OUTUN, OUTDP, OUTDN;
	wire VBP = 1'b0;                              // analog bias: no logic value
	integer n = 0, errors = 0;
`ifdef USE_POWER_PINS
	reg vddio = 1'b1, vssio = 1'b0, vdd = 1'b1, vss = 1'b0;   // supplies (inout ports want wires)
	wire VDDIO = vddio, VSSIO = vssio, VDD = vdd, VSS = vss;
	lvds_c dut (.VDDIO(VDDIO), .VSSIO(VSSIO), .VDD(VDD), .VSS(VSS), .OUTUP(OUTUP), .OUTUN(OUTUN),
		.OUTDP(OUTDP), .OUTDN(OUTDN), .DN(DN), .DP(DP), .VBP(VBP));
`else
	lvds_c dut (.OUTUP(OUTUP), .OUTUN(OUTUN), .OUTDP(OUTDP), .OUTDN(OUTDN), .DN(DN), .DP(DP), .VBP(VBP));
`endif
`define VEC(p, m, up, un, dp, dn) begin DP = p; DN = m; #10; n = n + 1; \
	if (OUTUP !== up || OUTUN !== un || OUTDP !== dp || OUTDN !== dn) begin errors = errors + 1; \
		$display("FAIL vector %0d: DP=%b DN=%b -> U %b%b D %b%b", n, DP, DN, OUTUP, OUTUN, OUTDP, OUTDN); end end
	initial begin
		`VEC(1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0)
		`VEC(1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1)
		`VEC(1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0)
		`VEC(1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1)
		`VEC(1'b1, 1'b1, 1'bx, 1'bx, 1'bx, 1'bx)
`ifdef USE_POWER_PINS
		DP = 1'b1; DN = 1'b0; vssio = 1'b1; #10; n = n + 1;
		if (OUTDP !== 1'bx) begin errors = errors + 1; $display("FAIL: VSSIO high, OUTDP=%b", OUTDP); end
`endif
		if (errors == 0) $display("PASS tb_lvds_c %0d vectors", n);
		else $display("FAIL tb_lvds_c %0d of %0d vectors", errors, n);
		$finish;
	end
endmodule
