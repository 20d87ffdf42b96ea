# Popsca

Popsca is a self-calibrating charge readout channel for a particle-detector chip in space, built in IHP SG13G2 with sg13_lv MOS at 1.2 V. A charge-sensitive amplifier (CSA), a CR-RC shaper with 500 ns peaking, a peak detect-and-hold (PDH) and a trimmed Wilkinson ramp converter turn a silicon-detector pulse of up to 8 fC into an 8-bit code. A SystemVerilog controller sequences each conversion. The channel is specified for 1.08 to 1.32 V and -40 to 85 C, with an equivalent noise charge under 300 electrons.

Every analog block is transistors on the kit. The CSA core (amplifier, Mf, Cf, Ctest and the reset switch) is drawn by a klayout.db script from the kit's PCells, passes DRC and LVS, and every bench simulates its extracted netlist (capacitance only). The controller runs in ngspice through d_cosim with Icarus. A real-number SystemVerilog model of the channel, with parameters from block runs at each corner, runs with the same controller RTL for the calibration, linearity and logic benches.

## 1 Block diagram

```
 detector        csa             shaper              pdh          comparator
 3p+2p, 1nA  IN ─[>─Cf,Mf,rst]─OUT─[buf─CR-RC]─SHO─[peak/hold]─PDO─(+)      ┐
     TP ─Ctest─┘    ▲                                        ramp ─(−)─┴─COMP─► controller
  inject ◄── INJ   bias ◄── IREF        ramp ◄── TRIM[4:0], RAMP_RUN, RAMP_ARM
```

The input PMOS (1040 um / 0.3 um, 104 fingers) is sized against the 5.1 pF of detector, wiring and Cf. `make sizing` prints the ENC terms against W from the device's operating point, and gives 1.19 pF of gate capacitance and 206 e for the chosen device at 335 uA (tt). At L = 0.3 um it runs near weak inversion, which keeps its gate tunnelling current, and the shot noise of that current at IN, low.

The drawn CSA core is shown below (166.7 um by 93.4 um, 15567 um2). Cf and Ctest are four 50 fF cap_cmim units in a common-centroid row inside a ring of dummies, and the input device's fingers are split into two mirrored rows inside guard rings.

![CSA core layout](doc/csa_core_layout.png)

## 2 Results

The figures of this section come from `signoff run signoff/popsca.toml` in the CI run of this release (`bash .ci/run` in a fresh clone of commit 300bd60 with an empty HOME), which ended SIGNOFF OPEN. The later commit writes the datasheet and these tables again from that run (`make datasheet`) and changes no file that `make test` reads; the three rows of the pending list are those that the run left open. "extracted" marks a figure of a bench in which the CSA core is its extracted netlist (capacitance only) and the other cells are schematic; "model" a figure of the real-number model with parameters from block runs on that view at the same corner; "RTL" and "flow" the controller alone. For a mismatch row the tt column gives the least and greatest of the eight samples. `signoff run signoff/csa.toml` in the same run passed DRC, LVS and the layout fault of the core, and ended SIGNOFF PASS.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the figures of that run with their views (these rows, further design figures, the calibration at each corner and mismatch sample, the linearity, the power with the controller, the dead time, the model's parameters, the controller's flow and the layout), and, from the runs that it names, the ENC against detector capacitance and the noise trigger rate against threshold.

<!-- The two tables below are written by doc/datasheet.py --readme; do not edit them by hand. -->

The specification's rows:

