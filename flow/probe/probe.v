// Probe block for the block router's pin access: a structural netlist, not synthesised, so that it holds exactly the cells it names
module kawa_probe (clk, rst_n, a, b, ci, x, y, s, co, z);
  input clk, rst_n, ci;
  input [3:0] a, b, x, y;
  output co;
  output [3:0] s, z;

  wire [3:0] a_q, b_q, sum, x_q, y_q, x_drive, y_drive, xor_y, z_d;
  wire [4:0] carry;

  // adder operands
  sg13g2_dfrbpq_1 a_reg_0 (.D(a[0]), .CLK(clk), .RESET_B(rst_n), .Q(a_q[0]));
  sg13g2_dfrbpq_1 a_reg_1 (.D(a[1]), .CLK(clk), .RESET_B(rst_n), .Q(a_q[1]));
  sg13g2_dfrbpq_1 a_reg_2 (.D(a[2]), .CLK(clk), .RESET_B(rst_n), .Q(a_q[2]));
  sg13g2_dfrbpq_1 a_reg_3 (.D(a[3]), .CLK(clk), .RESET_B(rst_n), .Q(a_q[3]));
  sg13g2_dfrbpq_1 b_reg_0 (.D(b[0]), .CLK(clk), .RESET_B(rst_n), .Q(b_q[0]));
  sg13g2_dfrbpq_1 b_reg_1 (.D(b[1]), .CLK(clk), .RESET_B(rst_n), .Q(b_q[1]));
  sg13g2_dfrbpq_1 b_reg_2 (.D(b[2]), .CLK(clk), .RESET_B(rst_n), .Q(b_q[2]));
  sg13g2_dfrbpq_1 b_reg_3 (.D(b[3]), .CLK(clk), .RESET_B(rst_n), .Q(b_q[3]));
  sg13g2_dfrbpq_1 ci_reg (.D(ci), .CLK(clk), .RESET_B(rst_n), .Q(carry[0]));

  // ripple
  kawa_fa_1 fa_0 (.A(a_q[0]), .B(b_q[0]), .CI(carry[0]), .S(sum[0]), .CO(carry[1]));
  kawa_fa_1 fa_1 (.A(a_q[1]), .B(b_q[1]), .CI(carry[1]), .S(sum[1]), .CO(carry[2]));
  kawa_fa_1 fa_2 (.A(a_q[2]), .B(b_q[2]), .CI(carry[2]), .S(sum[2]), .CO(carry[3]));
  kawa_fa_1 fa_3 (.A(a_q[3]), .B(b_q[3]), .CI(carry[3]), .S(sum[3]), .CO(carry[4]));

  // adder results
  sg13g2_dfrbpq_1 s_reg_0 (.D(sum[0]), .CLK(clk), .RESET_B(rst_n), .Q(s[0]));
  sg13g2_dfrbpq_1 s_reg_1 (.D(sum[1]), .CLK(clk), .RESET_B(rst_n), .Q(s[1]));
  sg13g2_dfrbpq_1 s_reg_2 (.D(sum[2]), .CLK(clk), .RESET_B(rst_n), .Q(s[2]));
  sg13g2_dfrbpq_1 s_reg_3 (.D(sum[3]), .CLK(clk), .RESET_B(rst_n), .Q(s[3]));
  sg13g2_dfrbpq_1 co_reg (.D(carry[4]), .CLK(clk), .RESET_B(rst_n), .Q(co));

  // XOR operands
  sg13g2_dfrbpq_1 x_reg_0 (.D(x[0]), .CLK(clk), .RESET_B(rst_n), .Q(x_q[0]));
  sg13g2_dfrbpq_1 x_reg_1 (.D(x[1]), .CLK(clk), .RESET_B(rst_n), .Q(x_q[1]));
  sg13g2_dfrbpq_1 x_reg_2 (.D(x[2]), .CLK(clk), .RESET_B(rst_n), .Q(x_q[2]));
  sg13g2_dfrbpq_1 x_reg_3 (.D(x[3]), .CLK(clk), .RESET_B(rst_n), .Q(x_q[3]));
  sg13g2_dfrbpq_1 y_reg_0 (.D(y[0]), .CLK(clk), .RESET_B(rst_n), .Q(y_q[0]));
  sg13g2_dfrbpq_1 y_reg_1 (.D(y[1]), .CLK(clk), .RESET_B(rst_n), .Q(y_q[1]));
  sg13g2_dfrbpq_1 y_reg_2 (.D(y[2]), .CLK(clk), .RESET_B(rst_n), .Q(y_q[2]));
  sg13g2_dfrbpq_1 y_reg_3 (.D(y[3]), .CLK(clk), .RESET_B(rst_n), .Q(y_q[3]));

  // Both XOR inputs are pass inputs, so each is driven by a kit buffer rather than a flop output,
  // and the pass output Y drives only a kit inverter.
  sg13g2_buf_1 x_buf_0 (.A(x_q[0]), .X(x_drive[0]));
  sg13g2_buf_1 y_buf_0 (.A(y_q[0]), .X(y_drive[0]));
  kawa_xor2tg_1 xor_0 (.A(x_drive[0]), .B(y_drive[0]), .Y(xor_y[0]));
  sg13g2_inv_1 xor_inv_0 (.A(xor_y[0]), .Y(z_d[0]));
  sg13g2_buf_1 x_buf_1 (.A(x_q[1]), .X(x_drive[1]));
  sg13g2_buf_1 y_buf_1 (.A(y_q[1]), .X(y_drive[1]));
  kawa_xor2tg_1 xor_1 (.A(x_drive[1]), .B(y_drive[1]), .Y(xor_y[1]));
  sg13g2_inv_1 xor_inv_1 (.A(xor_y[1]), .Y(z_d[1]));
  sg13g2_buf_1 x_buf_2 (.A(x_q[2]), .X(x_drive[2]));
  sg13g2_buf_1 y_buf_2 (.A(y_q[2]), .X(y_drive[2]));
  kawa_xor2tg_1 xor_2 (.A(x_drive[2]), .B(y_drive[2]), .Y(xor_y[2]));
  sg13g2_inv_1 xor_inv_2 (.A(xor_y[2]), .Y(z_d[2]));
  sg13g2_buf_1 x_buf_3 (.A(x_q[3]), .X(x_drive[3]));
  sg13g2_buf_1 y_buf_3 (.A(y_q[3]), .X(y_drive[3]));
  kawa_xor2tg_1 xor_3 (.A(x_drive[3]), .B(y_drive[3]), .Y(xor_y[3]));
  sg13g2_inv_1 xor_inv_3 (.A(xor_y[3]), .Y(z_d[3]));

  // XNOR results
  sg13g2_dfrbpq_1 z_reg_0 (.D(z_d[0]), .CLK(clk), .RESET_B(rst_n), .Q(z[0]));
  sg13g2_dfrbpq_1 z_reg_1 (.D(z_d[1]), .CLK(clk), .RESET_B(rst_n), .Q(z[1]));
  sg13g2_dfrbpq_1 z_reg_2 (.D(z_d[2]), .CLK(clk), .RESET_B(rst_n), .Q(z[2]));
  sg13g2_dfrbpq_1 z_reg_3 (.D(z_d[3]), .CLK(clk), .RESET_B(rst_n), .Q(z[3]));
endmodule
