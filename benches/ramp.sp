ramp slope at trim 16, 0 and 31 in one run
* ----------------------------------------------------------------------------
* ramp.sp  ramp slope, trim span and linearity
* ----------------------------------------------------------------------------

.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0
.param b4 = 1

* ------------------------------------------------------------ supply and bias
vdd   vdd 0 {vdd}
vdda  vdda 0 {vdd}
ib    vdda ib 5u

* ------------------------------------------------------------ references
vthr  sthr 0 0.37
rthr  sthr vthr 1k
vst   sst 0 0.32
rst   sst vstart 1k

* ------------------------------------------------------------ controls
* ARM until 0.5 us, then VSTART until RUN rises at 1 us
varm  sarm 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
vrun  srun 0 pwl(0 0 1u 0 1.002u {vdd})
xba   arm sarm vdd 0 sg13g2_buf_1
xbr   run srun vdd 0 sg13g2_buf_1
vt0   st0 0 {b0*vdd}
vt1   st1 0 {b1*vdd}
vt2   st2 0 {b2*vdd}
vt3   st3 0 {b3*vdd}
vt4   st4 0 {b4*vdd}
xb0   t0 st0 vdd 0 sg13g2_buf_1
xb1   t1 st1 vdd 0 sg13g2_buf_1
xb2   t2 st2 vdd 0 sg13g2_buf_1
xb3   t3 st3 vdd 0 sg13g2_buf_1
xb4   t4 st4 vdd 0 sg13g2_buf_1

* ------------------------------------------------------------ device under test
* the comparator input is the load on RAMP
xdut  vdda 0 ramp vthr vstart arm run t0 t1 t2 t3 t4 ib ramp
icmp  vdd icmp 5u
vhold shold 0 0.6
rhold shold held 1k
xcmp  vdd 0 held ramp comp icmp comparator

.control
save ramp vst#branch vdda#branch

* ------------------------------------------------------------ trim 16
tran 2n 6.5u 0 5n
meas tran ta find time when v(ramp)=0.4 rise=1
meas tran tb find time when v(ramp)=0.8 rise=1
meas tran istart avg vst#branch from=0.8u to=0.95u
meas tran iarm avg vdda#branch from=0.3u to=0.45u
let slope16 = 0.4/(tb - ta)/1e6
let i16 = istart*1e6
let iq = -iarm*1e6

* slope droop from the lower to the upper part of the window
meas tran tc when v(ramp)=0.5 rise=1
meas tran td when v(ramp)=0.75 rise=1
meas tran te when v(ramp)=0.85 rise=1
let slope_low = 0.1/(tc - ta)
let slope_high = 0.1/(te - td)
let droop = (1 - slope_high/slope_low)*100

* highest level at which the local slope is within 2 % of the low slope
let dv = deriv(v(ramp))
let n = length(time)
let top = 0
let k = 0
while k < n
  if time[k] > tc
    if dv[k] > 0.98*slope_low
      let top = v(ramp)[k]
    else
      let k = n
    end
  end
  let k = k + 1
end

set s16 = $&slope16
set i16 = $&i16
set iq = $&iq
set droop = $&droop
set top = $&top

* ------------------------------------------------------------ trim 0
alterparam b4 = 0
reset
tran 2n 6.5u 0 5n
meas tran ta find time when v(ramp)=0.4 rise=1
meas tran tb find time when v(ramp)=0.8 rise=1
let slope0 = 0.4/(tb - ta)/1e6
set s0 = $&slope0

* ------------------------------------------------------------ trim 31
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 1
alterparam b4 = 1
reset
tran 2n 6.5u 0 5n
meas tran ta find time when v(ramp)=0.4 rise=1
meas tran tb find time when v(ramp)=0.8 rise=1
let slope31 = 0.4/(tb - ta)/1e6

* ------------------------------------------------------------ figures
let ratio0 = $s0/$s16*100
let ratio31 = slope31/$s16*100
echo "slope_v_us = $s16"
echo "slope_trim0_v_us = $s0"
echo "slope_trim31_v_us = $&slope31"
echo "trim0_pct = $&ratio0"
echo "trim31_pct = $&ratio31"
echo "i_trim16_ua = $i16"
echo "slope_droop_pct = $droop"
echo "linear_top_v = $top"
echo "iq_ua = $iq"
.endc

.end
