cosim_smoke  one clocked conversion of the co-simulated sequencer
* ----------------------------------------------------------------------------
* cosim_smoke.sp  one clocked conversion of the co-simulated sequencer
* ----------------------------------------------------------------------------
.include $ROOT/circuits/logic.spice

* ---------------------------------------------------------------- supply
vdd  vdd 0 {vdd}

* ---------------------------------------------------------------- stimulus
* CLK rises at 5 ns + n 10 ns, so the COMP edges sit at mid-cycle and no
* corner delay moves the count. COMP rises inside the settle time, which must
* ignore it.
vclk    clk_src   0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst    rst_src   0 pwl(0 0 0.5u 0 0.50005u {vdd})
vcomp   comp_src  0 pwl(0 0 10.0u 0 10.00005u {vdd} 22.5u {vdd} 22.50005u 0)
vhigh   high_src  0 {vdd}
vlow    low_src   0 0

XB_CLK   clk      clk_src   vdd 0 sg13g2_buf_1
XB_RST   rst_n    rst_src   vdd 0 sg13g2_buf_1
XB_COMP  comp     comp_src  vdd 0 sg13g2_buf_1
XB_CAL   cal_en   low_src   vdd 0 sg13g2_buf_1
XB_TS4   ts4      high_src  vdd 0 sg13g2_buf_1
XB_TS3   ts3      low_src   vdd 0 sg13g2_buf_1
XB_TS2   ts2      low_src   vdd 0 sg13g2_buf_1
XB_TS1   ts1      low_src   vdd 0 sg13g2_buf_1
XB_TS0   ts0      low_src   vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- controller
Xlogic vdd 0 clk rst_n comp cal_en ts4 ts3 ts2 ts1 ts0
+ csa_rst pdh_rst pdh_hold ramp_arm ramp_run inj tprst bl_fast t4 t3 t2 t1 t0
+ c7 c6 c5 c4 c3 c2 c1 c0 valid cal_busy cal_pinned logic

* ---------------------------------------------------------------- loads
* Gate loads of the analog switches and trim devices
cl_csa_rst   csa_rst   0  20f
cl_pdh_rst   pdh_rst   0  20f
cl_pdh_hold  pdh_hold  0  20f
cl_ramp_arm  ramp_arm  0  20f
cl_ramp_run  ramp_run  0  20f
cl_inj       inj       0  10f
cl_tprst     tprst     0  10f
cl_t4        t4        0  10f
cl_t3        t3        0  10f
cl_t2        t2        0  10f
cl_t1        t1        0  10f
cl_t0        t0        0  10f

.control
save v(vdd) v(csa_rst) v(pdh_rst) v(pdh_hold) v(ramp_arm) v(ramp_run) v(inj) v(tprst)
+ v(t4) v(t3) v(t2) v(t1) v(t0) v(valid) v(comp)
+ v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(cal_busy) v(cal_pinned)
* Trapezoidal integration and a 5 ns step limit, as in the channel deck
option reltol=1e-3 method=trap
set xtrtol=7
tran 1n 30u 0 5n

* Edge times at half supply
let half = 0.5 * v(vdd)[0]
meas tran t_csa_fall   when v(csa_rst)=half  fall=1
meas tran t_trigger    when v(pdh_rst)=half  fall=1
meas tran t_run_rise   when v(ramp_run)=half rise=1
meas tran t_hold_rise  when v(pdh_hold)=half rise=1
meas tran t_comp_fall  when v(comp)=half     fall=1
meas tran t_valid      when v(valid)=half    rise=1
meas tran t_run_fall   when v(ramp_run)=half fall=1
meas tran t_arm_rise   when v(ramp_arm)=half rise=last
meas tran t_restore    when v(pdh_rst)=half  rise=last
meas tran inj_max      max v(inj)  from=100n
meas tran tprst_min    min v(tprst) from=100n
meas tran busy_max     max v(cal_busy)   from=100n
meas tran pinned_max   max v(cal_pinned) from=100n

* Levels at the end of the run, with gt because > redirects in control
let code_bits = 128 * (v(c7) gt half) + 64 * (v(c6) gt half) + 32 * (v(c5) gt half)
+ + 16 * (v(c4) gt half) + 8 * (v(c3) gt half) + 4 * (v(c2) gt half)
+ + 2 * (v(c1) gt half) + (v(c0) gt half)
let trim_bits = 16 * (v(t4) gt half) + 8 * (v(t3) gt half) + 4 * (v(t2) gt half)
+ + 2 * (v(t1) gt half) + (v(t0) gt half)
let code = code_bits[length(code_bits) - 1]
let trim = trim_bits[length(trim_bits) - 1]

* Expected code is one count per CLK edge after RAMP_RUN plus two of latency
let expected_code = floor((t_comp_fall - t_run_rise) / 10n) + 2
let settle_cycles = (t_trigger - t_csa_fall) / 10n
let wait_cycles = (t_run_rise - t_trigger) / 10n
let hold_skew_ns = (t_hold_rise - t_run_rise) / 1n
let rearm_skew_ns = (t_arm_rise - t_run_fall) / 1n
let restore_cycles = (t_restore - t_valid) / 10n

echo "code = $&code"
echo "expected_code = $&expected_code"
echo "trim = $&trim"
echo "settle_cycles = $&settle_cycles"
echo "wait_cycles = $&wait_cycles"
echo "restore_cycles = $&restore_cycles"
echo "hold_skew_ns = $&hold_skew_ns"
echo "rearm_skew_ns = $&rearm_skew_ns"
echo "inj_max = $&inj_max"
echo "tprst_min = $&tprst_min"
echo "cal_busy_max = $&busy_max"
echo "cal_pinned_max = $&pinned_max"
.endc

.end
