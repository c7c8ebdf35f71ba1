// pll_lockdet: the lock detector (design review R3), run in the final gear (TRACK_LO) alone.
//
// 64-cycle windows from the entry to TRACK_LO. A window is good when
//   - the count of up (the detector's decisions, sampled on ref's falling edge) is within 32 +/- 12,
//   - the integral's integer code moved by at most 4 LSB (max - min over the window), and
//   - the slow fb count advanced by exactly 64 (no slip: one fb edge every reference cycle).
// Two good windows running set lock. Once locked, lock is lost (`loss`, a one-cycle pulse) on
//   - a slip (a window in which the fb count did not advance by exactly 64),
//   - a window whose count of up is outside 32 +/- 24, or
//   - the integral at a rail (its integer code 0 or 2^FW - 1), at once.
// Not yet locked, `fail` (a one-cycle pulse) marks a failed attempt: the integral at a rail, or no
// lock after TMO_WIN windows. Both pulses are registered (the sequencer acts one cycle later), so no
// path runs from them back into the windows in the same cycle. `clr` (a restart) clears lock at once.

module pll_lockdet #(
  parameter int unsigned FW      = 7,
  parameter int unsigned SW      = 10,   // slow count width
  parameter int unsigned TMO_WIN = 8     // windows in TRACK_LO without lock before a failed attempt
) (
  input  logic          ref_clk,
  input  logic          rstb,
  input  logic          run,        // in TRACK_LO
  input  logic          clr,        // a restart this cycle: clear lock
  input  logic          up_s,
  input  logic [FW-1:0] icode,      // the integral's integer code
  input  logic [SW-1:0] slow,       // slow fb count, synchronised into ref
  output logic          lock,
  output logic          loss,       // pulse: lock lost
  output logic          fail        // pulse: no lock in this attempt
);

  localparam logic [6:0]    UP_LO_LOCK = 7'd20;   // 32 - 12
  localparam logic [6:0]    UP_HI_LOCK = 7'd44;   // 32 + 12
  localparam logic [6:0]    UP_LO_LOSS = 7'd8;    // 32 - 24
  localparam logic [6:0]    UP_HI_LOSS = 7'd56;   // 32 + 24
  localparam logic [FW-1:0] MOVE_MAX   = FW'(4);  // integral code spread in a window, LSB
  localparam logic [SW-1:0] WIN_EDGES  = SW'(64); // fb edges in a window with no slip
  localparam logic [FW-1:0] CMAX       = '1;

  logic [5:0]    win_cnt;
  logic [6:0]    up_cnt;
  logic [FW-1:0] code_min, code_max;
  logic [SW-1:0] slow0;          // slow count at the window's start
  logic          good_one;       // the previous window was good
  logic [3:0]    n_win;          // windows ended in this attempt, saturating

  // The integral, not the driven code: the driven code carries the proportional kick (8 LSB in the
  // high gear, whose last kick is still on the code in TRACK_LO's first cycle) and the dither, and
  // touches a rail for a cycle with the integral a few LSB inside it (a target near a range end).
  wire           at_rail  = (icode == '0) || (icode == CMAX);
  wire           win_last = (win_cnt == 6'd63);
  wire [6:0]     up_tot   = up_cnt + {6'd0, up_s};
  wire [FW-1:0]  min_tot  = (icode < code_min) ? icode : code_min;
  wire [FW-1:0]  max_tot  = (icode > code_max) ? icode : code_max;
  wire [SW-1:0]  edges    = slow - slow0;
  wire           no_slip  = (edges == WIN_EDGES);
  wire           win_good = (up_tot >= UP_LO_LOCK) && (up_tot <= UP_HI_LOCK)
                            && ((max_tot - min_tot) <= MOVE_MAX) && no_slip;
  wire           win_bad  = (up_tot < UP_LO_LOSS) || (up_tot > UP_HI_LOSS) || !no_slip;
  wire           tmo      = (n_win == 4'(TMO_WIN - 1));

  always_ff @(posedge ref_clk or negedge rstb) begin
    if (!rstb) begin
      win_cnt  <= '0;
      up_cnt   <= '0;
      code_min <= CMAX;
      code_max <= '0;
      slow0    <= '0;
      good_one <= 1'b0;
      n_win    <= '0;
      lock     <= 1'b0;
      loss     <= 1'b0;
      fail     <= 1'b0;
    end else if (!run || clr || loss || fail) begin
      // outside the final gear, at a restart, and in the cycle after a pulse (the sequencer leaves)
      win_cnt  <= '0;
      up_cnt   <= '0;
      code_min <= CMAX;
      code_max <= '0;
      slow0    <= slow;
      good_one <= 1'b0;
      n_win    <= '0;
      lock     <= 1'b0;
      loss     <= 1'b0;
      fail     <= 1'b0;
    end else begin
      win_cnt <= win_cnt + 6'd1;
      loss    <= lock && (at_rail || (win_last && win_bad));
      fail    <= !lock && (at_rail || (win_last && tmo && !(win_good && good_one)));
      if (win_last) begin
        up_cnt   <= '0;
        code_min <= CMAX;
        code_max <= '0;
        slow0    <= slow;
        good_one <= win_good;
        if (n_win != 4'hF) n_win <= n_win + 4'd1;
        if (win_good && good_one) lock <= 1'b1;
      end else begin
        up_cnt   <= up_tot;
        code_min <= min_tot;
        code_max <= max_tot;
      end
    end
  end

endmodule
