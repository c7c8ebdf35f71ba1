// gain_tb: known answers of rtl/pll_gain.sv
`timescale 1ns/1ps
module gain_tb;
  logic ref_clk = 1'b0, rstb = 1'b1, calc = 1'b0;
  logic [7:0] dc = '0, r = 8'd64;
  logic [7:0] kp_hi = 8'h40, ki_hi = 8'h40, kp_lo = 8'd3, ki_lo = 8'd3;
  logic [12:0] de = '0;
  wire  [7:0] r_meas;
  wire        r_done;
  wire  [14:0] kp_hi_eff, kp_lo_eff;
  wire  [9:0]  ki_hi_eff, ki_lo_eff;
  int   done_cycles;

  pll_gain #(.EW(13)) dut (.ref_clk, .rstb, .calc, .dc, .de, .r_meas, .r_done, .r, .kp_hi, .ki_hi, .kp_lo,
                           .ki_lo, .kp_hi_eff, .kp_lo_eff, .ki_hi_eff, .ki_lo_eff);
  always #2 ref_clk = !ref_clk;

  // measure: print the clamped r and the cycles to r_done
  task automatic measure(input int c, input int e);
    @(negedge ref_clk);
    dc = 8'(c); de = 13'(e); calc = 1'b1;
    @(negedge ref_clk);
    calc = 1'b0;
    done_cycles = 1;
    while (!r_done && done_cycles < 40) begin
      @(negedge ref_clk);
      done_cycles++;
    end
    $display("M %0d %0d -> %0d %0d", c, e, r_meas, done_cycles);
  endtask

  // scale: print the four effective gains at r
  task automatic scale(input int rr, input int kph, input int kih, input int kpl, input int kil);
    @(negedge ref_clk);
    r = 8'(rr); kp_hi = 8'(kph); ki_hi = 8'(kih); kp_lo = 8'(kpl); ki_lo = 8'(kil);
    #1;
    $display("G %0d %0d %0d %0d %0d -> %0d %0d %0d %0d", rr, kph, kih, kpl, kil, kp_hi_eff, ki_hi_eff, kp_lo_eff,
             ki_lo_eff);
  endtask

  initial begin
    #1 rstb = 1'b0;
    #5 $display("RESET -> %0d %0d", r_meas, r_done);
    rstb = 1'b1;
    measure(96, 39);
    measure(96, 20);
    measure(96, 78);
    measure(96, 9);
    measure(96, 160);
    measure(96, 0);
    measure(64, 26);
    measure(64, 84);
    scale(64, 64, 64, 3, 3);
    scale(32, 64, 64, 3, 3);
    scale(128, 64, 64, 3, 3);
    scale(16, 64, 64, 1, 1);
    scale(255, 255, 255, 255, 255);
    scale(100, 64, 64, 0, 0);
    $finish;
  end
endmodule
