// yokededge block (the specification, sections 7.7 and 8): a shift register
// of eight yo_detff_yu12_1 double-edge flip-flops, instantiated by name
// (Yosys cannot infer a double-edge flip-flop), with kit cells around them:
// an input inverter chain and an output inverter written as kit instances, a little glue
// logic between stages that Yosys maps onto kit cells, and one single-edge
// register that Yosys must map onto a kit flip-flop, never onto the DETFF
// (the specification, section 6.2).
module yo_block (clk, rst_n, din, en, dout, dout_se);
  input  clk;
  input  rst_n;
  input  din;
  input  en;
  output dout;
  output dout_se;

  // input conditioning: a chain of three kit inverters (inverters, not
  // buffers, so that the flow's buffer removal keeps them)
  wire d_n0, d_n1, d0;
  sg13g2_inv_2 u_iinv0 (.A(din),  .Y(d_n0));
  sg13g2_inv_1 u_iinv1 (.A(d_n0), .Y(d_n1));
  sg13g2_inv_1 u_iinv2 (.A(d_n1), .Y(d0));

  wire [7:0] q;
  wire s3, s5;
  // glue between stages, mapped by Yosys onto kit cells
  assign s3 = q[2] ^ en;
  assign s5 = ~(q[4] & rst_n);

  yo_detff_yu12_1 u_det0 (.CLK(clk), .D(d0),   .Q(q[0]));
  yo_detff_yu12_1 u_det1 (.CLK(clk), .D(q[0]), .Q(q[1]));
  yo_detff_yu12_1 u_det2 (.CLK(clk), .D(q[1]), .Q(q[2]));
  yo_detff_yu12_1 u_det3 (.CLK(clk), .D(s3),   .Q(q[3]));
  yo_detff_yu12_1 u_det4 (.CLK(clk), .D(q[3]), .Q(q[4]));
  yo_detff_yu12_1 u_det5 (.CLK(clk), .D(s5),   .Q(q[5]));
  yo_detff_yu12_1 u_det6 (.CLK(clk), .D(q[5]), .Q(q[6]));
  yo_detff_yu12_1 u_det7 (.CLK(clk), .D(q[6]), .Q(q[7]));

  // one plain rising-edge register, no reset: Yosys maps it onto a kit
  // flip-flop; the DETFF (also a flop without reset) is marked dont_use
  reg r;
  always @(posedge clk)
    r <= q[7];

  sg13g2_inv_2 u_oinv (.A(q[7]), .Y(dout));
  assign dout_se = r;
endmodule
