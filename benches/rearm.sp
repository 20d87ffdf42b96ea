* rearm: re-arm rule after 2, 3, 4 and 8 fC, and 4 fC at the re-arm after 8 fC
* ----------------------------------------------------------------------------
* rearm.sp  baseline at the controller's re-arm time
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/frontend.inc

* ---------------------------------------------------------------- timing
* Pass 1 puts 4, 2, 3 and 8 fC alone, 30 us apart. Pass 2 puts 8 fC at 2 us
* and 4 fC tpair later, tpair being the re-arm time that pass 1 found for
* 8 fC. Each conversion holds the PDH from 1.1 us after the charge (trigger
* and 100 cycles) for one cycle per count, the count taken from 62 mV/fC
* above a start level 30 mV below the baseline. 20 cycles after the count
* the PDH follows SHO again.
.param pass   = 1
.param tpair  = 5u
.param quiet  = 20
.param lsb    = 2.2m
+ p1 = {pass == 1 ? 1 : 0}
+ p2 = {pass == 2 ? 1 : 0}
.param t4000 = 2u
+ e4000 = {t4000 + 1.1u + floor((62m*4.0 + 30m)/lsb)*10n}
.param t2000 = 32u
+ e2000 = {t2000 + 1.1u + floor((62m*2.0 + 30m)/lsb)*10n}
.param t3000 = 62u
+ e3000 = {t3000 + 1.1u + floor((62m*3.0 + 30m)/lsb)*10n}
.param t8000 = 92u
+ e8000 = {t8000 + 1.1u + floor((62m*8.0 + 30m)/lsb)*10n}
.param tsecond = {2u + tpair}
.csparam quiet   = {quiet}
.csparam t4000 = {t4000}
.csparam e4000 = {e4000}
.csparam t2000 = {t2000}
.csparam e2000 = {e2000}
.csparam t3000 = {t3000}
.csparam e3000 = {e3000}
.csparam t8000 = {t8000}
.csparam e8000 = {e8000}

* ---------------------------------------------------------------- controls
* pass 1 and pass 2 schedules in series, the unused one at zero
vlo   lo    0 0
vhi   hi    0 {vdd}
vpdr1 pdrs  pdr2 pwl(0 {vdd*p1}
+ {t4000 - 100n} {vdd*p1} {t4000 - 99n} 0 {e4000 + 200n} 0 {e4000 + 201n} {vdd*p1}
+ {t2000 - 100n} {vdd*p1} {t2000 - 99n} 0 {e2000 + 200n} 0 {e2000 + 201n} {vdd*p1}
+ {t3000 - 100n} {vdd*p1} {t3000 - 99n} 0 {e3000 + 200n} 0 {e3000 + 201n} {vdd*p1}
+ {t8000 - 100n} {vdd*p1} {t8000 - 99n} 0 {e8000 + 200n} 0 {e8000 + 201n} {vdd*p1})
vpdr2 pdr2  0    pwl(0 {vdd*p2}
+ {2u - 100n} {vdd*p2} {2u - 99n} 0 {e8000 - 90u + 200n} 0 {e8000 - 90u + 201n} {vdd*p2}
+ {tsecond - 10n} {vdd*p2} {tsecond - 9n} 0)
vhld1 hold  hld2 pwl(0 0
+ {t4000 + 1.1u} 0 {t4000 + 1.101u} {vdd*p1} {e4000} {vdd*p1} {e4000 + 1n} 0
+ {t2000 + 1.1u} 0 {t2000 + 1.101u} {vdd*p1} {e2000} {vdd*p1} {e2000 + 1n} 0
+ {t3000 + 1.1u} 0 {t3000 + 1.101u} {vdd*p1} {e3000} {vdd*p1} {e3000 + 1n} 0
+ {t8000 + 1.1u} 0 {t8000 + 1.101u} {vdd*p1} {e8000} {vdd*p1} {e8000 + 1n} 0)
vhld2 hld2  0    pwl(0 0
+ {2u + 1.1u} 0 {2u + 1.101u} {vdd*p2} {e8000 - 90u} {vdd*p2} {e8000 - 90u + 1n} 0
+ {tsecond + 1.1u} 0 {tsecond + 1.101u} {vdd*p2})
xb1   csarst  lo   vddb 0 sg13g2_buf_1
xb2   pdhrst  pdrs vddb 0 sg13g2_buf_1
xb3   pdhhold hold vddb 0 sg13g2_buf_1
xb4   inj     lo   vddb 0 sg13g2_buf_1
xb5   tprst   hi   vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- charges
* triangles with 2 ns rise, peak current Q/2 ns
isig1 0 in pwl(0 0
+ {t4000} 0 {t4000 + 2n} {2.0u*p1} {t4000 + 4n} 0
+ {t2000} 0 {t2000 + 2n} {1.0u*p1} {t2000 + 4n} 0
+ {t3000} 0 {t3000 + 2n} {1.5u*p1} {t3000 + 4n} 0
+ {t8000} 0 {t8000 + 2n} {4.0u*p1} {t8000 + 4n} 0)
isig2 0 in pwl(0 0
+ 2u 0 2.002u {4u*p2} 2.004u 0
+ {tsecond} 0 {tsecond + 2n} {2u*p2} {tsecond + 4n} 0)

