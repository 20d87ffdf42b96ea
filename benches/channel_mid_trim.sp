* channel_mid_trim: 4 fC conversion of the whole channel at trim 16
* ----------------------------------------------------------------------------
* channel_mid_trim.sp  4 fC conversion of the whole channel at trim 16
* ----------------------------------------------------------------------------
.include $ROOT/benches/fixture.inc

* ---------------------------------------------------------------- power-up
* The run starts from 0 V with uic. An operating point with the co-simulated
* controller does not converge, because its outputs are not yet in their
* reset state and leave PDO floating against the ramp.
vdd     vdd     0       pwl(0 0 2u {vdd})
vddb    vddb    0       pwl(0 0 2u {vdd})
iref    irefs   0       pwl(0 0 2u 10u)
rirefp  irefs   0       100meg
rirefs  iref    irefs   1k
.include $ROOT/circuits/logic.spice
.include $ROOT/circuits/channel.spice

xch vdd 0 in iref vbl vthr vstart vcal clk rstn calen ts4 ts3 ts2 ts1 ts0
+ c7 c6 c5 c4 c3 c2 c1 c0 valid channel

* ---------------------------------------------------------------- logic inputs
* 100 MHz clock with 0.5 ns edges, TRIM_SET 16. Reset is released at 12 us,
* once the Mf replica has settled; released at 2.5 us the CSA stayed stuck.
vclks clks  0 pulse(0 {vdd} 2.5n 0.5n 0.5n 4.5n 10n)
vrsts rsts  0 pwl(0 0 12u 0 12.0005u {vdd})
vlo   lo    0 0
vhi   hi    0 {vdd}
xbclk clk   clks vddb 0 sg13g2_buf_1
xbrst rstn  rsts vddb 0 sg13g2_buf_1
xbcal calen lo   vddb 0 sg13g2_buf_1
xbts4 ts4   hi   vddb 0 sg13g2_buf_1
xbts3 ts3   lo   vddb 0 sg13g2_buf_1
xbts2 ts2   lo   vddb 0 sg13g2_buf_1
xbts1 ts1   lo   vddb 0 sg13g2_buf_1
xbts0 ts0   lo   vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- charge
* 4 fC triangle with 2 ns rise, after the 3000-cycle settle
isig  0   in  pwl(0 0 43u 0 43.002u 2u 43.004u 0)

.control
* The co-simulated controller makes ngspice force trtol to 1, which doubles
* the run time. Counts are 10 ns apart, so trtol 7 and reltol 1e-3 serve.
option reltol=1e-3
set xtrtol=7
save v(vdd) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(valid) i(vdd)
+ v(xch.out) v(xch.sho) v(xch.pdo) v(xch.ramp) v(xch.comp)
+ v(xch.t4) v(xch.t3) v(xch.t2) v(xch.t1) v(xch.t0)
tran 2n 47u uic
meas tran iavg avg i(vdd) from=38u to=47u
meas tran tvalid when v(valid)=0.6 rise=1
meas tran vsupply find v(vdd) at=46u
let power = -iavg*vsupply*1e3
let code = 0
let trim = 0
let weight = 128
foreach bit c7 c6 c5 c4 c3 c2 c1 c0
  meas tran level find v($bit) at=46.9u
  if level gt 0.6
    let code = code + weight
  end
  let weight = weight/2
end
let weight = 16
foreach bit xch.t4 xch.t3 xch.t2 xch.t1 xch.t0
  meas tran level find v($bit) at=46.9u
  if level gt 0.6
    let trim = trim + weight
  end
  let weight = weight/2
end
let code = code + 0*tvalid
echo "code = $&code"
echo "power_mw = $&power"
echo "trim = $&trim"
wrdata conversion.txt v(xch.sho) v(xch.pdo) v(xch.ramp) v(xch.comp)
.endc
.end
