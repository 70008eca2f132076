// asdrvck: behavioural Verilog models of the driver cells, in the style of the kit's
// libs.ref/sg13g2_io/verilog/sg13g2_io.v (one `celldefine module per cell, 1 ns / 10 ps).
//
// - Ports: every LEF pin of the cell (lef/<cell>.lef is the source of truth, directions as there;
//   tests/test_verilog.py checks Verilog ports == LEF pins). The supply pins VDDIO, VSSIO, VDD, VSS are
//   ports only with `define USE_POWER_PINS; then a logic output is 1'bx unless the supplies its function
//   needs are at 1 (VDDIO, VDD) and 0 (VSSIO, VSS).
// - Logic cells (lshift, lvds_tx, lvds_c, lvds_rx, vm_slice, vm_driver, hybrid_tx) model their function; analog-only cells
//   (bias, hyb_isrc, rterm_rppd, rterm_rsil, vm_ea, vm_ea_p) are blackboxes with their pins.
// - Differential signals are modelled as two wires: a pair that is not complementary (both 0 or both 1,
//   i.e. zero differential input / both switch halves on) gives 1'bx on the outputs it decides.
// - No `specify` blocks yet: there is no Liberty for these cells (issue 7, section 3); add the arcs with it.
// - Lanes: vm_driver and hybrid_tx are modelled (hybrid_tx from the LEF its cell file builds; no committed
//   lef/hybrid_tx.lef yet). The port test covers every shipped cell, so a lane without a model fails it.

// ---------------------------------------------------------------------------------------------------
// lshift: 1.2 V -> 3.3 V level shifter (cells/lshift.py): OUT follows IN, OUTB its complement.
`timescale 1ns/10ps
`celldefine
module lshift (
`ifdef USE_POWER_PINS
	VDDIO, VSSIO, VDD, VSS,
`endif
	IN, OUT, OUTB);
`ifdef USE_POWER_PINS
	inout VDDIO;
	inout VSSIO;
	inout VDD;
	inout VSS;
	wire pwr = (VDDIO === 1'b1) && (VSSIO === 1'b0) && (VDD === 1'b1) && (VSS === 1'b0);
`else
	wire pwr = 1'b1;
`endif
	input IN;
	output OUT;
	output OUTB;

	// Function
	assign OUT = pwr ? IN : 1'bx;
	assign OUTB = pwr ? ~IN : 1'bx;
endmodule
`endcelldefine

// ---------------------------------------------------------------------------------------------------
// lvds_tx: current-steering LVDS driver (cells/lvds_tx.py). DP high (DN low): current flows
// TOP -> OUTP -> load -> OUTN -> BOT, so OUTP = DP, OUTN = DN (PADP = A, PADN = ~A with DP = A, DN = ~A).
// VBP, VBN: analog bias inputs (the loop current), not part of the logic function.
`timescale 1ns/10ps
`celldefine
module lvds_tx (
`ifdef USE_POWER_PINS
	VDDIO, VSSIO, VDD, VSS,
`endif
	OUTP, DN, OUTN, DP, VBN, VBP);
`ifdef USE_POWER_PINS
	inout VDDIO;
	inout VSSIO;
	inout VDD;
	inout VSS;
	wire pwr = (VDDIO === 1'b1) && (VSSIO === 1'b0);
`else
	wire pwr = 1'b1;
`endif
	inout OUTP;
	inout DN;
	inout OUTN;
	inout DP;
	input VBN;
	input VBP;

	// Function
	wire ok = pwr && ((DP ^ DN) === 1'b1);
	assign OUTP = ok ? DP : 1'bx;
	assign OUTN = ok ? DN : 1'bx;
endmodule
`endcelldefine

// ---------------------------------------------------------------------------------------------------
// lvds_c: current-reuse LVDS driver, two ports U and D carrying the same data (cells/lvds_c.py):
// DP high -> OUTUP, OUTDP high; OUTUN, OUTDN low (four pad pins). VBP: analog bias input (its common-mode loops
// and VBN are inside the cell).
`timescale 1ns/10ps
`celldefine
module lvds_c (
`ifdef USE_POWER_PINS
	VDDIO, VSSIO, VDD, VSS,
`endif
	OUTUP, OUTUN, OUTDP, OUTDN, DN, DP, VBP);
`ifdef USE_POWER_PINS
	inout VDDIO;
	inout VSSIO;
	inout VDD;
	inout VSS;
	wire pwr = (VDDIO === 1'b1) && (VSSIO === 1'b0);
`else
	wire pwr = 1'b1;
