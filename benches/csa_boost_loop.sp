csa_boost_loop: cascode booster loop gain, main loop closed
* ----------------------------------------------------------------------------
* csa_boost_loop.sp  booster loop gain by Tian's method
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/frontend.inc

* ---------------------------------------------------------------- controls
* armed: CSA reset open, PDH tracking, plate at VCAL
vlo   lo    0 0
vhi   hi    0 {vdd}
xb1   csarst  lo vddb 0 sg13g2_buf_1
xb2   pdhrst  hi vddb 0 sg13g2_buf_1
xb3   pdhhold lo vddb 0 sg13g2_buf_1
xb4   inj     lo vddb 0 sg13g2_buf_1
xb5   tprst   hi vddb 0 sg13g2_buf_1

.control
save xcsa.xcore.cn xcsa.xcore.cn_tian v.xcsa.xcore.vtian#branch
op

* ---------------------------------------------------------------- voltage injection
alter @v.xcsa.xcore.vtian[acmag] = 1
ac dec 40 1k 10g
let tv = -v(xcsa.xcore.cn)/v(xcsa.xcore.cn_tian)
set vplot = $curplot

* ---------------------------------------------------------------- current injection
alter @v.xcsa.xcore.vtian[acmag] = 0
alter @i.xcsa.xcore.itian[acmag] = 1
ac dec 40 1k 10g
let iy = -v.xcsa.xcore.vtian#branch
let ti = (1 - iy)/iy
let tv = {$vplot}.tv
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tl)
let tph = cph(tl)*180/pi
let f = frequency

* ---------------------------------------------------------------- crossing
let pm = -999
let ugf = -1
let n = length(f)
if tmag[0] > 1
  let k = 1
  while k < n
    if tmag[k] < 1
      let frac = (tmag[k-1] - 1)/(tmag[k-1] - tmag[k])
      let ugf = (f[k-1] + frac*(f[k] - f[k-1]))/1e6
      let pm = 180 + tph[k-1] + frac*(tph[k] - tph[k-1])
      let k = n
    end
    let k = k + 1
  end
end
let gain_db = 20*log10(tmag[0])
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
echo "loop_gain_db = $&gain_db"
.endc
.end
