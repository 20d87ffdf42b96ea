* ----------------------------------------------------------------------------
* bias.spice  reference mirrors and Mf gate replica
* ----------------------------------------------------------------------------
.subckt bias VDD VSS IREF VGF IB_CSA IB_SHP IB_PDH IB_RMP IB_CMP IB_INJ

* ---------------------------------------------------------------- reference
* 10 uA diode. L 10 um because at L 2 um the outputs moved 3 % between
* 0.35 V and 0.75 V on the receiving diode at slow_cold.
XMPR   IREF IREF VDD  VDD  sg13_lv_pmos w=40u  l=10u ng=2 as=13.6p ad=7.6p  ps=41.4u pd=0.76u

* ---------------------------------------------------------------- block currents
* 5 uA sources, half the reference width
XMPC   IB_CSA IREF VDD VDD sg13_lv_pmos w=20u  l=10u ng=1 as=6.8p  ad=6.8p  ps=40.7u pd=40.7u
XMPS   IB_SHP IREF VDD VDD sg13_lv_pmos w=20u  l=10u ng=1 as=6.8p  ad=6.8p  ps=40.7u pd=40.7u
XMPP   IB_PDH IREF VDD VDD sg13_lv_pmos w=20u  l=10u ng=1 as=6.8p  ad=6.8p  ps=40.7u pd=40.7u
XMPA   IB_RMP IREF VDD VDD sg13_lv_pmos w=20u  l=10u ng=1 as=6.8p  ad=6.8p  ps=40.7u pd=40.7u
XMPK   IB_CMP IREF VDD VDD sg13_lv_pmos w=20u  l=10u ng=1 as=6.8p  ad=6.8p  ps=40.7u pd=40.7u
XMPI   IB_INJ IREF VDD VDD sg13_lv_pmos w=20u  l=10u ng=1 as=6.8p  ad=6.8p  ps=40.7u pd=40.7u

* ---------------------------------------------------------------- replica sinks
* 2.5 uA into the NMOS reference
XMPN   NREF IREF VDD  VDD  sg13_lv_pmos w=10u  l=10u ng=1 as=3.4p  ad=3.4p  ps=20.7u pd=20.7u
* Near weak inversion and long, so the VGF sink still holds its current at
* the 50 mV where VGF sits at slow_cold, with little DIBL.
XMNR   NREF NREF VSS  VSS  sg13_lv_nmos w=20u  l=4u  ng=2 as=6.8p  ad=3.8p  ps=21.4u pd=0.76u
* replica input device current, 3/4 of the diode
XMNA   VREP NREF VSS  VSS  sg13_lv_nmos w=15u  l=4u  ng=2 as=5.1p  ad=2.85p ps=16.4u pd=0.76u
* Mf replica current, sets Rf 44 MOhm at slow_cold
XMNF   VGF  NREF VSS  VSS  sg13_lv_nmos w=1.4u l=4u  ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u

* ---------------------------------------------------------------- input replica
* Same finger and current density as the CSA input device (10 um, 0.5 uA/um),
* so VREP sits one input Vsg below VDD at every corner.
XMPI0  VREP VREP VDD  VDD  sg13_lv_pmos w=5u   l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* ---------------------------------------------------------------- Mf replica
* Eight 3u/10u devices, 20 times the Mf width, diode connected.
* The well is tied to VREP, as the Mf well is tied to IN, to avoid body effect.
XMF1   RF1  VGF  VREP VREP sg13_lv_pmos w=3u   l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMF2   RF2  VGF  RF1  VREP sg13_lv_pmos w=3u   l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMF3   RF3  VGF  RF2  VREP sg13_lv_pmos w=3u   l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMF4   RF4  VGF  RF3  VREP sg13_lv_pmos w=3u   l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMF5   RF5  VGF  RF4  VREP sg13_lv_pmos w=3u   l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMF6   RF6  VGF  RF5  VREP sg13_lv_pmos w=3u   l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMF7   RF7  VGF  RF6  VREP sg13_lv_pmos w=3u   l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMF8   VGF  VGF  RF7  VREP sg13_lv_pmos w=3u   l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ---------------------------------------------------------------- wire loads
cw_iref IREF VSS 30f
cw_vgf  VGF  VSS 40f
cw_vrep VREP VSS 10f
.ends bias
