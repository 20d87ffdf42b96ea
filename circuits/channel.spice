* ----------------------------------------------------------------------------
* channel.spice  Popsca channel top level
* ----------------------------------------------------------------------------
.subckt channel AVDD_IN VDD DVDD VSS IN IREF VBL VTHR VSTART VCAL CLK RST_N CAL_EN
+ TS4 TS3 TS2 TS1 TS0 C7 C6 C5 C4 C3 C2 C1 C0 VALID CAL_BUSY CAL_PINNED

* ---------------------------------------------------------------- analog
xbias VDD     VSS IREF IB_CSA IB_FOLD IB_MF IB_SHP IB_PDH IB_RMP IB_CMP IB_INJ bias
xcsa  AVDD_IN VSS IN OUT OUT TP CSA_RST IB_CSA IB_FOLD IB_MF csa
xinj  VDD     VSS TP VCAL INJ TPRST IB_INJ inject
xshp  VDD     VSS OUT SHO SHO VBL IB_SHP shaper
xpdh  VDD     VSS SHO PDO PDO PDH_RST PDH_HOLD IB_PDH pdh
xrmp  VDD     VSS RAMP VTHR VSTART RAMP_ARM RAMP_RUN T0 T1 T2 T3 T4 IB_RMP ramp
xcmp  VDD     VSS PDO RAMP COMP IB_CMP comparator

* ---------------------------------------------------------------- controller
xlog  DVDD VSS CLK RST_N COMP CAL_EN TS4 TS3 TS2 TS1 TS0
+ CSA_RST PDH_RST PDH_HOLD RAMP_ARM RAMP_RUN INJ TPRST BL_FAST T4 T3 T2 T1 T0
+ C7 C6 C5 C4 C3 C2 C1 C0 VALID CAL_BUSY CAL_PINNED logic
.ends channel
