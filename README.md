# Popsca

Popsca is a self-calibrating charge readout channel for a particle-detector chip in space, built in IHP SG13G2 with sg13_lv MOS at 1.2 V. A charge-sensitive amplifier (CSA), a CR-RC shaper with 500 ns peaking, a peak detect-and-hold (PDH) and a trimmed Wilkinson ramp converter turn a silicon-detector pulse of up to 8 fC into an 8-bit code. A SystemVerilog controller sequences each conversion. The channel is specified for 1.08 to 1.32 V and -40 to 85 C, with an equivalent noise charge under 300 electrons.

Every analog block is transistors on the kit. The CSA core (amplifier, Mf, Cf, Ctest and the reset switch) is drawn by a klayout.db script from the kit's PCells, passes DRC and LVS, and every bench simulates its extracted netlist (capacitance only). The other cells (CSA bias, bias, inject, shaper, PDH, ramp and comparator) are not drawn yet and are simulated as schematics with estimated wire loads. The channel has three supplies: AVDD_IN for the CSA, whose loop holds IN at AVDD_IN less the input device's Vsg, VDD for the other analog blocks, and DVDD for the controller and its kit buffers. The controller runs in ngspice through d_cosim with Icarus. A real-number SystemVerilog model of the channel, with parameters from block runs at each corner, runs with the same controller RTL for the calibration, linearity and logic benches.

## 1 Block diagram

```
 AVDD_IN            VDD                                                    DVDD
 detector        csa             shaper              pdh          comparator
 3p+2p, 1nA  IN ─[>─Cf,Mf,rst]─OUT─[buf─CR-RC]─SHO─[peak/hold]─PDO─(+)      ┐
     TP ─Ctest─┘    ▲                                        ramp ─(−)─┴─COMP─► controller
  inject ◄── INJ   bias ◄── IREF        ramp ◄── TRIM[4:0], RAMP_RUN, RAMP_ARM
```

The input PMOS (1040 um / 0.3 um, 104 fingers) is sized against the 5.1 pF of detector, wiring and Cf. `make sizing` prints the ENC terms against W from the device's operating point, and gives 1.19 pF of gate capacitance and 206 e for the chosen device at 335 uA (tt). At L = 0.3 um it runs near weak inversion, which keeps its gate tunnelling current, and the shot noise of that current at IN, low.

The drawn CSA core is shown below (166.7 um by 93.4 um, 15567 um2). Cf and Ctest are four 50 fF cap_cmim units in a common-centroid row inside a ring of dummies, and the input device's fingers are split into two mirrored rows inside guard rings.

![CSA core layout](doc/csa_core_layout.png)

## 2 Results

