* settle: two 4 fC charges one settle wait apart
* ----------------------------------------------------------------------------
* settle.sp  shaper baseline and hold amplitude at the second of two charges
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/frontend.inc

* ---------------------------------------------------------------- timing
* The second charge comes one settle wait (2000 cycles of 10 ns) after the
* first. The PDH is released 100 ns before each charge, held from 1 us
* after it and tied to SHO again at 2 us.
.param tfirst  = 2u
.param twait   = 20u
.param tsecond = {tfirst + twait}
.param tstop   = {tsecond + 2u}
.csparam tfirst  = {tfirst}
.csparam tsecond = {tsecond}
.csparam tstop   = {tstop}

* ---------------------------------------------------------------- controls
vlo   lo    0 0
vhi   hi    0 {vdd}
vpdrs pdrs  0 pulse({vdd} 0 {tfirst - 100n} 1n 1n 2.1u {twait})
vhold hold  0 pulse(0 {vdd} {tfirst + 1u} 1n 1n 1u {twait})
xb1   csarst  lo   vddb 0 sg13g2_buf_1
xb2   pdhrst  pdrs vddb 0 sg13g2_buf_1
xb3   pdhhold hold vddb 0 sg13g2_buf_1
xb4   inj     lo   vddb 0 sg13g2_buf_1
xb5   tprst   hi   vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- charges
* 4 fC triangles with 2 ns rise
isig  0 in pwl(0 0
+ {tfirst}  0 {tfirst + 2n}  2u {tfirst + 4n}  0
+ {tsecond} 0 {tsecond + 2n} 2u {tsecond + 4n} 0)

.control
save pdo sho
* Trapezoidal integration takes the charge of the 2 ns current pulse exactly
* at its breakpoints. With gear one of nine charges read 0.8 % low.
option method=trap
tran 10n $&tstop 0 10n

* ---------------------------------------------------------------- baseline
let lsb = 2.2m
let tbase1 = tfirst - 10n
let tbase2 = tsecond - 10n
let tread1 = tfirst + 1.5u
let tread2 = tsecond + 1.5u
meas tran shobase1 find v(sho) at=$&tbase1
meas tran shobase2 find v(sho) at=$&tbase2
let shift = shobase2 - shobase1
let shiftmv = shift*1e3
let error = abs(shift)/lsb
echo "baseline_shift_mv = $&shiftmv"
echo "baseline_error_lsb = $&error"

* ---------------------------------------------------------------- hold amplitudes
* Both held levels are taken from the settled baseline before the first
* charge, as the converter counts from a fixed start level.
meas tran pdobase find v(pdo) at=$&tbase1
meas tran pdoheld1 find v(pdo) at=$&tread1
meas tran pdoheld2 find v(pdo) at=$&tread2
let hold1 = (pdoheld1 - pdobase)*1e3
let hold2 = (pdoheld2 - pdobase)*1e3
let difference = (hold2 - hold1)/(lsb*1e3)
echo "hold_first_mv = $&hold1"
echo "hold_second_mv = $&hold2"
echo "hold_difference_lsb = $&difference"
.endc
.end
