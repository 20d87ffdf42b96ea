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

The figures of this section come from `signoff run signoff/popsca.toml` in the CI run of this release (`bash .ci/run` in a fresh clone of commit 08c4644 with an empty HOME), which ended SIGNOFF OPEN. The later commit writes the datasheet and these tables again from that run and from the noise-trigger runs on the same circuits (`make datasheet`), and changes no file that `make test` reads; the rows of the pending list are those that the run left open. The ENC sweep, the crossing corners, the calibration over noise seeds at the mismatch samples and crossings, and the conversion plot were made on earlier commits, which their documents name. "extracted" marks a figure of a bench in which the CSA core is its extracted netlist (capacitance only) and the other cells are schematic; "model" a figure of the real-number model with parameters from block runs on that view at the same corner; "RTL" and "flow" the controller alone. For a mismatch row the tt column gives the least and greatest of the eight samples. `signoff run signoff/csa.toml` in the same run passed DRC, LVS and the layout fault of the core, and ended SIGNOFF PASS.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the figures of that run with their views (these rows, further design figures, the calibration at each corner and mismatch sample, the linearity, the power with the controller, the dead time, the model's parameters, the controller's flow and the layout), and, from the runs that it names, the ENC against detector capacitance and the noise trigger rate against threshold.

<!-- The two tables below are written by doc/datasheet.py --readme; do not edit them by hand. -->

The specification's rows:

| row | limit | tt | slow_cold | fast_hot | view | status |
|---|---|---|---|---|---|---|
| code_4fc_mid_trim | 108 to 148 LSB | 126 |  |  | extracted | met |
| code_4fc_mid_trim_mismatch (8 samples) | 108 to 148 LSB | 122 to 132 |  |  | extracted | met |
| code_4fc_trimmed | 120 to 136 LSB | 128 | 125 | 125 | extracted | met |
| model_agreement | at most 2 LSB | 1 | 1 | 2 | extracted and model | met |
| enc | at most 300 e rms | 260.2 | 247.6 | 271.7 | extracted | met |
| enc_stretch | at most 180 e rms | 260.2 |  |  | extracted | stretch, missed |
| cal_error | at most 3 % | 0.5859 | 1.123 | 0.5371 | model | met |
| cal_error_mismatch (8 samples) | at most 3 % | 0.0977 to 1.221 |  |  | model | met |
| peaking_time | 375 to 625 ns | 454.1 | 510 | 403.4 | extracted | met |
| csa_phase_margin | at least 55 deg | 66.83 | 68.56 | 63.46 | extracted | met |
| shaper_phase_margin | at least 55 deg | 64.91 | 77.16 | 60.27 | extracted | met |
| pdh_phase_margin | at least 45 deg | 55.85 | 59.77 | 53.48 | extracted | met |
| startup | at most 50 us | 34.8 | 39.56 | 34.59 | extracted | met |
| inl | at most 1.5 LSB | 0.3777 | 0.703 | 0.397 | model | met |
| inl_stretch | at most 0.75 LSB | 0.3777 | 0.703 | 0.397 | model | stretch, met |
| power, channel with controller (power_with_controller) | at most 1.3 mW | 1.19 (analog 0.7826) |  |  | extracted and flow | met |
| logic_failures | at most 0 | 0 |  |  | RTL and model | met |
| logic_checks | at least 100 | 981 |  |  | RTL and model | met |
| reset_unknown_outputs | at most 0 | 0 |  |  | RTL | met |
| reset_outputs_checked | at least 1 | 24 |  |  | RTL | met |
| flow_setup_slack_slow | at least 0 | 3.579 |  |  | flow | met |
| flow_hold_slack_slow | at least 0 | 0.3774 |  |  | flow | met |
| flow_setup_slack_fast | at least 0 | 5.047 |  |  | flow | met |
| flow_hold_slack_fast | at least 0 | 0.1284 |  |  | flow | met |
| flow_route_violations | at most 0 | 0 |  |  | flow | met |
| flow_derate | at least 5 | 5 |  |  | flow | met |
| flow_period | at most 10 | 10 |  |  | flow | met |

The project's own rows:

