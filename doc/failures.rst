.. ---------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Popsca design failures
======================

Each entry is a failure met while the channel was built. All
runs are schematic. "Scratch" marks a deck run outside the project's benches.

1 Front end
-----------

1. **Input device at L = 2 um.** With Cgg near Cd/3 the device was in strong
   inversion (Vsg 0.78 V at slow_cold), so the Mf gate would have had to sit
   near -0.2 V. Fixed by L = 0.5 um at the same Cgg (W 640 um), in moderate
   inversion.
2. **Replica sink at short L.** Channel-length modulation of the replica sink
   first set Rf at 383 MOhm at slow_cold, and OUT ran down to 0.2 V. Fixed by
   long matched NMOS in the bias block and a new replica ratio.
3. **Mf stack of four devices.** It gave only 20 MOhm at slow_cold. The stack
   now has eight 0.15u/10u devices.
4. **Fold and cascode headroom.** The fold node fell too low at slow_cold (sink
   in triode) and the PMOS cascode had 0.06 V at fast_hot. Fixed by new
   cascode gate bias sizes.
5. **CSA step 13 to 23 % short of Q/Cf.** The plain NMOS cascode (intrinsic
   gain about 22) let the fold node follow OUT by 1/29, so the input device's
   Cgd acted as 9 fF beside Cf and the open-loop gain stayed near 760. Fixed
   by a booster on the cascode gate. A further 3 % came from the channel to
   well capacitance of Mf with its well on IN, fixed by a well diode (NW) at
   the input device's current density. At fast_hot a 30 uA load branch put
   the PMOS cascode in triode, fixed by 15 uA and a wider cascode. A
   compensation capacitor on the booster output made the step overshoot by
   2 to 5 % and was removed. The peaking bench now reads 0.99 to 1.00.
6. **Bias outputs moved with the load voltage.** At L = 2 um the 5 uA outputs
   moved 3 % between 0.35 and 0.75 V on the receiving diode at slow_cold.
   Fixed by L = 10 um (-1.1 % remains at 0.8 V, slow_cold).
7. **Start-up without the reset switch.** A scratch run of the startup deck
   with the switch held open settled in 73 us (tt), 61 us (slow_cold) and
   85 us (fast_hot), against 50 us. The switch across Cf is what meets the row.
8. **ENC of 1484 e at tt.** The per-device noise of the enc deck (ngspice
   noise summary) showed the 5 uA diode of the fold sink and the bias mirrors
   above it as 95 % of the output noise, because the sink mirrors them by
   about 70 and its noise current refers to the input through the input
   device's gm. Fixed by a triode-stack filter of 1.7 kHz on the sink gate,
   bypassed while RST is high so it settles during reset (339 e). The sink
   at L = 2 um instead of 1 um cut its flicker noise (317 e). A first try at
   100u/2u raised the CSA current from 364 to 459 uA at tt, because the
   1u/1u diode does not scale by W/L, and it is 78u/2u now.
9. **Start-up figure fooled by a slow drift.** The startup bench first took
   the last value of its run as the final value. At slow_cold the CSA output
   fell to 0.35 V after the reset was released and crept back for more than
   200 us (scratch run of the deck to 200 us), yet it read as settled at
   41 us. The bench now runs to 1 ms and takes its final values only when
   VGF and SHO moved by less than a quarter of their bands over the last
   200 us.
10. **Rf spread over corners.** The replica sets Rf at 23 MOhm (tt),
    55 MOhm (slow_cold) and 11 MOhm (fast_hot), because its weak-inversion
    sink and the offset of VREP against IN (18 to 34 mV) both move with the
    corner. A triode replica servo (a replica stack at 20 nA against an rppd
    drop of 40 mV, closed by a small OTA) held Rf at 26 to 62 MOhm but rang
    with a 25 us period and never settled within the start-up time, so it
    was not kept.

11. **Booster loop unstable.** A first booster of 8u/8u with no compensation
    showed negative phase margin in the Tian probe at the cascode gate
    (csa_boost_loop, scratch, tt), and 19 to 39 degrees once sized up.
    Fixed by a 45 um cap_cmim from the booster output to VSS as its dominant
    pole, which puts the booster crossing near 10 MHz, below the main loop's
    crossing and the fold pole.
12. **Latched operating point at slow_cold.** Once the input device's gate
    leakage was counted, the operating point at slow_cold settled with OUT
    at VDD and IN low, a second stable state that Mf cannot leave. Fixed by
    a small PMOS clamp (XMCL) from OUT to IN that conducts only when OUT
    rises far above its working level, so the op now converges without gmin
    stepping at every corner.
