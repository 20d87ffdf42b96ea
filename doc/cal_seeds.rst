.. Written by measure/cal_seeds.py (make cal-seeds); do not edit by hand.

Popsca calibration over noise seeds
===================================

The cal_seeds bench simulates the blocks of its corner, then calibrates
the channel model with the controller's RTL once for each noise seed and
converts 4 fC 16 times at the chosen trim. The error is that of the mean
code from 128, and the worst over the seeds is given with the count
beyond 3 %. CI runs the bench at the three sign-off corners. The runs
below, outside CI, add the eight fixed-seed mismatch samples at tt and
three crossings of supply and temperature, with the CSA core extracted
from its layout (capacitance only) and the other cells on the schematic
(model). They were made by `make cal-seeds` on commit
e94cba6.

The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - corner or sample
     - seeds
     - worst error (%)
     - seeds beyond 3 %
     - worst seed
     - trims chosen
   * - tt sample 1
     - 200
     - 1.367
     - 0
     - 145
     - 17 to 18
   * - tt sample 2
     - 200
     - 2.051
     - 0
     - 91
     - 13 to 14
   * - tt sample 3
     - 200
     - 1.465
     - 0
     - 52
     - 13 to 14
   * - tt sample 4
     - 200
     - 2.246
     - 0
     - 105
     - 14 to 16
   * - tt sample 5
     - 200
     - 1.465
     - 0
     - 123
     - 18 to 19
   * - tt sample 6
     - 200
     - 2.246
     - 0
     - 64
     - 14 to 16
   * - tt sample 7
     - 200
     - 1.855
     - 0
     - 158
     - 15 to 16
   * - tt sample 8
     - 200
     - 1.123
     - 0
     - 154
     - 15 to 16
   * - slow_hot_low (slow transistors, hot, low supply)
     - 200
     - 2.295
     - 0
     - 200
     - 17 to 19
   * - fast_cold_high (fast transistors, cold, high supply)
     - 200
     - 1.953
     - 0
     - 52
     - 10 to 11
   * - fast_hot_low (fast transistors, hot, low supply)
     - 200
     - 1.514
     - 0
     - 86
     - 14 to 15
