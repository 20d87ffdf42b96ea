* ----------------------------------------------------------------------------
* fixture.inc  bench references and detector model
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- references
vbls    vbls    0       0.35
rbl     vbls    vbl     1k
vthrs   vthrs   0       0.37
rthr    vthrs   vthr    1k
vstarts vstarts 0       0.32
rstart  vstarts vstart  1k
vcals   vcals   0       0.60
rcal    vcals   vcal    1k

* ---------------------------------------------------------------- detector
* 3 pF sensor (parameter cdet), 2 pF wiring, 1 nA leakage into IN
.param cdet = 3p
cdet    in      0       {cdet}
cwire   in      0       2p
ileak   0       in      1n
