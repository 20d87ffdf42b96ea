# Popsca

Popsca is a self-calibrating charge readout channel for a particle-detector chip in space, built in IHP SG13G2 with sg13_lv MOS at 1.2 V. A charge-sensitive amplifier (CSA), a CR-RC shaper with 500 ns peaking, a peak detect-and-hold (PDH) and a trimmed Wilkinson ramp converter turn a silicon-detector pulse of up to 8 fC into an 8-bit code. A SystemVerilog controller sequences each conversion. The channel is specified for 1.08 to 1.32 V and -40 to 85 C, with an equivalent noise charge under 300 electrons.

This release is the first transistor cut. Every analog block is transistors on the kit, the controller runs in ngspice through d_cosim with Icarus, and nothing is drawn yet.

## 1 Block diagram

```
 detector        csa             shaper              pdh          comparator
 3p+2p, 1nA  IN ─[>─Cf,Mf,rst]─OUT─[buf─CR-RC]─SHO─[peak/hold]─PDO─(+)      ┐
     TP ─Ctest─┘    ▲                                        ramp ─(−)─┴─COMP─► controller
  inject ◄── INJ   bias ◄── IREF        ramp ◄── TRIM[4:0], RAMP_RUN, RAMP_ARM
```

The input PMOS is sized by capacitive matching against the 5.1 pF of detector, wiring and Cf (`make sizing` prints the ENC terms against W). Its gate capacitance is 1.7 pF, near a third of that, at L = 0.5 um and 328 uA.

## 2 Results

Every figure is from the schematic with estimated wire loads, because no layout exists yet. The figures of the first table come from `signoff run signoff/popsca.toml` in the CI run of this release (`bash .ci/run` in a fresh clone with an empty HOME), which ended SIGNOFF OPEN.

The rows below are the specification's limits and the project's own injection row.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| code_4fc_mid_trim (4 fC, trim 16) | 108 to 148 | 134 | | | met |
| code_4fc_mid_trim_mismatch (8 samples) | 108 to 148 | 127 to 140 | | | met |
| power (transistors only) | at most 1.3 mW | 0.71 mW | | | met |
| enc | at most 300 e | 317 | 247 | 435 | pending |
| enc_stretch | at most 180 e at tt | 317 | | | stretch, missed |
| peaking_time | 375 to 625 ns | 486 | 612 | 402 | met |
| csa_phase_margin | at least 55 deg | 75.9 | 70.1 | 74.6 | met |
| shaper_phase_margin | at least 55 deg | 73.9 | 87.6 | 67.7 | met |
| pdh_phase_margin | at least 45 deg | 59.4 | 64.5 | 56.0 | met |
| startup | at most 50 us | 28.6 | not settled | not settled | pending |
| inject_charge (own row) | 3.92 to 4.08 fC | 4.02 | 3.96 | 4.05 | met |
| reset_unknown_outputs | 0 | 0 | | | met |
| code_4fc_trimmed, model_agreement, cal_error, inl, logic and flow rows | | | | | pending, not built |

Design figures that hold no row of their own are listed next, with the run that made each.

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| CSA step against Q/Cf | 0.996 | 0.992 | 0.992 | peaking, CI |
| hold amplitude (mV/fC) | 63.6 | 59.1 | 69.4 | peaking, CI |
| Rf, Mf at 1 nA (MOhm) | 23.1 | 55.3 | 10.9 | csa_loop, CI |
| ramp slope at trim 16 (V/us) | 0.221 | 0.189 | 0.261 | `signoff sim` of the ramp bench |
| comparator delay at 0.6 V (ns) | 13.8 | 23.7 | 7.1 | `signoff sim` of the comparator bench |
| ENC of the input device alone, from its operating point (e) | 210 | | | `make sizing` |
| controller testbench | 269 passed, 0 failed | | | `bash tb/run_tb.sh`, CI |

The ramp, comparator and pdh_hold benches hold no row, so `signoff run` does not run them.

The CI run on an 8-core machine took 1604 s (27 minutes), most of it in the nine whole-channel runs of the code rows (about 25 CPU minutes each, with the co-simulated clock taking most of it). This is just within the 30 minutes that CI aims at.

Rows that are not met, and parts not built yet, stand in `signoff/pending`, which CI prints.

The conversion at tt from that run is shown below (SHO, PDO, ramp and COMP). PDO is tied to SHO while the channel is armed and tracks the peak after the trigger. The ramp starts from VSTART 100 cycles later and COMP falls when it passes PDO.

![4 fC conversion at tt](doc/conversion_tt.png)

## 3 Use

The project needs these tools on PATH: ngspice 45 with the XSPICE d_cosim model and `ivlng.so`, Icarus Verilog, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failed item is on the pending list.

The 4 fC conversion at typical, with trim 16:

    make conversion

The tests (controller testbench, reset test, measurement tests, then `signoff run` on each configuration in `signoff/`):

    make test

CI runs `bash .ci/run`, which installs what is missing and runs `make test`. CI's wall time on an 8-core machine is given in section 2.

RST_N must stay low for at least 10 us after the supply is up, so that the Mf replica and the CSA reach their working point before the reset switch opens. The channel bench releases it at 12 us.

## 4 Documents

- `doc/design_review.rst`: review findings and their cover.
- `doc/failures.rst`: design failures met, with cause and fix.