13. **Offsets from the bias filter stacks.** The first sink-gate filter of
    28 series devices with gates at VDD gave SG a -96 mV offset at fast_hot,
    and a PMOS stack on PB gave +79 mV at slow_cold, because every device's
    gate current flows through the rest of the stack (an offset that grows
    with the square of the count). Fixed by NMOS stacks of 8 (SG) and 6
    (PB) devices with a larger MIM capacitor (csa_op prints sg_drop_mv and
    pb_drop_mv, -10 mV at fast_hot).
14. **Fold sink near weak inversion.** With 0.24 V across its degeneration
    resistor the sink ran at 4.4 Ut at fast_hot and the booster's noise term
    rose from 51 to 88 e (noise budget, fast_hot). Fixed by about 0.15 V of
    degeneration (rppd of about 430 Ohm).
15. **Input device length and width.** L = 1 um raised the ENC, and widths
    of 400 and 480 um at L = 0.3 um or a 1.4 times larger drain current gave
    no gain. Moving L from 0.5 to 0.3 um at equal gate capacitance cut the
    ENC at fast_hot from 302 to 277 e (enc bench, schematic), and
    1040 um / 0.3 um with 104 fingers is kept.
16. **Quiet-model copy not applied.** The first noise budget made the rppd
    noiseless in a copy of its model file that the deck never read, so the
    resistor terms read zero. The budget now checks that every quiet copy is
    included and fails otherwise.
17. **Mf stack in moderate inversion.** Narrow 0.15u/10u devices in the Mf
    stack ran at 116 mV per decade, so Rf moved with the bias far more than
    the weak-inversion formula gives. Fixed by 2u/10u units (two in series
    for Mf, sixteen in parallel for the replica).
18. **Start-up past 50 us at tt and slow_cold.** The startup bench gave
    56.7 us (tt) and 121 us (slow_cold). VGF rides up with VDD on its
    capacitor to VDD, and only the 16 nA sink brought it down, so it was
    still 0.27 V high when the reset opened and OUT dipped 146 mV. At
    slow_cold the single NMOS bypass of the sink-gate filter also left SG
    60 mV short, and SG then crept for hundreds of microseconds. Fixed by a
    150 nA pull-down on VGF while RST is high and a transmission-gate bypass
    (32.6, 39.3 and 29.9 us at tt, slow_cold and fast_hot, schematic).
19. **CSA loop in reset at 32 degrees.** Once csa_loop also read the loop
    with the reset switch closed, the 0.1 MOhm switch gave 41.9, 54.0 and
    31.6 degrees (tt, slow_cold, fast_hot), because its zero with Cf sat
    near the loop crossing. Fixed by two series 0.3u/10u transmission gates
    (0.65 to 0.75 MOhm), which give 71.6, 74.9 and 67.8 degrees (schematic).
20. **Front-end bow of about 2.2 LSB.** frontend_linearity shows the hold
    amplitude growing faster than the charge at every corner (2.18, 2.34
    and 2.41 LSB on the endpoint line at tt, slow_cold and fast_hot). Mf's
    restoring current saturates for large steps, so 500 ns after the charge
    OUT keeps 77 % of a 0.5 fC step and 90 % of a 7.5 fC step (scratch copy
    of the bench, tt). With Mf replaced by an ideal resistor of the same
    small-signal value the bow fell to 0.21 LSB (scratch, tt). Not fixed, see
    the design review.
21. **Linearity traded against start-up.** A replica at 8 nA with 4 pF on
    VGF brought the inl row on the model to 1.15 and 1.26 LSB at tt and
    fast_hot (scratch copy, schematic), within its 1.5 LSB, but start-up
    took 58.7 us at tt against the row's 50 us, the second 4 fC of the
    settle bench read 1.91 LSB off, and cal_error rose to 3.4 and 3.9 %,
    because VGF (17 us against 2 us) and the large-signal return through Mf
    both slowed. Putting VGF's capacitor on VSS to shorten the start-up left
    VGF 0.2 to 0.5 V high at the release (112 to 393 us). A replica with its
    source on NW, to hold Mf's forward current, missed IN by 8.5 to 22 mV
    and gave Rf of 7.0 to 14.8 MOhm. None of these was kept; every attempt
    is listed in the design review, section 3, and the fix is item 22.
