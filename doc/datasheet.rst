.. ---------------------------------------------------------------------------
.. datasheet.rst  Popsca charge readout channel datasheet
.. ---------------------------------------------------------------------------

Popsca self-calibrating charge readout channel
==============================================

1 Design
--------

Popsca converts the charge of one silicon-detector electrode into an 8-bit
code. It is built in IHP SG13G2 with sg13_lv MOS at 1.2 V. A PMOS-input
folded-cascode charge-sensitive amplifier (CSA) integrates the charge on
Cf = 0.1 pF with a triode PMOS feedback element Mf biased from a replica. A
buffered CR-RC shaper with 500 ns peaking, an OTA peak detect-and-hold
(PDH) and a Wilkinson converter follow. The converter counts 100 MHz clock
cycles while a cascoded current ramp with a 5-bit trim rises from VSTART
to the held level. One two-stage comparator serves as trigger and as
Wilkinson comparator. A SystemVerilog controller sequences each conversion
and, at start-up, trims the ramp slope by a binary search on an on-chip
4 fC test charge.

The input PMOS (1040 um / 0.3 um) is sized by capacitive matching against
the 5.1 pF of detector, wiring and Cf. Its gate capacitance is 1.19 pF at
335 uA.

::

   detector        csa             shaper              pdh          comparator
   3p+2p, 1nA  IN -[>-Cf,Mf,rst]-OUT-[buf-CR-RC]-SHO-[peak/hold]-PDO-(+)      +
       TP -Ctest-+    ^                                        ramp -(-)--+-COMP-> controller
    inject <-- INJ   bias <-- IREF        ramp <-- TRIM[4:0], RAMP_RUN, RAMP_ARM

Every figure below names the run that made it and the view it was taken
on. "Extracted" means that the CSA core (amplifier, Mf, Cf, Ctest and the
reset switch) is its extracted layout (capacitance only) and the other
blocks are schematic with estimated wire loads. "Model" means the
real-number model of section 12, with parameters from block runs at the
same corner on the extracted core.

2 Pins
------

The channel's pins are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 10 50

   * - pin
     - type
     - function
   * - VDD, VSS
     - supply
     - 1.2 V supply and ground
   * - IN
     - analog input
     - detector electrode; signal charge and leakage flow into IN
   * - IREF
     - analog input
     - 10 uA reference current, sunk by the channel
   * - VBL
     - analog input
     - shaper and PDH baseline, 0.35 V
   * - VTHR
     - analog input
     - ramp level while armed and trigger threshold, VBL + 20 mV
   * - VSTART
     - analog input
     - ramp level at conversion start, VBL - 30 mV
   * - VCAL
     - analog input
     - rest level of the test plate, 0.60 V
   * - CLK
     - logic input
     - 100 MHz conversion clock
   * - RST_N
     - logic input
     - reset, active low; must stay low for at least 10 us after the supply
       is up
   * - CAL_EN
     - logic input
     - high to run the trim search after reset
   * - TRIM_SET[4:0]
     - logic input
     - trim code used while CAL_EN is low
   * - CODE[7:0]
     - logic output
     - code of the last conversion, 255 at saturation
   * - VALID
     - logic output
     - one-cycle pulse when CODE is new
   * - CAL_BUSY
     - logic output
     - high while the trim search runs; codes shown then are trials
   * - CAL_PINNED
     - logic output
     - high when the search ended at trim 0 or 31

3 Operating conditions
----------------------

The channel is specified over the conditions below. The sign-off corners
combine them as tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs
passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives).

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
   * - supply (V)
     - 1.08
     - 1.20
     - 1.32
   * - temperature (C)
     - -40
     - 27
     - 85
   * - input charge (fC)
     - 0
     -
     - 8
   * - detector and wiring capacitance (pF)
     -
     - 5
     -
   * - detector leakage (nA)
     -
     - 1
     -
   * - clock (MHz)
     -
     - 100
     -

4 Conversion sequence
---------------------

Armed, the ramp waits at VTHR and PDO is tied to SHO. COMP rises when PDO
passes VTHR, and the synchronised level is the trigger. The PDH is then
released to track the peak and the ramp moves to VSTART. After 100 cycles
the PDH holds, the ramp runs and cycles are counted until COMP falls,
saturating at 255. The ramp returns to VTHR at once, PDO is tied to SHO
again 20 cycles later, and the channel re-arms after 50 cycles. A watchdog
ends any conversion state that outlasts 400 cycles.

After reset the CSA reset switch is closed while RST_N is low, and the
controller waits 2000 cycles after releasing it before it arms or
calibrates. With CAL_EN high each of the five trials releases the test
plate, raises INJ for 10 cycles 500 cycles later, converts the test
charge, returns the plate to VCAL and waits 2000 cycles. A trial keeps its
bit when the code is above 128. One verifying conversion ends the search.

@RESULTS@