`endif
	output OUTUP;
	output OUTUN;
	output OUTDP;
	output OUTDN;
	input DN;
	input DP;
	input VBP;

	// Function
	wire ok = pwr && ((DP ^ DN) === 1'b1);
	assign OUTUP = ok ? DP : 1'bx;
	assign OUTDP = ok ? DP : 1'bx;
	assign OUTUN = ok ? DN : 1'bx;
	assign OUTDN = ok ? DN : 1'bx;
endmodule
`endcelldefine

// ---------------------------------------------------------------------------------------------------
// lvds_rx: LVDS receiver (cells/lvds_rx.py): OUT (core domain, VDD) high when INP > INN. The pair is
// modelled as two wires: OUT = INP when INP != INN, 1'bx at zero differential input.
// VBP: analog bias input (tail current).
`timescale 1ns/10ps
`celldefine
module lvds_rx (
`ifdef USE_POWER_PINS
	VDDIO, VSSIO, VDD, VSS,
`endif
	OUT, INP, INN, VBP);
`ifdef USE_POWER_PINS
	inout VDDIO;
	inout VSSIO;
	inout VDD;
	inout VSS;
	wire pwr = (VDDIO === 1'b1) && (VSSIO === 1'b0) && (VDD === 1'b1) && (VSS === 1'b0);
`else
	wire pwr = 1'b1;
`endif
	output OUT;
	input INP;
	input INN;
	input VBP;

	// Function
	assign OUT = (pwr && ((INP ^ INN) === 1'b1)) ? INP : 1'bx;
endmodule
`endcelldefine

// ---------------------------------------------------------------------------------------------------
// vm_slice: voltage-mode driver output slice (cells/vm_slice.py): PMOS (gate GP) from VDDIO to OUT,
// NMOS (gate GN) from OUT to VSSIO. Logic view: GP = GN = 0 -> OUT 1; GP = GN = 1 -> OUT 0;
// GP = 1, GN = 0 -> both off, OUT 1'bz; GP = 0, GN = 1 -> both on (crowbar), OUT 1'bx.
// In the driver the gates are driven by the error amplifiers (vm_ea, vm_ea_p), i.e. in the analog mode
// OUT is a linear function of the gates; this model covers only the switched (rail-to-rail gate) use.
`timescale 1ns/10ps
`celldefine
module vm_slice (
`ifdef USE_POWER_PINS
	VDDIO, VSSIO, VDD, VSS,
`endif
	OUT, GP, GN);
`ifdef USE_POWER_PINS
	inout VDDIO;
	inout VSSIO;
	inout VDD;
	inout VSS;
	wire pwr = (VDDIO === 1'b1) && (VSSIO === 1'b0);
`else
	wire pwr = 1'b1;
`endif
	inout OUT;
	inout GP;
	inout GN;

	// Function
	assign OUT = !pwr ? 1'bx :
	             ({GP, GN} === 2'b00) ? 1'b1 :
	             ({GP, GN} === 2'b11) ? 1'b0 :
	             ({GP, GN} === 2'b10) ? 1'bz : 1'bx;
endmodule
`endcelldefine

// ---------------------------------------------------------------------------------------------------
// vm_driver: one differential lane of the transimpedance voltage-mode driver (cells/vm_driver.py):
// half A (error amplifiers, vm_slice, feedback R) from INP to PADP, half B from INN to PADN, through the
// 45 ohm rterm_rppd. INP/INN are CURRENT inputs (the V_A nodes) and each half inverts: V_O = V_C - I_in R
// (paper 000, Fig. 4). Logic view: a 1 on INP means current INTO INP (INN: out of it), which drives PADP
// low and PADN high; PADP = ~INP, PADN = ~INN for a complementary pair, 1'bx otherwise.
// VBP_A, VBN_A, VBP_B, VBN_B: analog bias inputs of the error amplifiers.
`timescale 1ns/10ps
`celldefine
module vm_driver (
`ifdef USE_POWER_PINS
	VDDIO, VSSIO, VDD, VSS,
`endif
	INP, INN, PADP, PADN, VBP_A, VBN_A, VBP_B, VBN_B);
`ifdef USE_POWER_PINS
	inout VDDIO;
	inout VSSIO;
	inout VDD;
	inout VSS;
	wire pwr = (VDDIO === 1'b1) && (VSSIO === 1'b0);
`else
	wire pwr = 1'b1;