22. **Bow fixed by coupling OUT onto Mf's gate.** Mf saturates because its
    gate holds still while its drain swings by up to 3 Ut. A 0.8 pF
    cap_cmim from FB to VGF (XCGC in csa_bias) moves the gate with a share
    of each step, so the forward current grows as the reverse current
    dies. Scratch copies on the schematic (commit 451c765) gave front-end
    errors of 1.39, 0.81, 0.20 and 0.48 LSB at tt for 0.25, 0.4, 0.6 and
    0.8 pF, against 2.18 without; at 0.8 pF 0.71 at slow_cold and 0.63 at
    fast_hot, and inl on the model 0.62, 0.91 and 0.45 LSB. The replica and
    its 16 nA stay; start-up (34.7, 39.1 and 28.4 us), the settle row (0.02
    to 0.06 LSB) and the loop margins (62.5 to 72.8 degrees) stay within
    their rows. The frontend_linearity row (0.5 LSB) is still missed at
    slow_cold and fast_hot, because the best share differs by corner: 0.6
    pF left 0.26 at slow_cold but 1.04 at fast_hot, and 1.0 pF 0.31 at
    fast_hot.
23. **Replica sink 19 to 34 nA against 16 nA.** Three causes added. The
    bias cell's 1u/10u source for IB_MF gave 0.30 to 0.31 uA at every
    corner instead of 0.25 uA, because of the narrow-width shift of its
    threshold. The sink's output unit had VGF (0.24 to 0.87 V) on its drain
    against 0.07 to 0.24 V on the diode, which added 23 % at tt and 53 % at
    fast_hot, where the diode also sat at 2.4 Ut, below saturation. The VGF
    pull-down switch (0.3u/1u, gate low) leaked 4.5 nA into the sink's node
    at fast_hot. Fixed in part: a 4u/40u source (0.26 uA, probe of the bias
    cell alone) and a stacked-diode cascode on the sink, so the lower units
    see equal drain voltages. The sink now runs at 16.6, 16.3 and 17.5 nA
    at tt, slow_cold and fast_hot (csa_loop, sink_na, runs loop_tt_1,
    loop_slow_cold_1 and loop_fast_hot_1, extracted core). The replica
    still carries 22.1 nA at fast_hot with the switch's leakage. A scratch
    copy with that switch at L = 10 um left 18.8 nA, 1.3 nA of leakage.
    The switch was then made a thick-oxide NMOS of the same size, which
    passes the reset-time pull-down but no measurable current with its gate
    low: the replica carries 17.5 nA at fast_hot against a sink of 17.5 nA
    (csa_loop, signoff sim run hv_cl_fast_hot, extracted core). With the
    lower replica current at tt and fast_hot, frontend_linearity read 0.35,
    0.74 and 0.83 LSB at tt, slow_cold and fast_hot (runs fl_tt, fl_slow_cold
    and fl_fast_hot), against 0.25, 0.74 and 0.64 before, because the 0.8 pF
    gate coupling was sized against the old currents. Start-up took 37.9,
    39.4 and 35.7 us (startup bench, runs startup_CORNER).
24. **Settle row lost with the sink held to 16 nA.** Once the replica
    carried its design current, I_R fell from about 0.7 to 0.52 nA at tt,
    and a 4 fC step recovered more slowly: settle read 0.38, 0.17 and
    0.28 LSB at tt, slow_cold and fast_hot against 0.25 (CI run of commit
    12f462d, extracted core). The sink's design current is now 24 nA,
    which gives 0.094, 0.030 and 0.095 LSB (signoff sim runs s24_settle,
    extracted core).

2 Shaper and injection
----------------------

1. **Peaking outside the window at fast_hot.** With Rs*Cd at 470 ns the
   peaking bench gave 360 ns at fast_hot (434 ns at tt, 538 ns at
   slow_cold), because the rppd and cap_cmim corners move the time constant
   by -18 to +20 %. Fixed by Cd 7.1 pF and Cf2 raised in proportion: 395, 479
   and 601 ns.
2. **Injection mirror 20 % high.** The 1:5 NMOS mirror at L = 2 um read
   1.18 uA instead of 1 uA, because its drain sat at 0.8 V against 0.33 V on
   the diode. Fixed by a stacked-diode cascode (raw ngspice operating point,
   tt).
