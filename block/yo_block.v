// yokededge block (the specification, sections 7.7 and 8): a shift register
// of 32 yo_detff_yu12_1 double-edge flip-flops, instantiated by name
// (Yosys cannot infer a double-edge flip-flop), with kit cells around them:
// an input inverter chain and an output inverter written as kit instances, a
// little glue logic between stages that Yosys maps onto kit cells, and one
// single-edge register that Yosys must map onto a kit flip-flop, never onto
// the DETFF (the specification, section 6.2). The register is long enough
// that, with the fixed seed, several DETFFs lie under the power grid's
// TopMetal1 stripes (checked in yokededge.block).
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

  wire [31:0] q;
  wire s3, s5;
  // glue between stages, mapped by Yosys onto kit cells
  assign s3 = q[2] ^ en;
  assign s5 = ~(q[4] & rst_n);

  yo_detff_yu12_1 u_det0 (.CLK(clk), .D(d0), .Q(q[0]));
  yo_detff_yu12_1 u_det1 (.CLK(clk), .D(q[0]), .Q(q[1]));
  yo_detff_yu12_1 u_det2 (.CLK(clk), .D(q[1]), .Q(q[2]));
  yo_detff_yu12_1 u_det3 (.CLK(clk), .D(s3), .Q(q[3]));
  yo_detff_yu12_1 u_det4 (.CLK(clk), .D(q[3]), .Q(q[4]));
  yo_detff_yu12_1 u_det5 (.CLK(clk), .D(s5), .Q(q[5]));
  yo_detff_yu12_1 u_det6 (.CLK(clk), .D(q[5]), .Q(q[6]));
  yo_detff_yu12_1 u_det7 (.CLK(clk), .D(q[6]), .Q(q[7]));
  yo_detff_yu12_1 u_det8 (.CLK(clk), .D(q[7]), .Q(q[8]));
  yo_detff_yu12_1 u_det9 (.CLK(clk), .D(q[8]), .Q(q[9]));
  yo_detff_yu12_1 u_det10 (.CLK(clk), .D(q[9]), .Q(q[10]));
  yo_detff_yu12_1 u_det11 (.CLK(clk), .D(q[10]), .Q(q[11]));
  yo_detff_yu12_1 u_det12 (.CLK(clk), .D(q[11]), .Q(q[12]));
  yo_detff_yu12_1 u_det13 (.CLK(clk), .D(q[12]), .Q(q[13]));
  yo_detff_yu12_1 u_det14 (.CLK(clk), .D(q[13]), .Q(q[14]));
  yo_detff_yu12_1 u_det15 (.CLK(clk), .D(q[14]), .Q(q[15]));
  yo_detff_yu12_1 u_det16 (.CLK(clk), .D(q[15]), .Q(q[16]));
  yo_detff_yu12_1 u_det17 (.CLK(clk), .D(q[16]), .Q(q[17]));
  yo_detff_yu12_1 u_det18 (.CLK(clk), .D(q[17]), .Q(q[18]));
  yo_detff_yu12_1 u_det19 (.CLK(clk), .D(q[18]), .Q(q[19]));
  yo_detff_yu12_1 u_det20 (.CLK(clk), .D(q[19]), .Q(q[20]));
  yo_detff_yu12_1 u_det21 (.CLK(clk), .D(q[20]), .Q(q[21]));
  yo_detff_yu12_1 u_det22 (.CLK(clk), .D(q[21]), .Q(q[22]));
  yo_detff_yu12_1 u_det23 (.CLK(clk), .D(q[22]), .Q(q[23]));
  yo_detff_yu12_1 u_det24 (.CLK(clk), .D(q[23]), .Q(q[24]));
  yo_detff_yu12_1 u_det25 (.CLK(clk), .D(q[24]), .Q(q[25]));
  yo_detff_yu12_1 u_det26 (.CLK(clk), .D(q[25]), .Q(q[26]));
  yo_detff_yu12_1 u_det27 (.CLK(clk), .D(q[26]), .Q(q[27]));
  yo_detff_yu12_1 u_det28 (.CLK(clk), .D(q[27]), .Q(q[28]));
  yo_detff_yu12_1 u_det29 (.CLK(clk), .D(q[28]), .Q(q[29]));
  yo_detff_yu12_1 u_det30 (.CLK(clk), .D(q[29]), .Q(q[30]));
  yo_detff_yu12_1 u_det31 (.CLK(clk), .D(q[30]), .Q(q[31]));

  // one plain rising-edge register, no reset: Yosys maps it onto a kit
  // flip-flop; the DETFF (also a flop without reset) is marked dont_use
  reg r;
  always @(posedge clk)
    r <= q[31];

  sg13g2_inv_2 u_oinv (.A(q[31]), .Y(dout));
  assign dout_se = r;
endmodule
