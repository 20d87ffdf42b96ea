* pdh_hold: PDH hold error and droop at 0.5, 4 and 7.5 fC
* ----------------------------------------------------------------------------
* pdh_hold.sp  PDH hold error and 4 us droop through the front end
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/frontend.inc

* ---------------------------------------------------------------- timing
* A charge every 40 us, the first at 2 us. The PDH is released 100 ns
* before each charge, held from 1.5 us after it for 4.1 us and tied to SHO
* again at 6 us.
.param tfirst  = 2u
.param tperiod = 40u
.param tstop   = {tfirst + 2*tperiod + 8u}
.csparam tfirst  = {tfirst}
.csparam tperiod = {tperiod}
.csparam tstop   = {tstop}

* ---------------------------------------------------------------- controls
vlo   lo    0 0
vhi   hi    0 {vdd}
vpdrs pdrs  0 pulse({vdd} 0 {tfirst - 100n} 1n 1n 6.1u {tperiod})
vhold hold  0 pulse(0 {vdd} {tfirst + 1.5u} 1n 1n 4.1u {tperiod})
xb1   csarst  lo   vddb 0 sg13g2_buf_1
xb2   pdhrst  pdrs vddb 0 sg13g2_buf_1
xb3   pdhhold hold vddb 0 sg13g2_buf_1
xb4   inj     lo   vddb 0 sg13g2_buf_1
xb5   tprst   hi   vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- charges
* triangles with 2 ns rise, peak current Q/2 ns
isig  0 in pwl(
+ 0        0
+ 2u       0  2.002u   0.25u    2.004u   0
+ 42u      0  42.002u  2.0u     42.004u  0
+ 82u      0  82.002u  3.75u    82.004u  0 )

.control
save pdo sho
tran 10n $&tstop 0 10n

* ---------------------------------------------------------------- hold error and droop
* The error is the held level 100 ns into the hold against the SHO peak,
* and the droop is the fall over the next 4 us
let index = 0
foreach tag 1 2 3
  let tcharge = tfirst + index*tperiod
  let tstart = tcharge - 10n
  let thold = tcharge + 1.6u
  let tend = thold + 4u
  meas tran shopk$tag max v(sho) from=$&tstart to=$&thold
  meas tran pdoh$tag find v(pdo) at=$&thold
  meas tran pdoe$tag find v(pdo) at=$&tend
  let herr = (pdoh$tag - shopk$tag)*1e3
  let droop = (pdoh$tag - pdoe$tag)*1e3
  echo "hold_error_mv_$tag = $&herr"
  echo "droop_mv_$tag = $&droop"
  let index = index + 1
end
.endc
.end
