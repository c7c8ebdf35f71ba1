// div_rnm: real-number model of the feedback divider (spice/div2.sp, divn.sp, retime.sp), counting
// the DCO's loc edges as the transistor cells do.
//
//   div2:   q toggles on every rising edge of loc               (ckdiv = q, fout / 2)
//   divn:   on every rising edge of q, c = (c + 1) mod (N/2),   N/2 = 6 + nsel
//           out = (c < HI), HI = floor((N/2) / 2)               (high 3 of 6, 3 of 7, 4 of 8, 4 of 9)
//           rstb = 0 holds c = 0, out high: the state just after out rises, so that after the
//           release fb's first rising edge lands one reference period later (docs/notes/dividers.md)
//   retime: on every rising edge of loc, fb takes the value of out from before that edge, and
//           changes div_delay_s after it (loc edge to fb edge: the retime flop's clock-to-q)
// So fb rises once every N rising edges of loc, div_delay_s after the loc edge that follows the
// counter's wrap.
//
// Rates (each judged from the last loc period):
//   div_fmax_hz  the highest loc rate the divider counts right. Above it div2 drops every second
//                loc edge (a TSPC stage too slow for its clock), so fb comes late and the count is
//                wrong.
//   cnt_fmax_hz  the highest ckdiv rate at which the logic's fast counter counts right. Above it
//                the counter's clock misbehaves: ckdiv_cnt, the copy of ckdiv that the logic's
//                counter gets, passes one rising edge in four, so that a count taken there reads a
//                quarter of the true rate: a trial above the rate looks too slow, the direction that
//                would send a band search the wrong way if the logic trusted it. The divider itself
//                (q, divn, fb) is not affected.
`timescale 1ps/1fs

module div_rnm (
  input  logic       loc,        // the DCO's clock
  input  logic       rstb,       // logic's div_rstb (active low, asynchronous)
  input  logic [1:0] nsel,       // N/2 = 6 + nsel
  output logic       ckdiv,      // div2 q (the true fout / 2)
  output logic       ckdiv_cnt,  // ckdiv as the logic's fast counter sees it (see cnt_fmax_hz)
  output logic       fb          // retime q
);
  // ---- parameters (set by pll_rnm_core's parameter loader) ----
  real div_delay_s, div_fmax_hz, cnt_fmax_hz;

  integer c = 0;                  // divn's count
  logic   out = 1'b1;             // divn's output
  logic   fb_next;
  logic   drop = 1'b0;            // div2 above div_fmax_hz: skip this edge
  integer cnt_div4 = 0;           // ckdiv_cnt above cnt_fmax_hz: pass one rising edge in four
  real    t_loc = -1.0, t_prev, rate;
  integer half_n, hi_n;

  initial begin
    ckdiv = 1'b0;
    ckdiv_cnt = 1'b0;
    fb = 1'b1;
  end

  always @(negedge rstb) begin
    c   = 0;
    out = 1'b1;
  end

  always @(posedge loc) begin
    t_prev = t_loc;
    t_loc  = $realtime * 1.0e-12;
    rate   = (t_prev > 0.0 && t_loc > t_prev) ? 1.0 / (t_loc - t_prev) : 0.0;
    // retime: samples out as it was before this edge
    fb_next = out;
    fb <= #(div_delay_s * 1.0e12) fb_next;
    // div2, with the dropped edges above div_fmax_hz
    if (rate > div_fmax_hz) drop = !drop; else drop = 1'b0;
    if (!drop) begin
      ckdiv = !ckdiv;
      if (ckdiv) begin
        // divn on q's rising edge
        half_n = 6 + nsel;
        hi_n   = half_n / 2;
        if (rstb) c = (c + 1) % half_n;
        else      c = 0;
        out = (c < hi_n);
        // the logic's copy of the counter clock
        if (rate / 2.0 > cnt_fmax_hz) begin
          cnt_div4  = (cnt_div4 + 1) % 4;
          ckdiv_cnt = (cnt_div4 == 0);
        end else begin
          cnt_div4  = 0;
          ckdiv_cnt = 1'b1;
        end
      end else begin
        ckdiv_cnt = 1'b0;
      end
    end
  end
endmodule
