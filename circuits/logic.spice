* ----------------------------------------------------------------------------
* logic.spice  sequencer co-simulated in Icarus through d_cosim
* ----------------------------------------------------------------------------
.subckt logic VDD VSS CLK RST_N COMP CAL_EN TS4 TS3 TS2 TS1 TS0
+ CSA_RST PDH_RST PDH_HOLD RAMP_ARM RAMP_RUN INJ TPRST BL_FAST T4 T3 T2 T1 T0
+ C7 C6 C5 C4 C3 C2 C1 C0 VALID CAL_BUSY CAL_PINNED

* ---------------------------------------------------------------- bridges
* One threshold at half supply. A band between in_low and in_high gives X on
* every edge, and Icarus counts 0-X and X-1 as two rising edges of CLK.
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=200p t_fall=200p

* The vvp image must be built by rtl/build.sh before any deck that uses it
.model popsca_ctrl_model d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/popsca_ctrl.vvp"]

* ---------------------------------------------------------------- inputs
* Input order is the wrapper's vector, MSB first
Ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(COMP VSS) %vd(CAL_EN VSS)
+ %vd(TS4 VSS) %vd(TS3 VSS) %vd(TS2 VSS) %vd(TS1 VSS) %vd(TS0 VSS)]
+ [d_clk d_rst_n d_comp d_cal_en d_ts4 d_ts3 d_ts2 d_ts1 d_ts0] logic_in

* ---------------------------------------------------------------- controller
Actrl [d_clk d_rst_n d_comp d_cal_en d_ts4 d_ts3 d_ts2 d_ts1 d_ts0]
+ [d_csa_rst d_pdh_rst d_pdh_hold d_ramp_arm d_ramp_run d_inj d_tprst d_bl_fast
+ d_t4 d_t3 d_t2 d_t1 d_t0 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid
+ d_cal_busy d_cal_pinned]
+ popsca_ctrl_model

* ---------------------------------------------------------------- outputs
* dac_bridge levels are referred to node 0, so VSS must be the bench ground
Aout [d_csa_rst d_pdh_rst d_pdh_hold d_ramp_arm d_ramp_run d_inj d_tprst d_bl_fast
+ d_t4 d_t3 d_t2 d_t1 d_t0 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid
+ d_cal_busy d_cal_pinned]
+ [a_csa_rst a_pdh_rst a_pdh_hold a_ramp_arm a_ramp_run a_inj a_tprst a_bl_fast
+ a_t4 a_t3 a_t2 a_t1 a_t0 a_c7 a_c6 a_c5 a_c4 a_c3 a_c2 a_c1 a_c0 a_valid
+ a_cal_busy a_cal_pinned]
+ logic_out

* ---------------------------------------------------------------- drivers
* Kit buffers give every switch control a real gate edge and drive
XB_CSA_RST     CSA_RST     a_csa_rst     VDD VSS sg13g2_buf_1
XB_PDH_RST     PDH_RST     a_pdh_rst     VDD VSS sg13g2_buf_1
XB_PDH_HOLD    PDH_HOLD    a_pdh_hold    VDD VSS sg13g2_buf_1
XB_RAMP_ARM    RAMP_ARM    a_ramp_arm    VDD VSS sg13g2_buf_1
XB_RAMP_RUN    RAMP_RUN    a_ramp_run    VDD VSS sg13g2_buf_1
XB_INJ         INJ         a_inj         VDD VSS sg13g2_buf_1
XB_TPRST       TPRST       a_tprst       VDD VSS sg13g2_buf_1
XB_BL_FAST     BL_FAST     a_bl_fast     VDD VSS sg13g2_buf_1
XB_T4          T4          a_t4          VDD VSS sg13g2_buf_1
XB_T3          T3          a_t3          VDD VSS sg13g2_buf_1
XB_T2          T2          a_t2          VDD VSS sg13g2_buf_1
XB_T1          T1          a_t1          VDD VSS sg13g2_buf_1
XB_T0          T0          a_t0          VDD VSS sg13g2_buf_1
XB_C7          C7          a_c7          VDD VSS sg13g2_buf_1
XB_C6          C6          a_c6          VDD VSS sg13g2_buf_1
XB_C5          C5          a_c5          VDD VSS sg13g2_buf_1
XB_C4          C4          a_c4          VDD VSS sg13g2_buf_1
XB_C3          C3          a_c3          VDD VSS sg13g2_buf_1
XB_C2          C2          a_c2          VDD VSS sg13g2_buf_1
XB_C1          C1          a_c1          VDD VSS sg13g2_buf_1
XB_C0          C0          a_c0          VDD VSS sg13g2_buf_1
XB_VALID       VALID       a_valid       VDD VSS sg13g2_buf_1
XB_CAL_BUSY    CAL_BUSY    a_cal_busy    VDD VSS sg13g2_buf_1
XB_CAL_PINNED  CAL_PINNED  a_cal_pinned  VDD VSS sg13g2_buf_1

* ---------------------------------------------------------------- wire loads
cw_clk         CLK         VSS  10f
cw_rst_n       RST_N       VSS  5f
cw_comp        COMP        VSS  10f
cw_cal_en      CAL_EN      VSS  5f
cw_ts4         TS4         VSS  5f
cw_ts3         TS3         VSS  5f
cw_ts2         TS2         VSS  5f
cw_ts1         TS1         VSS  5f
cw_ts0         TS0         VSS  5f
cw_csa_rst     CSA_RST     VSS  20f
cw_pdh_rst     PDH_RST     VSS  20f
cw_pdh_hold    PDH_HOLD    VSS  20f
cw_ramp_arm    RAMP_ARM    VSS  20f
cw_ramp_run    RAMP_RUN    VSS  20f
cw_inj         INJ         VSS  20f
cw_tprst       TPRST       VSS  20f
cw_bl_fast     BL_FAST     VSS  20f
cw_t4          T4          VSS  20f
cw_t3          T3          VSS  20f
cw_t2          T2          VSS  20f
cw_t1          T1          VSS  20f
cw_t0          T0          VSS  20f
cw_c7          C7          VSS  5f
cw_c6          C6          VSS  5f
cw_c5          C5          VSS  5f
cw_c4          C4          VSS  5f
cw_c3          C3          VSS  5f
cw_c2          C2          VSS  5f
cw_c1          C1          VSS  5f
cw_c0          C0          VSS  5f
cw_valid       VALID       VSS  5f
cw_cal_busy    CAL_BUSY    VSS  5f
cw_cal_pinned  CAL_PINNED  VSS  5f

.ends logic
