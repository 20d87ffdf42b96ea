* supply_rejection: steps on VDD, DVDD and AVDD_IN against a held 4 fC
* ----------------------------------------------------------------------------
* supply_rejection.sp  hold and baseline movement for supply steps
* ----------------------------------------------------------------------------
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/frontend.inc

* ---------------------------------------------------------------- supplies
* One supply at a time falls by its step at tstep: 1 mV on VDD, 10 mV on
* DVDD and 1 mV on AVDD_IN, in runs 1 to 3 of the control block.
.param tstep = 6u
.param dvddin = 0
.param dvdd = 0
.param dvddd = 0
.param tend = 26u
.csparam tstep = {tstep}
.csparam tend = {tend}
vddin   vddin   0       pwl(0 {vdd} {tstep} {vdd} {tstep + 1n} {vdd - dvddin})
vdd     vdd     0       pwl(0 {vdd} {tstep} {vdd} {tstep + 1n} {vdd - dvdd})
vddd    vddd    0       pwl(0 {vdd} {tstep} {vdd} {tstep + 1n} {vdd - dvddd})
vddb    vddb    0       {vdd}
iref    irefs   0       10u
rirefp  irefs   0       100meg
rirefs  iref    irefs   1k

* ---------------------------------------------------------------- controls
* The controller's buffers run from DVDD, as in the channel. The PDH tracks
* from 0.9 us and holds from 3 us, after the peak.
vlo   lo    0 0
vhi   hi    0 {vdd}
vpdrs pdrs  0 pwl(0 {vdd} 0.9u {vdd} 0.9001u 0)
vhold hold  0 pwl(0 0 3u 0 3.0001u {vdd})
xb1   csarst  lo   vddd 0 sg13g2_buf_1
xb2   pdhrst  pdrs vddd 0 sg13g2_buf_1
xb3   pdhhold hold vddd 0 sg13g2_buf_1
xb4   inj     lo   vddd 0 sg13g2_buf_1
xb5   tprst   hi   vddd 0 sg13g2_buf_1

* ---------------------------------------------------------------- charge
* 4 fC triangle with 2 ns rise at 1 us
isig  0   in  pwl(0 0 1u 0 1.002u 2u 1.004u 0)

.control
save v(sho) v(pdo)
option method=trap
let lsb = 2.2m

* ---------------------------------------------------------------- one step a run
* Run 0 has no step and is the reference. Every run starts from a reset
* and is linearised on the same grid, so the difference of two waveforms is
* the step's own effect.
foreach supply 0 1 2 3
  alterparam dvddin = 0
  alterparam dvdd = 0
  alterparam dvddd = 0
  if $supply = 1
    alterparam dvdd = 1m
  end
  if $supply = 2
    alterparam dvddd = 10m
  end
  if $supply = 3
    alterparam dvddin = 1m
  end
  reset
  tran 2n $&tend
  linearize v(sho) v(pdo)
  if $supply = 0
    set reference = $curplot
    meas tran shob find v(sho) at=0.99u
    meas tran shop max v(sho) from=1u to=3u
    let mv_per_fc = (shop - shob)*1e3/4
    echo "shaper_mv_per_fc = $&mv_per_fc"
    set mvfc = "$&mv_per_fc"
  end
  let dsho = v(sho) - {$reference}.v(sho)
  let dpdo = v(pdo) - {$reference}.v(pdo)
  meas tran dsho_max max dsho from=$&tstep to=$&tend
  meas tran dsho_min min dsho from=$&tstep to=$&tend
  meas tran dpdo_max max dpdo from=$&tstep to=$&tend
  meas tran dpdo_min min dpdo from=$&tstep to=$&tend
  let sho_move = max(abs(dsho_max), abs(dsho_min))
  let pdo_move = max(abs(dpdo_max), abs(dpdo_min))
  let move_lsb = max(sho_move, pdo_move)/lsb
  let sho_move_mv = sho_move*1e3
  let pdo_move_mv = pdo_move*1e3
  if $supply = 1
    echo "vdd_sho_move_mv = $&sho_move_mv"
    echo "vdd_hold_move_mv = $&pdo_move_mv"
    echo "psr_vdd_lsb = $&move_lsb"
  end
  if $supply = 2
    echo "dvdd_sho_move_mv = $&sho_move_mv"
    echo "dvdd_hold_move_mv = $&pdo_move_mv"
    echo "psr_dvdd_lsb = $&move_lsb"
  end
  if $supply = 3
    echo "avdd_in_sho_move_mv = $&sho_move_mv"
    let fc_per_mv = sho_move*1e3/$mvfc
    echo "avdd_in_fc_per_mv = $&fc_per_mv"
  end
end
.endc
.end