.control
save in out sho pdo comp xcsa.vgf
* Trapezoidal integration takes the charge of the 2 ns current pulse exactly
* at its breakpoints.
option method=trap

* ---------------------------------------------------------------- pass 1
tran 10n 110u 0 10n
meas tran pdoiso find v(pdo) at=3.5u
meas tran pdobase find v(pdo) at=1.99u
set pdoiso = $&pdoiso
set pdobase = $&pdobase
meas tran outrest find v(out) at=91.99u
meas tran outstep find v(out) at=92.3u
meas tran vgfrest find v(xcsa.vgf) at=91.99u
meas tran vgfhigh max v(xcsa.vgf) from=92u to=97u
meas tran vgflow min v(xcsa.vgf) from=92u to=97u
let shift = abs(vgfhigh - vgfrest)
if abs(vgflow - vgfrest) > shift
  let shift = abs(vgflow - vgfrest)
end
let k = shift/(outrest - outstep)
echo "k = $&k"

* ---------------------------------------------------------------- re-arm times
* COMP is sampled every cycle from 20 cycles after each count. The channel
* re-arms 30 cycles after COMP has stayed low for quiet cycles.
linearize v(comp)
let high = v(comp) gt 0.6
let n = length(high)
let step = 10n
let highcount = 0
foreach tag 4000 2000 3000 8000
  let start = e$tag + 200n
  let index = floor(start/step - time[0]/step)
  let low = 0
  while low < quiet
    if index >= n - 1
      let low = quiet
      let index = 1e9
    else
      if high[index] > 0
        let low = 0
      else
        let low = low + 1
      end
      let index = index + 1
    end
  end
  if index > n - 31
    echo "rearm_missing_$tag = 1"
    let rearm = 1
    let comphigh = 1
  else
    let rearm = time[index + 30]
    let comphigh = high[index + 30]
  end
  let rearmus = (rearm - t$tag)*1e6
  echo "rearm_us_$tag = $&rearmus"
  echo "comp_high_at_rearm_$tag = $&comphigh"
  if $tag < 5000
    let highcount = highcount + comphigh
  end
end
set tpair = $&rearmus
echo "rearm_comp_high = $&highcount"

* ---------------------------------------------------------------- pass 2
alterparam pass = 2
alterparam tpair = {$tpair}u
reset
let tstop = (4 + $tpair)*1u
tran 10n $&tstop 0 10n
let tread = (3.5 + $tpair)*1u
meas tran pdopair find v(pdo) at=$&tread
let errorlsb = (pdopair - $pdoiso)/2.2m
let errorabs = abs(errorlsb)
let holdiso = ($pdoiso - $pdobase)*1e3
let holdpair = (pdopair - $pdobase)*1e3
echo "hold_isolated_mv = $&holdiso"
echo "hold_after_8fc_mv = $&holdpair"
echo "rearm_error_lsb = $&errorlsb"
echo "rearm_abs_error_lsb = $&errorabs"
.endc
.end