3. **Injected charge 5 % low.** The steering switch dumped the current to
   VSS, so the source node slewed by 0.1 V at every pulse and 3.81 fC reached
   Ctest in a scratch deck at tt. Fixed by dumping into VCAL. The wire and
   switch load of TP then left 3.92 fC, made up by a 22/49 mirror (3.97 to
   3.99 fC at the three corners in the same scratch deck). In the channel
   the bias output at the stacked diode's level left 3.88 fC at slow_cold,
   and the mirror is now 22/48 (3.96 to 4.05 fC in the inject bench).
4. **Hold gain 10 % low after the gate coupling.** With XCGC in csa_bias
   Mf returns more of each step during the peaking, and the block runs of
   the model read 52.98 mV/fC at the hold at tt instead of 59.12. The
   model's 4 fC code at trim 16 fell from 125 to 114, and 8 fC sat near
   0.42 V. Rf2 was raised and Cf2 lowered by 11.6 % each, which keeps
   Rf2*Cf2 and the peaking: 60.02 mV/fC at tt (signoff sim of the model
   bench).
5. **0.5 fC missed in one mismatch sample.** With the new netlist the eight
   fixed-seed samples drew other values, and in one of them the shaper
   OTA's offset put SHO's baseline 8.4 mV below VBL. The threshold then sat
   28.7 mV above the baseline, 0.5 fC peaked at 30 mV, COMP did not rise,
   and the model bench stopped on the missing conversion. The mirror load
   (4u/1u) gave most of the offset: a pair of 40u/1u alone moved that
   sample by 1.1 mV. With the pair at 40u/1u and the mirror at 8u/2u it sat
   3.5 mV low, every sample triggered (21.5 to 26.8 mV), and the shaper
   loop kept 60.3 to 77.2 degrees (signoff sim, extracted core).

3 Peak detector, comparator and ramp
------------------------------------

1. **Comparator output stuck at 0.55 V at 0.85 V common mode.** The NMOS
   pair source sat above the trip point. Fixed by diode loads with
   turnaround copies, so the output is a rail-to-rail summing node.
2. **Systematic offset of 9 to 13 mV.** The current copies' drain voltages
   differed from their diodes'. Fixed by L = 2 um copies and a 1:1.7
   pull-down ratio. The PDH has the same front end, and its hold error fell
   from 7 to 3 mV.
3. **PDH droop of 2.6 mV in 4 us.** The PMOS pair well sat on its tail node,
   which follows SHO down after the peak and coupled 26 fF onto PDO. Fixed by
   tying the well to VDD, in the comparator too.
4. **Charger leakage at fast_hot.** The charger gate stopped 0.1 V below VDD
   because the pull-up copies went into triode. Fixed by 2x copies and a
   charger at half the diode size with L = 2 um.
5. **Ramp slope -32 % and +36 % at the corners.** A narrow single-finger
   L = 2 um sink copied IB with a corner-dependent error. Fixed by L = 4 um
   and a reference of 2 um fingers.

4 Controller and co-simulation
------------------------------

1. **Clock counted twice.** An adc_bridge with a band from 0.4 to 0.6 VDD
   made every clock edge pass through X, and Icarus counted 0-X and X-1 as
   two rising edges. Fixed by one threshold at half supply.
2. **COMP changing on a clock edge.** The code moved by one count between
   corners in the co-simulation smoke deck. Fixed in that deck by a 5 ns
   clock offset. In the channel the comparator sets the edge.
3. **Operating point of the whole channel.** The operating point with the
   co-simulated controller did not converge. The controller's outputs are
   not yet at their reset values there, so PDO floats against the ramp and
   COMP toggles between analog and event iterations. The channel bench
   starts from 0 V with uic and a 2 us supply ramp.
4. **CSA stuck after an early reset release.** With a 2 us supply ramp and
   RST_N released at 2.5 us, the whole-channel run never answered the 4 fC
   pulse. A scratch run of the analog blocks with the same timing left OUT at
   1.2 V and IN at 0.71 V, because the replica and the sink-gate filter had
   not settled when the reset switch opened, and only the 1 nA leakage can
   then move IN. Released at 12 us the same run gave a 39.3 mV step. The
   channel bench holds RST_N low until 12 us, and RST_N must stay low for
   10 us after the supply is up.
5. **Slow channel runs.** With any XSPICE device in the deck ngspice forces
   trtol to 1, and the channel bench took over 30 CPU minutes for 41 us.
   The bench sets xtrtol to 7 and reltol to 1e-3 (2.2 times fewer time
   points in the co-simulation smoke deck).
