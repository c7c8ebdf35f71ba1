* cosim_smoke: the loop's logic (rtl/pll_ctrl.sv) through d_cosim, alone, with a stimulus.
* Needs `make cosim`. tests/test_cosim.py runs it from build/runs/logic, replacing the library path
* below by the absolute path of build/cosim/pll_ctrl_cosim.so.
*
* Schedule (ref rising edges at 2 + 4k ns; writes centred on a rising edge, up changes mid-way
* between a rising edge and the falling edge where the logic samples it):
*    0 to  21 ns  rstb low: registers at their defaults, state RESET
*   21 ns         rstb released: REG_ON for 100 cycles (reg_fast for the first 25), to 422 ns
*                 (the band search that would follow is the logic bench's; this deck jumps past it)
*  302 ns         write FINE = 100 (preset fine code; must show at the fine output at once)
*  310 ns         write KI_HI = 0xFF (about 1 LSB a cycle, so the rails are reached in a short run)
*  318 ns         write HI_LEN = 255 (the high gear lasts to 1442 ns)
*  422 ns         write CTRL = 3 (jump to the high gear from the preset codes, the divider released)
*                 TRACK_HI; up held at 1 to 623 ns: the code rises and clamps at 127
*  623 ns         up held at 0 to 1223 ns: the code falls and clamps at 0
* 1230 ns         write FINE = 64 (reloads the integral while tracking); up alternates 1, 0
* 1442 ns         TRACK_LO (defaults Kp_lo 0.375, Ki_lo 3/256); alternating up: lock after two windows
* 2103 ns         up held at 1: the fine code drifts up; a window of 64 ups loses lock (to SEARCH)
* 2514 ns         write BAND = 10 (preset band code)
* 2522 ns         write CTRL = 1: jump at once to the final gear from the preset codes
* 2606 ns         write SCALE (0x10) = 255: the final gear's gains x 4 (up still held at 1)


* ---- stimulus (analog, through adc_bridge with explicit 10 ps delays) ----
Vref   ref_a  0 PULSE(0 0.7 2n 20p 20p 1.98n 4n)
Vrstb  rstb_a 0 PWL(0 0 21n 0 21.02n 0.7)
Vsq    sq_a   0 PULSE(0 0.7 3n 20p 20p 3.98n 8n)
* fb: 250 MHz, rising 1 ns after each ref edge; ckdiv: 2 GHz (fout/2 at N = 16, 4.0 GHz)
Vfb    fb_a   0 PULSE(0 0.7 3n 20p 20p 1.98n 4n)
Vck    ckdiv_a 0 PULSE(0 0.7 0.1n 20p 20p 0.23n 0.5n)
Bup    up_a   0 V = time < 623n ? 0.7 : time < 1223n ? 0 : time < 2103n ? v(sq_a) : 0.7
Vwr  wr_a  0 PWL(0 0 300n 0 300.02n 0.7 304n 0.7 304.02n 0 308n 0 308.02n 0.7 312n 0.7 312.02n 0 316n 0 316.02n 0.7 320n 0.7 320.02n 0 420n 0 420.02n 0.7 424n 0.7 424.02n 0 1228n 0 1228.02n 0.7 1232n 0.7 1232.02n 0 2512n 0 2512.02n 0.7 2516n 0.7 2516.02n 0 2520n 0 2520.02n 0.7 2524n 0.7 2524.02n 0 2604n 0 2604.02n 0.7 2608n 0.7 2608.02n 0)
Va0  a0_a  0 PWL(0 0 300n 0 300.02n 0.7 304n 0.7 304.02n 0 308n 0 308.02n 0.7 312n 0.7 312.02n 0 1228n 0 1228.02n 0.7 1232n 0.7 1232.02n 0)
Va1  a1_a  0 PWL(0 0 300n 0 300.02n 0.7 304n 0.7 304.02n 0 1228n 0 1228.02n 0.7 1232n 0.7 1232.02n 0 2512n 0 2512.02n 0.7 2516n 0.7 2516.02n 0)
Va2  a2_a  0 PWL(0 0 308n 0 308.02n 0.7 312n 0.7 312.02n 0)
Va3  a3_a  0 PWL(0 0 316n 0 316.02n 0.7 320n 0.7 320.02n 0)
Va4  a4_a  0 PWL(0 0 2604n 0 2604.02n 0.7 2608n 0.7 2608.02n 0)
Vwd0 wd0_a 0 PWL(0 0 308n 0 308.02n 0.7 312n 0.7 312.02n 0 316n 0 316.02n 0.7 320n 0.7 320.02n 0 420n 0 420.02n 0.7 424n 0.7 424.02n 0 2520n 0 2520.02n 0.7 2524n 0.7 2524.02n 0 2604n 0 2604.02n 0.7 2608n 0.7 2608.02n 0)
Vwd1 wd1_a 0 PWL(0 0 308n 0 308.02n 0.7 312n 0.7 312.02n 0 316n 0 316.02n 0.7 320n 0.7 320.02n 0 420n 0 420.02n 0.7 424n 0.7 424.02n 0 2512n 0 2512.02n 0.7 2516n 0.7 2516.02n 0 2604n 0 2604.02n 0.7 2608n 0.7 2608.02n 0)
Vwd2 wd2_a 0 PWL(0 0 300n 0 300.02n 0.7 304n 0.7 304.02n 0 308n 0 308.02n 0.7 312n 0.7 312.02n 0 316n 0 316.02n 0.7 320n 0.7 320.02n 0 2604n 0 2604.02n 0.7 2608n 0.7 2608.02n 0)
Vwd3 wd3_a 0 PWL(0 0 308n 0 308.02n 0.7 312n 0.7 312.02n 0 316n 0 316.02n 0.7 320n 0.7 320.02n 0 2512n 0 2512.02n 0.7 2516n 0.7 2516.02n 0 2604n 0 2604.02n 0.7 2608n 0.7 2608.02n 0)
Vwd4 wd4_a 0 PWL(0 0 308n 0 308.02n 0.7 312n 0.7 312.02n 0 316n 0 316.02n 0.7 320n 0.7 320.02n 0 2604n 0 2604.02n 0.7 2608n 0.7 2608.02n 0)
Vwd5 wd5_a 0 PWL(0 0 300n 0 300.02n 0.7 304n 0.7 304.02n 0 308n 0 308.02n 0.7 312n 0.7 312.02n 0 316n 0 316.02n 0.7 320n 0.7 320.02n 0 2604n 0 2604.02n 0.7 2608n 0.7 2608.02n 0)
Vwd6 wd6_a 0 PWL(0 0 300n 0 300.02n 0.7 304n 0.7 304.02n 0 308n 0 308.02n 0.7 312n 0.7 312.02n 0 316n 0 316.02n 0.7 320n 0.7 320.02n 0 1228n 0 1228.02n 0.7 1232n 0.7 1232.02n 0 2604n 0 2604.02n 0.7 2608n 0.7 2608.02n 0)
Vwd7 wd7_a 0 PWL(0 0 308n 0 308.02n 0.7 312n 0.7 312.02n 0 316n 0 316.02n 0.7 320n 0.7 320.02n 0 2604n 0 2604.02n 0.7 2608n 0.7 2608.02n 0)

Ain [ckdiv_a fb_a wd7_a wd6_a wd5_a wd4_a wd3_a wd2_a wd1_a wd0_a a4_a a3_a a2_a a1_a a0_a wr_a up_a rstb_a ref_a]
+   [ckdiv fb wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 a4 a3 a2 a1 a0 wr up rstb ref] inbr
.model inbr adc_bridge in_low=0.35 in_high=0.35 rise_delay=10p fall_delay=10p

* ---- the logic: din[18:0] and dout[22:0], each listed MSB first (see rtl/pll_ctrl_cosim.sv) ----
Actrl [ckdiv fb wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 a4 a3 a2 a1 a0 wr up rstb ref]
+     [err st2 st1 st0 lock div_rstb n1 n0 reg_fast reg_en f6 f5 f4 f3 f2 f1 f0 b5 b4 b3 b2 b1 b0]
+     pll_ctrl
.model pll_ctrl d_cosim simulation="../../cosim/pll_ctrl_cosim.so" delay=10p

* ---- outputs to levels of 0 and 1 V, read back as codes ----
Aout [err st2 st1 st0 lock div_rstb n1 n0 reg_fast reg_en f6 f5 f4 f3 f2 f1 f0 b5 b4 b3 b2 b1 b0]
+    [verr vst2 vst1 vst0 vlock vdivr vn1 vn0 vfast ven vf6 vf5 vf4 vf3 vf2 vf1 vf0 vb5 vb4 vb3 vb2 vb1 vb0]
+    outbr
.model outbr dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

.control
tran 0.1n 2700n 0 0.5n
* vector names differ from the digital nodes', which wrdata would otherwise pick up
let fine_code = v(vf0) + 2*v(vf1) + 4*v(vf2) + 8*v(vf3) + 16*v(vf4) + 32*v(vf5) + 64*v(vf6)
let band_code = v(vb0) + 2*v(vb1) + 4*v(vb2) + 8*v(vb3) + 16*v(vb4) + 32*v(vb5)
let nsel_code = v(vn0) + 2*v(vn1)
let state_code = v(vst0) + 2*v(vst1) + 4*v(vst2)
let lock_flag = v(vlock)
let error_flag = v(verr)
let reg_en_flag = v(ven)
let reg_fast_flag = v(vfast)
let div_rstb_flag = v(vdivr)
let up_in = v(up_a)/0.7
set wr_singlescale
set wr_vecnames
wrdata cosim_smoke.txt fine_code band_code nsel_code state_code lock_flag error_flag reg_en_flag reg_fast_flag div_rstb_flag up_in
let tend = time[length(time)-1]
print tend
.endc
.end
