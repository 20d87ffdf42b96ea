* mf_noise: channel noise of Mf at its operating point against shot noise
* ----------------------------------------------------------------------------
* mf_noise.sp  Mf drain noise at the channel's operating point
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/frontend.inc

* ---------------------------------------------------------------- controls
* armed, PDH tracking, plate at VCAL
vlo   lo    0 0
vhi   hi    0 {vdd}
xb1   csarst  lo vddb 0 sg13g2_buf_1
xb2   pdhrst  hi vddb 0 sg13g2_buf_1
xb3   pdhhold lo vddb 0 sg13g2_buf_1
xb4   inj     lo vddb 0 sg13g2_buf_1
xb5   tprst   hi vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- Mf copy
* Two 2u/10u devices in series, as in the core, held at the channel's
* voltages by noiseless sources. Their short-circuit current is read by
* the meter at the IN end and turned into a voltage for the noise analysis.
vcin  cin   0 dc 0 ac 1
vcfb  cfb   0 0
vcgf  cgf   0 0
vcnw  cnw   0 0
vmcp  cin   cinm 0
xcm1  cmm   cgf  cinm cnw sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcm2  cfb   cgf  cmm  cnw sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
hmcp  imf   0 vmcp 1

.control
save in out xcsa.vgf xcsa.nw vmcp#branch

* ---------------------------------------------------------------- channel operating point
op
let vin  = v(in)
let vfb  = v(out)
let vgf  = v(xcsa.vgf)
let vnw  = v(xcsa.nw)
set vin = $&vin
set vfb = $&vfb
set vgf = $&vgf
set vnw = $&vnw
let mf_vds_mv = (vin - vfb)*1e3
let mf_vsg = vin - vgf
echo "mf_vds_mv = $&mf_vds_mv"
echo "mf_vsg = $&mf_vsg"

* ---------------------------------------------------------------- copy currents
* With one end pulled to VGF the pair carries only the current that enters
* at the other end: I_F from IN, I_R from FB.
* A vector belongs to the plot of its analysis, so each current is kept in
* a variable before the next operating point.
alter vcin dc = $vin
alter vcfb dc = $vfb
alter vcgf dc = $vgf
alter vcnw dc = $vnw
op
let i_mf = vmcp#branch
set i_mf = $&i_mf
alter vcfb dc = $vgf
op
let i_f = vmcp#branch
set i_f = $&i_f
alter vcfb dc = $vfb
alter vcin dc = $vgf
op
let i_r = -vmcp#branch
set i_r = $&i_r
alter vcin dc = $vin
let i_mf_na = $i_mf*1e9
let i_f_na = $i_f*1e9
let i_r_na = $i_r*1e9
echo "i_mf_na = $&i_mf_na"
echo "i_f_na = $&i_f_na"
echo "i_r_na = $&i_r_na"

* ---------------------------------------------------------------- noise below the band
* At 10 kHz the copy's own gate capacitance plays no part yet.
* The noise analysis saves nothing while a save list is in place.
delete all
noise v(imf) vcin lin 2 10k 11k
setplot previous
let s_10k = onoise_spectrum[0]*1e15
set s_10k = $&s_10k

* ---------------------------------------------------------------- noise in the shaper's band
* The band average is the integrated noise from 100 kHz to 1 MHz over its
* width.
noise v(imf) vcin lin 10 100k 1meg
setplot previous
let s_100k = onoise_spectrum[0]*1e15
let s_300k = onoise_spectrum[2]*1e15
let s_1m   = onoise_spectrum[9]*1e15
set s_100k = $&s_100k
set s_300k = $&s_300k
set s_1m = $&s_1m
setplot next
let s_band = onoise_total/sqrt(900k)*1e15
let shot = sqrt(2*1.602177e-19*($i_f + $i_r))*1e15
let ratio = s_band^2/shot^2
let ratio_10k = $s_10k^2/shot^2
let ratio_300k = $s_300k^2/shot^2
echo "s_10k_fa = $s_10k"
echo "s_100k_fa = $s_100k"
echo "s_300k_fa = $s_300k"
echo "s_1m_fa = $s_1m"
echo "s_band_fa = $&s_band"
echo "shot_fa = $&shot"
echo "noise_ratio = $&ratio"
echo "noise_ratio_300k = $&ratio_300k"
echo "noise_ratio_10k = $&ratio_10k"
.endc
.end
