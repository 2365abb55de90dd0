// Registers and kit gates around the level-crossing row cells, in one VDD domain with a VDDH column.
module levelblock (
  input        clk,
  input        rst_n,
  input  [1:0] din,     // VDD
  input        iso,     // VDD, asserted while the switchable group is off
  input        in_h,    // VDDH
  output [1:0] out_h,   // VDDH
  output       dout,    // VDD
  output [1:0] aon      // VDD
);

  wire [1:0] q_up;
  wire       dn;
  wire       sw_xor, sw_nand, sw_mux;
  wire [1:0] held;

  // UP-SHIFTED OUTPUTS
  sg13g2_dfrbpq_1 r_up0 (.CLK(clk), .RESET_B(rst_n), .D(din[0]), .Q(q_up[0]));
  sg13g2_dfrbpq_1 r_up1 (.CLK(clk), .RESET_B(rst_n), .D(din[1]), .Q(q_up[1]));
  lsup_x1 u_up0 (.A(q_up[0]), .X(out_h[0]));
  lsupprot_x1 u_up1 (.A(q_up[1]), .X(out_h[1]));

  // DOWN-SHIFTED INPUT
  lsdn_x1 u_dn (.A(in_h), .X(dn));
  sg13g2_dfrbpq_1 r_dn (.CLK(clk), .RESET_B(rst_n), .D(dn), .Q(dout));

  // SWITCHABLE GROUP
  sg13g2_xor2_1 g_xor (.A(din[0]), .B(din[1]), .X(sw_xor));
  sg13g2_nand2_1 g_nand (.A(din[0]), .B(q_up[1]), .Y(sw_nand));
  sg13g2_mux2_1 g_mux (.A0(sw_xor), .A1(sw_nand), .S(dn), .X(sw_mux));

  // ISOLATION INTO THE ALWAYS-ON REGISTERS
  isoand_x1 u_iso0 (.A(sw_mux), .ISO(iso), .X(held[0]));
  isoand_x1 u_iso1 (.A(sw_nand), .ISO(iso), .X(held[1]));
  sg13g2_dfrbpq_1 r_aon0 (.CLK(clk), .RESET_B(rst_n), .D(held[0]), .Q(aon[0]));
  sg13g2_dfrbpq_1 r_aon1 (.CLK(clk), .RESET_B(rst_n), .D(held[1]), .Q(aon[1]));

endmodule
