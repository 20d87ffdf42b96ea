* inject: on-chip test charge against a 4 fC detector pulse
* ----------------------------------------------------------------------------
* inject.sp  on-chip test charge against a detector pulse
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/frontend.inc

* ---------------------------------------------------------------- controls
* plate reset opens at 55 us, INJ high for ten 10 ns cycles at 60 us, when the
* undershoot of the reference pulse has decayed at slow_cold too
vlo   lo    0 0
vpdrs pdrs  0 pwl(0 {vdd} 0.9u {vdd} 0.9001u 0)
vinjs injs  0 pwl(0 0 60u 0 60.0001u {vdd} 60.1u {vdd} 60.1001u 0)
vtprs tprs  0 pwl(0 {vdd} 55u {vdd} 55.0001u 0)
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
tran 2n 63u
meas tran refb find v(sho) at=0.99u
meas tran refp max v(sho) from=1u to=3u
meas tran injb find v(sho) at=59.99u
meas tran injp max v(sho) from=60u to=62u
meas tran tpb find v(tp) at=59.99u
meas tran tpp find v(tp) at=60.5u
let charge = 4*(injp - injb)/(refp - refb)
let error = 100*(charge - 4)/4
let tpstep = (tpp - tpb)*1e3
echo "charge_fc = $&charge"
echo "charge_error_pct = $&error"
echo "plate_step_mv = $&tpstep"
.endc
.end
