# Popsca

Popsca is a self-calibrating charge readout channel for a particle-detector chip in space, built in IHP SG13G2 with sg13_lv MOS at 1.2 V. A charge-sensitive amplifier (CSA), a CR-RC shaper with 500 ns peaking, a peak detect-and-hold (PDH) and a trimmed Wilkinson ramp converter turn a silicon-detector pulse of up to 8 fC into an 8-bit code. A SystemVerilog controller sequences each conversion. The channel is specified for 1.08 to 1.32 V and -40 to 85 C, with an equivalent noise charge under 300 electrons.

Every analog block is transistors on the kit. The CSA core (amplifier, Mf, Cf, Ctest and the reset switch) is drawn by a klayout.db script from the kit's PCells, passes DRC and LVS, and every bench simulates its extracted netlist (capacitance only). The controller runs in ngspice through d_cosim with Icarus.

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

The figures of the first two tables come from `signoff run signoff/popsca.toml` in the CI run of this release (`bash .ci/run` in a fresh clone of commit 1735f10 with an empty HOME; the later commit changes documents only), which ended SIGNOFF OPEN. In every bench the CSA core is its extracted netlist (capacitance only) and the other cells are schematic, marked "extracted core" below. `signoff run signoff/csa.toml` in the same run passed DRC, LVS and the layout fault of the core, and ended SIGNOFF PASS.

The rows below are the specification's limits.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| code_4fc_mid_trim (4 fC, trim 16) | 108 to 148 | 124 |  |  | met |
| code_4fc_mid_trim_mismatch (8 samples) | 108 to 148 | 120 to 130 |  |  | met |
| power (transistors only) | at most 1.3 mW | 0.78 mW |  |  | met |
| enc | at most 300 e | 259 | 241 | 281 | met |
| enc_stretch | at most 180 e at tt | 259 |  |  | stretch, missed |
| peaking_time | 375 to 625 ns | 474 | 551 | 401 | met |
| csa_phase_margin | at least 55 deg | 67.3 | 69.4 | 68.4 | met |
| shaper_phase_margin | at least 55 deg | 73.9 | 87.6 | 67.7 | met |
| pdh_phase_margin | at least 45 deg | 55.9 | 59.8 | 53.5 | met |
| startup | at most 50 us | 32.4 | 38.9 | 27.4 | met |
| reset_unknown_outputs | 0 | 0 |  |  | met |
| code_4fc_trimmed, model_agreement, cal_error, inl, logic and flow rows |  |  |  |  | pending, not built |

The project's own rows follow. rf_hot is held at fast_hot only.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| inject_charge | 3.92 to 4.08 fC | 4.04 | 3.99 | 4.07 | met |
| csa_boost_phase_margin | at least 55 deg | 72.3 | 79.1 | 69.8 | met |
| tauf | at most 7 us | 1.47 | 1.45 | 1.69 | met |
| rf_hot (MOhm) | at least 40 at fast_hot |  |  | 19.8 | pending |
| frontend_linearity (LSB) | at most 0.5 | 2.19 | 2.17 | 2.62 | pending |
| settle (LSB) | at most 0.25 | 0.027 | 0.016 | 0.001 | met |
| idle (false triggers in 1 ms) | 0 | 0 | 0 | 0 | met |

Design figures that hold no row of their own are listed next, with the run that made each. "CI" is the run above.

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| CSA loop margin with the reset switch closed (deg) | 71.5 | 74.6 | 68.4 | csa_loop, CI, extracted core |
| CSA loop crossing, armed (MHz) | 22.1 | 26.1 | 12.8 | csa_loop, CI, extracted core |
| Rf, small-signal dV/dI (MOhm) | 15.5 | 13.6 | 19.8 | csa_loop, CI, extracted core |
| CSA step against Q/Cf of the schematic | 0.954 | 0.946 | 0.942 | peaking, CI, extracted core |
| hold amplitude (mV/fC) | 58.9 | 52.7 | 64.3 | peaking, CI, extracted core |
| start-up of VGF alone (us) | 24.7 | 33.4 | 26.4 | startup, CI, extracted core |
| idle margin of PDO against the threshold (mV) | 21.2 | 20.7 | 21.6 | idle, CI, extracted core |
| Cf of the drawn core (fF; schematic 100.0 at tt) | 104.1 | 113.9 | 94.3 | cf bench of signoff/csa.toml, CI, extracted core |
| Ctest of the drawn core (fF) | 101.8 | 111.6 | 92.0 | cf bench of signoff/csa.toml, CI, extracted core |

