// pll_ctrl_reset_tb: the logic's reset test (Icarus, four-state).
//
// Every flop of the logic powers up unknown (x) in a four-state simulator, as silicon's flops power
// up at random. The test holds rstb low from a real falling edge while ref runs and the foreign clocks
// (ckdiv, fb) are still, as at power-up with the DCO off, then releases it with every input known.
// It counts the unknown bits of every output:
//   - in reset: 1 ns after rstb falls (before any clock edge) and at each of 8 ref edges in reset;
//   - after release: at each of 300 ref edges (REG_ON and the first of SEARCH), ckdiv and fb still
//     for the first 50 (a DCO that has not started) and running after;
//   - the read-back (rdata) at every one of the 32 addresses, in reset and after release.
// It prints `reset_x = N`, the sum of those unknown bits, and one line for each output found unknown
// (the first 20). Any N > 0 is a failure: the bench that reads this line (benches/logic.py) says so.

`timescale 1ps/1fs

module pll_ctrl_reset_tb;

  logic       ref_clk = 1'b0, rstb = 1'b1, up = 1'b0, fb = 1'b0, ckdiv = 1'b0, wr = 1'b0;
  logic [4:0] addr = 5'd0;
  logic [7:0] wdata = 8'd0;
  wire  [7:0] rdata;
  wire  [5:0] band;
  wire  [6:0] fine;
  wire        reg_en, reg_fast, div_rstb, lock, error;
  wire  [1:0] nsel;
  wire  [2:0] state;

  pll_ctrl dut (
    .ref_clk, .rstb, .up, .fb, .ckdiv, .wr, .addr, .wdata, .rdata,
    .band, .fine, .reg_en, .reg_fast, .nsel, .div_rstb, .lock, .error, .state
  );

  // ref: 250 MHz
  always #2000 ref_clk = !ref_clk;

  // the foreign clocks, once started: ckdiv 2.0 GHz (fout / 2 at 4.0 GHz), fb 250 MHz, 1 ns after ref
  logic foreign_on = 1'b0;
  always #250 if (foreign_on) ckdiv = !ckdiv;
  always @(posedge ref_clk) if (foreign_on) begin
    #1000 fb = 1'b1;
    #2000 fb = 1'b0;
  end
  // up: alternating, as a detector near lock
  always @(posedge ref_clk) #500 up = !up;

  integer xbits = 0, reported = 0;

  function automatic integer count_x(input logic [63:0] v, input integer width);
    integer n = 0;
    for (int i = 0; i < width; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction

  task automatic check(input string where);
    integer n;
    n = count_x(band, 6) + count_x(fine, 7) + count_x(reg_en, 1) + count_x(reg_fast, 1)
      + count_x(nsel, 2) + count_x(div_rstb, 1) + count_x(lock, 1) + count_x(error, 1)
      + count_x(state, 3);
    if (n > 0 && reported < 20) begin
      reported++;
      $display("unknown at %s (t = %0.3f ns): band %b fine %b reg_en %b reg_fast %b nsel %b div_rstb %b lock %b error %b state %b",
               where, $realtime / 1000.0, band, fine, reg_en, reg_fast, nsel, div_rstb, lock, error, state);
    end
    xbits += n;
  endtask

  task automatic check_rdata(input string where);
    integer n;
    for (int a = 0; a < 32; a++) begin
      addr = 5'(a);
      #1;
      n = count_x(rdata, 8);
      if (n > 0 && reported < 20) begin
        reported++;
        $display("unknown at %s: rdata %b at address 0x%h", where, rdata, a);
      end
      xbits += n;
    end
    addr = 5'd0;
  endtask

  initial begin
    #100 rstb = 1'b0;                  // a real falling edge, before any ref edge
    #1000 check("reset, before any clock edge");
    check_rdata("reset, before any clock edge");
    repeat (8) begin
      @(posedge ref_clk); #100 check("reset");
    end
    check_rdata("reset");
    @(negedge ref_clk) rstb = 1'b1;
    for (int k = 0; k < 300; k++) begin
      if (k == 50) foreign_on = 1'b1;
      @(posedge ref_clk); #100 check("after release");
    end
    check_rdata("after release");
    $display("reset_x = %0d", xbits);
    $finish;
  end

endmodule
