* ----------------------------------------------------------------------------
* supply.inc  bench supplies and reference current
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
* vddb feeds the bench's own logic drivers, so they stay out of the power figure
vdd     vdd     0       {vdd}
vddb    vddb    0       {vdd}

* ---------------------------------------------------------------- reference current
iref    irefs   0       10u
rirefp  irefs   0       100meg
rirefs  iref    irefs   1k
