* ----------------------------------------------------------------------------
* shaper.spice  buffered active CR-RC shaper, 500 ns peaking
* ----------------------------------------------------------------------------
.subckt shaper VDD VSS OUT SHO FB VBL IB

* ---------------------------------------------------------------- bias
* 5 uA reference from the bias block
XMND   IB   IB   VSS  VSS  sg13_lv_nmos w=2u  l=2u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 5 uA into the PMOS reference
XMNM   PB   IB   VSS  VSS  sg13_lv_nmos w=2u  l=2u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS reference, L 1 um to match the tail and load
XMPD   PB   PB   VDD  VDD  sg13_lv_pmos w=4u  l=1u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---------------------------------------------------------------- input buffer
* Source follower so that the CSA sees no Cd. Weak inversion keeps Vgs low,
* so the follower still has 0.1 V under it at slow_cold, where OUT is lowest.
* follower, 10 uA, W/L 20/1 for low Vgs and small gate load
XMNF   VDD  OUT  BUF  VSS  sg13_lv_nmos w=20u l=1u  ng=4 as=3.4p  ad=3.4p  ps=24.7u pd=24.7u
* follower sink, twice the reference
XMNS   BUF  IB   VSS  VSS  sg13_lv_nmos w=4u  l=2u  ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u

* ---------------------------------------------------------------- CR network
* Cd 7.1 pF, four 34.4 um units; Rs*Cd 530 ns puts the rppd and MIM corners inside the peaking window
XCD1   BUF  CDR  cap_cmim w=34.4u l=34.4u
XCD2   BUF  CDR  cap_cmim w=34.4u l=34.4u
XCD3   BUF  CDR  cap_cmim w=34.4u l=34.4u
XCD4   BUF  CDR  cap_cmim w=34.4u l=34.4u
* Rs 75 kOhm rppd, kept at its noise budget of 30 e
XRS    CDR  SUM  VSS  rppd w=1u l=286u b=0

* ---------------------------------------------------------------- feedback
* Rf2 from the gain of the loaded chain, four rppd strips in series. Raised
* by 11.6 % with Cf2 lowered by as much when the CSA's gate coupling took
* 10 % of the hold amplitude, so 8 fC is again near 0.5 V at the hold.
XRF1   FB   RF1  VSS  rppd w=0.5u l=195u b=3
XRF2   RF1  RF2  VSS  rppd w=0.5u l=195u b=3
XRF3   RF2  RF3  VSS  rppd w=0.5u l=195u b=3
XRF4   RF3  SUM  VSS  rppd w=0.5u l=195u b=3
* Cf2 sets the second time constant near Rs*Cd
XCF2   FB   SUM  cap_cmim w=14.1u l=14.1u

* ---------------------------------------------------------------- OTA
* PMOS pair at the 0.35 V baseline, 10 uA a side, weak inversion for gm.
* The OTA's offset moves SHO's baseline against VTHR. With a 20u/0.5u pair
* and a 4u/1u mirror one of eight mismatch samples sat 8.4 mV low, and its
* 0.5 fC did not trigger; the pair at 40u/1u and the mirror at 8u/2u
* brought that sample to 3.5 mV.
XMT    TAIL PB   VDD  VDD  sg13_lv_pmos w=16u l=1u  ng=4 as=2.72p ad=2.72p ps=20.7u pd=20.7u
* inverting input at the summing node
XMP1   D1   SUM  TAIL VDD  sg13_lv_pmos w=40u l=1u  ng=8 as=6.8p  ad=6.8p  ps=49.4u pd=49.4u
* non-inverting input at VBL
XMP2   D2   VBL  TAIL VDD  sg13_lv_pmos w=40u l=1u  ng=8 as=6.8p  ad=6.8p  ps=49.4u pd=49.4u
* mirror load, L 2 um for gain and matching
XMN3   D1   D1   VSS  VSS  sg13_lv_nmos w=8u  l=2u  ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMN4   D2   D1   VSS  VSS  sg13_lv_nmos w=8u  l=2u  ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* second stage, 60 uA, six times the load density for no offset
XMN5   SHO  D2   VSS  VSS  sg13_lv_nmos w=24u l=1u  ng=4 as=4.08p ad=4.08p ps=28.7u pd=28.7u
* second-stage load, twelve times the reference
XMP6   SHO  PB   VDD  VDD  sg13_lv_pmos w=48u l=1u  ng=8 as=8.16p ad=8.16p ps=57.4u pd=57.4u
* Miller capacitor for 80 MHz GBW, with its nulling resistor near 1/gm2
XCC    CCR  SHO  cap_cmim w=16u l=16u
XRZ    D2   CCR  VSS  rppd w=1u l=8u b=0

* ---------------------------------------------------------------- wire loads
cw_buf  BUF  VSS  20f
cw_sum  SUM  VSS  15f
cw_cdr  CDR  VSS  15f
cw_sho  SHO  VSS  30f
cw_d2   D2   VSS  5f
.ends shaper
