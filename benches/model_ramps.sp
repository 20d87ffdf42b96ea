model_ramps: ramp voltage against time at every trim code
* ----------------------------------------------------------------------------
* model_ramps.sp  ramp runs of the 32 trim codes
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include $ROOT/benches/supply.inc

* ---------------------------------------------------------------- references
* the channel's rest levels, each through 1 kOhm
vbls    vbls    0       0.35
rbl     vbls    vbl     1k
vthrs   vthrs   0       0.37
rthr    vthrs   vthr    1k
vstarts vstarts 0       0.32
rstart  vstarts vstart  1k

* ---------------------------------------------------------------- blocks
* The ramp drives the comparator as in the channel. The PDH is held in
* reset on VBL, so PDO sits at the baseline as it does while armed.
xbias vdd   0 iref ib_csa ib_fold ib_mf ib_shp ib_pdh ib_rmp ib_cmp ib_inj bias
xpdh  vdd   0 vbl pdo pdo hi lo ib_pdh pdh
xrmp  vdd   0 ramp vthr vstart ramparm ramprun t0 t1 t2 t3 t4 ib_rmp ramp
xcmp  vdd   0 pdo ramp comp ib_cmp comparator

* ---------------------------------------------------------------- timing
* One ramp every 5 us: VSTART from 0.3 us, RUN from 0.6 us to 4.8 us. The
* trim code changes while the ramp waits at VTHR.
.param tfirst  = 1u
.param rperiod = 5u
.param tstop   = {tfirst + 32*rperiod}
.csparam tstop = {tstop}

* ---------------------------------------------------------------- controls
vlo   lo   0 0
vhi   hi   0 {vdd}
varm  sarm 0 pulse({vdd} 0 {tfirst + 0.3u} 0.2n 0.2n 4.5u {rperiod} 32)
vrun  srun 0 pulse(0 {vdd} {tfirst + 0.6u} 0.2n 0.2n 4.2u {rperiod} 32)
vt4   st4  0 pulse(0 {vdd} {tfirst + 16*rperiod} 0.2n 0.2n {16*rperiod - 0.2n} {32*rperiod} 1)
vt3   st3  0 pulse(0 {vdd} {tfirst + 8*rperiod} 0.2n 0.2n {8*rperiod - 0.2n} {16*rperiod} 2)
vt2   st2  0 pulse(0 {vdd} {tfirst + 4*rperiod} 0.2n 0.2n {4*rperiod - 0.2n} {8*rperiod} 4)
vt1   st1  0 pulse(0 {vdd} {tfirst + 2*rperiod} 0.2n 0.2n {2*rperiod - 0.2n} {4*rperiod} 8)
vt0   st0  0 pulse(0 {vdd} {tfirst + rperiod} 0.2n 0.2n {rperiod - 0.2n} {2*rperiod} 16)
xba   ramparm sarm vddb 0 sg13g2_buf_1
xbr   ramprun srun vddb 0 sg13g2_buf_1
xbt4  t4  st4 vddb 0 sg13g2_buf_1
xbt3  t3  st3 vddb 0 sg13g2_buf_1
xbt2  t2  st2 vddb 0 sg13g2_buf_1
xbt1  t1  st1 vddb 0 sg13g2_buf_1
xbt0  t0  st0 vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- wire loads
cw_ramparm ramparm 0 20f
cw_comp    comp    0 10f

.control
option method=trap
save v(ramp) v(comp) v(ramprun) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 5n $&tstop 0 50n
wrdata ramps.txt v(ramp) v(comp) v(ramprun) v(t4) v(t3) v(t2) v(t1) v(t0)
rusage all > ramps_stats.txt
.endc
.end
