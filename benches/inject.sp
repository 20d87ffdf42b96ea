* inject: on-chip test charge against a 4 fC detector pulse
* ----------------------------------------------------------------------------
* inject.sp  on-chip test charge against a detector pulse
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/frontend.inc

* ---------------------------------------------------------------- controls
* plate reset opens at 20 us, INJ high for ten 10 ns cycles at 25 us
vlo   lo    0 0
vpdrs pdrs  0 pwl(0 {vdd} 0.9u {vdd} 0.9001u 0)
vinjs injs  0 pwl(0 0 25u 0 25.0001u {vdd} 25.1u {vdd} 25.1001u 0)
vtprs tprs  0 pwl(0 {vdd} 20u {vdd} 20.0001u 0)
xb1   csarst  lo   vddb 0 sg13g2_buf_1
xb2   pdhrst  pdrs vddb 0 sg13g2_buf_1
xb3   pdhhold lo   vddb 0 sg13g2_buf_1
xb4   inj     injs vddb 0 sg13g2_buf_1
xb5   tprst   tprs vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- reference
* 4 fC triangle with 2 ns rise at 1 us
isig  0   in  pwl(0 0 1u 0 1.002u 2u 1.004u 0)

.control
save v(sho) v(tp)
* Trapezoidal integration takes the charge of the 2 ns current pulse exactly
* at its breakpoints. With gear one of nine charges read 0.8 % low.
option method=trap
tran 2n 28u
meas tran refb find v(sho) at=0.99u
meas tran refp max v(sho) from=1u to=3u
meas tran injb find v(sho) at=24.99u
meas tran injp max v(sho) from=25u to=27u
meas tran tpb find v(tp) at=24.99u
meas tran tpp find v(tp) at=25.5u
let charge = 4*(injp - injb)/(refp - refb)
let error = 100*(charge - 4)/4
let tpstep = (tpp - tpb)*1e3
echo "charge_fc = $&charge"
echo "charge_error_pct = $&error"
echo "plate_step_mv = $&tpstep"
.endc
.end
