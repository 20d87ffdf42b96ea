.. ---------------------------------------------------------------------------
.. design_review.rst  review findings of the channel plan and their cover
.. ---------------------------------------------------------------------------

Popsca design review
====================

1 Findings
----------

The channel plan was reviewed against the specification before any design
work, by working concrete cases at the worst corner. A second reading of the
plan added four cases (C1 to C4). The table below gives each failing case,
its severity, the fix, the test or run that covers it and its status in this
first transistor cut. "Pending" rows stand in the sign-off pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 14 8

   * - #
     - failing case
     - severity
     - fix or reason
     - test or run
     - status
   * - R1
     - After a 10 us supply ramp IN (7 pF) sits 0.3 V below its working
       point and only Mf and the leakage can charge it, so start-up takes
       40 to 300 us.
     - fatal
     - Reset switch across Cf, closed while RST_N is low. The controller
       waits 3000 cycles after release.
     - startup bench from 0 V at every corner; run without the switch in
       the failure log
     - met at tt, open at the extremes
   * - R2
     - At slow_cold the Mf gate would have to sit below ground.
     - fatal
     - Input device in moderate inversion, Vov near 0.1 V. The Mf well sits
       on a diode that tracks IN within 21 mV, because a well on IN fed
       charge back into IN. The gate budget is in the CSA netlist.
     - csa_loop prints the Mf operating point at each corner
     - open: Rf spreads 11 to 55 MOhm
   * - R3
     - A voltage step through Ctest tracks Cf, so calibration moves a true
       4 fC to code 118 or 140 at the MIM corners.
     - fatal
     - Gated IREF current into Cx ratioed to Ctest, independent of the MIM
       corner. Every bench charge is a detector current pulse.
     - inject bench, own row inject_charge (4 fC within 2 %)
     - met
   * - R4
     - Cd of the shaper loads the unbuffered CSA output, 4 fC holds 190 to
       215 mV and the peak moves late.
     - fatal
     - Source follower between OUT and Cd. The loaded chain sets Rf2/Rs.
     - peaking bench prints the CSA step against Q/Cf and the hold mV/fC
     - met
   * - R5
     - At L = 2 um the input device gives 130 to 175 e of channel thermal
       noise, not 100 e.
     - serious
     - Budget 150 e at L = 2 um, sweep L down at equal gate capacitance to
       reach the stretch row.
     - enc bench at every corner; capacitive-matching script
     - open
   * - R6
     - The trim window was inverted.
     - serious
     - Window 98 to 157 at trim 16.
     - model bench, not built
     - pending
   * - R7
     - The controller had no trim input.
     - serious
     - CAL_EN and TRIM_SET[4:0]. With CAL_EN low the trim is TRIM_SET and
       INJ never rises.
     - controller testbench case; channel_mid_trim prints its trim
     - met
   * - R8
     - 3 us of settling after a calibration trial is shorter than tau_f.
     - serious
     - 3000-cycle wait after each trial; the model takes tau_f.
     - calibration search, not built
     - pending
   * - R9
     - Re-arm with the ramp still at VSTART leaves COMP high.
     - serious
     - Ramp back to VTHR at the start of reset, PDO tied to SHO 20 cycles
       later, level trigger, watchdog.
     - controller testbench with COMP held high across re-arm
     - met
   * - R10
     - Peaking reaches 630 to 645 ns at slow_cold.
     - serious
     - Rs*Cd near 470 ns, shaper OTA GBW at least 60 MHz.
     - peaking bench at slow_cold and fast_hot
     - met
   * - R11
     - The ngspice power figure cannot include the co-simulated logic.
     - minor
     - The power row covers transistors. The datasheet will add the flow's
       logic power.
     - power row; flow not built
     - open
   * - R12
     - Mf at 40 MOhm needs L beyond the model's range.
     - minor
     - Series stack of devices within range.
     - csa netlist
     - met
   * - R13
     - 32 trim codes as separate runs cost 90 core-minutes.
     - minor
     - One ngspice run for the trim sweep.
     - ramp bench sweeps its trims in one run
     - met
   * - C1
     - An idle armed channel is ended by the watchdog, or PDO drifts up to
       a false trigger through the charger's off current.
     - serious
     - Armed and the settle waits are exempt from the watchdog. PDO stays
       tied to SHO while armed and is released on the trigger.
     - controller testbench with 1 ms of idle; long idle at fast_hot on
       transistors not run
     - fixed in logic
   * - C2
     - Mf saturates on large signals at slow_cold, 1.3 to 2 LSB of INL.
     - serious
     - Not fixed in this cut. A slow servo sink for the leakage would let
       Mf be weaker.
     - CSA linearity at slow_cold, not run
     - open
   * - C3
     - The INL row on the model uses a straight ramp and cannot see the
       ramp's own bow at slow_cold.
     - serious
     - The model must take the simulated ramp voltage against time and the
       PDH error and comparator delay against level, and be compared with
       the transistors at 0.5 and 7.5 fC at every corner.
     - model, not built
     - pending
   * - C4
     - The ENC figure from .noise alone misses the 76 e leakage shot term.
     - serious
     - The ENC script adds 2qI at IN through the simulated transfer from IN
       to SHO.
     - ENC script test: 1 nA adds 76 e in quadrature at 500 ns
     - fixed

2 Open findings
---------------

R1 is met at tt only. The startup bench starts from its own operating point
at full supply, and at slow_cold and fast_hot the CSA output is still moving
after 60 us. At slow_cold Mf runs near saturation after the reset is
released (R2). At fast_hot the cause has not been run down yet; the sink-gate
filter (96 us) and the VGF capacitor are the suspects. R2 and R5 share one cause: the replica in the bias block does
not hold Rf over corners (11 MOhm at fast_hot, 55 MOhm at slow_cold), so the
feedback noise dominates the ENC at fast_hot and Mf has little margin at
slow_cold. A triode replica servo was tried and rang too slowly to settle
within the start-up time. C2 has the same root and a servo leakage sink is
the planned fix.
