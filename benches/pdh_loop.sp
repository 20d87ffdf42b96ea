* pdh_loop: PDH loop gain while tracking, over level and charger current
* ----------------------------------------------------------------------------
* pdh_loop.sp  PDH loop gain by Tian's method, tracking current swept
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/circuits/csa.spice

.param wsink = 4u
.param lsink = 4u

* ---------------------------------------------------------------- front end
* The chain of frontend.inc, with the PDH feedback input split off PDO for
* the probe
xbias vdd   0 iref ib_csa ib_fold ib_mf ib_shp ib_pdh ib_rmp ib_cmp ib_inj bias
xcsa  vddin 0 in out out tp csarst ib_csa ib_fold ib_mf csa
xinj  vdd   0 tp vcal inj tprst ib_inj inject
xshp  vdd   0 out sho sho vbl ib_shp shaper
xpdh  vdd   0 sho pdo pfb pdhrst pdhhold ib_pdh pdh
xcmp  vdd   0 pdo vthr comp ib_cmp comparator

* ---------------------------------------------------------------- controls
* tracking: CSA reset open, PDH reset open, no hold, plate at VCAL. The
* PDH reset level is a source of its own for the tied state.
vlo   lo    0 0
vhi   hi    0 {vdd}
vprst prst  0 0
xb1   csarst  lo vddb 0 sg13g2_buf_1
xb2   pdhrst  prst vddb 0 sg13g2_buf_1
xb3   pdhhold lo vddb 0 sg13g2_buf_1
xb4   inj     lo vddb 0 sg13g2_buf_1
xb5   tprst   hi vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- tracking sink
* On a rising SHO the charger carries Ch*dSHO/dt. A mirror from the bias
* cell's ramp output, which this chain leaves unused, draws that current
* from PDO so the loop can be linearised at it. The diode sets 1 uA for
* each unit of W/L in the sink.
xmsd  ib_rmp ib_rmp 0 0 sg13_lv_nmos w=20u l=4u ng=4 as=3.4p ad=3.4p ps=22.7u pd=22.7u
vmsk  pdo    pdsk   0
xmsk  pdsk   ib_rmp 0 0 sg13_lv_nmos w={wsink} l={lsink} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- loop probe
* series voltage and shunt current injection, driver PDO, load PFB
vinj  pfb pdo dc 0 ac 0
iinj  0   pdo dc 0 ac 0

.control
save sho pdo pfb vinj#branch vmsk#branch
set pmworst = 999
set ugfworst = -1
set points = 0

* ---------------------------------------------------------------- sweep
* SHO is moved across the window by the baseline level VBL. The sink sets
* the charger current from 1 uA down to 50 nA, at L 10 um below 500 nA
* to keep the sink wider than 0.5 um.
foreach current 1000na_ 500na_ 200na_ 100na_ 50na_
  let sinkl = 4u
  if $current < 500n
    let sinkl = 10u
  end
  let sinkw = $current*sinkl/1u
  alterparam wsink = $&sinkw
  alterparam lsink = $&sinkl
  reset
  foreach level 350mv 600mv 850mv
    alter vbls dc = $level
    op
    let sinkna = vmsk#branch*1e9
    let trackmv = (v(pdo) - v(sho))*1000
    let shov = v(sho)
    echo "sho_v_$current$level = $&shov"
    echo "charger_na_$current$level = $&sinkna"
    echo "track_offset_mv_$current$level = $&trackmv"

* ---------------------------------------------------------------- voltage injection
    alter vinj acmag = 1
    alter iinj acmag = 0
    ac dec 20 1k 10g
    let tv = -v(pdo)/v(pfb)
    set vplot = $curplot

* ---------------------------------------------------------------- current injection
    alter vinj acmag = 0
    alter iinj acmag = 1
    ac dec 20 1k 10g
    let iy = -vinj#branch
    let ti = (1 - iy)/iy
    let tv = {$vplot}.tv
    let tl = (tv*ti - 1)/(tv + ti + 2)
    let tmag = mag(tl)
    let tph = cph(tl)*180/pi
    let f = frequency
    alter iinj acmag = 0

* The first point below unity after a start above it is the crossover. A
* loop that never rises above unity or never falls below it reports -999.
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
    echo "pm_deg_$current$level = $&pm"
    echo "ugf_mhz_$current$level = $&ugf"
    if pm < $pmworst
      set pmworst = $&pm
      set ugfworst = $&ugf
    end
    let counted = $points + 1
    set points = $&counted
  end
end

* every point must have run before the worst margin stands
if $points < 15
  set pmworst = -999
end
echo "points = $points"
echo "pm_deg = $pmworst"
echo "ugf_mhz = $ugfworst"

* ---------------------------------------------------------------- tied state
* Armed, PDO is tied to SHO through the reset switch while the OTA still
* drives the charger. The sink is left at its smallest, about 15 nA, which
* the shaper output carries through the switch. A loop that stays below
* unity reports -999 with its low-frequency gain beside it.
alterparam wsink = 0.15u
alterparam lsink = 10u
reset
let vddlevel = v(vdd)
set vddlevel = $&vddlevel
alter vprst dc = $vddlevel
foreach level 350mv 600mv 850mv
  alter vbls dc = $level
  alter iinj acmag = 0
  alter vinj acmag = 1
  ac dec 20 1k 10g
  let tv = -v(pdo)/v(pfb)
  set vplot = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 1k 10g
  let iy = -vinj#branch
  let ti = (1 - iy)/iy
  let tv = {$vplot}.tv
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(tl)
  let tph = cph(tl)*180/pi
  let f = frequency
  alter iinj acmag = 0
  let pm = -999
  let n = length(f)
  if tmag[0] > 1
    let k = 1
    while k < n
      if tmag[k] < 1
        let frac = (tmag[k-1] - 1)/(tmag[k-1] - tmag[k])
        let pm = 180 + tph[k-1] + frac*(tph[k] - tph[k-1])
        let k = n
      end
      let k = k + 1
    end
  end
  let gain_db = 20*log10(tmag[0])
  echo "pm_deg_tied_$level = $&pm"
  echo "loop_gain_db_tied_$level = $&gain_db"
end
.endc
.end
