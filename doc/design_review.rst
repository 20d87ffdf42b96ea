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
release. "Pending" rows stand in the sign-off pending list.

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
     - Reset switch across Cf, closed while RST_N is low, with a pull-down
       on VGF and bypassed bias filters during reset. The controller waits
       2000 cycles after release, at least five times the longest tau_f.
     - startup bench from 0 V at every corner; run without the switch in
       the failure log
     - met
   * - R2
     - At slow_cold the Mf gate would have to sit below ground.
     - fatal
     - Input device in moderate inversion, Vov near 0.1 V. The Mf well sits
       on a diode that tracks IN within 21 mV, because a well on IN fed
       charge back into IN. The gate budget is in the CSA netlist.
     - csa_loop prints the Mf operating point at each corner
     - met (see D6 for Rf)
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
       reach the stretch row. The input device is now 1040 um / 0.3 um.
     - enc bench at every corner; capacitive-matching script; noise budget
     - enc met; stretch row missed
   * - R6
     - The trim window was inverted.
     - serious
     - Window 98 to 157 at trim 16.
     - model bench prints the trim-16 code and the chosen trim at every
       corner; own row cal_not_pinned fails on a trim pinned at 0 or 31
     - met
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
     - 2000-cycle wait after each trial; the model takes tau_f and the
       undershoot from the block runs of its corner.
     - settle bench; model and logic benches run the search on the model
     - met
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
     - The power row covers transistors. The datasheet adds the flow's
       logic power.
     - power row; flow bench power report in the datasheet
     - met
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
     - A 0.8 pF capacitor from FB to VGF moves Mf's gate with a share of
       each step (see D8 and section 6).
     - frontend_linearity bench at every corner, own row; inl on the model
     - inl met; frontend_linearity pending at slow_cold and fast_hot
   * - C3
     - The INL row on the model uses a straight ramp and cannot see the
       ramp's own bow at slow_cold.
     - serious
     - The model must take the simulated ramp voltage against time and the
       PDH error and comparator delay against level, and be compared with
       the transistors at 0.5 and 7.5 fC at every corner.
     - model bench with all 32 ramps, PDH error and comparator delay from
       block runs; model_agreement at 4 fC at every corner; own rows
       model_agreement_low and _high at 0.5 and 7.5 fC at tt only, since
       each whole-channel run takes 8 to 10 minutes in CI and the run
       holds the 30-minute aim with 13 of them; the ends at slow_cold and
       fast_hot were not run
     - met at 4 fC; ends at tt only
   * - C4
     - The ENC figure from .noise alone misses the 76 e leakage shot term.
     - serious
     - The ENC script adds 2qI at IN through the simulated transfer from IN
       to SHO.
     - ENC script test: 1 nA adds 76 e in quadrature at 500 ns
     - fixed

2 Findings on the first transistor cut
--------------------------------------