`endif
	input INP;
	input INN;
	output PADP;
	output PADN;
	input VBP_A;
	input VBN_A;
	input VBP_B;
	input VBN_B;

	// Function
	wire ok = pwr && ((INP ^ INN) === 1'b1);
	assign PADP = ok ? ~INP : 1'bx;
	assign PADN = ok ? ~INN : 1'bx;
endmodule
`endcelldefine

// ---------------------------------------------------------------------------------------------------
// hybrid_tx: hybrid line driver lane (cells/hybrid_tx.py, paper 000 Fig. 6): the vm_driver lane driven
// through input resistors from A / AB plus hyb_isrc switched by A. A high: PADP high, PADN low
// (PADP = A, PADN = ~A with AB = ~A); 1'bx when A and AB are not complementary.
// Pins as built from cells/hybrid_tx.py on 2026-12-16 (the cell had no committed lef/hybrid_tx.lef yet).
// VBP_A, VBN_A, VBP_B, VBN_B (error amplifiers), VBNI (current-source tail): analog bias inputs.
`timescale 1ns/10ps
`celldefine
module hybrid_tx (
`ifdef USE_POWER_PINS
	VDDIO, VSSIO, VDD, VSS,
`endif
	A, AB, PADP, PADN, VBP_A, VBN_A, VBP_B, VBN_B, VBNI);
`ifdef USE_POWER_PINS
	inout VDDIO;
	inout VSSIO;
	inout VDD;
	inout VSS;
	wire pwr = (VDDIO === 1'b1) && (VSSIO === 1'b0);
`else
	wire pwr = 1'b1;
`endif
	input A;
	input AB;
	output PADP;
	output PADN;
	input VBP_A;
	input VBN_A;
	input VBP_B;
	input VBN_B;
	input VBNI;

	// Function
	wire ok = pwr && ((A ^ AB) === 1'b1);
	assign PADP = ok ? A : 1'bx;
	assign PADN = ok ? AB : 1'bx;
endmodule
`endcelldefine


// ---------------------------------------------------------------------------------------------------
// Analog-only cells: blackboxes with their pins.

// bias: IREF (reference current into the cell) -> VBP, VBN bias voltages for lvds_tx (cells/bias.py).
// The LEF declares VBP and VBN INPUT (asdrvck/build.py draws every bias-strap pin INPUT); they are the
// cell's outputs electrically. Kept as the LEF has them: the LEF is the source of truth for ports.
`timescale 1ns/10ps
`celldefine
(* blackbox *)
module bias (
`ifdef USE_POWER_PINS
	VDDIO, VSSIO, VDD, VSS,
`endif
	IREF, VBP, VBN);
`ifdef USE_POWER_PINS
	inout VDDIO;
	inout VSSIO;
	inout VDD;
	inout VSS;
`endif
	input IREF;
	input VBP;
	input VBN;
endmodule
`endcelldefine

// bias_aux: VBNEA (vm_ea_p's VBN, 372 uA tail) and VCM (lvds_c's follower gate) from bias's VBP
// (cells/bias_aux.py). Bias-strap pins are INPUT in the LEF; VBNEA and VCM are outputs electrically.
`timescale 1ns/10ps
`celldefine
(* blackbox *)
module bias_aux (
`ifdef USE_POWER_PINS
	VDDIO, VSSIO, VDD, VSS,
`endif
	VBNEA, VCM, VBP);
`ifdef USE_POWER_PINS
	inout VDDIO;
	inout VSSIO;
	inout VDD;
	inout VSS;
`endif
	input VBNEA;
	input VCM;
	input VBP;
endmodule
`endcelldefine

// lvds_cmfb: common-mode feedback beside lvds_tx (cells/lvds_cmfb.py): senses OUTP / OUTN, compares their
// mean with its own 1.25 V reference and drives lvds_tx's VBN (VBP from bias). VBN is INPUT in the LEF
// (bias-strap pins), an output electrically; the LEF is the source of truth for ports.
`timescale 1ns/10ps
`celldefine
(* blackbox *)
module lvds_cmfb (
`ifdef USE_POWER_PINS
	VDDIO, VSSIO, VDD, VSS,
`endif
	VBN, VBP, OUTP, OUTN);
`ifdef USE_POWER_PINS
	inout VDDIO;
	inout VSSIO;
	inout VDD;
	inout VSS;
`endif
	input VBN;
	input VBP;
	input OUTP;
	input OUTN;
