* ----------------------------------------------------------------------------
* ramp.spice  trimmed cascoded current ramp for the Wilkinson ADC
* ----------------------------------------------------------------------------

.subckt ramp VDD VSS RAMP VTHR VSTART ARM RUN T0 T1 T2 T3 T4 IB

* ------------------------------------------------------------ reference
* 5 uA reference diode, five 2 um fingers, L 4 um against DIBL
XMB    IB    IB    VSS   VSS   sg13_lv_nmos w=10u  l=4u ng=5 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u
* 1.1 uA sinks for the source and cascode references. W is set on the
* trim-16 slope at tt, because the single finger copies IB about 20 % high.
XMR1   PB    IB    VSS   VSS   sg13_lv_nmos w=1.92u l=4u ng=1 as=0.653p ad=0.653p ps=4.52u  pd=4.52u
XMR2   PC    IB    VSS   VSS   sg13_lv_nmos w=1.92u l=4u ng=1 as=0.653p ad=0.653p ps=4.52u  pd=4.52u
* reference leg, equal to the trim-16 current (200 units of 0.5 um)
XMPB   NREF  PB    VDD   VDD   sg13_lv_pmos w=100u l=2u ng=8 as=34p    ad=34p    ps=200.7u pd=200.7u
XMPBC  PB    PC    NREF  VDD   sg13_lv_pmos w=100u l=1u ng=8 as=34p    ad=34p    ps=200.7u pd=200.7u
* narrow diode, sets about 0.12 V across the sources for slow_cold headroom
XMPCB  PC    PC    VDD   VDD   sg13_lv_pmos w=3.6u l=2u ng=1 as=1.224p ad=1.224p ps=7.88u  pd=7.88u

* ------------------------------------------------------------ fixed source
* 152 units, 76 % of the trim-16 current
XMSF   NF    PB    VDD   VDD   sg13_lv_pmos w=76u  l=2u ng=8 as=25.84p ad=25.84p ps=152.7u pd=152.7u
XMCF   RAMP  PC    NF    VDD   sg13_lv_pmos w=76u  l=1u ng=8 as=25.84p ad=25.84p ps=152.7u pd=152.7u

* ------------------------------------------------------------ trim sources
* T4..T0 carry 48, 24, 12, 6 and 3 units, 1.5 % per trim step
XMS4   NS4   PB    VDD   VDD   sg13_lv_pmos w=24u  l=2u ng=4 as=8.16p  ad=8.16p  ps=48.68u pd=48.68u
XMC4   ND4   PC    NS4   VDD   sg13_lv_pmos w=24u  l=1u ng=4 as=8.16p  ad=8.16p  ps=48.68u pd=48.68u
XMS3   NS3   PB    VDD   VDD   sg13_lv_pmos w=12u  l=2u ng=2 as=4.08p  ad=4.08p  ps=24.68u pd=24.68u
XMC3   ND3   PC    NS3   VDD   sg13_lv_pmos w=12u  l=1u ng=2 as=4.08p  ad=4.08p  ps=24.68u pd=24.68u
XMS2   NS2   PB    VDD   VDD   sg13_lv_pmos w=6u   l=2u ng=1 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
XMC2   ND2   PC    NS2   VDD   sg13_lv_pmos w=6u   l=1u ng=1 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
XMS1   NS1   PB    VDD   VDD   sg13_lv_pmos w=3u   l=2u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XMC1   ND1   PC    NS1   VDD   sg13_lv_pmos w=3u   l=1u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XMS0   NS0   PB    VDD   VDD   sg13_lv_pmos w=1.5u l=2u ng=1 as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XMC0   ND0   PC    NS0   VDD   sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u

* ------------------------------------------------------------ trim switches
* Series transmission gates carry at most 0.5 uA, so their drop stays in
* the millivolts. The trim code is static during a conversion.
XIT4   T4N   T4    VDD   VSS   sg13g2_inv_1
XIT3   T3N   T3    VDD   VSS   sg13g2_inv_1
XIT2   T2N   T2    VDD   VSS   sg13g2_inv_1
XIT1   T1N   T1    VDD   VSS   sg13g2_inv_1
XIT0   T0N   T0    VDD   VSS   sg13g2_inv_1
* minimum-size gates, on-resistance under 20 kOhm across the ramp range
XMN4   ND4   T4    RAMP  VSS   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4   ND4   T4N   RAMP  VDD   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN3   ND3   T3    RAMP  VSS   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3   ND3   T3N   RAMP  VDD   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2   ND2   T2    RAMP  VSS   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2   ND2   T2N   RAMP  VDD   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1   ND1   T1    RAMP  VSS   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1   ND1   T1N   RAMP  VDD   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN0   ND0   T0    RAMP  VSS   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP0   ND0   T0N   RAMP  VDD   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------ ramp capacitor
* 5 pF cap_cmim, 1.1 uA at trim 16 gives 0.22 V/us
XCR    RAMP  VSS   cap_cmim w=57.7u l=57.7u

* ------------------------------------------------------------ level switches
* Wide gates, because the ramp current keeps flowing through the closed
* switch and its drop shifts the rest level.
XIA    ARMN  ARM   VDD   VSS   sg13g2_inv_1
XMAN   VTHR  ARM   RAMP  VSS   sg13_lv_nmos w=10u  l=0.13u ng=2 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMAP   VTHR  ARMN  RAMP  VDD   sg13_lv_pmos w=20u  l=0.13u ng=4 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
XNS    STEN  ARM   RUN   VDD   VSS   sg13g2_nor2_1
XIS    STENN STEN  VDD   VSS   sg13g2_inv_1
XMSN   VSTART STEN  RAMP  VSS  sg13_lv_nmos w=10u  l=0.13u ng=2 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMSP   VSTART STENN RAMP  VDD  sg13_lv_pmos w=20u  l=0.13u ng=4 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u

* ------------------------------------------------------------ wire loads
cw_ramp RAMP  VSS  30f
cw_pb   PB    VSS  20f
cw_pc   PC    VSS  20f

.ends ramp
