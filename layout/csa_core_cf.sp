* csa_core_cf: feedback and test capacitance of the drawn CSA core
* ----------------------------------------------------------------------------
* csa_core_cf.sp  Cf and Ctest of the drawn CSA core
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies and bias
vdd   vdd   0 {vdd}
vrst  rst   0 0
vrstb rstb  0 {vdd}
vsg   sg    0 0
vpb   pb    0 {vdd}
vcp   cp    0 {vdd}
vnw   nw    0 {vdd}
vout  out   0 0.6
ivgf  vgf   0 1n

* ---------------------------------------------------------------- plates
* IN is held at AC ground, so its source carries the plate current alone.
vin   in    0 dc 0.6 ac 0
vfb   fb    0 dc 0.6 ac 1
vtp   tp    0 dc 0 ac 0

xdut vdd 0 in out fb tp rst rstb vgf nw sg pb cp csa_core

* ---------------------------------------------------------------- measure
.control
set num_threads=1
ac lin 1 10meg 10meg
let cf = imag(i(vin)) / (2 * pi * 10e6) * 1e15
echo "cf_ff = $&cf"
alter vfb ac = 0
alter vtp ac = 1
ac lin 1 10meg 10meg
let ctest = imag(i(vin)) / (2 * pi * 10e6) * 1e15
echo "ctest_ff = $&ctest"
.endc
.end
