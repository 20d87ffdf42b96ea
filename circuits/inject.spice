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
* 5 uA reference: 1/5 in the NMOS mirror, then 44/96 in the PMOS mirror.
* The 4 % above 0.44 uA makes up for the wire and switch load on TP and for
* the bias output at the stacked diode's level. 22/48 read 4.11 fC at
* fast_hot once Ctest was drawn, and the same ratio with twice the fingers
* reads 1 % less, inside the 2 % window at every corner.
* reference diode, five 1 um fingers
XMND   IBL    IBL    VSS VSS sg13_lv_nmos w=5u  l=2u ng=5  as=1.0p  ad=1.0p  ps=12u  pd=12u
* stacked diode sets the cascode gate one Vgs above
XMNDC  IB     IB     IBL VSS sg13_lv_nmos w=5u  l=2u ng=5  as=1.0p  ad=1.0p  ps=12u  pd=12u
* one finger, 1 uA
XMNM   NC     IBL    VSS VSS sg13_lv_nmos w=1u  l=2u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascode holds the mirror drain at the diode level; 18 % error without it
XMNC   PD     IB     NC  VSS sg13_lv_nmos w=1u  l=2u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PMOS diode, 96 fingers; L 4 um for matching
XMPD   PD     PD     VDD VDD sg13_lv_pmos w=96u l=4u ng=96 as=19.2p ad=19.2p ps=232u pd=232u
* 44 fingers, 0.46 uA
XMPO   SRC    PD     VDD VDD sg13_lv_pmos w=44u l=4u ng=44 as=8.8p  ad=8.8p  ps=106u pd=106u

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
