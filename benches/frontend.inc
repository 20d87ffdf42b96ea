* ----------------------------------------------------------------------------
* frontend.inc  bias, CSA, injection, shaper and PDH with its comparator
* ----------------------------------------------------------------------------
.include $ROOT/circuits/csa.spice
xbias vdd   0 iref ib_csa ib_fold ib_mf ib_shp ib_pdh ib_rmp ib_cmp ib_inj bias
xcsa  vddin 0 in out out tp csarst ib_csa ib_fold ib_mf csa
xinj  vdd   0 tp vcal inj tprst ib_inj inject
xshp  vdd   0 out sho sho vbl ib_shp shaper
xpdh  vdd   0 sho pdo pdo pdhrst pdhhold ib_pdh pdh
xcmp  vdd   0 pdo vthr comp ib_cmp comparator
