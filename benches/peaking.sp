* peaking: 4 fC through CSA, shaper and PDH
* ----------------------------------------------------------------------------
* peaking.sp  peaking time, CSA step and hold gain at 4 fC
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/frontend.inc

* ---------------------------------------------------------------- controls
* PDH tied to SHO until 0.9 us, then tracking; plate at VCAL
vlo   lo    0 0
vhi   hi    0 {vdd}
vpdrs pdrs  0 pwl(0 {vdd} 0.9u {vdd} 0.9001u 0)
xb1   csarst  lo   vddb 0 sg13g2_buf_1
xb2   pdhrst  pdrs vddb 0 sg13g2_buf_1
xb3   pdhhold lo vddb 0 sg13g2_buf_1
xb4   inj     lo vddb 0 sg13g2_buf_1
xb5   tprst   hi vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- charge
* 4 fC triangle with 2 ns rise at 1 us
isig  0   in  pwl(0 0 1u 0 1.002u 2u 1.004u 0)

* ---------------------------------------------------------------- Cf copy
* the two units of Cf, charged by a 1 V/us ramp, so their current reads Cf in uA
xcref1 cref 0 cap_cmim w=5.72u l=5.72u
xcref2 cref 0 cap_cmim w=5.72u l=5.72u
vcref cref 0 pwl(0 0 5u 5)

.control
save v(out) v(sho) v(pdo) i(vcref)
* Trapezoidal integration takes the charge of the 2 ns current pulse exactly
* at its breakpoints. With gear one of nine charges read 0.8 % low.
option method=trap
tran 1n 4u
let dsho = deriv(v(sho))
meas tran tpk when dsho=0 fall=1 from=1.05u
meas tran shob find v(sho) at=0.99u
meas tran shop max v(sho) from=1u to=3u
meas tran pdob find v(pdo) at=0.99u
meas tran pdop max v(pdo) from=1u to=3u
meas tran outb find v(out) at=0.99u
meas tran out1 find v(out) at=1.1u
meas tran out2 find v(out) at=1.3u
meas tran icref find i(vcref) at=2u
let tpeak = (tpk - 1u)*1e9
let step1 = outb - out1
let step2 = outb - out2
* step extrapolated back to the charge, over the slow feedback decay
let step0 = step1*(step1/step2)^0.5
let cf = -icref/1e6
let ratio = step0*cf/4f
let holdmv = (pdop - pdob)*1e3/4
let shomv = (shop - shob)*1e3/4
echo "tpeak_ns = $&tpeak"
echo "csa_step_ratio = $&ratio"
echo "hold_mv_per_fc = $&holdmv"
echo "shaper_mv_per_fc = $&shomv"
.endc
.end
