// yokededge cell yo_detff_yu12_1: functional model of Yu's double-edge-
// triggered flip-flop (the specification, sections 4 and 6).
// Q takes D on every rising and every falling edge of CLK. No power pins, as
// in the kit's own cell models.
//
// The specparam values between the two "specify from Liberty" marker lines
// are rewritten from the cell's Liberty file (the specification, section
// 7.5); the values written here before that are placeholders of the right
// structure (ns), not measured figures.
`timescale 1ns/1ps
`celldefine
module yo_detff_yu12_1 (Q, CLK, D);
	output Q;
	input CLK, D;
	reg q_r;

	// Function: capture on both clock edges.
	always @(posedge CLK or negedge CLK) q_r <= D;
	buf (Q, q_r);

	// Timing
	specify
		// specify from Liberty: begin
		// Written by yokededge.liberty from yo_detff_yu12_1_typ.lib; times in ns.
		// CLK-Q at CLK slew 0.15 ns, Q load 0.0115 pF; setup and hold at the
		// table point nearest 0.15 ns for D and CLK slews, the larger of D rising/falling.
		specparam tCLKQ_rise_r = 0.2180;  // CLK rising edge to Q rise
		specparam tCLKQ_rise_f = 0.3051;  // CLK rising edge to Q fall
		specparam tCLKQ_fall_r = 0.2861;  // CLK falling edge to Q rise
		specparam tCLKQ_fall_f = 0.3392;  // CLK falling edge to Q fall
		specparam tSETUP_rise = 0.2421;  // D setup to CLK rising edge
		specparam tSETUP_fall = 0.2965;  // D setup to CLK falling edge
		specparam tHOLD_rise = 0.1376;  // D hold after CLK rising edge
		specparam tHOLD_fall = -0.1871;  // D hold after CLK falling edge
		(posedge CLK => (Q : D)) = (tCLKQ_rise_r, tCLKQ_rise_f);
		(negedge CLK => (Q : D)) = (tCLKQ_fall_r, tCLKQ_fall_f);
		$setuphold(posedge CLK, D, tSETUP_rise, tHOLD_rise);
		$setuphold(negedge CLK, D, tSETUP_fall, tHOLD_fall);
		// specify from Liberty: end
	endspecify
endmodule
`endcelldefine
