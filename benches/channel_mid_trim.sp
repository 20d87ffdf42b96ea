* channel_mid_trim: 4 fC conversion of the whole channel at trim 16
* ----------------------------------------------------------------------------
* channel_mid_trim.sp  4 fC conversion of the whole channel at trim 16
* ----------------------------------------------------------------------------
.include $ROOT/benches/fixture.inc

* ---------------------------------------------------------------- timing
* settle must equal SETTLE_CYCLES in rtl/popsca_ctrl.sv, or the charge
* arrives before the controller is armed.
* The model benches run this deck at other trim codes and charges.
.param trimset  = 16
.param charge   = 4f
.param tclk     = 10n
.param trelease = 12u
.param settle   = 2000
.param tpulse   = {trelease + settle*tclk + 1u}
.param tstop    = {tpulse + 4u}
.csparam tpulse  = {tpulse}
.csparam tstop   = {tstop}

* ---------------------------------------------------------------- power-up
* The run starts from 0 V with uic. An operating point with the co-simulated
* controller does not converge, because its outputs are not yet in their
* reset state and leave PDO floating against the ramp.
vddin   vddin   0       pwl(0 0 2u {vdd})
vdd     vdd     0       pwl(0 0 2u {vdd})
vddd    vddd    0       pwl(0 0 2u {vdd})
vddb    vddb    0       pwl(0 0 2u {vdd})
iref    irefs   0       pwl(0 0 2u 10u)
rirefp  irefs   0       100meg
rirefs  iref    irefs   1k
.include $ROOT/circuits/logic.spice
.include $ROOT/circuits/csa.spice
.include $ROOT/circuits/channel.spice

xch vddin vdd vddd 0 in iref vbl vthr vstart vcal clk rstn calen ts4 ts3 ts2 ts1 ts0
+ c7 c6 c5 c4 c3 c2 c1 c0 valid calbusy calpinned channel

* ---------------------------------------------------------------- logic inputs
* 100 MHz clock, TRIM_SET 16. Reset is released once the Mf replica has
* settled. Released at 2.5 us, the CSA stayed stuck.
* Every corner of a PULSE or PWL clock is a breakpoint, after which ngspice
* cuts the step to a tenth and doubles it back over some ten steps: 32
* timepoints a cycle, three quarters of the run. The clock is therefore a
* source with no breakpoints, a 0.2 ns (10 to 90 %) tanh edge on a cosine,
* into one kit inverter, and the step is held at 1 ns (the tran line). A
* step then spans each CLK edge, and the bridge sees every rising edge of
* CLK 0.43 to 0.48 ns after its 0.6 V crossing (a scratch run to 15 us at
* tt), the same for every edge: a fixed phase, not jitter. With the 2 ns
* step the delay wandered from 0 to 1.8 ns, and with trtol 1 the run took
* longer than with the PULSE clock.
* The clock starts ten periods before reset release, so its phase is kept,
* with the first rising edge of CLK 2.75 ns into that period. Until then the
* controller is held in reset and CLK reaches only its input bridge.
.param tclock   = {trelease - 10*tclk}
bclks clkb  0 v = time < tclock + 0.25n ? vdd
+               : vdd/2*(1 + tanh(17.5*cos(2*pi*(time - tclock - 0.25n)/tclk)))
vrsts rsts  0 pwl(0 0 {trelease} 0 {trelease + 0.5n} {vdd})
vlo   lo    0 0
vhi   hi    0 {vdd}
xiclk clk   clkb vddb 0 sg13g2_inv_1
xbrst rstn  rsts vddb 0 sg13g2_buf_1
xbcal calen lo   vddb 0 sg13g2_buf_1
vts4  sts4  0 {vdd*(floor(trimset/16) - 2*floor(trimset/32))}
vts3  sts3  0 {vdd*(floor(trimset/8) - 2*floor(trimset/16))}
vts2  sts2  0 {vdd*(floor(trimset/4) - 2*floor(trimset/8))}
vts1  sts1  0 {vdd*(floor(trimset/2) - 2*floor(trimset/4))}
vts0  sts0  0 {vdd*(trimset - 2*floor(trimset/2))}
xbts4 ts4   sts4 vddb 0 sg13g2_buf_1
xbts3 ts3   sts3 vddb 0 sg13g2_buf_1
xbts2 ts2   sts2 vddb 0 sg13g2_buf_1
xbts1 ts1   sts1 vddb 0 sg13g2_buf_1
xbts0 ts0   sts0 vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- charge
* triangles with 2 ns rise, 4 fC by default
isig  0   in  pwl(0 0 {tpulse} 0 {tpulse + 2n} {charge/2n} {tpulse + 4n} 0)

* KLU factors and solves the matrix in about 30 % less time than the default
* solver
.option klu

.control
* The co-simulated controller makes ngspice force trtol to 1, which doubles
* the run time. Counts are 10 ns apart, so trtol 7 and reltol 1e-3 serve.
* Trapezoidal integration resolves the clock edges in fewer steps than gear.
option reltol=1e-3 method=trap
set xtrtol=7
save v(vdd) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(valid) i(vddin) i(vdd) i(vddd)
+ v(xch.out) v(xch.sho) v(xch.pdo) v(xch.ramp) v(xch.comp)
+ v(xch.t4) v(xch.t3) v(xch.t2) v(xch.t1) v(xch.t0)

let tfrom   = tpulse - 5u
let tsupply = tstop - 1u
let tread   = tstop - 0.1u
let tfirst  = tpulse + 3.9u
tran 1n $&tstop 0 1n uic

* power of all three supplies, the controller's kit buffers included
let isupply = i(vddin) + i(vdd) + i(vddd)
meas tran iavg avg isupply from=$&tfrom to=$&tstop
meas tran tvalid when v(valid)=0.6 rise=1
meas tran vsupply find v(vdd) at=$&tsupply
let power = -iavg*vsupply*1e3
let code = 0
let trim = 0
let weight = 128
foreach bit c7 c6 c5 c4 c3 c2 c1 c0
  meas tran level find v($bit) at=$&tfirst
  if level gt 0.6
    let code = code + weight
  end
  let weight = weight/2
end
let weight = 16
foreach bit xch.t4 xch.t3 xch.t2 xch.t1 xch.t0
  meas tran level find v($bit) at=$&tread
  if level gt 0.6
    let trim = trim + weight
  end
  let weight = weight/2
end
let code = code + 0*tvalid
echo "code = $&code"
echo "power_mw = $&power"
echo "trim = $&trim"

* ---------------------------------------------------------------- run cost
* ngspice holds its statistics in no vector, so sed renames lines of the
* rusage listing into figures. The sed expressions hold no quotes, spaces or
* equals signs because ngspice rewrites those in shell arguments. The times
* are by the wall clock and equal the CPU time only while the run has a core
* to itself.
rusage all > tran_stats.txt
shell sed -n -e s/^Accepted.timepoints/tran_accepted/p -e s/^Rejected.timepoints/tran_rejected/p -e /^Transient.iterations.[^f]/s/^Transient.iterations/tran_iterations/p -e s/^Transient.load.time/tran_load_s/p -e s/^Transient.analysis.time/tran_wall_s/p tran_stats.txt
wrdata conversion.txt v(xch.sho) v(xch.pdo) v(xch.ramp) v(xch.comp)
.endc
.end
