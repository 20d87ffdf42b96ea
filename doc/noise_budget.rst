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
commit 6b09123 (schematic of the CSA core, because each term names its
devices). Figures are ENC in electrons rms.

.. list-table::
   :header-rows: 1

   * - term
     - tt
     - slow_cold
     - fast_hot
   * - input device, channel
     - 153.5
     - 129.4
     - 172.2
   * - input device, gate current
     - 60.3
     - 37.8
     - 43.4
   * - fold sink
     - 40.1
     - 28.2
     - 51.1
   * - cascodes and booster
     - 39.8
     - 28.8
     - 56.9
   * - PMOS load
     - 11.0
     - 8.0
     - 15.3
   * - Mf
     - 169.5
     - 167.1
     - 149.1
   * - Mf replica and sink
     - 13.3
     - 15.3
     - 7.4
   * - sink gate line SG
     - 26.8
     - 11.7
     - 40.5
   * - load gate line PB
     - 25.4
     - 17.8
     - 38.6
   * - cascode gate line CP
     - 8.7
     - 9.3
     - 4.7
   * - Mf well line NW
     - 3.9
     - 4.8
     - 4.7
   * - reset switch and clamp
     - 0.0
     - 0.0
     - 12.8
   * - reset-time switches
     - 0.0
     - 0.0
     - 2.3
   * - other core gate currents
     - 3.9
     - 2.1
     - 3.3
   * - bias block
     - 12.7
     - 9.3
     - 15.3
   * - injection cell
     - 11.4
     - 35.3
     - 6.2
   * - shaper and PDH
     - 57.9
     - 57.2
     - 61.5
   * - leakage shot (1 nA)
     - 73.2
     - 79.2
     - 64.8
   * - circuit, sum of the terms
     - 254.0
     - 230.6
     - 259.5
   * - circuit, design run
     - 251.1
     - 228.8
     - 273.7
   * - circuit, not attributed
     - -38.2
     - -28.9
     - 87.0
   * - enc_e, design run
     - 261.6
     - 242.1
     - 281.3

The input device and Mf are the two large terms at every corner. Mf sits
above the 120 e that the plan gives it, because the replica holds its
reverse current at 0.5 nA and its channel then carries the 1 nA leakage
plus twice that current. The bias lines SG and PB stay near 40 e at
fast_hot, below the 60 e given to all bias lines, and the shaper and PDH
take 58 to 62 e.