6. **Clock shapes that cost more than they saved.** A sawtooth clock (pulse
   with zero width) gave no clock at all, because ngspice reads a zero width
   as the default of tstop. A 5 ns triangle was 3.4 times cheaper per cycle
   but put CLK up to 1.5 ns late at the bridge, and 1 ns edges saved only
   7 %. The bench keeps a source with 0.2 ns edges into one kit inverter.
7. **Run statistics in the deck.** Shell lines in the .control block lost
   their quotes, spaces around '=' and every '$' to ngspice's own
   substitution, so awk and quoted sed scripts failed. The statistics are
   now cut out with sed expressions that hold none of these. ngspice's
   transient time is wall-clock time, so the bench prints it as
   tran_wall_s and CPU time is taken from the operating system.
8. **Code 111 from a slow start-up.** With the 2000-cycle settle wait the
   channel bench first read 111 at tt, because SHO was still 39 mV above its
   baseline when the charge came. The start-up fix of the CSA (VGF pull-down
   during reset) brought the baseline within 1 mV by 30 us, and the code is
   124 with a 2000- or a 3000-cycle wait.
9. **Clock edges three quarters of each channel run.** Each corner of the
   PULSE clock was a breakpoint, after which ngspice cut the step to a
   tenth and doubled it back over some ten steps, so a clocked cycle cost
   32 timepoints, and a whole-channel run 86,388 accepted and 5,912
   rejected timepoints (781 s in CI at tt). The clock is now a tanh edge of
   0.2 ns on a cosine, which sets no breakpoint, into the same kit inverter,
   with the step held at 1 ns. The bridge sees each rising edge of CLK 0.43
   to 0.48 ns after its 0.6 V crossing, a fixed phase. The same run at tt
   then took 37,304 accepted and 259 rejected timepoints and read the same
   code (124) and power (0.7823 mW). A tanh edge with the 2 ns step left
   that delay wandering from 0 to 1.8 ns, and with trtol 1 it cost more than
   the PULSE clock.
10. **Tails converted after a fixed restore.** The controller re-armed 50
    cycles after VALID whatever COMP did, and the trigger is a level, so a
    tail still above VTHR at that time was converted as a second event. On
    the model (parameters of a logic bench run at tt, schematic blocks), a
    3 fC pulse arriving while the one before was held stood 87 mV above
    its baseline at that edge and was converted, and with COMP held high
    the channel converted code 255 every 551 cycles. The channel now
    re-arms 30 cycles after COMP has been low for 20 consecutive cycles
    with PDO tied to SHO, and the logic bench's cases for it fail with the
    fixed restore.
11. **Channel over 1.3 mW with its controller.** The trim search that sums
    four conversions a trial added 27 flip-flops, and its 40 registers
    were clocked in every cycle at 100 MHz, after start-up too, where a
    flip-flop's clock pin draws about 5 uW whether its data moves or not.
    The power row reads the whole-channel run, whose co-simulated
    controller draws no current, so no row saw it. With the controller's
    power from a gate-level run of the routed netlist over the same
    conversion (make flow and signoff sim of channel_mid_trim at tt on
    commit 2318023), the channel read 0.7827 mW analog plus 0.6591 mW
    controller, 1.442 mW at tt (flip-flops 0.513 mW, clock tree 0.140 mW).
    The search's registers now take their clock through the kit's clock
    gate, enabled on the first clock after reset and at the end of each
    conversion of the search, and the controller reads 0.4072 mW
    (flip-flops 0.302 mW, clock tree 0.100 mW), 1.19 mW for the channel in
    the CI run of commit 08c4644.

5 Benches
---------

1. **shaper_loop voided at every corner.** VGF moved inside the csa
   subcircuit when the bias leaf was split off, and the bench still saved
   the old node. It now saves v(xcsa.vgf).
2. **trigger_noise variables lost between analyses.** A let vector belongs
   to the plot it was made in and was gone once the DC sweep opened a new
   plot. The values are copied into set variables first, and the spectrum
   is picked with setplot previous after each noise analysis instead of a
   fixed plot name.
3. **trigger_noise without convergence.** The first noise analysis against
   the threshold source stopped with too many iterations, because that
   source had no AC value. It now has acmag = 1.
