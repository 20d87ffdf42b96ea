* idle: armed front end and comparator held 1 ms without charge or clock
* ----------------------------------------------------------------------------
* idle.sp  false triggers and threshold margin of the armed channel
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/circuits/csa.spice

.param thold    = 1m
.param trelease = {thold}
.param tstop    = {2*thold}
.csparam trelease = {trelease}
.csparam tstop    = {tstop}

* ---------------------------------------------------------------- front end
* The chain of frontend.inc, with the ramp cell at VTHR on the comparator
xbias vdd   0 iref ib_csa ib_fold ib_mf ib_shp ib_pdh ib_rmp ib_cmp ib_inj bias
xcsa  vddin 0 in out out tp csarst ib_csa ib_fold ib_mf csa
xinj  vdd   0 tp vcal inj tprst ib_inj inject
xshp  vdd   0 out sho sho vbl ib_shp shaper
xpdh  vdd   0 sho pdo pdo pdhrst pdhhold ib_pdh pdh
xrmp  vdd   0 ramp vthr vstart rarm rrun t0 t1 t2 t3 t4 ib_rmp ramp
xcmp  vdd   0 pdo ramp comp ib_cmp comparator

* ---------------------------------------------------------------- controls
* Armed as the controller holds it, with trim 16: CSA reset open, PDO tied
* to SHO, ramp at VTHR, plate at VCAL. After 1 ms the PDH reset is opened
* and PDO is left tracking for another 1 ms, which shows the drift of the
* open PDH against the threshold.
vlo   lo    0 0
vhi   hi    0 {vdd}
vpdrs pdrs  0 pwl(0 {vdd} {trelease} {vdd} {trelease + 1n} 0)
xb1   csarst  lo   vddb 0 sg13g2_buf_1
xb2   pdhrst  pdrs vddb 0 sg13g2_buf_1
xb3   pdhhold lo   vddb 0 sg13g2_buf_1
xb4   inj     lo   vddb 0 sg13g2_buf_1
xb5   tprst   hi   vddb 0 sg13g2_buf_1
xb6   rarm    hi   vddb 0 sg13g2_buf_1
xb7   rrun    lo   vddb 0 sg13g2_buf_1
xb8   t4      hi   vddb 0 sg13g2_buf_1
xb9   t3      lo   vddb 0 sg13g2_buf_1
xb10  t2      lo   vddb 0 sg13g2_buf_1
xb11  t1      lo   vddb 0 sg13g2_buf_1
xb12  t0      lo   vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- controller input
xbc   compq comp vddb 0 sg13g2_buf_1

.control
save pdo sho ramp compq vdd

* ---------------------------------------------------------------- hold
tran 100n $&tstop 0 20u
let high = v(compq) gt v(vdd)/2
let open = time gt trelease
let n = length(high)
let triggers = high[0]
let triggersopen = 0
let k = 1
while k < n
  if high[k] > high[k-1]
    if open[k] > 0
      let triggersopen = triggersopen + 1
    else
      let triggers = triggers + 1
    end
  end
  let k = k + 1
end
let margin = vecmin(v(ramp) - v(pdo) + open)*1e3
let marginopen = vecmin(v(ramp) - v(pdo) + (1 - open))*1e3
meas tran pdotied find v(pdo) at=$&trelease
meas tran pdoend find v(pdo) at=$&tstop
let driftmv = (pdoend - pdotied)*1e3
echo "timepoints = $&n"
echo "min_margin_mv = $&margin"
echo "false_triggers = $&triggers"
echo "min_margin_open_mv = $&marginopen"
echo "pdo_drift_open_mv = $&driftmv"
echo "false_triggers_open = $&triggersopen"
.endc
.end
