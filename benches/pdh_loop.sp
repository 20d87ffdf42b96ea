pdh loop gain while tracking, Tian injection between PDO and FB
* ----------------------------------------------------------------------------
* pdh_loop.sp  PDH loop gain by Tian's method
* ----------------------------------------------------------------------------

* ------------------------------------------------------------ supply and bias
vdd   vdd 0 {vdd}
ibp   vdd ibp 5u
ibc   vdd ibc 5u

* ------------------------------------------------------------ signal and controls
* SHO stands for the shaper output behind 1 kOhm. The 1 uA sink at PDO
* keeps the charger conducting, as it does on the rising edge of a pulse.
vsho  ssho 0 0.6
rsho  ssho sho 1k
itrk  pdo 0 1u
vlow  slow 0 0
xbr   rst slow vdd 0 sg13g2_buf_1
xbh   hold slow vdd 0 sg13g2_buf_1

* ------------------------------------------------------------ device under test
* Vinj and Iinj break the loop between PDO (return) and FB (forward).
xdut  vdd 0 sho pdo fb rst hold ibp pdh
vinj  fb pdo dc 0 ac 1
iinj  0 pdo dc 0 ac 0

* ------------------------------------------------------------ comparator load
vthr  sthr 0 0.37
rthr  sthr thr 1k
xcmp  vdd 0 pdo thr comp ibc comparator
xbc   compq comp vdd 0 sg13g2_buf_1

.control
save pdo fb sho vinj#branch
let pm_worst = 999
let ugf_worst = 0
foreach level 0.35 0.6 0.85
  alter vsho dc = $level
  let mv = $level*1000
  set tag = $&mv
  op
  let track = (v(pdo) - v(sho))*1000
  echo "track_offset_mv_$tag = $&track"

* ------------------------------------------------------------ voltage injection
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 1k 10g
  let tv = -v(pdo)/v(fb)
  set vplot = $curplot

* ------------------------------------------------------------ current injection
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 1k 10g
  let iy = -vinj#branch
  let ti = (1 - iy)/iy

* ------------------------------------------------------------ Tian combination
  let tv = {$vplot}.tv
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(tl)
  let tph = cph(tl)*180/pi
  let f = frequency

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
  echo "pm_deg_$tag = $&pm"
  echo "ugf_mhz_$tag = $&ugf"
  if pm < pm_worst
    let pm_worst = pm
    let ugf_worst = ugf
  end
end
echo "pm_deg = $&pm_worst"
echo "ugf_mhz = $&ugf_worst"
.endc

.end
