* csa_loop: CSA loop gain by Tian's method, Rf and decay constant
* ----------------------------------------------------------------------------
* csa_loop.sp  CSA loop gain, Mf operating point, Rf and tauf
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/circuits/csa.spice

* ---------------------------------------------------------------- front end
* The chain of frontend.inc, with FB split off OUT for the probe. The CSA
* supply runs through a meter so that its current can be read.
vmcsa vddin vddcsa 0
xbias vdd    0 iref ib_csa ib_fold ib_mf ib_shp ib_pdh ib_rmp ib_cmp ib_inj bias
xcsa  vddcsa 0 in out fb tp csarst ib_csa ib_fold ib_mf csa
xinj  vdd    0 tp vcal inj tprst ib_inj inject
xshp  vdd    0 out sho sho vbl ib_shp shaper
xpdh  vdd    0 sho pdo pdo pdhrst pdhhold ib_pdh pdh
xcmp  vdd    0 pdo vthr comp ib_cmp comparator

* ---------------------------------------------------------------- controls
* armed: CSA reset open, PDO tied to SHO, plate at VCAL. The reset level
* is a source of its own, so the loop can also be read with the switch
* closed.
vlo   lo    0 0
vhi   hi    0 {vdd}
vrst  rst   0 0
xb1   csarst  rst vddb 0 sg13g2_buf_1
xb2   pdhrst  hi vddb 0 sg13g2_buf_1
xb3   pdhhold lo vddb 0 sg13g2_buf_1
xb4   inj     lo vddb 0 sg13g2_buf_1
xb5   tprst   hi vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- loop probe
* series voltage and shunt current injection, driver OUT, load FB
vinj  fb  out dc 0 ac 0
iinj  0   out dc 0 ac 0

* ---------------------------------------------------------------- Rf probe
irf   0   in  dc 0 ac 0

* ---------------------------------------------------------------- Mf copies
* Followers of the channel's Mf nodes bias copies of Mf and of one replica
* unit, so that their currents can be read without loading the channel.
* With one end pulled to VGF the pair carries only the current that enters
* at the other end, which splits Mf's current into I_F and I_R.
emin  cin   0 in       0 1
emfb  cfb   0 fb       0 1
emgf  cgf   0 xcsa.vgf 0 1
emnw  cnw   0 xcsa.nw  0 1
vmmf  cin   cinm 0
xcm1  cmm   cgf  cinm cnw sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcm2  cfb   cgf  cmm  cnw sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmif  cin   cinf 0
xcf1  cmf   cgf  cinf cnw sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcf2  cgf   cgf  cmf  cnw sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmir  cfb   cfbr 0
xcr1  cmr   cgf  cgf  cnw sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcr2  cfbr  cgf  cmr  cnw sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmrp  cfb   cfbp 0
xcrp  cgf   cgf  cfbp cnw sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- charge
* 0.5 fC triangle with 2 ns rise at 1 us, small enough for Mf to stay linear
isig  0   in  pwl(0 0 1u 0 1.002u 0.25u 1.004u 0)

.control
save vddin vdd in out fb sho xcsa.vgf vinj#branch vmcsa#branch
save vmmf#branch vmif#branch vmir#branch vmrp#branch @n.xcsa.xbias.xmms.nsg13_lv_nmos[ids]

* ---------------------------------------------------------------- operating point
op
let mf_vg   = v(xcsa.vgf)
let mf_vsg  = v(in) - v(xcsa.vgf)
let mf_vds  = v(in) - v(fb)
let in_vsg  = v(vddin) - v(in)
let out_v   = v(out)
let csa_ua  = vmcsa#branch*1e6
let rf_static_mohm = mf_vds/1n/1e6
echo "mf_vg = $&mf_vg"
echo "mf_vsg = $&mf_vsg"
echo "mf_vds = $&mf_vds"
echo "in_vsg = $&in_vsg"
echo "out_v = $&out_v"
echo "csa_ua = $&csa_ua"
echo "rf_static_mohm = $&rf_static_mohm"

* ---------------------------------------------------------------- Mf currents
* Each replica unit is twice Mf's W/L, so I_R is the replica current over
* 32, and the direct reading must agree with it.
let i_mf_na        = vmmf#branch*1e9
let i_f_na         = vmif#branch*1e9
let i_r_na         = vmir#branch*1e9
let replica_na     = 16*vmrp#branch*1e9
let i_r_replica_na = replica_na/32
let sink_na        = @n.xcsa.xbias.xmms.nsg13_lv_nmos[ids]*1e9
echo "i_mf_na = $&i_mf_na"
echo "i_f_na = $&i_f_na"
echo "i_r_na = $&i_r_na"
echo "replica_na = $&replica_na"
echo "i_r_replica_na = $&i_r_replica_na"
echo "sink_na = $&sink_na"

* ---------------------------------------------------------------- loop states
* The loop is read with the reset switch closed, then armed. The row takes
* the lower margin, and the armed state is left in place for the rest.
let vddlevel = v(vdd)
set vddlevel = $&vddlevel
set pmworst = 999
foreach closed 1 0
  if $closed > 0
    alter vrst dc = $vddlevel
    set tag = reset
  else
    alter vrst dc = 0
    set tag = armed
  end

* ---------------------------------------------------------------- feedback resistance
* Mf, with the reset switch beside it when closed. Unit current into IN at
* 10 Hz, loop closed. The real part of the feedback admittance leaves Cf
* out, and the armed value is the small-signal Rf.
  alter irf acmag = 1
  ac lin 1 10 10
  let rfb = 1/real(1/(v(in) - v(fb)))/1e3
  alter irf acmag = 0
  echo "rfb_kohm_$tag = $&rfb"
  if $closed < 1
    let rfarmed = rfb/1e3
    set rfarmed = $&rfarmed
  end

* ---------------------------------------------------------------- voltage injection
  alter iinj acmag = 0
  alter vinj acmag = 1
  ac dec 40 1 10g
  let tv = -v(out)/v(fb)
  set vplot = $curplot

* ---------------------------------------------------------------- current injection
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 1 10g
  let iy = -vinj#branch
  let ti = (1 - iy)/iy
  let tv = {$vplot}.tv
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(tl)
  let tph = cph(tl)*180/pi
  let f = frequency
  alter iinj acmag = 0

* ---------------------------------------------------------------- crossing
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
  let gain_db = 20*log10(tmag[0])
  echo "pm_deg_$tag = $&pm"
  echo "ugf_mhz_$tag = $&ugf"
  echo "loop_gain_db_$tag = $&gain_db"
  if pm < $pmworst
    set pmworst = $&pm
  end
end
echo "pm_deg = $pmworst"
echo "ugf_mhz = $&ugf"
echo "loop_gain_db = $&gain_db"
echo "rf_mohm = $rfarmed"

* ---------------------------------------------------------------- decay tail
* OUT falls by Q/Cf and returns through Rf. The deviation is read 1.5 us
* after the charge, three peaking times on, and tauf is the time it takes
* to fall by e from there.
tran 10n 31u
meas tran outbase find v(out) at=0.99u
meas tran outfirst find v(out) at=2.5u
let devfirst = outbase - outfirst
let outlevel = outbase - devfirst/exp(1)
meas tran tlevel when v(out)=$&outlevel rise=1 from=2.5u
let tauf = (tlevel - 2.5u)*1e6
let step_mv = devfirst*1e3
echo "tail_mv = $&step_mv"
echo "tauf_us = $&tauf"
.endc
.end
