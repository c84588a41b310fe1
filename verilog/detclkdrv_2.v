// ----------------------------------------------------------------------------
// detclkdrv_2.v
// Four-phase local clock driver, behavioural model
// ----------------------------------------------------------------------------
// The specify delays are zero until the Liberty of this cell exists; the
// pending list of the sign-off carries that as an open row.

`timescale 1ns/1ps
`celldefine
module detclkdrv_2 (CLK, CLK_N, CLK_P, CLKD_N, CLKD_P);
  input  CLK;
  output CLK_N;
  output CLK_P;
  output CLKD_N;
  output CLKD_P;

  not stage1 (CLK_N, CLK);
  buf stage2 (CLK_P, CLK);
  not stage3 (CLKD_N, CLK);
  buf stage4 (CLKD_P, CLK);

  specify
    (CLK => CLK_N)  = (0, 0);
    (CLK => CLK_P)  = (0, 0);
    (CLK => CLKD_N) = (0, 0);
    (CLK => CLKD_P) = (0, 0);
  endspecify
endmodule
`endcelldefine