The armed channel's noise trigger rate comes from .noise at the comparator's input node at its trip point, through Rice's formula, because ngspice devices are silent in a transient run. The following table gives the rate at the designed threshold (VTHR 20 mV above the baseline, with the comparator's own offset) from `signoff sim signoff/popsca.toml trigger_noise --corner C` on commit ce8ef94, whose circuits are those of this release (extracted core).

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| noise at the comparator input, rms (mV) | 2.36 | 1.95 | 2.79 |
| distance from baseline to trip point (mV) | 20.4 | 17.2 | 22.5 |
| Rice frequency (kHz) | 861 | 676 | 1026 |
| noise trigger rate at the threshold (1/s) | 5.1e-11 | 7.8e-12 | 6.9e-09 |
| noise trigger rate with the trip point 15 mV above baseline (1/s) | 1.4e-03 | 9.8e-08 | 5.4e-01 |

The ENC by noise source, from A/B runs of the enc bench at the three corners, is recorded in `doc/noise_budget.rst`. The input device's channel and Mf are the two large terms (172 and 149 e at fast_hot on the schematic core). The ENC row is met at every corner, but the aim of 260 e at fast_hot is not reached.

The controller testbench (`bash tb/run_tb.sh`) passed 269 checks with 0 failures in the same CI run.

The CI run on an 8-core machine took 832 s. The nine whole-channel runs of the two code rows go in one wave. The whole-channel bench spends about 90 % of its time in the transistor models, almost all of it in the clocked cycles, because every corner of the clock source is a breakpoint after which ngspice cuts the step. The bench drives CLK through one kit inverter from a source with 0.2 ns edges, integrates with the trapezoidal rule and KLU, starts the clock ten periods before the reset release, and waits 2000 settle cycles, so 25 us of its 37 us are clocked. At tt it took 682 CPU s with one ngspice thread (`signoff sim signoff/popsca.toml channel_mid_trim --corner tt --samples 0`, on the circuits of commit 6b09123, measured with /usr/bin/time). In the CI run it took 86,386 accepted and 5,912 rejected time points with 262,540 Newton iterations (it prints these on every run). The bench of the first cut took 1388 CPU s for 47 us with 185,000 accepted and 45,000 rejected time points.

The rows marked pending stand in `signoff/pending`, with their best figures and the attempts made, together with the parts that are not built yet. CI prints that list. The crossing corners (slow and hot at low supply, fast and cold at high supply, fast and hot at low supply, and the passives skewed against the transistors) are recorded in `doc/crossings.rst`. The injected charge reads 4.09 fC at fast, hot, 1.32 V with wcs passives, over its 2 % window, and stands on the pending list.

The conversion at tt from the CI run is shown below (SHO, PDO, ramp and COMP). PDO is tied to SHO while the channel is armed and tracks the peak after the trigger. The ramp starts from VSTART 100 cycles later, and COMP falls when it passes PDO.

![4 fC conversion at tt](doc/conversion_tt.png)

## 3 Use

The project needs these tools on PATH: ngspice 45 with the XSPICE d_cosim model and `ivlng.so`, Icarus Verilog, KLayout with its Python module, Magic and Netgen (for DRC, LVS and extraction through signoff), Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failed item is on the pending list.

The drawn CSA core, written to `build/layout/csa_core.gds` (the GDS is built, never committed):

    make layout

The 4 fC conversion at typical, with trim 16:

    make conversion

The tests (controller testbench, reset test, measurement tests, then `signoff run` on each configuration in `signoff/`):

    make test

CI runs `bash .ci/run`, which installs what is missing and runs `make test`. CI's wall time on an 8-core machine is given in section 2.

Two longer runs are make targets outside CI, and their results are recorded in `doc/`:

    make noise-budget    # ENC by source from A/B runs of the enc bench, at the three corners
    make crossings       # each block's shortest bench at five crossing corners

RST_N must stay low for at least 10 us after the supply is up, so that the Mf replica and the CSA reach their working point before the reset switch opens. The channel bench releases it at 12 us.

## 4 Documents

- `doc/design_review.rst`: review findings and their cover.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/noise_budget.rst`: ENC by noise source at the three corners.
- `doc/crossings.rst`: block benches at the crossing corners.