| row | limit | tt | slow_cold | fast_hot | view | status |
|---|---|---|---|---|---|---|
| model_agreement_low | at most 2 LSB | 1 |  |  | extracted and model | met |
| model_agreement_high | at most 2 LSB | 1 |  |  | extracted and model | met |
| cal_error_seeds | at most 3 % | 1.465 | 1.611 | 1.318 | model | met |
| power_with_controller | at most 1.3 mW | 1.19 |  |  | extracted and flow | met |
| inject_charge | 3.92 to 4.08 fC | 4.005 | 4.011 | 4.01 | extracted | met |
| csa_boost_phase_margin | at least 55 deg | 66.28 | 72.42 | 66.71 | extracted | met |
| tauf | at most 7 us | 1.663 | 1.468 | 2.284 | extracted | met |
| rf_hot | at least 40 MOhm |  |  | 23.57 | extracted | missed, pending |
| frontend_linearity | at most 0.5 LSB | 0.2544 | 0.4973 | 0.5858 | extracted | missed, pending |
| settle | at most 0.25 LSB | 0.0785 | 0.01345 | 0.09505 | extracted | met |
| idle | at most 0 | 0 | 0 | 0 | extracted | met |
| logic_corners | at most 0 | 0 | 0 | 0 | RTL and model | met |
| cal_not_pinned | at most 0 | 0 | 0 | 0 | model | met |
| cosim_capital_path | at most 0 LSB | 0 |  |  | extracted | met |
| psr_vdd | at most 0.5 LSB | 0.152 | 0.1217 | 0.1912 | extracted | met |
| psr_dvdd | at most 0.5 LSB | 0.001122 | 0.00384 | 0.0009485 | extracted | met |
| rearm_ghost | at most 0 | 0 | 0 | 0 | extracted | met |
| rearm_ghost_mismatch (8 samples) | at most 0 | 0 to 0 |  |  | extracted | met |
| rearm_error | at most 1 LSB | 41.35 | 41.15 | 41.69 | extracted | missed, pending |
| rearm_error_mismatch (8 samples) | at most 1 LSB | 39.34 to 42.71 |  |  | extracted | missed, pending |
| frontend_linearity_mismatch (8 samples) | at most 0.5 LSB | 0.1028 to 0.4219 |  |  | extracted | met |

<!-- end of the tables written by doc/datasheet.py -->

Four rows are not met and stand in `signoff/pending` with their best figures and the attempts made. rearm_error and its mismatch row (41.1 to 41.7 LSB against 1 LSB at the three corners, 39.3 to 42.7 LSB over the samples) read a 4 fC hit at the re-arm time after 8 fC, which lands on the undershoot of the CSA's decay, because the front end of this release has no pole-zero cancellation. A cancelled front end (Cz = 20 Cf, Mz = 20 Mf, a first stage at IN's potential, a non-inverting second stage and a two-speed baseline holder) was built in three cuts and met that row at tt in its first, but every cut missed rows that the present front end meets: start-up (the holder moved SHO by 1 to 2 mV when it slowed down and took 0.5 to 0.9 ms to return), the CSA's margin at fast_hot with Cz as load, and in the last cut the ENC and pdh_loop (`doc/failures.rst`, section 9). frontend_linearity (0.25, 0.50 and 0.59 LSB at tt, slow_cold and fast_hot against 0.5) comes from Mf's saturation on large steps, which the 0.8 pF gate coupling cancels only in part at the temperature ends (`doc/design_review.rst`, section 6); its mismatch row is met (0.10 to 0.42 LSB). rf_hot (23.6 MOhm at fast_hot against 40) is out of reach while the replica holds VGF to OUT at 10 Hz: Rf stays below Ut/(I_R + I_Mf), and the settle wait holds I_R above the level that 40 MOhm needs. Its analysis and three attempts are in `doc/failures.rst`, section 8, and `doc/attempts/`.

The model agrees with the transistors to within 1 LSB at 4 fC at tt and slow_cold and to 2 LSB, the row's limit, at fast_hot (model_agreement), and to 1 LSB at 0.5 and 7.5 fC at tt (32 against 33 and 220 against 221). The trim search sums four conversions of the test charge in each trial and ends on the trial whose sum came nearest four times 128. Over 200 noise seeds, each a whole start-up, the worst error of the calibrated 4 fC code is 1.46, 1.61 and 1.32 % at tt, slow_cold and fast_hot with no seed beyond 3 % (cal_error_seeds, model), and 1.12 to 2.25 % over the eight mismatch samples and 1.51 to 2.29 % at three crossings of supply and temperature (`make cal-seeds` on commit e94cba6, model), against 0.2 to 4.0 % before trim. The trims chosen over the seeds are 15 to 16, 18 to 19 and 13 to 14 at tt, slow_cold and fast_hot. The planted faults (the shaper's Rs at half its value, two extra Cx units in the inject cell, the trim search keeping the wrong bit, and an open Cf unit in the layout) were each caught by the row they name.

The channel with its controller draws 1.19 mW at tt against the specification's 1.3 mW (power_with_controller, extracted and flow): 0.7826 mW of analog supplies and kit buffers from the whole-channel run, the figure of the power row, and 0.4072 mW for the routed controller at the typical library, with the switching activity of a gate-level run of its netlist over the same conversion. The trim search's registers take their clock through the kit's clock gate, which passes it only on the first clock after reset and at the end of each conversion of the search; clocked in every cycle they had put the channel at 1.442 mW (`doc/failures.rst`, 4.11).

