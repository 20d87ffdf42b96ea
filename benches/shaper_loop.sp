* shaper_loop: shaper loop gain, armed, with the PDH tied to SHO
* ----------------------------------------------------------------------------
* shaper_loop.sp  shaper loop gain with the PDH tied to SHO
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc

* ---------------------------------------------------------------- chain
.include $ROOT/circuits/csa.spice
xbias vdd   0 iref ib_csa ib_fold ib_mf ib_shp ib_pdh ib_rmp ib_cmp ib_inj bias
xcsa  vddin 0 in out out tp csarst ib_csa ib_fold ib_mf csa
xshp  vdd   0 out sho fb vbl ib_shp shaper
xpdh  vdd   0 sho pdo pdo pdhrst pdhhold ib_pdh pdh
xcmp  vdd   0 pdo vthr comp ib_cmp comparator
xinj  vdd   0 tp vcal inj tprst ib_inj inject

* ---------------------------------------------------------------- controls
* armed: CSA reset open, PDH reset closed, plate at VCAL
vlo   lo    0 0
vhi   hi    0 {vdd}
xb1   csarst  lo vddb 0 sg13g2_buf_1
xb2   pdhrst  hi vddb 0 sg13g2_buf_1
xb3   pdhhold lo vddb 0 sg13g2_buf_1
xb4   inj     lo vddb 0 sg13g2_buf_1
xb5   tprst   hi vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- loop probe
* Tian's method between the OTA output and its feedback network
vprobe fb  sho 0 ac 1
iprobe 0   fb  0 ac 0

.control
save v(sho) v(fb) v(out) v(xcsa.vgf) i(vprobe)
op
print v(sho) v(out) v(xcsa.vgf)
ac dec 40 1k 1g
let tv = -v(sho)/v(fb)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 1g
let iamp = ac2.i(vprobe)
let ti = iamp/(1 - iamp)
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac ugf when tmag=1 fall=1
meas ac phase find tph at=ugf
let pm = 180 + phase
let ugfm = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugfm"
.endc
.end
