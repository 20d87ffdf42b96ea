* ----------------------------------------------------------------------------
* inject.spice  gated IREF charge into Cx for the test step
* ----------------------------------------------------------------------------
.subckt inject VDD VSS TP VCAL INJ TPRST IB

* ---------------------------------------------------------------- control
* inverted controls for the switches
XINVI  INJB   INJ    VDD VSS sg13g2_inv_1
XINVR  TPRSTB TPRST  VDD VSS sg13g2_inv_1

* ---------------------------------------------------------------- current
* The charge is I*t*Ctest/(Cx+Ctest+Cw), so I is set to 0.46 uA from the
* 5 uA reference: 1/5 in the NMOS mirror, then 44/97 in the PMOS mirror.
* The 3 % above 0.44 uA makes up for the wire and switch load on TP and for
* the bias output at the stacked diode's level. Every mirror device is
* 16 um long, because the test charge sets the calibrated gain and its
* mismatch goes straight into the 4 fC code: at L 2 um the one-finger NMOS
* output gave 6 % sigma over eight samples.
* reference diode, five 8 um fingers
XMND   IBL    IBL    VSS VSS sg13_lv_nmos w=40u l=16u ng=5  as=8.0p  ad=8.0p  ps=82u   pd=82u
* stacked diode sets the cascode gate one Vgs above
XMNDC  IB     IB     IBL VSS sg13_lv_nmos w=40u l=16u ng=5  as=8.0p  ad=8.0p  ps=82u   pd=82u
* one 8 um finger, 1 uA
XMNM   NC     IBL    VSS VSS sg13_lv_nmos w=8u  l=16u ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u
* cascode holds the mirror drain at the diode level; 18 % error without it
XMNC   PD     IB     NC  VSS sg13_lv_nmos w=8u  l=16u ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u
* PMOS diode, 97 fingers; 96 read 1.1 % high at every corner
XMPD   PD     PD     VDD VDD sg13_lv_pmos w=97u l=16u ng=97 as=19.4p ad=19.4p ps=234u pd=234u
* 44 fingers, 0.46 uA
XMPO   SRC    PD     VDD VDD sg13_lv_pmos w=44u l=16u ng=44 as=8.8p  ad=8.8p  ps=106u pd=106u

* ---------------------------------------------------------------- steering
* The mirror runs all the time and is steered, so the pulse starts at full
* current and the source node does not slew when INJ rises.
* minimum switch to TP, for little charge injection
XMSP   TP     INJB   SRC VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* dump switch into VCAL while INJ is low, so SRC stays near the plate level
XMSD   VCAL   INJ    SRC VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---------------------------------------------------------------- Cx
* ten Ctest cells of two 50 fF units each, the unit of Cf and Ctest
XCX1   TP     VSS    cap_cmim w=5.72u l=5.72u
XCX2   TP     VSS    cap_cmim w=5.72u l=5.72u
XCX3   TP     VSS    cap_cmim w=5.72u l=5.72u
XCX4   TP     VSS    cap_cmim w=5.72u l=5.72u
XCX5   TP     VSS    cap_cmim w=5.72u l=5.72u
XCX6   TP     VSS    cap_cmim w=5.72u l=5.72u
XCX7   TP     VSS    cap_cmim w=5.72u l=5.72u
XCX8   TP     VSS    cap_cmim w=5.72u l=5.72u
XCX9   TP     VSS    cap_cmim w=5.72u l=5.72u
XCX10  TP     VSS    cap_cmim w=5.72u l=5.72u
XCX11  TP     VSS    cap_cmim w=5.72u l=5.72u
XCX12  TP     VSS    cap_cmim w=5.72u l=5.72u
XCX13  TP     VSS    cap_cmim w=5.72u l=5.72u
XCX14  TP     VSS    cap_cmim w=5.72u l=5.72u
XCX15  TP     VSS    cap_cmim w=5.72u l=5.72u
XCX16  TP     VSS    cap_cmim w=5.72u l=5.72u
XCX17  TP     VSS    cap_cmim w=5.72u l=5.72u
XCX18  TP     VSS    cap_cmim w=5.72u l=5.72u
XCX19  TP     VSS    cap_cmim w=5.72u l=5.72u
XCX20  TP     VSS    cap_cmim w=5.72u l=5.72u

* ---------------------------------------------------------------- plate reset
* transmission gate to VCAL, both halves 1 um for a few kOhm
XMRN   TP     TPRST  VCAL VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP   TP     TPRSTB VCAL VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- wire loads
cw_tp   TP     VSS    20f
cw_src  SRC    VSS    5f
cw_pd   PD     VSS    5f
.ends inject