endmodule
`endcelldefine

// hyb_isrc: switched current-source slice of the hybrid driver (cells/hyb_isrc.py): A high sinks I_A
// (25 mA) out of Y, AB high out of X. A current-mode output: no logic level of its own.
`timescale 1ns/10ps
`celldefine
(* blackbox *)
module hyb_isrc (
`ifdef USE_POWER_PINS
	VDDIO, VSSIO, VDD, VSS,
`endif
	X, AB, Y, A, VBN);
`ifdef USE_POWER_PINS
	inout VDDIO;
	inout VSSIO;
	inout VDD;
	inout VSS;
`endif
	inout X;
	inout AB;
	inout Y;
	inout A;
	input VBN;
endmodule
`endcelldefine

// rterm_rppd: 45 ohm differential series termination, rppd (DP-PADP, DN-PADN).
`timescale 1ns/10ps
`celldefine
(* blackbox *)
module rterm_rppd (
`ifdef USE_POWER_PINS
	VDDIO, VSSIO, VDD, VSS,
`endif
	DP, PADP, DN, PADN);
`ifdef USE_POWER_PINS
	inout VDDIO;
	inout VSSIO;
	inout VDD;
	inout VSS;
`endif
	inout DP;
	inout PADP;
	inout DN;
	inout PADN;
endmodule
`endcelldefine

// rterm_rsil: 45 ohm differential series termination, rsil (DP-PADP, DN-PADN).
`timescale 1ns/10ps
`celldefine
(* blackbox *)
module rterm_rsil (
`ifdef USE_POWER_PINS
	VDDIO, VSSIO, VDD, VSS,
`endif
	DP, PADP, DN, PADN);
`ifdef USE_POWER_PINS
	inout VDDIO;
	inout VSSIO;
	inout VDD;
	inout VSS;
`endif
	inout DP;
	inout PADP;
	inout DN;
	inout PADN;
endmodule
`endcelldefine

// vm_ea: NMOS-side error amplifier of the voltage-mode driver (cells/vm_ea.py): GN from VA - VC.
`timescale 1ns/10ps
`celldefine
(* blackbox *)
module vm_ea (
`ifdef USE_POWER_PINS
	VDDIO, VSSIO, VDD, VSS,
`endif
	GN, VA, VC, VBP);
`ifdef USE_POWER_PINS
	inout VDDIO;
	inout VSSIO;
	inout VDD;
	inout VSS;
`endif
	output GN;
	input VA;
	input VC;
	input VBP;
endmodule
`endcelldefine

// vm_ea_p: PMOS-side error amplifier of the voltage-mode driver (cells/vm_ea_p.py): GP from VA - VC.
`timescale 1ns/10ps
`celldefine
(* blackbox *)
module vm_ea_p (
`ifdef USE_POWER_PINS
	VDDIO, VSSIO, VDD, VSS,
`endif
	GP, VA, VC, VBN);
`ifdef USE_POWER_PINS
	inout VDDIO;
	inout VSSIO;
	inout VDD;
	inout VSS;
`endif
	output GP;
	input VA;
	input VC;
	input VBN;
endmodule
`endcelldefine

// ---------------------------------------------------------------------------------------------------
// ls_up: 1.2 V -> 3.3 V level shifter, core row cell (cells/ls_up.py). X follows A; X swings on VDDIO.
// Needs VDD (input inverter) and VDDIO (latch, output) up and VSS down.
`timescale 1ns/10ps
`celldefine
module ls_up (
`ifdef USE_POWER_PINS
	VDDIO, VDD, VSS,
`endif
	A, X);
`ifdef USE_POWER_PINS
	inout VDDIO;
	inout VDD;
	inout VSS;
	wire pwr = (VDDIO === 1'b1) && (VDD === 1'b1) && (VSS === 1'b0);
`else
	wire pwr = 1'b1;
`endif
	input A;
	output X;

	// Function
	assign X = pwr ? A : 1'bx;
endmodule
`endcelldefine

// ---------------------------------------------------------------------------------------------------
// ls_dn: 3.3 V -> 1.2 V level shifter, core row cell (cells/ls_dn.py). X follows A; runs from VDD only.
`timescale 1ns/10ps
`celldefine
module ls_dn (
`ifdef USE_POWER_PINS
	VDD, VSS,
`endif
	A, X);
`ifdef USE_POWER_PINS
	inout VDD;
	inout VSS;
	wire pwr = (VDD === 1'b1) && (VSS === 1'b0);
`else
	wire pwr = 1'b1;
`endif
	input A;
	output X;

	// Function
	assign X = pwr ? A : 1'bx;
endmodule
`endcelldefine
