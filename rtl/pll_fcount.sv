// pll_fcount: a free-running Gray counter clocked by a foreign clock (ckdiv or fb), synchronised
// into ref and turned back to binary. The logic reads only differences of the count between ref
// cycles, so the counter needs no reset of its own (it takes the logic's rstb asynchronously) and
// may wrap.
//
// Why Gray: the count is sampled by ref at a time unrelated to cnt_clk; a Gray code changes one bit a
// step, so a sample taken while it changes reads the old or the new count, never a mix. This holds
// while the counter steps at most once in a sampling flop's aperture: the fast count's clock (ckdiv)
// is at most about 2.4 GHz where the logic uses it (pll_acq header), a period of 420 ps.
//
// Synchroniser: two flops on the Gray code. NEG_FIRST = 1 takes the first on ref's falling edge:
// for the fb count, whose edges sit on ref's rising edges in lock, so the sample is taken half a
// reference period (2 ns) from any fb edge and the count a window of 64 cycles advances by exactly
// 64 in lock (the lock detector's slip test). Latency from a cnt_clk edge to `bin`: up to 2 ref
// cycles (NEG_FIRST = 0) or 1.5 (NEG_FIRST = 1).

module pll_fcount #(
  parameter int unsigned W         = 12,  // count width: wider than the most counts between two reads
  parameter bit          NEG_FIRST = 1'b0
) (
  input  logic         cnt_clk,   // counted clock (its own domain)
  input  logic         ref_clk,   // reference, 250 MHz
  input  logic         rstb,      // asynchronous reset, active low
  output logic [W-1:0] bin        // the count, in ref's domain, binary
);

  // ---- the counter, in cnt_clk's domain: binary state, registered Gray output --------------
  logic [W-1:0] cnt, gray;
  wire  [W-1:0] cnt_n = cnt + W'(1);

  always_ff @(posedge cnt_clk or negedge rstb) begin
    if (!rstb) begin
      cnt  <= '0;
      gray <= '0;
    end else begin
      cnt  <= cnt_n;
      gray <= cnt_n ^ (cnt_n >> 1);
    end
  end

  // ---- two-flop synchroniser into ref --------------------------------------------------------
  logic [W-1:0] s1, s2;

  generate
    if (NEG_FIRST) begin : g_neg
      always_ff @(negedge ref_clk or negedge rstb) begin
        if (!rstb) s1 <= '0;
        else       s1 <= gray;
      end
    end else begin : g_pos
      always_ff @(posedge ref_clk or negedge rstb) begin
        if (!rstb) s1 <= '0;
        else       s1 <= gray;
      end
    end
  endgenerate

  always_ff @(posedge ref_clk or negedge rstb) begin
    if (!rstb) s2 <= '0;
    else       s2 <= s1;
  end

  // ---- Gray to binary: bit i is the XOR of the Gray bits i and above -------------------------
  always_comb begin
    bin[W-1] = s2[W-1];
    for (int i = int'(W) - 2; i >= 0; i--) bin[i] = bin[i+1] ^ s2[i];
  end

endmodule
