.. ---------------------------------------------------------------------------
.. noise_budget.rst  ENC of the front end by noise source
.. ---------------------------------------------------------------------------

Popsca noise budget
===================

1 Method
--------

Each term is the quadrature difference of two runs of the enc bench at the
same corner: the design, and a copy in which one source is noiseless. A
transistor is made noiseless by a copy of the kit's sg13_lv model with its
channel, flicker and induced-gate noise parameters at zero (or its gate
current switched off, for the gate-current terms), an rppd by its model's
noise switch, and a bias line by a 10 nF ideal capacitor to VSS. The shaper
and PDH term is read directly from a run with the CSA, its bias and the
injection cell noiseless. The leakage shot term is the enc script's own
2qI at IN for the 1 nA detector leakage. ngspice's per-device noise summary
is not used, because it misreports the kit's OSDI devices.

The terms are not fully independent, so their sum in quadrature differs
from the design run. The difference is listed as not attributed (negative
where the terms add up to more than the design run).

2 Budget
--------

The table below was printed by ``make noise-budget`` on the circuits of
commit 6ecd21c (cascoded Mf sink, thick-oxide VGF pull-down; schematic of
the CSA core, because each term names its devices). Figures are ENC in
electrons rms.

.. list-table::
   :header-rows: 1

   * - term
     - tt
     - slow_cold
     - fast_hot
   * - input device, channel
     - 152.0
     - 129.5
     - 167.1
   * - input device, gate current
     - 61.2
     - 37.8
     - 42.3
   * - fold sink
     - 39.7
     - 28.2
     - 49.3
   * - cascodes and booster
     - 39.4
     - 28.9
     - 54.9
   * - PMOS load
     - 11.0
     - 8.0
     - 14.6
   * - Mf
     - 158.3
     - 163.6
     - 117.9
   * - Mf replica and sink
     - 9.3
     - 11.2
     - 3.2
   * - sink gate line SG
     - 27.0
     - 11.8
     - 41.3
   * - load gate line PB
     - 26.1
     - 18.0
     - 39.6
   * - cascode gate line CP
     - 7.6
     - 8.8
     - 4.5
   * - Mf well line NW
     - -7.3
     - -3.0
     - -8.1
   * - reset switch and clamp
     - 0.0
     - 0.0
     - 12.8
   * - reset-time switches
     - 0.0
     - 0.0
     - 0.0
   * - other core gate currents
     - 3.8
     - 2.1
     - -2.3
   * - bias block
     - 13.0
     - 9.7
     - 15.1
   * - injection cell
     - 11.4
     - 35.3
     - 6.0
   * - shaper and PDH
     - 57.4
     - 57.0
     - 60.1
   * - leakage shot (1 nA)
     - 74.2
     - 80.0
     - 67.0
   * - circuit, sum of the terms
     - 245.6
     - 227.9
     - 237.9
   * - circuit, design run
     - 242.5
     - 226.1
     - 254.7
   * - circuit, not attributed
     - -38.5
     - -28.0
     - 90.8
   * - enc_e, design run
     - 253.7
     - 239.8
     - 263.3

The input device and Mf are the two large terms at every corner. Mf sits
above the 130 e that the plan aims at, because the kit's PMOS model gives
its channel about twice 2q(I_F + I_R) (section 3.1). The bias lines SG and
PB stay near 40 e at fast_hot, and the shaper and PDH take 57 to 60 e. The
front end has no pole-zero cancellation in this release, so the budget has
no Mz or Rs term (the cancelled front end is recorded in the Popsca design
failures, section 2).

The stretch row (180 e at tt) is missed at 253.7 e. The floors alone, from
the rows above and section 3, are the input device's flicker and channel
noise at this current (about 150 e), Mf at I_R near zero (about 100 e on
the kit's model), the leakage shot (74 e) and the gate current (61 e),
which add to about 205 e before any bias line or later stage. Three
attempts were made: a lower replica current (226 e at 2.3 nA, section 3.2),
a sweep of the input device's width and length at the same power (Popsca
design failures, section 1, item 15), and the cancelled front end with its
twenty Mz copies, which read 278 e at tt. The reachable total on this
topology is therefore near 200 e, above the stretch row.