The first transistor cut was reviewed as built, with A/B noise runs (one
source made noiseless in a copy of a bench) and probe decks in scratch
copies. The findings and their cover are listed in the following table.
Figures in the status column are from the runs named in the results
table of the README, on the extracted CSA core unless marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 14 8

   * - #
     - failing case
     - severity
     - fix or reason
     - test or run
     - status
   * - D1
     - ENC of 308 e (tt) and 429 e (fast_hot). The Mf path, the CSA bias
       lines (PB, SG, IB) and the shaper were over any budget.
     - serious
     - Budget by source at the worst corner. Input device at L = 0.3 um,
       degenerated fold sink and loads, NMOS triode filters on SG and PB,
       Mf as 2u/10u units with a replica of sixteen units.
     - enc at every corner; `make noise-budget`
     - met; 281 e at fast_hot against an aim of 260 e
   * - D2
     - ngspice's per-device noise summary misreports the kit's OSDI
       devices.
     - serious
     - Every term is the quadrature difference of two enc runs, one with
       the source noiseless (noise parameters of a model copy at zero, or a
       10 nF capacitor on a bias line).
     - `make noise-budget`, recorded in the noise budget document
     - met
   * - D3
     - The cascode booster loop had 41.8 degrees at slow_cold, and no
       bench saw it.
     - serious
     - Booster at 40 uA with a 45 um MIM capacitor as its dominant pole,
       crossing near 10 MHz.
     - csa_boost_loop (Tian probe at the cascode gate, main loop closed,
       shaper as load), own row at least 55 degrees
     - met
   * - D4
     - Rf was printed as Vds/1 nA, tau_f was 9 to 11 us at slow_cold and
       the 3000-cycle waits were about 3 tau_f.
     - serious
     - csa_loop prints Rf as the small-signal dV/dI and tau_f from a
       transient tail. The waits are 2000 cycles, at least five times the
       longest tau_f.
     - csa_loop, own row tauf at most 7 us; settle bench, own row at most
       0.25 LSB
     - met
   * - D5
     - csa_loop, pdh_loop and startup used ideal stand-ins for their
       neighbours.
     - serious
     - Every bench takes IREF from the supply include, biases its block
       from the bias cell and loads it with the next stage's cell. csa_loop
       also reads the loop with the reset switch closed, and pdh_loop
       sweeps the tracking current down to 50 nA.
     - the benches themselves at every corner
     - met; the reset-state loop needed a weaker switch (failure log)
   * - D6
     - Rf spreads 11 to 55 MOhm, because Mf works in weak inversion and
       the replica's source sits away from IN.
     - serious
     - The replica's source is on FB, the drain side of Mf, so it holds
       Mf's reverse current at 0.5 nA. Because VGF follows OUT, the
       small-signal Rf at 10 Hz is near Ut/(I_leak + I_R), 20.6 MOhm at
       85 C with 1 nA of leakage. The attempts are in section 6.
     - csa_loop at every corner, own row rf_hot (at least 40 MOhm at
       fast_hot); enc at every corner
     - out of reach and pending; 23.6 MOhm at fast_hot with the cascoded
       sink, Mf term 118 e (schematic budget at 16 nA); analysis and attempts in
       the failure log, section 8
   * - D7
     - Start-up did not settle at slow_cold and fast_hot.
     - serious
     - Start-up timed to VGF within 1 % and SHO within 1 mV. A VGF
       pull-down and a transmission-gate filter bypass while RST is high.
     - startup bench at every corner
     - met
   * - D8
     - Front-end linearity was seen at three charges only.
     - serious
     - Nine charges from 0.5 to 7.5 fC in one run; the curve goes to the
       model.
     - frontend_linearity at every corner, own row at most 0.5 LSB
     - pending; 2.2 to 2.6 LSB before the gate coupling, 0.25 to 0.74 LSB with
       it, see section 6
   * - D9
     - The idle bench could not fail from noise.
     - serious
     - Idle is a drift check without the clock. The noise trigger rate
       comes from .noise at the comparator input through Rice's formula.
     - idle bench, own row false_triggers; trigger_noise figure
     - met
   * - D10
     - The whole-channel bench took about 25 CPU minutes.
     - serious
     - Shorter settle wait, and a clock source without breakpoints (a tanh
       edge with a 1 ns step), with the circuit unchanged.
     - CI wall time in the README
     - met; 1221 s in the CI run of commit 53f03a7
   * - D11
     - The 0.5 fC charge clears the trigger threshold by 10 mV, and the
       shaper OTA's offset moves SHO's baseline against VTHR.
     - serious
     - Shaper OTA pair at 40u/1u and mirror at 8u/2u (failure log).
     - the model bench's block runs convert all nine charges in each of
       the eight mismatch samples, or stop
     - met; in the worst sample COMP rose at 26.8 mV above the baseline,
       against 30 mV for 0.5 fC at tt

3 Findings on the drawn channel
-------------------------------

