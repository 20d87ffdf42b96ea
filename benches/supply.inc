* ----------------------------------------------------------------------------
* supply.inc  bench supplies and reference current
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
* AVDD_IN, VDD and DVDD from sources of their own, so that a step can be put
* on one. vddb feeds the bench's own logic drivers, so they stay out of the
* power figure.
vddin   vddin   0       {vdd}
vdd     vdd     0       {vdd}
vddd    vddd    0       {vdd}
vddb    vddb    0       {vdd}

* ---------------------------------------------------------------- reference current
iref    irefs   0       10u
rirefp  irefs   0       100meg
rirefs  iref    irefs   1k
