* ----------------------------------------------------------------------------
* comparator.spice  two-stage continuous-time comparator
* ----------------------------------------------------------------------------

.subckt comparator VDD VSS INP INN COMP IB

* ------------------------------------------------------------ bias
* 5 uA reference diode, L 2 um for mirror accuracy
XMB    IB    IB    VSS   VSS   sg13_lv_nmos w=4u  l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
* NMOS pair tail, 1.5 times the reference (7.5 uA) for the top of the range
XMTN   TAILN IB    VSS   VSS   sg13_lv_nmos w=6u  l=2u   ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* sink for the PMOS reference (5 uA)
XMRP   PB    IB    VSS   VSS   sg13_lv_nmos w=4u  l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
* PMOS reference diode, wide for a small Vsg at slow_cold
XMPB   PB    PB    VDD   VDD   sg13_lv_pmos w=8u  l=1u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* PMOS pair tail (5 uA)
XMTP   TAILP PB    VDD   VDD   sg13_lv_pmos w=8u  l=1u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------ NMOS input pair
* moderate inversion at 3.75 uA, covers the upper common mode
XMN1   DA1   INP   TAILN VSS   sg13_lv_nmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN2   DA2   INN   TAILN VSS   sg13_lv_nmos w=8u  l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* diode loads, L 2 um so the copies hold their ratio
XMDA1  DA1   DA1   VDD   VDD   sg13_lv_pmos w=4u  l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMDA2  DA2   DA2   VDD   VDD   sg13_lv_pmos w=4u  l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ------------------------------------------------------------ PMOS input pair
* The pair well goes to VDD, not to TAILP. A well tied to TAILP follows
* the lower input and couples it onto the other gate, which is PDO.
XMP1   DB1   INP   TAILP VDD   sg13_lv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMP2   DB2   INN   TAILP VDD   sg13_lv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* diode loads, L 2 um so the copies hold their ratio
XMDB1  DB1   DB1   VSS   VSS   sg13_lv_nmos w=2u  l=2u   ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMDB2  DB2   DB2   VSS   VSS   sg13_lv_nmos w=2u  l=2u   ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* ------------------------------------------------------------ turnarounds
* 1:1 copies of the INP-side currents, so both pairs reach O2 in both senses
XMTA   DT1   DA1   VDD   VDD   sg13_lv_pmos w=4u  l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMTD1  DT1   DT1   VSS   VSS   sg13_lv_nmos w=2u  l=2u   ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMTB   DT2   DB1   VSS   VSS   sg13_lv_nmos w=2u  l=2u   ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMTD2  DT2   DT2   VDD   VDD   sg13_lv_pmos w=4u  l=2u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ------------------------------------------------------------ summing output
* 1:2 mirrors double the output current for a faster swing on O2
XMUP1  O2    DA2   VDD   VDD   sg13_lv_pmos w=8u  l=2u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMUP2  O2    DT2   VDD   VDD   sg13_lv_pmos w=8u  l=2u   ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* The pull-down copies are 1:1.7, not 1:2. This cancels the 9 mV
* systematic offset that the drain-voltage mismatch of the copies gives at
* the inverter threshold, and with it about 40 ns of delay.
XMDN1  O2    DB2   VSS   VSS   sg13_lv_nmos w=3.4u l=2u   ng=1 as=1.16p ad=1.16p ps=7.48u  pd=7.48u
XMDN2  O2    DT1   VSS   VSS   sg13_lv_nmos w=3.4u l=2u   ng=1 as=1.16p ad=1.16p ps=7.48u  pd=7.48u

* ------------------------------------------------------------ output
* kit inverter, COMP high when INP is above INN
XINV   COMP  O2    VDD   VSS   sg13g2_inv_1

* ------------------------------------------------------------ wire loads
cw_o2   O2    VSS  5f
cw_inp  INP   VSS  5f
cw_inn  INN   VSS  5f
cw_comp COMP  VSS  10f

.ends comparator