The channel with the drawn core was put where an instrument would put it
and reviewed with probe decks on the extracted core. The findings and their
cover are listed in the following table. Rows marked open belong to later
stages of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 14 8

   * - #
     - failing case
     - severity
     - fix or reason
     - test or run
     - status
   * - E1
     - The input device's source was on VDD, so IN followed VDD 1.006:1
       and a 1 mV fall gave +338 mV at SHO. The controller shared VDD.
     - fatal
     - AVDD_IN for the CSA, VDD for the other analog blocks, DVDD for the
       controller and its buffers, each from its own source in every
       bench.
     - supply_rejection, own rows psr_vdd and psr_dvdd (at most 0.5 LSB);
       AVDD_IN in fC per mV in the datasheet
     - met; psr_vdd 0.12 to 0.19 LSB, psr_dvdd at most 0.004 LSB, AVDD_IN
       5.46 to 5.47 fC/mV (signoff sim runs of commit 4f40b04, extracted
       core)
   * - E2
     - No pole-zero cancellation: SHO undershoots 29 % at 3 us after 4
       fC, so a hit at the re-arm time reads about 30 LSB low.
     - serious
     - Matched cancellation Cz = 20 Cf, Mz = 20 Mf into a first stage at
       IN's potential, non-inverting second stage, two-speed baseline
       holder.
     - rearm, own rows rearm_error and rearm_ghost, also under mismatch;
       frontend_linearity and settle
     - pending: rearm_error 41.1 to 41.7 LSB; the cancelled front end met
       it at tt but missed other rows (failure log, section 9)
   * - E3
     - A 1 to 3 pC hit holds SHO above VTHR for about 6 us and its tail
       is converted again.
     - serious
     - The controller re-arms only once COMP has stayed low for 20 cycles
       (G1), which also covers a saturated conversion.
     - overload bench and its row
     - open: the overload bench belongs to the controller for orbit
   * - E4
     - rf_hot cannot be met with VGF following OUT; the replica sink ran
       at 19 to 34 nA against 16 nA.
     - serious
     - Cascoded sink with a 4u/40u reference, thick-oxide VGF pull-down;
       rf_hot recorded out of reach with its analysis and three attempts.
     - csa_loop prints Rf, I_R, I_Mf and the replica current; mf_noise
       bench
     - met for the sink: replica at 24.4, 23.8 and 25.2 nA against 24 nA;
       rf_hot out of reach at 23.6 MOhm
   * - E5
     - Trim, search and controller state are single flops, so one upset
       moves the gain by up to 24 %.
     - serious
     - Triple registers with voting and refresh.
     - logic bench with upsets
     - open: the controller for orbit
   * - E6
     - The model agreed with the transistors at exactly its 2 LSB limit
       at two corners.
     - serious
     - The model follows the front end from block runs; a wider
       comparison outside CI.
     - model-check target
     - open: the model held to the transistors
   * - E7
     - The model's ramp and comparator ran as a second circuit with other
       mismatch draws.
     - serious
     - One circuit for all block runs.
     - model tests; cal_error_mismatch
     - open: the model held to the transistors
   * - E8
     - Some datasheet and README figures were typed by hand.
     - serious
     - Every figure from the run it names.
     - doc/datasheet.py
     - open: the model held to the transistors
   * - E9
     - A checkout under a folder with capital letters failed every whole-
       channel run of the model benches, because ngspice lowercases the
       d_cosim image path.
     - serious
     - The project's runner reaches each image through a lowercase link
       in the run folder.
     - cosim_path bench, own row cosim_capital_path; tests of the link
     - met; code 98 against 98 from a folder with capitals, where the
       runner before the fix could not open the image
   * - E10
     - The controller's routed power with every flop clocked brings the
       channel near 1.3 mW.
     - serious
     - Clock gating and power from activity.
     - own row power_with_controller
     - met (H3)

4 Findings on the changed plan
------------------------------

