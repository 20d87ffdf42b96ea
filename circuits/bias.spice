* ----------------------------------------------------------------------------
* bias.spice  reference mirrors and Mf gate replica
* ----------------------------------------------------------------------------
.subckt bias VDD VSS IREF IB_CSA IB_FOLD IB_MF IB_SHP IB_PDH IB_RMP IB_CMP IB_INJ

* ---------------------------------------------------------------- reference
* 10 uA diode. L 10 um because at L 2 um the outputs moved 3 % between
* 0.35 V and 0.75 V on the receiving diode at slow_cold.
XMPR   IREF IREF VDD  VDD  sg13_lv_pmos w=40u  l=10u ng=2 as=13.6p ad=7.6p  ps=41.4u pd=0.76u

* ---------------------------------------------------------------- block currents
* 5 uA sources, half the reference width
XMPC   IB_CSA IREF VDD VDD sg13_lv_pmos w=20u  l=10u ng=1 as=6.8p  ad=6.8p  ps=40.7u pd=40.7u
XMPF   IB_FOLD IREF VDD VDD sg13_lv_pmos w=20u  l=10u ng=1 as=6.8p  ad=6.8p  ps=40.7u pd=40.7u
XMPS   IB_SHP IREF VDD VDD sg13_lv_pmos w=20u  l=10u ng=1 as=6.8p  ad=6.8p  ps=40.7u pd=40.7u
XMPP   IB_PDH IREF VDD VDD sg13_lv_pmos w=20u  l=10u ng=1 as=6.8p  ad=6.8p  ps=40.7u pd=40.7u
XMPA   IB_RMP IREF VDD VDD sg13_lv_pmos w=20u  l=10u ng=1 as=6.8p  ad=6.8p  ps=40.7u pd=40.7u
XMPK   IB_CMP IREF VDD VDD sg13_lv_pmos w=20u  l=10u ng=1 as=6.8p  ad=6.8p  ps=40.7u pd=40.7u
XMPI   IB_INJ IREF VDD VDD sg13_lv_pmos w=20u  l=10u ng=1 as=6.8p  ad=6.8p  ps=40.7u pd=40.7u

* ---------------------------------------------------------------- Mf sink reference
* 0.375 uA, 3/80 of the reference by W/L. W 6 um keeps the narrow-width
* shift of Vth to a few percent at every corner.
XMPM   IB_MF IREF VDD VDD  sg13_lv_pmos w=6u   l=40u ng=1 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u

* ---------------------------------------------------------------- wire loads
cw_iref IREF VSS 30f
.ends bias