The channel has three supplies, and the supply_rejection bench steps one at a time against a held 4 fC: a 1 mV fall on VDD moves the hold or SHO's baseline by at most 0.19 LSB and a 10 mV fall on DVDD by at most 0.004 LSB, while a 1 mV step on AVDD_IN reads as about 5.5 fC, so the datasheet gives the noise that AVDD_IN may carry in the shaper's band (section 3 of the datasheet). The controller now re-arms only once COMP has stayed low for 20 cycles after a conversion, and no COMP is high at re-arm after 2, 3 or 4 fC alone (rearm_ghost). The Mf replica sink holds 23.8 to 25.2 nA against its 24 nA over the corners, and a bench of Mf alone (mf_noise) shows its drain noise at 1.8 to 3 times 2q(I_F + I_R) on the kit's PMOS model. The ENC by noise source, from A/B runs of the enc bench at the three corners, is recorded in `doc/noise_budget.rst` on commit 6ecd21c with the sink at 16 nA; the input device's channel and Mf are the two large terms (152 and 158 e at tt). The ENC row is met at every corner (260.2, 247.6 and 271.7 e), and the stretch row of 180 e is missed, with the analysis that puts the reachable total near 200 e on this topology. A clone under a folder with capital letters runs the whole channel, since the d_cosim image is reached through a lowercase link in each run folder (cosim_capital_path).

The CI run on an 8-core machine took 1816 s, 16 s over the specification's aim of 30 minutes. `make flow` routed the controller in 208 s before `signoff run`, whose row check took 1449 s. Its nine whole-channel runs of the code at mid trim took 411 to 428 s of transient each for about 37,500 accepted timepoints, against 776 s at tt for the same count in the CI run of commit 8f1fa9e, which took 2194 s in all on the same circuits. `signoff run` starts the whole-channel runs in the order of the rows: the nine of the code at mid trim and its mismatch samples first, the three of the code at the calibrated trim next, and the range's ends, two runs side by side within their bench, first among the project's own rows. The clock of the whole-channel bench is a 0.2 ns tanh edge on a cosine into one kit inverter, a source that sets no breakpoint, with the step held at 1 ns: with a PULSE source every corner of the clock was a breakpoint after which ngspice cut the step, and a clocked cycle cost 32 timepoints instead of about 10. The bridge then sees each CLK edge 0.43 to 0.48 ns after its crossing, a fixed phase that the model's clock follows. At tt the bench took 37,304 accepted timepoints against 86,388 with the PULSE clock, for the same code and power (`doc/failures.rst`, 4.9; the CI run of commit 451c765 took 1618 s with the clock alone).

The crossing corners (slow and hot at low supply, fast and cold at high supply, fast and hot at low supply, and the passives skewed against the transistors) are recorded in `doc/crossings.rst`, on commit 3d2379b, before the gate coupling and the shaper changes, and were not run again: all 50 runs met their rows, and the injected charge read 3.98 to 4.04 fC there.

The conversion at tt from the CI run of commit 53f03a7 is shown below (SHO, PDO, ramp and COMP; `doc/plots.py` on that run's record). PDO is tied to SHO while the channel is armed and tracks the peak after the trigger. The ramp starts from VSTART 100 cycles later, and COMP falls when it passes PDO.

![4 fC conversion at tt](doc/conversion_tt.png)

## 3 Use

The project needs these tools on PATH: ngspice 45 with the XSPICE d_cosim model and `ivlng.so`, Icarus Verilog, KLayout with its Python module, Magic and Netgen (for DRC, LVS and extraction through signoff), Yosys and OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME` (for the controller's flow), Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failed item is on the pending list.

The drawn CSA core, written to `build/layout/csa_core.gds` (the GDS is built, never committed):

    make layout

The 4 fC conversion at typical, with trim 16:

    make conversion

The controller through the kit's stock OpenROAD flow into `build/flow`, timed at the slow and fast corners, with its power at the typical library from a gate-level run of the routed netlist over one conversion (about 4 minutes). `make test` builds it before `signoff run`, whose flow bench reports that build and fails if a source of it has changed since:

    make flow

The real-number model runs inside `signoff`, since each run first simulates the blocks of its corner on transistors. One bench at one corner, for example the calibration and INL of the model, or the model's trim choice checked on the whole channel:

    signoff sim signoff/popsca.toml model --corner tt
    signoff sim signoff/popsca.toml channel_trim --corner slow_cold

The tests (controller testbench, measurement and model tests, the controller's flow, then `signoff run` on each configuration in `signoff/`, which runs the reset test among its benches):

    make test

CI runs `bash .ci/run`, which installs what is missing and runs `make test`. CI's wall time on an 8-core machine is given in section 2.

Longer runs are make targets outside CI, and their results are recorded in `doc/`:

    make noise-budget    # ENC by source from A/B runs of the enc bench, at the three corners
    make crossings       # each block's shortest bench at five crossing corners
    make cal-seeds       # the trim search over 200 noise seeds at the mismatch samples and three crossings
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
- `doc/cal_seeds.rst`: the trim search over noise seeds at the mismatch samples and crossings.
