model_blocks: block runs that set the channel model's parameters
* ----------------------------------------------------------------------------
* model_blocks.sp  block runs that set the channel model
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/circuits/csa.spice

* ---------------------------------------------------------------- channel
* Every analog block of the channel, with the ramp on the comparator's
* inverting input as in the channel top level.
xbias vdd   0 iref ib_csa ib_fold ib_mf ib_shp ib_pdh ib_rmp ib_cmp ib_inj bias
xcsa  vddin 0 in out out tp csarst ib_csa ib_fold ib_mf csa
xinj  vdd   0 tp vcal inj tprst ib_inj inject
xshp  vdd   0 out sho sho vbl ib_shp shaper
xpdh  vdd   0 sho pdo pdo pdhrst pdhhold ib_pdh pdh
xrmp  vdd   0 ramp vthr vstart ramparm ramprun t0 t1 t2 t3 t4 ib_rmp ramp
xcmp  vdd   0 pdo ramp comp ib_cmp comparator

* ---------------------------------------------------------------- timing
* Nine charges 15 us apart, then the test charge. Each conversion holds
* and runs the ramp 1.2 us after its charge, the controller's 100 cycles
* after a trigger near 0.2 us.
.param tfirst   = 3u
.param tperiod  = 15u
.param tinject  = {tfirst + 9*tperiod}
.param tstop    = {tfirst + 10*tperiod}
.csparam tstop  = {tstop}

* ---------------------------------------------------------------- trigger latch
* The trigger is taken from COMP as in the channel: a kit NOR latch set by
* COMP releases the PDH and moves the ramp to VSTART, and CLEAR re-arms it.
* CLEAR is high at the operating point, so the latch starts reset.
xnq   q       clear  qb    vddb 0 sg13g2_nor2_1
xnqb  qb      comp   q     vddb 0 sg13g2_nor2_1
xipr  pdhrst  q      vddb  0    sg13g2_inv_1
xiarm ramparm q      vddb  0    sg13g2_inv_1

* ---------------------------------------------------------------- controls
* Edges of 0.2 ns through kit buffers, as the controller's bridges give.
* Each conversion: RUN and HOLD from 1.2 us to 5 us after the charge, CLEAR
* from 5 us to 6 us. The plate opens 5 us before the test charge, INJ is
* high for ten cycles, and the plate returns 6 us after it.
vlo    lo    0 0
vhi    hi    0 {vdd}
vclr   sclr  0 pulse(0 {vdd} {tfirst + 5u} 0.2n 0.2n 1u {tperiod} 10)
vclr2  sclr2 0 pwl(0 {vdd} 1u {vdd} {1u + 0.2n} 0)
vrun   srun  0 pulse(0 {vdd} {tfirst + 1.2u} 0.2n 0.2n 3.8u {tperiod} 10)
vtpr   stpr  0 pwl(0 {vdd} {tinject - 5u} {vdd} {tinject - 5u + 0.2n} 0
+                {tinject + 6u} 0 {tinject + 6u + 0.2n} {vdd})
vinj   sinj  0 pwl(0 0 {tinject} 0 {tinject + 0.2n} {vdd}
+                {tinject + 100n} {vdd} {tinject + 100.2n} 0)
xbclr  clr1    sclr  vddb 0 sg13g2_buf_1
xbcl2  clr2    sclr2 vddb 0 sg13g2_buf_1
xorc   clearn  clr1  clr2 vddb 0 sg13g2_nor2_1
xinc   clear   clearn vddb 0 sg13g2_inv_1
xbrun  ramprun srun  vddb 0 sg13g2_buf_1
xbhld  pdhhold srun  vddb 0 sg13g2_buf_1
xbcsa  csarst  lo    vddb 0 sg13g2_buf_1
xbtpr  tprst   stpr  vddb 0 sg13g2_buf_1
xbinj  inj     sinj  vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- trim code
* trim 16, as in the channel's mid-trim conversion
xbt4  t4  hi  vddb 0 sg13g2_buf_1
xbt3  t3  lo  vddb 0 sg13g2_buf_1
xbt2  t2  lo  vddb 0 sg13g2_buf_1
xbt1  t1  lo  vddb 0 sg13g2_buf_1
xbt0  t0  lo  vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- wire loads
* as the controller's outputs carry in the channel
cw_pdhrst  pdhrst  0 20f
cw_ramparm ramparm 0 20f
cw_comp    comp    0 10f

* ---------------------------------------------------------------- charges
* triangles with 2 ns rise, 0.5 fC to 7.5 fC in steps of 0.875 fC; the
* current is measured by vq
isig  0 inq dc 0 ac 1 pwl(
+ 0        0
+ 3u       0  3.002u   0.25u    3.004u   0
+ 18u      0  18.002u  0.6875u  18.004u  0
+ 33u      0  33.002u  1.125u   33.004u  0
+ 48u      0  48.002u  1.5625u  48.004u  0
+ 63u      0  63.002u  2.0u     63.004u  0
+ 78u      0  78.002u  2.4375u  78.004u  0
+ 93u      0  93.002u  2.875u   93.004u  0
+ 108u     0  108.002u 3.3125u  108.004u 0
+ 123u     0  123.002u 3.75u    123.004u 0 )
vq    inq in  0

.control
* ---------------------------------------------------------------- noise
* at the operating point: CSA armed, PDO tied to SHO, plate at VCAL
noise v(sho) isig dec 20 1 1g
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum

* ---------------------------------------------------------------- conversions
* Trapezoidal integration takes the charge of each 2 ns current pulse at
* its breakpoints. Steps up to 50 ns moved no held level by more than
* 0.5 mV against 10 ns, at a third of the run time.
option method=trap
save v(sho) v(pdo) v(out) v(ramp) v(comp) v(ramprun) v(pdhhold) v(inj) v(tprst) i(vq)
tran 5n $&tstop 0 50n
wrdata blocks.txt v(sho) v(pdo) v(out) v(ramp) v(comp) v(ramprun) v(pdhhold)
+ v(inj) v(tprst) i(vq)
rusage all > blocks_stats.txt

* ---------------------------------------------------------------- ramp runs
* The 32 ramps run in a circuit of their own, without the idle front end.
source model_ramps.sp
.endc
.end