4. **Noise trigger rate from the wrong bandwidth.** Read at PDO, 71 % of the
   f-squared weighted noise lay between 100 MHz and 1 GHz, and Rice's
   frequency came out at 5.3 MHz. The bench now reads the noise at the
   comparator's internal node at its trip point and takes the frequency
   within its 8.9 MHz bandwidth (861 kHz at tt).
5. **One charge of nine read low.** In one CI run the 4.875 fC charge of
   frontend_linearity read 2.3 mV low at tt (3.08 LSB against 2.19 for its
   neighbours' curve), and slow_cold read 2.34 against 2.17 LSB. With gear
   integration the charge of the 2 ns current triangle was not taken
   exactly, and a change elsewhere in the netlist moved the time steps. The
   benches that read a charge amplitude (frontend_linearity, settle,
   peaking, inject) now integrate with the trapezoidal rule, which takes a
   piecewise-linear current exactly at its breakpoints.
6. **mf_noise saved no noise data.** The noise analysis stopped with "no
   data saved" while the bench's save list was in place, and before that
   without convergence while the input source had no AC value. The bench
   clears the save list with delete all before its noise analyses and gives
   the source acmag 1.

6 Layout
--------

1. **LVS refused the schematic.** The wire-load capacitors that stood for
   the routing were still in the core's netlist, and LVS does not accept
   ideal elements. They were removed once the extracted core simulated in
   every bench.
2. **Extracted Cf 5.8 fF above the schematic.** The Metal4 bottom-plate
   lines of FB and IN ran under the other node's plates, and the hold gain
   fell from 61.1 to 58.0 mV/fC at tt. The lines now run in the gaps between
   the capacitor rows, which leaves 4.0 fF of coupling (58.8 mV/fC).

7 Model and calibration
-----------------------

1. **Block runs of the model too slow for CI.** The first block deck held
   the nine conversions, the test charge and the 32 ramp runs in one
   transient with 10 ns steps. It took 525 CPU s at tt for 41,524 accepted
   and 3,105 rejected time points, two thirds of them in the ramp runs,
   where the idle front end was still solved at every step. The ramps now
   run in a circuit of their own in the same ngspice run, and both
   transients allow 50 ns steps (130 to 156 CPU s at tt, 5,426 and 9,981
   accepted points). Against 10 ns steps the held levels moved by at most
   0.5 mV and the conversion times by 0.1 ns.
2. **Comparator delay scattered with a loose tolerance.** With reltol 1e-3
   the block run took 176 s, but the comparator delay read 6 to 35 ns
   across the nine charges instead of a smooth 20 to 28 ns, because the
   comparator's edge was placed by coarse steps. The block runs keep the
   kit's reltol of 1e-4.
3. **Peaking time read 18 ns early on 50 ns steps.** The sample nearest the
   SHO peak stood for the peak. The peak is now placed by a parabola
   through the largest sample and its neighbours (476 against 478 ns on
   10 ns steps).
4. **Model loaded no parameters.** Icarus cannot compare strings in a case
   statement (vvp reported an operand width mismatch on every line), so no
   value was stored, and the parameter count check stopped the run. The
   names are compared in an if chain.
5. **INL of 2.1 LSB on the model.** The front end's gain rises from 57.4
   to 60.1 mV/fC between 0.5 and 7.5 fC (frontend_linearity), because
   Mf's restoring current saturates on large steps, and the ramp and
   comparator add little to it (DNL 0.12 LSB). The inl row stays pending
   with the fixes listed for frontend_linearity.
6. **Calibration error of 7 % under mismatch.** Over the eight mismatch
   samples of the model bench the test charge spread from 3.80 to
   4.39 fC (sigma 6 %), and six samples missed the cal_error row by up to
   7.0 %. Calibration makes the test charge read 128, so its error goes
   straight into every code. The inject cell's NMOS mirror output was one
   1 um by 2 um finger. Every mirror device of the inject cell is now
   16 um long at its old W/L, which gave 4.01 to 4.09 fC (sigma 0.9 %) on
   the inject bench, and the PMOS diode got a 97th finger to take out the
   1.1 % by which the longer mirror read high at every corner. The inject
   bench then read 4.000, 4.006 and 4.004 fC at tt, slow_cold and
   fast_hot, 3.98 to 4.04 fC at the five crossing corners (make crossings),
   where fast, hot, 1.32 V with wcs passives had read 4.09 fC before, and
   the model's test charge 3.97 to 4.05 fC over the eight samples.
7. **Calibration error of one noisy conversion.** With the new mirror,
   sample 7 still missed cal_error_mismatch at 3.1 %, by one code. The
   figure was a single conversion after the search, which carries the
   model's noise draw of about 1.3 LSB rms on top of the trim's error of
   up to one 1.5 % step. The figure is now the mean code of 16
   conversions at the chosen trim, and the error before trim the mean of
   16 at trim 16. Run on the same nine parameter sets, the error after
   calibration read 0.05 to 2.2 %.
8. **Logic bench stuck at slow_cold.** The first CI run of the logic bench
   at every corner passed at tt and fast_hot and failed at slow_cold: 10 fC
   read 254, and the sequence then never ended. Both steps followed a large
   charge by only the re-arm wait, so the charge rode on the undershoot
   of the one before (40 % with a 790 ns shaper time constant at
   slow_cold): 10 fC came 4 us after a random charge of up to 8.3 fC, and
   the 2 fC of the reset-window step never reached the threshold on the
   tail of 16 fC. Each step now starts after the settle wait, as the random
   charges do. With no tail, 10 fC held above the ramp's 0.95 V table at
   tt and ended by the watchdog, so the count's saturation is taken at
   8.5 fC (about 272 counts). The bench then passed 362 checks at all three
   corners on the parameter files of that CI run.
9. **Logic bench failed after the gate coupling.** In the CI run of commit
   e569dc8, 8.5 fC read 251 at tt and 246 at slow_cold instead of 255,
   because the front end no longer bows upward, and 8.8 fC or more held
   above the ramp's 0.95 V table at fast_hot, where the watchdog ended it.
   The gain spread over the corners leaves no charge that saturates the
   count at the calibrated trim and is still ended by COMP, so the bench
   now takes that step at trim 0 with 7.5 fC (275 to 303 cycles at the
   three corners). Run with that CI run's parameter files at seeds 0 to 5,
   the bench also hung at seeds 1 and 2 at every corner before the change:
   its random charges started at 0.3 fC, below the trigger threshold (about
   0.37 fC), and no VALID came. They now run from 0.5 to 8 fC, and all 18
   runs passed 364 checks; with the planted fault of the trim search 23
   checks failed.
10. **Calibration a step or two off in 2 to 3 % of start-ups.** Each trial
    decided its trim bit on one conversion of the test charge, whose code
    carries a noise draw of about 1.1 LSB rms against a trim step of about
    1.9 LSB, and the search ended on the last trim read above 128. A draw
    of two or three codes in one trial moved the result by one or two
    steps, which the model bench, with one noise seed a corner and sample,
    did not show. The cal_seeds bench calibrates the model once for each of
    the noise seeds 1 to 200. On that controller (commit cf2996d) it read a
    worst error of 4.00 % at tt in `signoff sim`, and the same sweep on the
    model bench's parameters read 3.91 % at slow_cold and 3.96 % at
    fast_hot, with 4, 6 and 5 seeds beyond 3 %. At tt seed 108 read 128 at
    trim 14, whose code without noise is 131, dropped that bit and ended at
    trim 13 (133). A trial now sums four conversions, so that its mean
    carries about 0.57 LSB rms, and the search ends on the trial whose sum
    came nearest 512 rather than on the last trim read above 128. A trial
    two steps from 128 is then read on the wrong side of it at 6.7 sigma
    instead of 3.4, and a wrong decision near the end still leaves the
    nearest trial run among the candidates. On the same parameters the
    worst error over 200 seeds fell to 1.46, 1.61 and 1.32 %, and over the
    eight mismatch samples at tt to 1.12 to 2.25 %. The search takes 24
    conversions instead of 6, 0.68 ms after the first settle wait.

8 Feedback resistance at fast_hot (rf_hot)
------------------------------------------

Mf's small-signal resistance is Rf = Ut/(I_R + k·I_Mf/n). At 10 Hz, where
the rf_hot row reads it, the replica holds VGF to OUT, so k is near 1. The
csa_loop runs at fast_hot give Ut/Rf − I_R between 0.52 and 0.55 nA for
every replica current tried, against I_Mf of 0.57 nA (the input device's
gate current takes 0.43 nA of the 1 nA leakage). Rf therefore stays below
Ut/0.55 nA, about 56 MOhm, even at I_R = 0, and 40 MOhm needs I_R below
0.22 nA at fast_hot. Once VGF is filtered for the pole-zero cancellation,
the decay follows Cf·Ut/I_R, and the tauf row (7 us) needs I_R above about
0.44 nA at fast_hot. The two rows then cannot be met together, so rf_hot is
out of reach in the planned topology. Mf's noise is shot noise, not
4kT/Rf, and the enc row bounds it.

Three attempts were made.

1. Replica at 8 nA with 4 pF on VGF: 38.2 MOhm (schematic), but start-up
   took 58.7 us at tt (item 1.21).
2. Replica with its source on NW, the copy of IN's potential: 7.0 to
   14.8 MOhm, because NW missed IN by 8.5 to 22 mV (item 1.21).
3. The lowest replica current that keeps the tauf row on the present front
   end, whose gate coupling shortens the decay: XMPM at 1u/80u, a sink of
   2.3 nA at tt and 3.8 nA at fast_hot (scratch copy of loop_fast_hot_1,
   sw_csa_loop_fast_hot_w1l80). Rf was 38.2 MOhm at fast_hot with tauf at
   4.9 us, because the VGF pull-down switch added 4.6 nA to the replica.
   With that switch also at L = 10 um (sw_csa_loop_fast_hot_w1l80vs10)
   Rf was 43.6 MOhm and tauf 6.5 us. That circuit was not kept: I_R is
   then 0.07 nA at tt, where the filtered gate of the cancelled front end
   would give a decay near 35 us, and the ENC gains only 24 e
   (Popsca noise budget, section 3.2).

9 Pole-zero cancelled front end
-------------------------------

A front end with matched pole-zero cancellation was built and run, and is
not in this release, because each cut missed rows that the present front
end meets. Cz was 20 Cf as forty units of Cf's capacitor, and Mz twenty
copies of Mf from SUM1 to OUT on Mf's gate and well. Stage 1 ran on
AVDD_IN with IN itself on its non-inverting input, so SUM1 missed IN only
by the pair's offset, and its Rs||Cs (24 units, about 370 ns) made the CR.
Stage 2 was a 10 pF RC into a non-inverting OTA whose gain resistor
returned to a baseline holder, and VGF carried 20 pF with a bypass of
seven times the replica while BL_FAST was high. All figures are signoff sim
runs with the extracted core and the other cells schematic. The three cuts
are listed below.

1. **First cut, one holder OTA with a switched tail.** At tt the 4 fC after
   8 fC read 0.56 LSB off (rearm_error, met; no COMP high at re-arm), with
   SUM1 0.62 mV from IN and k of 0.066, and settle read 0.17 LSB. It
   missed startup (SHO still 1 mV off after 1 ms), frontend_linearity
   (0.67 LSB), the shaper's margin (54.0 degrees) and the CSA loop's
   margin at fast_hot (54.5 degrees), and its ENC rose to 283 e at tt
   against 254 e. Under mismatch the rearm error reached 2.0 to 3.3 LSB,
   with a sigma of 1.04 mV on SUM1's offset.
2. **The model on the first cut.** The model followed the new pulse (a
   fitted CR-RC of order 1.14 to 1.53 and a residual tail of -0.55 to
   -0.70 % of the peak) and met cal_error at tt and slow_cold (1.86 and
   1.51 %) but not at fast_hot (3.96 %). In the whole channel the fall of
   BL_FAST lifted SHO by 175 mV for about 1 us, the comparator triggered
   on it, and every charge of channel_trim and channel_ends read about 97.
   The kick came from the holder's tail switch and from the gate charge of
   the VGF bypass devices.
3. **Second holder OTA for the fast speed.** A separate fast OTA behind
   switches at its output devices' sources, a thick-oxide follower on the
   holder capacitor and the bypass devices' gates returned to FB removed
   the kick, but SHO still moved 1 to 2 mV when BL_FAST fell and crept back
   on the slow holder for 0.5 to 0.9 ms (startup missed). The CSA's step
   into Cz settled more slowly for small charges, and frontend_linearity
   read 0.82 to 1.07 LSB at tt. The enc deck's operating point found a
   second DC state of the holder with SHO at 1.18 V (ENC not measured),
   pdh_loop's sweep of VBL to 0.85 V left the holder's input range, settle
   read 0.29 LSB at fast_hot, and the CSA loop had 54.45 degrees there.

Two causes remain open. The holder must change speed without moving SHO
by more than a fraction of a millivolt, because at its slow speed (0.4 ms)
any step it takes outlasts the start-up row, and Cz loads OUT enough to
take the CSA loop's margin to its limit at fast_hot. The rearm rows and
frontend_linearity therefore stay pending on the present front end.