| row | limit | tt | slow_cold | fast_hot | view | status |
|---|---|---|---|---|---|---|
| code_4fc_mid_trim | 108 to 148 LSB | 124 |  |  | extracted | met |
| code_4fc_mid_trim_mismatch (8 samples) | 108 to 148 LSB | 120 to 130 |  |  | extracted | met |
| code_4fc_trimmed | 120 to 136 LSB | 130 | 127 | 126 | extracted | met |
| model_agreement | at most 2 LSB | 0 | 1 | 1 | extracted and model | met |
| enc | at most 300 e rms | 258.9 | 241 | 280.5 | extracted | met |
| enc_stretch | at most 180 e rms | 258.9 |  |  | extracted | stretch, missed |
| cal_error | at most 3 % | 2.197 | 0.4395 | 0.3906 | model | met |
| cal_error_mismatch (8 samples) | at most 3 % | 0.0488 to 2.148 |  |  | model | met |
| peaking_time | 375 to 625 ns | 474.4 | 550.6 | 400.5 | extracted | met |
| csa_phase_margin | at least 55 deg | 67.34 | 69.38 | 68.42 | extracted | met |
| shaper_phase_margin | at least 55 deg | 73.86 | 87.6 | 67.66 | extracted | met |
| pdh_phase_margin | at least 45 deg | 55.85 | 59.77 | 53.49 | extracted | met |
| startup | at most 50 us | 32.4 | 38.94 | 27.07 | extracted | met |
| inl | at most 1.5 LSB | 2.258 | 2.346 | 2.401 | model | missed, pending |
| inl_stretch | at most 0.75 LSB | 2.258 | 2.346 | 2.401 | model | stretch, missed |
| power | at most 1.3 mW | 0.7823 |  |  | extracted | met |
| logic_failures | at most 0 | 0 |  |  | RTL and model | met |
| logic_checks | at least 100 | 362 |  |  | RTL and model | met |
| reset_unknown_outputs | at most 0 | 0 |  |  | RTL | met |
| reset_outputs_checked | at least 1 | 23 |  |  | RTL | met |
| flow_setup_slack_slow | at least 0 | 4.689 |  |  | flow | met |
| flow_hold_slack_slow | at least 0 | 0.3947 |  |  | flow | met |
| flow_setup_slack_fast | at least 0 | 5.344 |  |  | flow | met |
| flow_hold_slack_fast | at least 0 | 0.1322 |  |  | flow | met |
| flow_route_violations | at most 0 | 0 |  |  | flow | met |
| flow_derate | at least 5 | 5 |  |  | flow | met |
| flow_period | at most 10 | 10 |  |  | flow | met |

The project's own rows:

| row | limit | tt | slow_cold | fast_hot | view | status |
|---|---|---|---|---|---|---|
| inject_charge | 3.92 to 4.08 fC | 4 | 4.006 | 4.004 | extracted | met |
| csa_boost_phase_margin | at least 55 deg | 72.29 | 79.14 | 69.8 | extracted | met |
| tauf | at most 7 us | 1.478 | 1.446 | 1.689 | extracted | met |
| rf_hot | at least 40 MOhm |  |  | 19.77 | extracted | missed, pending |
| frontend_linearity | at most 0.5 LSB | 2.187 | 2.159 | 2.613 | extracted | missed, pending |
| settle | at most 0.25 LSB | 0.045 | 0.004182 | 0.0003182 | extracted | met |
| idle | at most 0 | 0 | 0 | 0 | extracted | met |
| model_agreement_low | at most 2 LSB | 0 |  |  | extracted and model | met |
| model_agreement_high | at most 2 LSB | 0 |  |  | extracted and model | met |
| logic_corners | at most 0 | 0 | 0 | 0 | RTL and model | met |
| cal_not_pinned | at most 0 | 0 | 0 | 0 | model | met |

<!-- end of the tables written by doc/datasheet.py -->

Three rows are not met and stand in `signoff/pending` with their best figures and the attempts made: inl (2.3 to 2.4 LSB on the model against 1.5), frontend_linearity (2.2 to 2.6 LSB against 0.5) and rf_hot (19.8 MOhm against 40). All three come from the CSA's feedback element: Mf's restoring current saturates on large steps, which bends the front end's gain by about 5 % over the range, and its small-signal resistance at 85 C is set by the leakage and the replica current. The converter adds little (DNL 0.12 to 0.14 LSB on the model). None of them has been shown out of reach. The fixes left for the front end each need a decision on the plan, since the specification sets Cf at 0.1 pF and the architecture keeps the shaper free of a pole-zero network; the pending list names them.