3 Feedback element
------------------

3.1 Noise of Mf
~~~~~~~~~~~~~~~

The mf_noise bench takes the operating point of the front end, biases a
copy of Mf (two 2u/10u PMOS in series, well on NW's potential) at IN, FB,
VGF and NW from noiseless sources, and reads the noise current between its
ends. I_F and I_R are read on the same copy with the far end pulled to VGF,
so that only the current entering at the near end flows. The table below
gives the schematic copy at the operating point of the channel with the
extracted core (signoff sim runs mfn_tt_5, mfn_slow_cold_5 and
mfn_fast_hot_5). Densities are in fA/√Hz, and each ratio is a power ratio
against 2q(I_F + I_R).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - I_Mf (nA)
     - 1.09
     - 1.05
     - 0.57
   * - I_F (nA)
     - 1.61
     - 1.56
     - 1.26
   * - I_R (nA)
     - 0.52
     - 0.51
     - 0.69
   * - 2q(I_F + I_R)
     - 26.1
     - 25.8
     - 25.0
   * - noise at 10 kHz
     - 34.8
     - 34.0
     - 33.6
   * - noise at 300 kHz
     - 38.3
     - 37.3
     - 36.7
   * - noise averaged over 100 kHz to 1 MHz
     - 44.9
     - 43.7
     - 42.5
   * - ratio at 10 kHz
     - 1.77
     - 1.74
     - 1.80
   * - ratio at 300 kHz
     - 2.14
     - 2.09
     - 2.15
   * - ratio over the band
     - 2.96
     - 2.88
     - 2.88

Two causes add. Below the band the excess is the thermal noise factor of
the kit's lv PMOS model (fnto = 1.85, against 1.0 for the lv NMOS), which
PSP applies in weak inversion as well. Above about 100 kHz the noise rises
further, because the pair carries about 1.5 nA through 40 um² of gate and
its own transit frequency lies near 30 kHz. A single 2u/20u device at the
same voltages rose the same way (35.1 fA/√Hz at 100 kHz, 51.2 at 1 MHz,
scratch copy of mfn_tt_4), so the midpoint of the pair is not the cause.
Only I_F + I_R can be lowered, and I_F already carries the leakage.

3.2 Replica current
~~~~~~~~~~~~~~~~~~~

I_R is set by the replica sink, 16 units of Mf's device carrying the sink
current, so I_R is that current over 32. The table below gives the enc and
csa_loop benches at five sink currents, set by the width and length of
the bias cell's XMPM. The 16 nA rows are signoff sim runs of the design
(enc_16_CORNER and loop_CORNER_1). The other rows are scratch copies of the
same runs with only XMPM changed (sw_enc_CORNER_TAG and
sw_csa_loop_CORNER_TAG). The core is extracted, the rest schematic. The
replica current at fast_hot includes 4.5 nA of leakage through the VGF
pull-down switch. ENC is taken on the present shaper, with the 0.8 pF gate
coupling and no pole-zero cancellation. In the cancelled front end the
Mz term adds Mf's noise divided by N.

.. list-table::
   :header-rows: 1

   * - XMPM (tag)
     - corner
     - sink (nA)
     - replica (nA)
     - I_R (nA)
     - tauf (us)
     - Rf (MOhm)
     - ENC (e)
   * - 4u/40u
     - tt
     - 16.59
     - 16.65
     - 0.524
     - 2.13
     - 17.2
     - 250.6
   * -
     - slow_cold
     - 16.30
     - 16.30
     - 0.512
     - 1.86
     - 14.2
     - 238.3
   * -
     - fast_hot
     - 17.49
     - 22.05
     - 0.695
     - 2.53
     - 25.3
     - 268.1
   * - 3u/40u (w3)
     - tt
     - 12.67
     - 12.73
     - 0.401
     - 2.52
     - 18.6
     - 245.1
   * -
     - slow_cold
     - 12.47
     - 12.47
     - 0.392
     - 2.19
     - 15.2
     - 232.9
   * -
     - fast_hot
     - 13.65
     - 18.22
     - 0.574
     - 2.89
     - 27.9
     - 263.4
   * - 2u/40u (w2)
     - tt
     - 8.71
     - 8.77
     - 0.277
     - 3.15
     - 20.2
     - 238.8
   * -
     - slow_cold
     - 8.58
     - 8.58
     - 0.270
     - 2.72
     - 16.5
     - 226.5
   * -
     - fast_hot
     - 9.81
     - 14.38
     - 0.453
     - 3.43
     - 31.1
     - 258.6
   * - 1u/40u (w1)
     - tt
     - 4.68
     - 4.74
     - 0.149
     - 4.35
     - 22.1
     - 231.4
   * -
     - slow_cold
     - 4.58
     - 4.57
     - 0.144
     - 3.78
     - 18.1
     - 218.5
   * -
     - fast_hot
     - 6.00
     - 10.58
     - 0.333
     - 4.23
     - 35.2
     - 253.4
   * - 1u/80u (w1l80)
     - tt
     - 2.30
     - 2.36
     - 0.075
     - 5.85
     - 23.5
     - 226.2
   * -
     - slow_cold
     - 2.24
     - 2.24
     - 0.071
     - 5.12
     - 19.2
     - 212.5
   * -
     - fast_hot
     - 3.81
     - 8.40
     - 0.264
     - 4.88
     - 38.2
     - 250.3

With the 16 nA sink, ``make noise-budget`` on the circuits of commit 9a35f22
(schematic of the CSA core) gave the Mf term as 158.4, 163.6 and 128.0 e at
tt, slow_cold and fast_hot, against 169.5, 167.1 and 149.1 e in section 2,
where the sink ran at 19 to 34 nA. The enc_e figures of its design runs
were 253.7, 239.8 and 268.9 e.

On the present front end the gate coupling shortens the decay, so every
current meets the tauf row. Once the gate is filtered for the cancellation
(k near zero in the band), the decay follows Cf·Ut/I_R. A scratch copy of
csa_loop with the coupling capacitor replaced by an ideal 100 pF from VGF
to VDD gave 4.88, 4.32 and 4.03 us at tt, slow_cold and fast_hot at 16 nA,
and 4.86 us at fast_hot at 12 nA (sw_csa_loop_CORNER_w4k0 and
sw_csa_loop_fast_hot_w3k0), close to Cf·Ut/I_R. Without the pull-down
leakage, I_R at fast_hot would be the sink's share alone (0.55 nA at 16 nA,
0.43 nA at 12 nA), which gives about 5.1 and 6.5 us.

The sink stays at 16 nA. At 12 nA the ENC falls by 5 e at each corner,
while the decay of the cancelled front end would sit at about 6.5 us at tt
and fast_hot against the row's 7 us, before the +10 % of the wcs capacitor
corner on Cf. At 16 nA it stays near 5 us, and the settle wait of five
decay constants near 26 us. Going from 16 nA to 2.3 nA saves 24 e at tt,
less than the input device's flicker term alone.

The CI run of commit 12f462d then read the settle row at 0.38, 0.17 and
0.28 LSB at tt, slow_cold and fast_hot against 0.25, because with the gate
coupling a 4 fC step recovers at a rate set by I_R, and the sink of the
first cut, 19 to 34 nA, had kept it at 0.11 LSB or less. The sink was
raised to 24 nA (XMPM 6u/40u). signoff sim runs of the design then gave
a sink of 24.4, 23.8 and 25.2 nA, tau_f of 1.67, 1.47 and 2.28 us, settle
0.094, 0.030 and 0.095 LSB and an ENC of 260.2, 247.6 and 271.7 e at tt,
slow_cold and fast_hot (extracted core). The budget of section 2 was taken
at 16 nA.
