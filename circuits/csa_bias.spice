* ----------------------------------------------------------------------------
* csa_bias.spice  CSA bias mirrors, line filters and Mf sink
* ----------------------------------------------------------------------------
.subckt csa_bias VDD VSS FB IB IBF IBMF RST RSTB VGF NW SG PB CP

* ---------------------------------------------------------------- reset inverter
XINV   RSTB RST  VDD  VSS  sg13g2_inv_1

* ---------------------------------------------------------------- mirrors
* 5 uA reference from the bias block
XMNB   IB   IB   VSS  VSS  sg13_lv_nmos w=1u   l=1u   ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMNP   PBD  IB   VSS  VSS  sg13_lv_nmos w=1u   l=1u   ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* load reference, degenerated as the loads are
XMPB   PBD  PBD  PBS  VDD  sg13_lv_pmos w=4u   l=1u   ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XRPB   VDD  PBS  VDD  rppd w=1u l=77u b=0
XMNQ   CP   IB   VSS  VSS  sg13_lv_nmos w=1u   l=1u   ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* PMOS cascode gate, W/L 4/3
XMPCB  CP   CP   VDD  VDD  sg13_lv_pmos w=2u   l=1.5u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ---------------------------------------------------------------- Mf well
* one 10 um finger of the first cut's input device, so NW tracks IN
XMNW   NW   IB   VSS  VSS  sg13_lv_nmos w=1u   l=1u   ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMPW   NW   NW   VDD  VDD  sg13_lv_pmos w=10u  l=0.5u ng=1  as=3.4p   ad=3.4p   ps=20.7u  pd=20.7u

* ---------------------------------------------------------------- fold sink reference
* One seventieth of the sink with seventy times its resistor, so the sink
* current is set by the resistor ratio.
XMNF   IBF  IBF  SFD  VSS  sg13_lv_nmos w=2u   l=2u   ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XRNF   SFD  VSS  VSS  rppd w=1u l=115u b=0

* ---------------------------------------------------------------- sink gate filter
* Triode stack and 12 pF, bypassed while RST is high so it settles during
* reset. Gate tunnelling of the stack flows into SG, so the stack is kept at
* eight devices. Twenty-eight moved SG by 96 mV at fast_hot, eight by 10 mV.
XMSF1  IBF  VDD  SF1  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF2  SF1  VDD  SF2  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF3  SF2  VDD  SF3  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF4  SF3  VDD  SF4  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF5  SF4  VDD  SF5  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF6  SF5  VDD  SF6  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF7  SF6  VDD  SF7  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF8  SF7  VDD  SG   VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCSF1  SG   VSS  cap_cmim w=45u l=45u
XCSF2  SG   VSS  cap_cmim w=45u l=45u
XCSF3  SG   VSS  cap_cmim w=45u l=45u
XCSF4  SG   VSS  cap_cmim w=45u l=45u
* A transmission gate, because at slow_cold a lone NMOS passing 0.6 V with
* 1.08 V on its gate left SG 60 mV short of IBF after 10 us of reset.
XMSFB  IBF  RST  SG   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSFP  IBF  RSTB SG   VDD  sg13_lv_pmos w=8u   l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* ---------------------------------------------------------------- load gate
* NMOS stack with its gate on VDD. A PMOS stack with its gate on VSS had
* 0.39 V of Vsg at slow_cold and let the gate current of the loads lift PB
* by 79 mV.
XMPF1  PBD  VDD  PF1  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPF2  PF1  VDD  PF2  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPF3  PF2  VDD  PF3  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPF4  PF3  VDD  PF4  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPF5  PF4  VDD  PF5  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPF6  PF5  VDD  PB   VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCPB   PB   VDD  cap_cmim w=36u l=36u
XMPBB  PBD  RSTB PB   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- Mf sink
* 0.375 uA into sixteen stacked units, one stacked unit out: 24 nA for the
* replica, the current at which a 4 fC tail is gone within the 20 us settle
* wait. The upper devices are cascodes, so the lower ones see the same
* drain voltage on both sides whatever VGF does. This matters at fast_hot,
* where the diode sits below 4 Ut and a lone output unit read 53 % high.
XMMD1  MFG  MFG  VSS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMD2  MFG  MFG  VSS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMD3  MFG  MFG  VSS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMD4  MFG  MFG  VSS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMD5  MFG  MFG  VSS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMD6  MFG  MFG  VSS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMD7  MFG  MFG  VSS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMD8  MFG  MFG  VSS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMD9  MFG  MFG  VSS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMD10 MFG  MFG  VSS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMD11 MFG  MFG  VSS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMD12 MFG  MFG  VSS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMD13 MFG  MFG  VSS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMD14 MFG  MFG  VSS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMD15 MFG  MFG  VSS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMD16 MFG  MFG  VSS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMC1  IBMF IBMF MFG  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMC2  IBMF IBMF MFG  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMC3  IBMF IBMF MFG  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMC4  IBMF IBMF MFG  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMC5  IBMF IBMF MFG  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMC6  IBMF IBMF MFG  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMC7  IBMF IBMF MFG  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMC8  IBMF IBMF MFG  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMC9  IBMF IBMF MFG  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMC10 IBMF IBMF MFG  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMC11 IBMF IBMF MFG  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMC12 IBMF IBMF MFG  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMC13 IBMF IBMF MFG  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMC14 IBMF IBMF MFG  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMC15 IBMF IBMF MFG  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMC16 IBMF IBMF MFG  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMMS   MFS  MFG  VSS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* In triode at slow_cold, where VGF sits near MFG. XMMS stays saturated,
* so the current drops by about 2 %.
XMMK   VGF  IBMF MFS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* sets the replica pole near a few us together with XCGC and the gates
XCVGF  VGF  VDD  cap_cmim w=26u l=26u
* Mf's gate coupling, 0.8 pF from FB. A step on OUT moves VGF by a share of
* it at once, so Mf's forward current rises as its reverse current dies and
* its restoring current stays near linear over the 80 mV of 8 fC, where
* alone it saturates at I_R. Against 1 pF on VDD, 0.25, 0.4, 0.6 and 0.8 pF
* gave front-end errors of 1.39, 0.81, 0.20 and 0.48 LSB at tt (2.18
* without); 0.6 pF left 1.04 LSB at fast_hot, 0.8 pF 0.71 at slow_cold.
XCGC   FB   VGF  cap_cmim w=23u l=23u

* ---------------------------------------------------------------- VGF pull-down
* About 150 nA from IB while RST is high. VGF rides up with VDD on XCVGF,
* and the replica's sink alone is too weak to bring it down soon after
* power-up.
* VGF ends the reset some 80 mV low, and the replica lifts it back within a
* few us of the release.
* Thick oxide, because the thin-oxide switch passed 4.5 nA into the
* replica at fast_hot with its gate at VSS.
XMVS   VGF  RST  VGR  VSS  sg13_hv_nmos w=0.3u l=1u   ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMVR   VGR  IB   VSS  VSS  sg13_lv_nmos w=0.3u l=10u  ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------------------------------------------------------- wire loads
cw_sg   SG   VSS  10f
cw_nw   NW   VSS  10f
cw_pb   PB   VSS  10f
cw_vgf  VGF  VSS  30f
.ends csa_bias
