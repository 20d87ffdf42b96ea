* frontend_linearity: hold amplitude of nine charges through csa, shaper and pdh
* ----------------------------------------------------------------------------
* frontend_linearity.sp  hold curve and endpoint error from 0.5 to 7.5 fC
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/frontend.inc

* ---------------------------------------------------------------- timing
* A charge every 40 us, the first at 2 us. The PDH is released 100 ns
* before each charge, held from 1 us after it and tied to SHO again at 2 us.
.param tfirst  = 2u
.param tperiod = 40u
.param tstop   = {tfirst + 8*tperiod + 2u}
.csparam tfirst  = {tfirst}
.csparam tperiod = {tperiod}
.csparam tstop   = {tstop}

* ---------------------------------------------------------------- controls
vlo   lo    0 0
vhi   hi    0 {vdd}
vpdrs pdrs  0 pulse({vdd} 0 {tfirst - 100n} 1n 1n 2.1u {tperiod})
vhold hold  0 pulse(0 {vdd} {tfirst + 1u} 1n 1n 1u {tperiod})
xb1   csarst  lo   vddb 0 sg13g2_buf_1
xb2   pdhrst  pdrs vddb 0 sg13g2_buf_1
xb3   pdhhold hold vddb 0 sg13g2_buf_1
xb4   inj     lo   vddb 0 sg13g2_buf_1
xb5   tprst   hi   vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- charges
* triangles with 2 ns rise, peak current Q/2 ns: 0.5 fC to 7.5 fC in steps
* of 0.875 fC
isig  0 in pwl(
+ 0        0
+ 2u       0  2.002u   0.25u    2.004u   0
+ 42u      0  42.002u  0.6875u  42.004u  0
+ 82u      0  82.002u  1.125u   82.004u  0
+ 122u     0  122.002u 1.5625u  122.004u 0
+ 162u     0  162.002u 2.0u     162.004u 0
+ 202u     0  202.002u 2.4375u  202.004u 0
+ 242u     0  242.002u 2.875u   242.004u 0
+ 282u     0  282.002u 3.3125u  282.004u 0
+ 322u     0  322.002u 3.75u    322.004u 0 )

.control
save pdo sho
* Trapezoidal integration takes the charge of the 2 ns current pulse exactly
* at its breakpoints. With gear one of nine charges read 0.8 % low.
option method=trap
tran 10n $&tstop 0 10n

* ---------------------------------------------------------------- hold amplitudes
* PDO is read 10 ns before each charge, after the release, and 1.5 us
* after it, during the hold. The SHO peak is printed beside it. Each read
* has its own name, so a failed one stops the run instead of leaving an
* earlier value.
let lsb = 2.2m
let index = 0
compose charge values 0.5 1.375 2.25 3.125 4 4.875 5.75 6.625 7.5
let hold = charge*0
foreach tag 500ac 1375ac 2250ac 3125ac 4000ac 4875ac 5750ac 6625ac 7500ac
  let tbase = tfirst + index*tperiod - 10n
  let tread = tfirst + index*tperiod + 1.5u
  meas tran base$tag find v(pdo) at=$&tbase
  meas tran held$tag find v(pdo) at=$&tread
  meas tran shobase$tag find v(sho) at=$&tbase
  meas tran shopeak$tag max v(sho) from=$&tbase to=$&tread
  let hold[index] = (held$tag - base$tag)*1e3
  let amplitude = hold[index]
  let shaped = (shopeak$tag - shobase$tag)*1e3
  echo "hold_mv_$tag = $&amplitude"
  echo "sho_mv_$tag = $&shaped"
  let index = index + 1
end

* ---------------------------------------------------------------- fitted gain
let qmean = mean(charge)
let hmean = mean(hold)
let slope = mean((charge - qmean)*(hold - hmean))/mean((charge - qmean)^2)
let offset = hmean - slope*qmean
echo "mv_per_fc = $&slope"
echo "fit_offset_mv = $&offset"

* ---------------------------------------------------------------- endpoint error
let endslope = (hold[8] - hold[0])/(charge[8] - charge[0])
let line = hold[0] + endslope*(charge - charge[0])
let error = (hold - line)/(lsb*1e3)
let index = 0
foreach tag 500ac 1375ac 2250ac 3125ac 4000ac 4875ac 5750ac 6625ac 7500ac
  let value = error[index]
  echo "endpoint_error_lsb_$tag = $&value"
  let index = index + 1
end
let worst = vecmax(abs(error))
echo "endpoint_mv_per_fc = $&endslope"
echo "max_endpoint_error_lsb = $&worst"
.endc
.end
