comparator delay against a 0.22 V/us ramp at three levels
* ----------------------------------------------------------------------------
* comparator.sp  comparator delay at three crossing levels
* ----------------------------------------------------------------------------

.param slope = 0.22e6
.param approach  = 0.05
.param tstart = 300n
.param tramp  = 600n

* ------------------------------------------------------------ supply and bias
vdd  vdd 0 {vdd}
ib1  vdd ib1 5u
ib2  vdd ib2 5u
ib3  vdd ib3 5u

* ------------------------------------------------------------ held level and ramp
* INP stands for PDO, held on its own hold capacitor behind 1 kOhm. INN
* rises from 50 mV below the level at the ramp slope and crosses it at
* tstart + 227 ns.
.param lev1 = 0.35
.param lev2 = 0.60
.param lev3 = 0.85
vp1  sp1 0 {lev1}
vp2  sp2 0 {lev2}
vp3  sp3 0 {lev3}
rp1  sp1 inp1 1k
rp2  sp2 inp2 1k
rp3  sp3 inp3 1k
ch1  inp1 0 1.5p
ch2  inp2 0 1.5p
ch3  inp3 0 1.5p
vn1  sn1 0 pwl(0 {lev1-approach} {tstart} {lev1-approach} {tstart+tramp} {lev1-approach+slope*tramp})
vn2  sn2 0 pwl(0 {lev2-approach} {tstart} {lev2-approach} {tstart+tramp} {lev2-approach+slope*tramp})
vn3  sn3 0 pwl(0 {lev3-approach} {tstart} {lev3-approach} {tstart+tramp} {lev3-approach+slope*tramp})
rn1  sn1 inn1 1k
rn2  sn2 inn2 1k
rn3  sn3 inn3 1k

* ------------------------------------------------------------ devices under test
* each output drives a kit buffer, as the controller input does
x1   vdd 0 inp1 inn1 comp1 ib1 comparator
x2   vdd 0 inp2 inn2 comp2 ib2 comparator
x3   vdd 0 inp3 inn3 comp3 ib3 comparator
xl1  q1 comp1 vdd 0 sg13g2_buf_1
xl2  q2 comp2 vdd 0 sg13g2_buf_1
xl3  q3 comp3 vdd 0 sg13g2_buf_1

.control
save vdd inp1 inn1 comp1 inp2 inn2 comp2 inp3 inn3 comp3 vdd#branch
tran 0.5n 1u 0 0.5n
let vhalf = 0.5*v(vdd)[0]

* ------------------------------------------------------------ delay
meas tran tx1 when v(inn1)=v(inp1) cross=1
meas tran tx2 when v(inn2)=v(inp2) cross=1
meas tran tx3 when v(inn3)=v(inp3) cross=1
meas tran tc1 when v(comp1)=$&vhalf fall=1
meas tran tc2 when v(comp2)=$&vhalf fall=1
meas tran tc3 when v(comp3)=$&vhalf fall=1
let delay_035 = (tc1 - tx1)*1e9
let delay_060 = (tc2 - tx2)*1e9
let delay_085 = (tc3 - tx3)*1e9
echo "delay_ns_035 = $&delay_035"
echo "delay_ns_060 = $&delay_060"
echo "delay_ns_085 = $&delay_085"
let dmax = delay_035
let dmin = delay_035
if delay_060 > dmax
  let dmax = delay_060
end
if delay_085 > dmax
  let dmax = delay_085
end
if delay_060 < dmin
  let dmin = delay_060
end
if delay_085 < dmin
  let dmin = delay_085
end
let delay_ns = dmax
let spread = dmax - dmin
echo "delay_ns = $&delay_ns"
echo "delay_spread_ns = $&spread"

* ------------------------------------------------------------ chatter
* Count every crossing of VDD/2 on the three outputs. A clean run has
* exactly one falling edge on each, so anything above three is chatter.
let n = length(time)
let hi1 = v(comp1) gt vhalf
let hi2 = v(comp2) gt vhalf
let hi3 = v(comp3) gt vhalf
let e1 = abs(hi1[1,n-1] - hi1[0,n-2])
let e2 = abs(hi2[1,n-1] - hi2[0,n-2])
let e3 = abs(hi3[1,n-1] - hi3[0,n-2])
let edges = (mean(e1) + mean(e2) + mean(e3))*(n-1)
echo "comp_edges = $&edges"

* ------------------------------------------------------------ supply current
meas tran ivdd avg vdd#branch from=100n to=250n
let iq_ua = -ivdd*1e6/3
echo "iq_ua = $&iq_ua"
.endc

.end
