// pll_ctrl_cosim: pll_ctrl with one input vector and one output vector, for ngspice's d_cosim
// (a Verilator library built by `ngspice vlnggen`, which reorders separate ports; `make cosim`).
//
// Input  din[18:0] = {ckdiv, fb, wdata[7:0], addr[4:0], wr, up, rstb, ref}
//   din[0]     ref      reference clock, 250 MHz
//   din[1]     rstb     asynchronous reset, active low
//   din[2]     up       bbpd q: 1 = fb late, raise the code
//   din[3]     wr       register write strobe (sampled on ref's rising edge)
//   din[8:4]   addr     register address
//   din[16:9]  wdata    register write data
//   din[17]    fb       retime q: the fb edges (slow count, slip count)
//   din[18]    ckdiv    div2 q, fout/2: the fast frequency counter's clock
//
// Output dout[22:0] = {error, state[2:0], lock, div_rstb, nsel[1:0], reg_fast, reg_en, fine[6:0],
//                      band[5:0]}
//   dout[5:0]    band      DCO band code
//   dout[12:6]   fine      DCO fine code
//   dout[13]     reg_en    regulator enable
//   dout[14]     reg_fast  regulator fast start
//   dout[16:15]  nsel      divider select, N/2 = 6 + nsel
//   dout[17]     div_rstb  divider reset, active low
//   dout[18]     lock      lock flag
//   dout[21:19]  state     0 RESET, 1 REG_ON, 2 SEARCH, 3 FREQ, 4 TRACK_HI, 5 TRACK_LO, 7 ERROR
//   dout[22]     error     error flag
// rdata is not brought out: the transistor benches write registers and read the codes.
//
// Bit order on the ngspice side: d_cosim's Verilator shim maps the first node of a vector to its
// most significant bit, so both node lists are written MSB first:
//   a_ctrl [ckdiv fb wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 a4 a3 a2 a1 a0 wr up rstb ref]
//   +      [err st2 st1 st0 lock div_rstb n1 n0 reg_fast reg_en f6 f5 f4 f3 f2 f1 f0
//   +       b5 b4 b3 b2 b1 b0] pll_ctrl
//   .model pll_ctrl d_cosim simulation="/abs/path/build/cosim/pll_ctrl_cosim.so" delay=10p
// The Verilator model is two-state: it is built with --x-initial-edge so that rstb held low from time 0 resets the
// registers (Verilator sees that as an edge at its first evaluation).

module pll_ctrl_cosim (
  input  logic [18:0] din,
  output logic [22:0] dout
);

  logic [5:0] band;
  logic [6:0] fine;
  logic       reg_en, reg_fast, div_rstb, lock, error;
  logic [1:0] nsel;
  logic [2:0] state;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] rdata;          // read-back: not brought out to ngspice
  /* verilator lint_on UNUSEDSIGNAL */

  pll_ctrl u_ctrl (
    .ref_clk  (din[0]),
    .rstb     (din[1]),
    .up       (din[2]),
    .fb       (din[17]),
    .ckdiv    (din[18]),
    .wr       (din[3]),
    .addr     (din[8:4]),
    .wdata    (din[16:9]),
    .rdata    (rdata),
    .band     (band),
    .fine     (fine),
    .reg_en   (reg_en),
    .reg_fast (reg_fast),
    .nsel     (nsel),
    .div_rstb (div_rstb),
    .lock     (lock),
    .error    (error),
    .state    (state)
  );

  assign dout = {error, state, lock, div_rstb, nsel, reg_fast, reg_en, fine, band};

endmodule
