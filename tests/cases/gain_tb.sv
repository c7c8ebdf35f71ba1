// gain_tb: known answers of rtl/pll_gain.sv (tests/test_gain.py runs it). Each line printed:
//   R dc de kp_lo ki_lo -> r kp_eff ki_eff
`timescale 1ns/1ps
module gain_tb;
  logic ref_clk = 1'b0, rstb = 1'b1, calc = 1'b0, keep = 1'b0;
  logic [7:0] dc = '0, kp_lo = 8'd3, ki_lo = 8'd3;
  logic [12:0] de = '0;
  wire  [7:0] kp_eff, ki_eff, r;
  pll_gain #(.EW(13)) dut (.ref_clk, .rstb, .calc, .keep, .dc, .de, .kp_lo, .ki_lo, .kp_eff, .ki_eff, .r);
  always #2 ref_clk = !ref_clk;

  task automatic run(input int c, input int e, input int kp, input int ki);
    @(negedge ref_clk);
    dc = 8'(c); de = 13'(e); kp_lo = 8'(kp); ki_lo = 8'(ki); calc = 1'b1;
    @(negedge ref_clk);
    calc = 1'b0;
    repeat (14) @(negedge ref_clk);
    $display("R %0d %0d %0d %0d -> %0d %0d %0d", c, e, kp, ki, r, kp_eff, ki_eff);
  endtask

  initial begin
    #1 rstb = 1'b0;
    #5 $display("RESET -> %0d %0d %0d", r, kp_eff, ki_eff);
    rstb = 1'b1;
    run(99, 40, 3, 3);      // tt: de/dc = 0.404, r = 64
    run(99, 20, 3, 3);      // half the gain: r = 129 (x 2)
    run(99, 80, 3, 3);      // twice the gain: r = 32 (x 0.5)
    run(99, 10, 3, 3);      // a quarter: 257, clamped to 255
    run(99, 200, 3, 3);     // 12.9, clamped to 16
    run(99, 0, 3, 3);       // below resolution: 255
    run(63, 24, 3, 3);      // an end test's points: 68
    run(99, 20, 0, 3);      // Kp_lo written 0 stays 0
    run(99, 200, 1, 1);     // 1 x 16 / 64 rounds to 0: at least 1
    @(negedge ref_clk) keep = 1'b1;
    @(negedge ref_clk) keep = 1'b0;
    $display("KEEP -> %0d %0d %0d", r, kp_eff, ki_eff);
    $finish;
  end
endmodule