The plan changed by those findings was read again. The findings are listed
in the following table. F1 to F3 wait for the cancelled front end, and F4
belongs to a later stage.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 14 8

   * - #
     - failing case
     - severity
     - fix or reason
     - test or run
     - status
   * - F1
     - With the cancellation, Mz's DC current flows through Rs and lifts
       SHO about 85 mV for each nA through Mf.
     - fatal
     - A slow baseline holder returns SHO's DC to VBL.
     - idle, trigger_noise and settle at every corner
     - open: the front end of this release has no cancellation and so no
       holder (failure log, section 9)
   * - F2
     - An inverting second stage after the cancelled first stage turns
       the pulse negative.
     - fatal
     - Stage 2 is a passive RC into a non-inverting OTA.
     - peaking and frontend_linearity at every corner
     - open, with F1
   * - F3
     - An offset between SUM1 and IN spoils the cancellation by 3.4 % for
       each mV while VGF follows OUT.
     - serious
     - VGF filtered so that k is near zero in the shaper's band.
     - rearm prints delta and k
     - open: k is 0.37 to 0.39 with the gate coupling; the cancelled
       first cut gave k of 0.066 and SUM1 0.62 mV from IN at tt
   * - F4
     - After an overload the released PDH holds the tail, and a rule
       waiting for COMP low never re-arms.
     - serious
     - The PDH follows SHO through the post-overload wait.
     - overload bench; logic bench with a holding PDH model
     - open: the controller for orbit
   * - F5
     - The ENC budget could not reach 180 e by its own figures and had no
       rows for the gate current, Mz and Rs.
     - serious
     - Budget rows by source; the reachable total stated against the
       stretch row.
     - enc; make noise-budget
     - met for the present circuit (noise budget, section 2, with the
       stretch row's analysis); the Mz and Rs rows wait for the
       cancellation

5 Findings on the modes
-----------------------

The plan's section on the modes was read against the rest of the plan. The
findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 14 8

   * - #
     - failing case
     - severity
     - fix or reason
     - test or run
     - status
   * - G1
     - With the undershoot gone a CR-RC tail is 13.8 % of its peak 4.5
       tau after the charge, so a fixed PDH release converts the tail of
       1.5 to 4 fC as a ghost.
     - serious
     - After every conversion the PDH follows SHO until COMP has stayed
       low for 20 cycles, and the channel re-arms 30 cycles later.
     - controller testbench cases; rearm at 2, 3 and 4 fC alone and 8
       then 4 fC
     - met in the controller (testbench cases, logic bench); rearm_ghost
       met at every corner, rearm_error pending with E2
   * - G2
     - Halving Rs for 250 ns steps SHO's baseline, and a search after the
       change trims on the shifted baseline.
     - serious
     - A mode change is handled like a reset.
     - mode-change bench
     - open: the modes
   * - G3
     - The 250 ns code and the pair would push CI past 30 minutes.
     - serious
     - Those runs at tt in CI, the rest as make targets.
     - CI wall time
     - open: the modes
   * - G4
     - A crosstalk row of 0.5 LSB on whole codes reads 0 or at least 1.
     - serious
     - Crosstalk read on the held level or the interpolated fall time.
     - pair crosstalk bench
     - open: the modes
   * - G5
     - A no-hit channel's PDH holds the largest noise excursion since re-
       arm.
     - minor
     - The PDH restarts from SHO when the window opens.
     - pair bench at two event rates
     - open: the modes

6 Open findings
---------------

D8 was the largest open finding. Mf's restoring current saturates for large
steps, so the CSA output decays less during the 500 ns peaking for a large
charge than for a small one, and the hold amplitude bowed by about 2.2 LSB
against the endpoint line (2.6 LSB at fast_hot). The inl row on the model
followed it (2.26 to 2.40 LSB), since the ramp and comparator add a DNL of
0.12 to 0.14 LSB. The attempts, each a scratch copy of the project with one
change to the schematic of csa_bias or csa_core, are listed in the
following table. The first six were run at tt only; the others at the
corners named, on the circuits of commit 6721384 (the last four on those of
commit 451c765, with the extracted core where marked).

.. list-table::
   :header-rows: 1

   * - change
     - endpoint error (LSB)
     - tau_f (us)
     - other figures
   * - design before the gate coupling (replica at 16 nA, 1 pF on VGF)
     - 2.18
     - 1.40
     -
   * - 2 pF on VGF
     - 1.91
     -
     -
   * - 4 pF on VGF
     - 1.69
     -
     -
   * - replica at 8 nA
     - 1.50
     -
     - Rf 27.7 MOhm at fast_hot
   * - replica at 4 nA
     - 1.03
     - 3.74
     - Rf 34.2 MOhm at fast_hot; 4 fC takes 32 us to recover
   * - replica at 8 nA, 4 pF on VGF (first run)
     - 1.19
     - 3.31
     -
   * - replica at 8 nA, 4 pF on VGF, run again with the model
     - 1.19 (tt), 1.67 (fast_hot)
     - 3.84 (tt), 3.69 (slow_cold), 3.91 (fast_hot)
     - inl 1.15 (tt) and 1.26 LSB (fast_hot) on the model, within the
       row; but cal_error 3.42 and 3.86 %, settle 1.91 LSB (tt), start-up
       58.7 us (tt, row at most 50 us); Rf 19.3, 16.4 and 38.2 MOhm
   * - as the last, with VGF's capacitor to VSS and a 20 nA pull-down, or
       none
     -
     -
     - VGF stood 0.20 to 0.52 V above its final level when the reset
       opened, and start-up took 112 to 393 us at the three corners
   * - replica's source on NW, the copy of IN's potential, at 47 nA
       (Mf's forward current about 1.5 nA), the NW device at IN's
       current density
     -
     - 0.39 to 1.48
     - NW sat 8.5 to 22 mV below IN over the corners, so Mf's forward
       current was 1.3 to 1.9 times the aim and Rf 7.0 to 14.8 MOhm
   * - 0.25, 0.4 and 0.6 pF from FB to VGF, beside the 1 pF on VDD
     - 1.39, 0.81 and 0.20 (tt); with 0.6 pF 0.26 (slow_cold) and 1.04
       (fast_hot)
     -
     -
   * - 0.8 pF from FB to VGF (the design)
     - 0.48, 0.71 and 0.63 (tt, slow_cold, fast_hot); extracted core
       0.35, 0.53 and 0.61, and 0.25, 0.74 and 0.64 once the shaper's gain
       was raised by 11.6 % to make up the 10 % that the coupling took
     - 1.64, 1.63 and 2.09
     - inl 0.62, 0.91 and 0.45 LSB on the model; start-up 34.7, 39.1 and
       28.4 us; settle 0.05, 0.06 and 0.02 LSB; cal_error 1.90, 0.63 and
       1.17 %; Rf 15.3, 13.5 and 23.6 MOhm
   * - 1.0 pF from FB to VGF
     - 0.31 (fast_hot)
     -
     -
   * - 0.8 pF with the replica at 12 or 10 nA, extracted core
     - 0.71 and 0.81 (slow_cold), 0.58 and 0.56 (fast_hot)
     -
     - start-up 37.0 and 33.3 us at slow_cold

A weaker replica and a larger capacitor on VGF lower the error but slow the
large-signal recovery, which is Q/I_R (8 us for 4 fC at 0.5 nA, 32 us at
0.125 nA), and VGF's own settling, which is C*n*Ut/I (2 us at 1 pF and 16 nA,
17 us at 4 pF and 8 nA). The settle wait, the calibration and the start-up
time grow with them: the one such attempt that met the inl row at tt and
fast_hot missed start-up (58.7 against 50 us), the settle row and
cal_error. The capacitor from FB to VGF works on the cause instead: Mf's
gate moves at once with a share of each step, so the forward current grows
as the reverse current dies, and the replica still sets VGF at DC with the
same speed. The share that cancels the curvature is not the same at every
corner: the steps span 3.6 Ut at -40 C and 2.3 Ut at 85 C, and the
exponential term that does the cancelling grows faster than the saturation
it cancels, so slow_cold ends over-compensated and fast_hot under. With one
capacitor the error cannot be brought under 0.5 LSB at both (0.6 pF left
0.26 and 1.04 LSB, 0.8 pF 0.71 and 0.63 on the schematic), and a weaker
replica moved both the wrong way. Meeting the own row at every corner would
need a share that grows with temperature, which was not tried.

D6 has the same root. With the replica on FB, VGF follows OUT at 10 Hz and
the small-signal Rf is near Ut/(I_leak + I_R), which the design before the
gate coupling met (19.8 against 20.6 MOhm at fast_hot); the attempt at 8 nA
and 4 pF read 38.2 MOhm, above that estimate, so it is not a bound. A
replica whose source sits on a copy of IN's potential holds Mf's forward
current instead, as the architecture plans, but the copy (NW) missed IN by
8.5 to 22 mV, and Mf's forward current follows that offset exponentially. A
servo that sets VGF from Mf's own operating point, which the architecture
names as the other way, was not tried.

7 Findings on the release
-------------------------

The datasheet was read against the benches and the netlists, the model's
calibration was run over many noise seeds, and the routed controller's
power was taken from a gate-level run. The findings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 14 8

   * - #
     - failing case
     - severity
     - fix or reason
     - test or run
     - status
   * - H1
     - A user wiring the pins table (IREF sunk, levels undriven, TRIM_SET
       live) gets no bias, a high trigger or the wrong trim.
     - serious
     - Direction, 1 kOhm drive and sampling edge stated.
     - datasheet pins table
     - fixed
   * - H2
     - Each trial decided on one conversion (1.1 LSB rms against a 1.9 LSB
       step), so 2 to 3 % of start-ups ended beyond 3 %.
     - serious
     - Four conversions a trial, nearest trial kept.
     - cal_seeds, 200 seeds a corner
     - met
   * - H3
     - The search's 40 registers, clocked every cycle, put the channel
       with its controller at 1.44 mW, and no row judged that sum.
     - serious
     - Kit clock gate on those registers.
     - own row power_with_controller
     - met
