CSA loop gain by Tian's method
* ----------------------------------------------------------------------------
* csa_loop.sp  CSA loop gain with full detector load
* ----------------------------------------------------------------------------
* ---------------------------------------------------------------- supplies
VDD    VDD    0      {vdd}
VDDC   VDDC   0      {vdd}
IREF   IREF   0      10u
VCAL   VCALS  0      0.6
RCAL   VCALS  TP     1k

* ---------------------------------------------------------------- bias and csa
XBIAS  VDD 0 IREF VGF IBC IBS IBP IBR IBK IBI bias
XCSA   VDDC 0 IN OUT FB TP RST VGF IBC csa

* receiving diodes of the other blocks
XMDS   IBS IBS 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDP   IBP IBP 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDR   IBR IBR 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDK   IBK IBK 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDI   IBI IBI 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset held low through a kit buffer
VRST   RSTIN  0      0
XBRST  RST RSTIN VDD 0 sg13g2_buf_1

* ---------------------------------------------------------------- detector
CDET   IN     0      3p
CWIRE  IN     0      2p
ILEAK  0      IN     1n

* ---------------------------------------------------------------- shaper buffer load
XMFOL  VDD OUT BUF 0 sg13_lv_nmos w=20u l=1u ng=4 as=3.4p ad=3.4p ps=24.7u pd=24.7u
IFOL   BUF    0      10u
CSHD   BUF    0      6.3p
CWOUT  OUT    0      20f

* ---------------------------------------------------------------- loop probe
* series voltage and shunt current injection at OUT, driving FB
VINJ   OUT    FB     dc 0 ac 1
IINJ   0      OUT    dc 0 ac 0

.control
save v(VDD) v(IN) v(OUT) v(FB) v(VGF) i(VINJ) i(VDDC)
op
let mf_vg    = v(VGF)
let mf_vsg   = v(IN) - v(VGF)
let mf_vds   = v(IN) - v(FB)
let rf_mohm  = mf_vds / 1n / 1e6
let in_vsg   = v(VDD) - v(IN)
let out_v    = v(OUT)
let csa_ua   = -i(VDDC) * 1e6
echo "mf_vg = $&mf_vg"
echo "mf_vsg = $&mf_vsg"
echo "mf_vds = $&mf_vds"
echo "rf_mohm = $&rf_mohm"
echo "in_vsg = $&in_vsg"
echo "out_v = $&out_v"
echo "csa_ua = $&csa_ua"

* voltage injection
ac dec 40 1k 10g
let v1 = v(OUT)
let i1 = i(VINJ)

* current injection
alter VINJ acmag = 0
alter IINJ acmag = 1
ac dec 40 1k 10g
let v2 = v(OUT)
let i2 = i(VINJ)

* Tian combination
let tloop = -1 / (1 - 1 / (2 * (ac1.i1 * v2 - ac1.v1 * i2) + ac1.v1 + i2))
let tmag  = mag(tloop)
let tph   = 180 / pi * cph(tloop)
let gain_db = 20 * log10(tmag[0])
echo "loop_gain_db = $&gain_db"

* unity crossing, scanned from low frequency
let n = length(tmag)
let k = 0
let ugf_mhz = -1
let pm_deg = -999
while k < n - 1
  if tmag[k] >= 1
    if tmag[k + 1] < 1
      let fa = frequency[k]
      let fb = frequency[k + 1]
      let frac = (log(tmag[k])) / (log(tmag[k]) - log(tmag[k + 1]))
      let ugf_mhz = real(fa * (fb / fa) ^ frac) / 1e6
      let pha = tph[k] + frac * (tph[k + 1] - tph[k])
      let pm_deg = real(180 + pha)
      break
    end
  end
  let k = k + 1
end
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
