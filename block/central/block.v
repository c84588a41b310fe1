// ----------------------------------------------------------------------------
// block.v
// Routed test block of the library's row cells
// ----------------------------------------------------------------------------

module central (
  input        clk,
  input        rst_n,
  input  [7:0] din,
  output [7:0] dout,
  output [3:0] flag
);

  wire clk_n_0, clk_p_0, clkd_n_0, clkd_p_0, in_x_0, in_q_0, mix_y_0,
       rise_q_0, rise_qn_0, rise_y_0, hi_q_0, hi_y_0, fall_q_0, fall_qn_0,
       fall_x_0, lo_q_0, lo_b_0, mid_q_0, mid_n_0, mid_y_0, out_q_0, tail_q_0,
       tail_qn_0;
  wire clk_n_1, clk_p_1, clkd_n_1, clkd_p_1, in_x_1, in_q_1, mix_y_1,
       rise_q_1, rise_qn_1, rise_y_1, hi_q_1, hi_y_1, fall_q_1, fall_qn_1,
       fall_x_1, lo_q_1, lo_b_1, mid_q_1, mid_n_1, mid_y_1, out_q_1, tail_q_1,
       tail_qn_1;
  wire clk_n_2, clk_p_2, clkd_n_2, clkd_p_2, in_x_2, in_q_2, mix_y_2,
       rise_q_2, rise_qn_2, rise_y_2, hi_q_2, hi_y_2, fall_q_2, fall_qn_2,
       fall_x_2, lo_q_2, lo_b_2, mid_q_2, mid_n_2, mid_y_2, out_q_2, tail_q_2,
       tail_qn_2;
  wire clk_n_3, clk_p_3, clkd_n_3, clkd_p_3, in_x_3, in_q_3, mix_y_3,
       rise_q_3, rise_qn_3, rise_y_3, hi_q_3, hi_y_3, fall_q_3, fall_qn_3,
       fall_x_3, lo_q_3, lo_b_3, mid_q_3, mid_n_3, mid_y_3, out_q_3, tail_q_3,
       tail_qn_3;

  // lane 0
  detclkdrv_2 u_drv_0 (
    .CLK    (clk),
    .CLK_N  (clk_n_0),
    .CLK_P  (clk_p_0),
    .CLKD_N (clkd_n_0),
    .CLKD_P (clkd_p_0)
  );
  sg13g2_xor2_1 u_in_xor_0 (
    .A (din[0]),
    .B (din[1]),
    .X (in_x_0)
  );
  detffq_1 u_det_in_0 (
    .CLK (clk_p_0),
    .D   (in_x_0),
    .Q   (in_q_0)
  );
  sg13g2_nand2_1 u_mix_nand_0 (
    .A (in_q_0),
    .B (in_q_1),
    .Y (mix_y_0)
  );
  sg13g2_dfrbp_1 u_rise_0 (
    .CLK     (clk_p_0),
    .D       (mix_y_0),
    .RESET_B (rst_n),
    .Q       (rise_q_0),
    .Q_N     (rise_qn_0)
  );
  sg13g2_xnor2_1 u_rise_xnor_0 (
    .A (rise_q_0),
    .B (rise_qn_3),
    .Y (rise_y_0)
  );
  sg13g2_dlhq_1 u_hi_0 (
    .GATE (clkd_p_0),
    .D    (rise_y_0),
    .Q    (hi_q_0)
  );
  sg13g2_nand2_1 u_hi_nand_0 (
    .A (hi_q_0),
    .B (rise_qn_0),
    .Y (hi_y_0)
  );
  sg13g2_dfrbp_1 u_fall_0 (
    .CLK     (clk_n_0),
    .D       (hi_y_0),
    .RESET_B (rst_n),
    .Q       (fall_q_0),
    .Q_N     (fall_qn_0)
  );
  sg13g2_xor2_1 u_fall_xor_0 (
    .A (fall_q_0),
    .B (hi_q_1),
    .X (fall_x_0)
  );
  sg13g2_dlhq_1 u_lo_0 (
    .GATE (clkd_n_0),
    .D    (fall_x_0),
    .Q    (lo_q_0)
  );
  sg13g2_buf_1 u_lo_buf_0 (
    .A (lo_q_0),
    .X (lo_b_0)
  );
  detffq_1 u_det_mid_0 (
    .CLK (clkd_p_3),
    .D   (lo_b_0),
    .Q   (mid_q_0)
  );
  sg13g2_inv_1 u_mid_inv_0 (
    .A (mid_q_0),
    .Y (mid_n_0)
  );
  sg13g2_nand3_1 u_mid_nand_0 (
    .A (mid_n_0),
    .B (fall_qn_0),
    .C (in_q_3),
    .Y (mid_y_0)
  );
  detffq_1 u_det_out_0 (
    .CLK (clk_n_1),
    .D   (mid_y_0),
    .Q   (out_q_0)
  );
  sg13g2_dfrbp_1 u_tail_0 (
    .CLK     (clkd_n_0),
    .D       (lo_q_1),
    .RESET_B (rst_n),
    .Q       (tail_q_0),
    .Q_N     (tail_qn_0)
  );
  sg13g2_buf_2 u_out_buf_0 (
    .A (out_q_0),
    .X (dout[0])
  );
  sg13g2_xor2_1 u_out_xor_0 (
    .A (out_q_0),
    .B (tail_qn_0),
    .X (dout[1])
  );
  sg13g2_buf_1 u_flag_buf_0 (
    .A (tail_q_0),
    .X (flag[0])
  );

  // lane 1
  detclkdrv_2 u_drv_1 (
    .CLK    (clk),
    .CLK_N  (clk_n_1),
    .CLK_P  (clk_p_1),
    .CLKD_N (clkd_n_1),
    .CLKD_P (clkd_p_1)
  );
  sg13g2_xor2_1 u_in_xor_1 (
    .A (din[2]),
    .B (din[3]),
    .X (in_x_1)
  );
  detffq_1 u_det_in_1 (
    .CLK (clk_p_1),
    .D   (in_x_1),
    .Q   (in_q_1)
  );
  sg13g2_nand2_1 u_mix_nand_1 (
    .A (in_q_1),
    .B (in_q_2),
    .Y (mix_y_1)
  );
  sg13g2_dfrbp_1 u_rise_1 (
    .CLK     (clk_p_1),
    .D       (mix_y_1),
    .RESET_B (rst_n),
    .Q       (rise_q_1),
    .Q_N     (rise_qn_1)
  );
  sg13g2_xnor2_1 u_rise_xnor_1 (
    .A (rise_q_1),
    .B (rise_qn_0),
    .Y (rise_y_1)
  );
  sg13g2_dlhq_1 u_hi_1 (
    .GATE (clkd_p_1),
    .D    (rise_y_1),
    .Q    (hi_q_1)
  );
  sg13g2_nand2_1 u_hi_nand_1 (
    .A (hi_q_1),
    .B (rise_qn_1),
    .Y (hi_y_1)
  );
  sg13g2_dfrbp_1 u_fall_1 (
    .CLK     (clk_n_1),
    .D       (hi_y_1),
    .RESET_B (rst_n),
    .Q       (fall_q_1),
    .Q_N     (fall_qn_1)
  );
  sg13g2_xor2_1 u_fall_xor_1 (
    .A (fall_q_1),
    .B (hi_q_2),
    .X (fall_x_1)
  );
  sg13g2_dlhq_1 u_lo_1 (
    .GATE (clkd_n_1),
    .D    (fall_x_1),
    .Q    (lo_q_1)
  );
  sg13g2_buf_1 u_lo_buf_1 (
    .A (lo_q_1),
    .X (lo_b_1)
  );
  detffq_1 u_det_mid_1 (
    .CLK (clkd_p_0),
    .D   (lo_b_1),
    .Q   (mid_q_1)
  );
  sg13g2_inv_1 u_mid_inv_1 (
    .A (mid_q_1),
    .Y (mid_n_1)
  );
  sg13g2_nand3_1 u_mid_nand_1 (
    .A (mid_n_1),
    .B (fall_qn_1),
    .C (in_q_0),
    .Y (mid_y_1)
  );
  detffq_1 u_det_out_1 (
    .CLK (clk_n_2),
    .D   (mid_y_1),
    .Q   (out_q_1)
  );
  sg13g2_dfrbp_1 u_tail_1 (
    .CLK     (clkd_n_1),
    .D       (lo_q_2),
    .RESET_B (rst_n),
    .Q       (tail_q_1),
    .Q_N     (tail_qn_1)
  );
  sg13g2_buf_2 u_out_buf_1 (
    .A (out_q_1),
    .X (dout[2])
  );
  sg13g2_xor2_1 u_out_xor_1 (
    .A (out_q_1),
    .B (tail_qn_1),
    .X (dout[3])
  );
  sg13g2_buf_1 u_flag_buf_1 (
    .A (tail_q_1),
    .X (flag[1])
  );

  // lane 2
  detclkdrv_2 u_drv_2 (
    .CLK    (clk),
    .CLK_N  (clk_n_2),
    .CLK_P  (clk_p_2),
    .CLKD_N (clkd_n_2),
    .CLKD_P (clkd_p_2)
  );
  sg13g2_xor2_1 u_in_xor_2 (
    .A (din[4]),
    .B (din[5]),
    .X (in_x_2)
  );
  detffq_1 u_det_in_2 (
    .CLK (clk_p_2),
    .D   (in_x_2),
    .Q   (in_q_2)
  );
  sg13g2_nand2_1 u_mix_nand_2 (
    .A (in_q_2),
    .B (in_q_3),
    .Y (mix_y_2)
  );
  sg13g2_dfrbp_1 u_rise_2 (
    .CLK     (clk_p_2),
    .D       (mix_y_2),
    .RESET_B (rst_n),
    .Q       (rise_q_2),
    .Q_N     (rise_qn_2)
  );
  sg13g2_xnor2_1 u_rise_xnor_2 (
    .A (rise_q_2),
    .B (rise_qn_1),
    .Y (rise_y_2)
  );
  sg13g2_dlhq_1 u_hi_2 (
    .GATE (clkd_p_2),
    .D    (rise_y_2),
    .Q    (hi_q_2)
  );
  sg13g2_nand2_1 u_hi_nand_2 (
    .A (hi_q_2),
    .B (rise_qn_2),
    .Y (hi_y_2)
  );
  sg13g2_dfrbp_1 u_fall_2 (
    .CLK     (clk_n_2),
    .D       (hi_y_2),
    .RESET_B (rst_n),
    .Q       (fall_q_2),
    .Q_N     (fall_qn_2)
  );
  sg13g2_xor2_1 u_fall_xor_2 (
    .A (fall_q_2),
    .B (hi_q_3),
    .X (fall_x_2)
  );
  sg13g2_dlhq_1 u_lo_2 (
    .GATE (clkd_n_2),
    .D    (fall_x_2),
    .Q    (lo_q_2)
  );
  sg13g2_buf_1 u_lo_buf_2 (
    .A (lo_q_2),
    .X (lo_b_2)
  );
  detffq_1 u_det_mid_2 (
    .CLK (clkd_p_1),
    .D   (lo_b_2),
    .Q   (mid_q_2)
  );
  sg13g2_inv_1 u_mid_inv_2 (
    .A (mid_q_2),
    .Y (mid_n_2)
  );
  sg13g2_nand3_1 u_mid_nand_2 (
    .A (mid_n_2),
    .B (fall_qn_2),
    .C (in_q_1),
    .Y (mid_y_2)
  );
  detffq_1 u_det_out_2 (
    .CLK (clk_n_3),
    .D   (mid_y_2),
    .Q   (out_q_2)
  );
  sg13g2_dfrbp_1 u_tail_2 (
    .CLK     (clkd_n_2),
    .D       (lo_q_3),
    .RESET_B (rst_n),
    .Q       (tail_q_2),
    .Q_N     (tail_qn_2)
  );
  sg13g2_buf_2 u_out_buf_2 (
    .A (out_q_2),
    .X (dout[4])
  );
  sg13g2_xor2_1 u_out_xor_2 (
    .A (out_q_2),
    .B (tail_qn_2),
    .X (dout[5])
  );
  sg13g2_buf_1 u_flag_buf_2 (
    .A (tail_q_2),
    .X (flag[2])
  );

  // lane 3
  detclkdrv_2 u_drv_3 (
    .CLK    (clk),
    .CLK_N  (clk_n_3),
    .CLK_P  (clk_p_3),
    .CLKD_N (clkd_n_3),
    .CLKD_P (clkd_p_3)
  );
  sg13g2_xor2_1 u_in_xor_3 (
    .A (din[6]),
    .B (din[7]),
    .X (in_x_3)
  );
  detffq_1 u_det_in_3 (
    .CLK (clk_p_3),
    .D   (in_x_3),
    .Q   (in_q_3)
  );
  sg13g2_nand2_1 u_mix_nand_3 (
    .A (in_q_3),
    .B (in_q_0),
    .Y (mix_y_3)
  );
  sg13g2_dfrbp_1 u_rise_3 (
    .CLK     (clk_p_3),
    .D       (mix_y_3),
    .RESET_B (rst_n),
    .Q       (rise_q_3),
    .Q_N     (rise_qn_3)
  );
  sg13g2_xnor2_1 u_rise_xnor_3 (
    .A (rise_q_3),
    .B (rise_qn_2),
    .Y (rise_y_3)
  );
  sg13g2_dlhq_1 u_hi_3 (
    .GATE (clkd_p_3),
    .D    (rise_y_3),
    .Q    (hi_q_3)
  );
  sg13g2_nand2_1 u_hi_nand_3 (
    .A (hi_q_3),
    .B (rise_qn_3),
    .Y (hi_y_3)
  );
  sg13g2_dfrbp_1 u_fall_3 (
    .CLK     (clk_n_3),
    .D       (hi_y_3),
    .RESET_B (rst_n),
    .Q       (fall_q_3),
    .Q_N     (fall_qn_3)
  );
  sg13g2_xor2_1 u_fall_xor_3 (
    .A (fall_q_3),
    .B (hi_q_0),
    .X (fall_x_3)
  );
  sg13g2_dlhq_1 u_lo_3 (
    .GATE (clkd_n_3),
    .D    (fall_x_3),
    .Q    (lo_q_3)
  );
  sg13g2_buf_1 u_lo_buf_3 (
    .A (lo_q_3),
    .X (lo_b_3)
  );
  detffq_1 u_det_mid_3 (
    .CLK (clkd_p_2),
    .D   (lo_b_3),
    .Q   (mid_q_3)
  );
  sg13g2_inv_1 u_mid_inv_3 (
    .A (mid_q_3),
    .Y (mid_n_3)
  );
  sg13g2_nand3_1 u_mid_nand_3 (
    .A (mid_n_3),
    .B (fall_qn_3),
    .C (in_q_2),
    .Y (mid_y_3)
  );
  detffq_1 u_det_out_3 (
    .CLK (clk_n_0),
    .D   (mid_y_3),
    .Q   (out_q_3)
  );
  sg13g2_dfrbp_1 u_tail_3 (
    .CLK     (clkd_n_3),
    .D       (lo_q_0),
    .RESET_B (rst_n),
    .Q       (tail_q_3),
    .Q_N     (tail_qn_3)
  );
  sg13g2_buf_2 u_out_buf_3 (
    .A (out_q_3),
    .X (dout[6])
  );
  sg13g2_xor2_1 u_out_xor_3 (
    .A (out_q_3),
    .B (tail_qn_3),
    .X (dout[7])
  );
  sg13g2_buf_1 u_flag_buf_3 (
    .A (tail_q_3),
    .X (flag[3])
  );

endmodule
