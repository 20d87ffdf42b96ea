* ----------------------------------------------------------------------------
* pdh.spice  OTA peak detect-and-hold with PMOS charger
* ----------------------------------------------------------------------------

.subckt pdh VDD VSS SHO PDO FB RST HOLD IB

* ------------------------------------------------------------ bias
* 5 uA reference diode, L 2 um for mirror accuracy
XMB    IB    IB    VSS   VSS   sg13_lv_nmos w=4u  l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
* NMOS pair tail, 1:1 with the reference (5 uA)
XMTN   TAILN IB    VSS   VSS   sg13_lv_nmos w=4u  l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
* sink for the PMOS reference (5 uA)
XMRP   PB    IB    VSS   VSS   sg13_lv_nmos w=4u  l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
* PMOS reference diode, wide for a small Vsg at slow_cold
XMPB   PB    PB    VDD   VDD   sg13_lv_pmos w=8u  l=1u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* PMOS pair tail (5 uA)
XMTP   TAILP PB    VDD   VDD   sg13_lv_pmos w=8u  l=1u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------ NMOS input pair
* moderate inversion at 2.5 uA, covers the upper common mode
XMN1   DA1   SHO   TAILN VSS   sg13_lv_nmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN2   DA2   FB    TAILN VSS   sg13_lv_nmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* diode loads, L 2 um for mirror accuracy
XMDA1  DA1   DA1   VDD   VDD   sg13_lv_pmos w=4u  l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMDA2  DA2   DA2   VDD   VDD   sg13_lv_pmos w=4u  l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ------------------------------------------------------------ PMOS input pair
* The pair well goes to VDD, not to TAILP. A well tied to TAILP follows
* SHO down after the peak and drags the held PDO with it through the FB
* gate. W 8 um halves the overlap coupling that remains.
XMP1   DB1   SHO   TAILP VDD   sg13_lv_pmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2   DB2   FB    TAILP VDD   sg13_lv_pmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* diode loads, L 2 um for mirror accuracy
XMDB1  DB1   DB1   VSS   VSS   sg13_lv_nmos w=2u  l=2u   ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMDB2  DB2   DB2   VSS   VSS   sg13_lv_nmos w=2u  l=2u   ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* ------------------------------------------------------------ turnarounds
* 1:1 copies of the SHO-side currents
XMTA   DT1   DA1   VDD   VDD   sg13_lv_pmos w=4u  l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMTD1  DT1   DT1   VSS   VSS   sg13_lv_nmos w=2u  l=2u   ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMTB   DT2   DB1   VSS   VSS   sg13_lv_nmos w=2u  l=2u   ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMTD2  DT2   DT2   VDD   VDD   sg13_lv_pmos w=4u  l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ------------------------------------------------------------ summing output
* Copies at twice the diode size pull GATE closer to VDD after the peak,
* where they leave saturation, so the charger turns off fully. The
* pull-down copies are 1:1.7, which cancels the systematic offset of
* their drain-voltage mismatch.
XMUP1  GATE  DA2   VDD   VDD   sg13_lv_pmos w=8u  l=2u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMUP2  GATE  DT2   VDD   VDD   sg13_lv_pmos w=8u  l=2u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMDN1  GATE  DB2   VSS   VSS   sg13_lv_nmos w=3.35u l=2u  ng=1 as=1.139p ad=1.139p ps=7.38u  pd=7.38u
XMDN2  GATE  DT1   VSS   VSS   sg13_lv_nmos w=3.35u l=2u  ng=1 as=1.139p ad=1.139p ps=7.38u  pd=7.38u

* ------------------------------------------------------------ charger
* The OTA output current runs through a diode and is copied at half
* scale onto the hold capacitor. The diode keeps GATE at low impedance,
* so the hold capacitor is the only integrator in the loop.
XMD    GATE  GATE  VDD   VDD   sg13_lv_pmos w=1u  l=1u   ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
* half the diode W/L, long L for low leakage with GATE at VDD
XMC    PDO   GATE  VDD   VDD   sg13_lv_pmos w=1u  l=2u   ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
* 1.5 pF hold capacitor, 4 us droop under 1 mV for 375 pA of leakage
XCH    PDO   VSS   cap_cmim w=31.6u l=31.6u

* ------------------------------------------------------------ hold
* 4 um / 0.13 um pulls GATE to VDD against the full 20 uA OTA sink
XIH    HOLDN HOLD  VDD   VSS   sg13g2_inv_1
XMH    GATE  HOLDN VDD   VDD   sg13_lv_pmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ------------------------------------------------------------ reset
* minimum-length transmission gate, both halves reverse biased in hold
XIR    RSTN  RST   VDD   VSS   sg13g2_inv_1
XMRN   SHO   RST   PDO   VSS   sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMRP2  SHO   RSTN  PDO   VDD   sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* ------------------------------------------------------------ wire loads
cw_sho  SHO   VSS  10f
cw_pdo  PDO   VSS  20f
cw_fb   FB    VSS  5f
cw_gate GATE  VSS  5f

.ends pdh
