* startup: front end from 0 V, settling of VGF and the shaper baseline
* ----------------------------------------------------------------------------
* startup.sp  Mf replica and shaper baseline settling after power-up
* ----------------------------------------------------------------------------
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/frontend.inc

.param tramp    = 10u
.param trelease = {tramp + 10u}
.param tstop    = 1m
.csparam trelease = {trelease}
.csparam tstop    = {tstop}

* ---------------------------------------------------------------- power-up
* supply.inc with the supplies and IREF ramped together from 0 V
vddin   vddin   0       pwl(0 0 {tramp} {vdd})
vdd     vdd     0       pwl(0 0 {tramp} {vdd})
vddd    vddd    0       pwl(0 0 {tramp} {vdd})
vddb    vddb    0       pwl(0 0 {tramp} {vdd})
iref    irefs   0       pwl(0 0 {tramp} 10u)
rirefp  irefs   0       100meg
rirefs  iref    irefs   1k

* ---------------------------------------------------------------- controls
* As the controller holds them in reset: CSA reset closed, PDO tied to SHO,
* plate at VCAL. The CSA reset opens 10 us after the supply is up.
vrsts rsts  0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease + 0.5n} 0)
vlo   lo    0 0
vhis  his   0 pwl(0 0 {tramp} {vdd})
xb1   csarst  rsts vddb 0 sg13g2_buf_1
xb2   pdhrst  his  vddb 0 sg13g2_buf_1
xb3   pdhhold lo   vddb 0 sg13g2_buf_1
xb4   inj     lo   vddb 0 sg13g2_buf_1
xb5   tprst   his  vddb 0 sg13g2_buf_1

.control
save xcsa.vgf sho out vdd
tran 50n $&tstop 0 0.5u uic

* ---------------------------------------------------------------- slow nodes
* VGF at the reset release, and how far OUT runs from its final level
* after it, show which of the two sets the start-up time
meas tran vgfrelease find v(xcsa.vgf) at=$&trelease
meas tran outend find v(out) at=$&tstop
meas tran outlow min v(out) from=$&trelease to=$&tstop
meas tran outhigh max v(out) from=$&trelease to=$&tstop
let outdipmv = (outend - outlow)*1e3
let outrisemv = (outhigh - outend)*1e3
echo "out_dip_mv = $&outdipmv"
echo "out_rise_mv = $&outrisemv"

* ---------------------------------------------------------------- final values
* Final values are read at the end of the run. They stand only if both
* signals moved by less than a quarter of their band over the last 200 us,
* because a slow creep inside the band would make the end value, and so
* the settle time, wrong.
let vgf = v(xcsa.vgf)
let sho = v(sho)
let tlast = tstop - 200u
meas tran vgfend find v(xcsa.vgf) at=$&tstop
meas tran shoend find v(sho) at=$&tstop
meas tran vgfearly find v(xcsa.vgf) at=$&tlast
meas tran shoearly find v(sho) at=$&tlast
let vgfband = 0.01*abs(vgfend)
let shoband = 1m
let vgfcreep = abs(vgfend - vgfearly)
let shocreep = abs(shoend - shoearly)

* ---------------------------------------------------------------- last time outside
let vgfout = abs(vgf - vgfend) gt vgfband
let shoout = abs(sho - shoend) gt shoband
let vgfsettle = vecmax(time*vgfout)*1e6
let shosettle = vecmax(time*shoout)*1e6
let settle = vecmax(time*((vgfout + shoout) gt 0))*1e6

* unsettled when the run ends before the settle time is 200 us old
let settled = 1
if settle*1u > tlast
  let settled = 0
end
if vgfcreep > vgfband/4
  let settled = 0
end
if shocreep > shoband/4
  let settled = 0
end
if settled < 1
  let settle = 1e4
end
let vgfcreepmv = vgfcreep*1e3
let shocreepmv = shocreep*1e3
echo "vgf_creep_mv = $&vgfcreepmv"
echo "sho_creep_mv = $&shocreepmv"
echo "vgf_settle_us = $&vgfsettle"
echo "sho_settle_us = $&shosettle"
echo "settled = $&settled"
echo "settle_us = $&settle"
.endc
.end
