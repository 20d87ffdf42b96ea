CSA and bias start-up from 0 V
* ----------------------------------------------------------------------------
* startup.sp  replica bias and CSA settling after power-up
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
* 10 us ramp from 0 V, with the reference sink on from the start
VDD    VDD    0      dc {vdd} pwl(0 0 10u {vdd})
IREF   IREF   0      10u
VCAL   VCALS  0      dc 0.6 pwl(0 0 10u 0.6)
RCAL   VCALS  TP     1k

* ---------------------------------------------------------------- bias and csa
XBIAS  VDD 0 IREF VGF IBC IBS IBP IBR IBK IBI bias
XCSA   VDD 0 IN OUT OUT TP RST VGF IBC csa

* receiving diodes of the other blocks
XMDP   IBP IBP 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDR   IBR IBR 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDK   IBK IBK 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDI   IBI IBI 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset high through a kit buffer until 10 us, as while RST_N is low
VRST   RSTIN  0      dc 0 pwl(0 0 10u {vdd} 10.002u 0)
XBRST  RST RSTIN VDD 0 sg13g2_buf_1

* ---------------------------------------------------------------- detector
CDET   IN     0      3p
CWIRE  IN     0      2p
ILEAK  0      IN     1n

* ---------------------------------------------------------------- shaper as load
VBLS   VBLS   0      0.35
RBL    VBLS   VBL    1k
XSHP   VDD 0 OUT SHO SHO VBL IBS shaper

.control
* the operating point at full supply gives the final values; a slow drift
* near the end of the run then reads as unsettled
op
let gop = v(VGF)
let oop = v(OUT)
set gfinal = $&gop
set ofinal = $&oop

save v(VGF) v(OUT)
tran 20n 60u uic

* last time at which VGF or OUT is outside 1 % of its final value
let vgf  = v(VGF)
let vout = v(OUT)
let n    = length(time)
let gfin = $gfinal
let ofin = $ofinal
let k    = n - 1
let settle_us = 1e6
let last = -1
while k ge 0
  if abs(vgf[k] - gfin) gt 0.01 * abs(gfin)
    let last = k
    break
  end
  if abs(vout[k] - ofin) gt 0.01 * abs(ofin)
    let last = k
    break
  end
  let k = k - 1
end
* settled only if the window reaches back past the last 5 us of the run
if last ge 0
  if time[n - 1] - time[last] gt 5u
    let settle_us = time[last + 1] * 1e6
  end
end
echo "vgf_final = $&gfin"
echo "out_final = $&ofin"
echo "settle_us = $&settle_us"
.endc
.end
