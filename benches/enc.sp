* enc: noise of the CSA and shaper, and their response to a small charge
* ----------------------------------------------------------------------------
* enc.sp  noise and small-charge response of CSA and shaper
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc

.include $ROOT/benches/frontend.inc

* ---------------------------------------------------------------- controls
* PDH tracking, plate at VCAL
vlo   lo    0 0
vpdrs pdrs  0 pwl(0 {vdd} 0.9u {vdd} 0.9001u 0)
vhi   hi    0 {vdd}
xb1   csarst  lo vddb 0 sg13g2_buf_1
xb2   pdhrst  pdrs vddb 0 sg13g2_buf_1
xb3   pdhhold lo vddb 0 sg13g2_buf_1
xb4   inj     lo vddb 0 sg13g2_buf_1
xb5   tprst   hi vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- test charge
* 1 fC triangle with 2 ns rise at 1 us; the current is measured by vq
isig  0   inq dc 0 ac 1 pwl(0 0 1u 0 1.002u 0.5u 1.004u 0)
vq    inq in  0

.control
noise v(sho) isig dec 20 1 1g
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
save v(sho) i(vq)
tran 1n 5u
wrdata pulse.txt v(sho) i(vq)
.endc
.end