The figures of this section come from `signoff run signoff/popsca.toml` in the CI run of this release (`bash .ci/run` in a fresh clone of commit 53f03a7 with an empty HOME), which ended SIGNOFF OPEN. The later commit writes the datasheet, these tables and the plots again from that run and from the ENC sweep and noise-trigger runs on the same circuits (`make datasheet`, `make enc-sweep`, and `doc/plots.py` on that run's conversion record), and changes no file that `make test` reads; the two rows of the pending list are those that the run left open. "extracted" marks a figure of a bench in which the CSA core is its extracted netlist (capacitance only) and the other cells are schematic; "model" a figure of the real-number model with parameters from block runs on that view at the same corner; "RTL" and "flow" the controller alone. For a mismatch row the tt column gives the least and greatest of the eight samples. `signoff run signoff/csa.toml` in the same run passed DRC, LVS and the layout fault of the core, and ended SIGNOFF PASS.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the figures of that run with their views (these rows, further design figures, the calibration at each corner and mismatch sample, the linearity, the power with the controller, the dead time, the model's parameters, the controller's flow and the layout), and, from the runs that it names, the ENC against detector capacitance and the noise trigger rate against threshold.

<!-- The two tables below are written by doc/datasheet.py --readme; do not edit them by hand. -->

The specification's rows:

| row | limit | tt | slow_cold | fast_hot | view | status |
|---|---|---|---|---|---|---|
| code_4fc_mid_trim | 108 to 148 LSB | 127 |  |  | extracted | met |
| code_4fc_mid_trim_mismatch (8 samples) | 108 to 148 LSB | 119 to 129 |  |  | extracted | met |
| code_4fc_trimmed | 120 to 136 LSB | 128 | 127 | 128 | extracted | met |
| model_agreement | at most 2 LSB | 1 | 2 | 2 | extracted and model | met |
| enc | at most 300 e rms | 259 | 241.5 | 281.2 | extracted | met |
| enc_stretch | at most 180 e rms | 259 |  |  | extracted | stretch, missed |
| cal_error | at most 3 % | 1.172 | 0.6348 | 1.758 | model | met |
| cal_error_mismatch (8 samples) | at most 3 % | 0.0977 to 2.393 |  |  | model | met |
| peaking_time | 375 to 625 ns | 455.8 | 520.9 | 393.9 | extracted | met |
| csa_phase_margin | at least 55 deg | 66.81 | 68.36 | 63.46 | extracted | met |
| shaper_phase_margin | at least 55 deg | 64.91 | 77.16 | 60.27 | extracted | met |
| pdh_phase_margin | at least 45 deg | 55.85 | 59.77 | 53.48 | extracted | met |
| startup | at most 50 us | 35.36 | 39.96 | 31.08 | extracted | met |
| inl | at most 1.5 LSB | 0.3571 | 0.935 | 0.431 | model | met |
| inl_stretch | at most 0.75 LSB | 0.3571 | 0.935 | 0.431 | model | stretch, missed |
| power | at most 1.3 mW | 0.7826 |  |  | extracted | met |
| logic_failures | at most 0 | 0 |  |  | RTL and model | met |
| logic_checks | at least 100 | 364 |  |  | RTL and model | met |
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
| model_agreement_low | at most 2 LSB | 1 |  |  | extracted and model | met |
| model_agreement_high | at most 2 LSB | 1 |  |  | extracted and model | met |
| inject_charge | 3.92 to 4.08 fC | 4.005 | 4.012 | 4.009 | extracted | met |
| csa_boost_phase_margin | at least 55 deg | 66.28 | 72.46 | 67.01 | extracted | met |
| tauf | at most 7 us | 1.715 | 1.709 | 1.835 | extracted | met |
| rf_hot | at least 40 MOhm |  |  | 19.77 | extracted | missed, pending |
| frontend_linearity | at most 0.5 LSB | 0.2474 | 0.7402 | 0.6367 | extracted | missed, pending |
| settle | at most 0.25 LSB | 0.1133 | 0.08964 | 0.01859 | extracted | met |
| idle | at most 0 | 0 | 0 | 0 | extracted | met |
| logic_corners | at most 0 | 0 | 0 | 0 | RTL and model | met |
| cal_not_pinned | at most 0 | 0 | 0 | 0 | model | met |

<!-- end of the tables written by doc/datasheet.py -->

Two rows are not met and stand in `signoff/pending` with their best figures and the attempts made: frontend_linearity (0.25, 0.74 and 0.64 LSB at tt, slow_cold and fast_hot against 0.5) and rf_hot (19.8 MOhm against 40). Both come from the CSA's feedback element Mf. Its restoring current saturates on large steps, which bent the front end's gain by about 5 % over the range (2.2 to 2.6 LSB, and 2.3 to 2.4 LSB of INL on the model). A 0.8 pF capacitor from the CSA output to Mf's gate (XCGC in `circuits/csa_bias.spice`) now moves the gate with a share of each step, so the forward current grows as the reverse current dies; the inl row is met (0.36 to 0.94 LSB), but the share that cancels the curvature is not the same at every corner, so slow_cold ends over-compensated and fast_hot under. Rf at 85 C is set by the leakage and the replica current while VGF follows OUT. The attempts are listed in `doc/design_review.rst`, section 3; none of them met both rows, and neither row has been shown out of reach. The coupling took 10 % of the hold amplitude, which the shaper's Rf2 and Cf2 make up, and the new netlist's mismatch draws exposed the shaper OTA's offset against the trigger threshold, which a larger pair and mirror now hold (the worst of eight samples triggers at 26.8 mV against 30 mV for 0.5 fC; `doc/failures.rst`, section 2).

The model agrees with the transistors to within 1 LSB at 4 fC at tt and to 2 LSB, the row's limit, at slow_cold and fast_hot (model_agreement), and to 1 LSB at 0.5 and 7.5 fC at tt (32 against 33 and 220 against 221). After calibration the mean 4 fC code is within 2.4 % of 128 at every corner and mismatch sample, against 0.1 to 6.9 % before trim (model); the chosen trims are 15, 19 and 11 at tt, slow_cold and fast_hot. The planted faults (the shaper's Rs at half its value, two extra Cx units in the inject cell, the trim search keeping the wrong bit, and an open Cf unit in the layout) were each caught by the row they name. The logic bench now takes the count's saturation at trim 0 and draws its random charges from 0.5 fC; before, it hung at two of six seeds (`doc/failures.rst`, 7.9).

The ENC by noise source, from A/B runs of the enc bench at the three corners, is recorded in `doc/noise_budget.rst`, on commit 6b09123, before the gate coupling and the shaper changes; it was not run again. The input device's channel and Mf were the two large terms there (172 and 149 e at fast_hot on the schematic core). The ENC row is met at every corner (259, 241.5 and 281.2 e), but the aim of 260 e at fast_hot is not reached.

The CI run on an 8-core machine took 1221 s (20 minutes), within the specification's aim of 30 minutes. Thirteen whole-channel runs on transistors take 8 to 10 minutes each when run side by side, and `signoff run` starts them in the order of the rows: the nine of the code at mid trim and its mismatch samples first, the three of the code at the calibrated trim next, and the range's ends, two runs side by side within their bench, first among the project's own rows. The clock of the whole-channel bench is a 0.2 ns tanh edge on a cosine into one kit inverter, a source that sets no breakpoint, with the step held at 1 ns: with a PULSE source every corner of the clock was a breakpoint after which ngspice cut the step, and a clocked cycle cost 32 timepoints instead of about 10. The bridge then sees each CLK edge 0.43 to 0.48 ns after its crossing, a fixed phase that the model's clock follows. At tt the bench took 37,304 accepted timepoints against 86,388 with the PULSE clock, for the same code and power (`doc/failures.rst`, 4.9; the CI run of commit 451c765 took 1618 s with the clock alone).

The crossing corners (slow and hot at low supply, fast and cold at high supply, fast and hot at low supply, and the passives skewed against the transistors) are recorded in `doc/crossings.rst`, on commit 3d2379b, before the gate coupling and the shaper changes, and were not run again: all 50 runs met their rows, and the injected charge read 3.98 to 4.04 fC there.

The conversion at tt from the CI run of commit 53f03a7 is shown below (SHO, PDO, ramp and COMP; `doc/plots.py` on that run's record). PDO is tied to SHO while the channel is armed and tracks the peak after the trigger. The ramp starts from VSTART 100 cycles later, and COMP falls when it passes PDO.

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