The model agrees with the transistors to within 1 LSB at 4 fC at every corner (model_agreement) and to 0 LSB at 0.5 and 7.5 fC at tt. After calibration the mean 4 fC code is within 2.2 % of 128 at every corner and mismatch sample, against 0.1 to 10.6 % before trim (model). The planted faults (the shaper's Rs at half its value, two extra Cx units in the inject cell, the trim search keeping the wrong bit, and an open Cf unit in the layout) were each caught by the row they name.

The ENC by noise source, from A/B runs of the enc bench at the three corners, is recorded in `doc/noise_budget.rst`. The input device's channel and Mf are the two large terms (172 and 149 e at fast_hot on the schematic core). The ENC row is met at every corner, but the aim of 260 e at fast_hot is not reached.

The CI run on an 8-core machine took 2272 s (38 minutes), over the specification's aim of 30 minutes. Thirteen whole-channel runs on transistors take 13 to 16 minutes each when run side by side, with the block runs of the model where a bench has them, and `signoff run` starts them in the order of the rows: the nine of the code at mid trim and its mismatch samples first (19:13 to 19:27 in that run), the three of the code at the calibrated trim next (19:27 to 19:41), and the one of the range's ends, which converts two charges, after the model runs (19:33 to 19:49). The whole-channel bench spends about 90 % of its time in the transistor models, almost all of it in the clocked cycles, because every corner of the clock source is a breakpoint after which ngspice cuts the step. The bench drives CLK through one kit inverter from a source with 0.2 ns edges, integrates with the trapezoidal rule and KLU, starts the clock ten periods before the reset release, and waits 2000 settle cycles, so 25 us of its 37 us are clocked. At tt it took 682 CPU s with one ngspice thread (`signoff sim signoff/popsca.toml channel_mid_trim --corner tt --samples 0`, on the circuits of commit 6b09123, measured with /usr/bin/time).

The crossing corners (slow and hot at low supply, fast and cold at high supply, fast and hot at low supply, and the passives skewed against the transistors) are recorded in `doc/crossings.rst`: all 50 runs met their rows, and the injected charge reads 3.98 to 4.04 fC there.

The conversion at tt from the CI run of commit d81805d is shown below (SHO, PDO, ramp and COMP); the controller's trim search and the inject cell's mirror have changed since, and the plot was not made again. PDO is tied to SHO while the channel is armed and tracks the peak after the trigger. The ramp starts from VSTART 100 cycles later, and COMP falls when it passes PDO.

![4 fC conversion at tt](doc/conversion_tt.png)

## 3 Use

The project needs these tools on PATH: ngspice 45 with the XSPICE d_cosim model and `ivlng.so`, Icarus Verilog, KLayout with its Python module, Magic and Netgen (for DRC, LVS and extraction through signoff), Yosys and OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME` (for the controller's flow), Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failed item is on the pending list.

The drawn CSA core, written to `build/layout/csa_core.gds` (the GDS is built, never committed):

    make layout

The 4 fC conversion at typical, with trim 16:

    make conversion

The controller through the kit's stock OpenROAD flow, timed at the slow and fast corners (about 4 minutes):

    make flow

The real-number model runs inside `signoff`, since each run first simulates the blocks of its corner on transistors. One bench at one corner, for example the calibration and INL of the model, or the model's trim choice checked on the whole channel:

    signoff sim signoff/popsca.toml model --corner tt
    signoff sim signoff/popsca.toml channel_trim --corner slow_cold

The tests (controller testbench, reset test, measurement and model tests, then `signoff run` on each configuration in `signoff/`):

    make test

CI runs `bash .ci/run`, which installs what is missing and runs `make test`. CI's wall time on an 8-core machine is given in section 2.

Longer runs are make targets outside CI, and their results are recorded in `doc/`:

    make noise-budget    # ENC by source from A/B runs of the enc bench, at the three corners
    make crossings       # each block's shortest bench at five crossing corners
    make enc-sweep       # ENC against sensor capacitance, 0 to 20 pF, at tt and fast_hot
    make datasheet RUN="the CI run of commit ..."   # doc/datasheet.rst from the runs of the last make test

RST_N must stay low for at least 10 us after the supply is up, so that the Mf replica and the CSA reach their working point before the reset switch opens. The channel bench releases it at 12 us.

## 4 Documents

- `doc/datasheet.rst`: the datasheet, with every figure of the release and the run that made it.
- `doc/design_review.rst`: review findings and their cover.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/noise_budget.rst`: ENC by noise source at the three corners.
- `doc/enc_vs_cdet.rst`: ENC against sensor capacitance.
- `doc/crossings.rst`: block benches at the crossing corners.
