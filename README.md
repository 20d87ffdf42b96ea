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

The table below gives each figure with the run that made it. Every figure is from the schematic with estimated wire loads (no layout exists yet) and from `signoff run signoff/popsca.toml` in CI unless the run column says otherwise.

RESULTS_TABLE

Rows that are not met, and parts not built yet, stand in `signoff/pending`, which CI prints.

## 3 Use

The project needs these tools on PATH: ngspice 45 with the XSPICE d_cosim model and `ivlng.so`, Icarus Verilog, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failed item is on the pending list.

The 4 fC conversion at typical, with trim 16:

    make conversion

The tests (controller testbench, reset test, measurement tests, then `signoff run` on each configuration in `signoff/`):

    make test

CI runs `bash .ci/run`, which installs what is missing and runs `make test`. CI's wall time on an 8-core machine is given in section 2.

## 4 Documents

- `doc/design_review.rst`: review findings and their cover.
- `doc/failures.rst`: design failures met, with cause and fix.
