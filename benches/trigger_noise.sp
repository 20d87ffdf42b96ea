* trigger_noise: noise at the comparator decision node while armed
* ----------------------------------------------------------------------------
* trigger_noise.sp  armed front-end noise seen by the comparator
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/frontend.inc

* ---------------------------------------------------------------- controls
* Armed as the controller holds it: CSA reset open, PDO tied to SHO, plate
* at VCAL
vlo   lo    0 0
vhi   hi    0 {vdd}
xb1   csarst  lo vddb 0 sg13g2_buf_1
xb2   pdhrst  hi vddb 0 sg13g2_buf_1
xb3   pdhhold lo vddb 0 sg13g2_buf_1
xb4   inj     lo vddb 0 sg13g2_buf_1
xb5   tprst   hi vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- input
* unit current into IN gives the transfer for the leakage shot noise,
* which the ideal leakage source does not make
isig  0   in  dc 0 ac 1

* KLU gives wrong .noise results in this build
.options sparse

.control

* ---------------------------------------------------------------- trip point
* Above 10 MHz the PDO spectrum falls too slowly for f^2 times it to
* converge by 1 GHz, so Rice's frequency would follow the end of the sweep.
* The comparator is therefore held at its trip point and the noise is read
* at O2, where its own bandwidth ends the spectrum. The threshold is VTHR
* less VTHR at the trip point, which takes in the PDO baseline and the
* comparator offset.
op
let pdobase = v(pdo)
let vthrnominal = v(vthrs)
let half = v(vdd)/2
let lower = pdobase - 30m
let upper = pdobase + 30m
set pdobase = $&pdobase
set vthrnominal = $&vthrnominal
set half = $&half
set lower = $&lower
set upper = $&upper
dc vthrs $lower $upper 0.1m
meas dc coarse when v(comp)=$half
let lower = coarse - 0.2m
let upper = coarse + 0.2m
set lower = $&lower
set upper = $&upper
dc vthrs $lower $upper 2u
meas dc trip when v(comp)=$half
set trip = $&trip
alter vthrs dc = $trip
op
let o2 = v(xcmp.o2)
let thresholdmv = ($vthrnominal - $trip)*1e3
let offsetmv = ($pdobase - $trip)*1e3
let pdomv = $pdobase*1e3
echo "pdo_baseline_mv = $&pdomv"
echo "comparator_offset_mv = $&offsetmv"
echo "threshold_mv = $&thresholdmv"
echo "trip_o2_v = $&o2"
echo "$&thresholdmv" > threshold.txt

* ---------------------------------------------------------------- spectra
* O2 against the threshold input for the comparator gain, then against
* the IN current for the leakage transfer. The threshold source is given
* an AC value, without which the first analysis stopped unconverged.
alter vthrs acmag = 1
noise v(xcmp.o2) vthrs dec 20 1 1g
setplot previous
wrdata noise_vthr.txt onoise_spectrum inoise_spectrum
noise v(xcmp.o2) isig dec 20 1 1g
setplot previous
wrdata noise_in.txt onoise_spectrum inoise_spectrum

* ---------------------------------------------------------------- PDO spectrum
noise v(pdo) isig dec 20 1 1g
setplot previous
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
