* ----------------------------------------------------------------------------
* csa.spice  folded-cascode charge-sensitive amplifier
* ----------------------------------------------------------------------------
.subckt csa VDD VSS IN OUT FB TP RST VGF IB

* ---------------------------------------------------------------- bias
* 5 uA reference from the bias block
XMNB   IB   IB   VSS  VSS  sg13_lv_nmos w=1u   l=1u   ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* 5 uA into the PMOS load reference
XMNP   PB   IB   VSS  VSS  sg13_lv_nmos w=1u   l=1u   ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMPB   PB   PB   VDD  VDD  sg13_lv_pmos w=4u   l=1u   ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* 5 uA load of the cascode booster
XMPN   CN   PB   VDD  VDD  sg13_lv_pmos w=4u   l=1u   ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* 5 uA out of the PMOS cascode gate diode
XMNQ   CP   IB   VSS  VSS  sg13_lv_nmos w=1u   l=1u   ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* W/L 4/3 splits the 0.33 V above OUT at fast_hot evenly between the load
* and its cascode. At W/L 2/3 the cascode ran at 50 mV and the step fell
* 1 % further short.
XMPCB  CP   CP   VDD  VDD  sg13_lv_pmos w=2u   l=1.5u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ---------------------------------------------------------------- Mf well bias
* The Mf well sits on a diode at the input device's current density instead
* of on IN. Tied to IN, the channel-to-well capacitance of the stack fed
* charge back into IN and cost 3 % of the step.
XMNW   NW   IB   VSS  VSS  sg13_lv_nmos w=1u   l=1u   ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* one 10 um finger of the input device at 0.5 uA/um, so NW tracks IN
XMPW   NW   NW   VDD  VDD  sg13_lv_pmos w=10u  l=0.5u ng=1  as=3.4p   ad=3.4p   ps=20.7u  pd=20.7u

* ---------------------------------------------------------------- input device
* W 640 um, L 0.5 um, 64 fingers, 328 uA at tt (383 uA at slow_cold).
* Cgg 1.7 pF is near Cd/3 for the 5.1 pF detector plus Cf, and gm is 6.0 mS.
* L is 0.5 um and not 2 um because at L 2 um and the same Cgg the device is
* in strong inversion (Vsg 0.78 V at slow_cold), which would need VGF near
* -0.2 V. Here it sits near |Vth| in moderate inversion.
*
* Gate budget at slow_cold (ss, -40 C, 1.08 V), csa_loop operating point:
*   IN      0.582 V   (Vsg of the input device 0.498 V, |Vth| 0.439 V)
*   NW      0.588 V   (Mf well, 5 mV above IN)
*   VGF     0.043 V   (held by the weak-inversion sink in the bias block)
*   Mf Vsg  0.539 V   (|Vth| 0.443 to 0.448 V, so Vov 0.09 to 0.10 V)
*   Mf Vds  0.048 V   (1 nA leakage, below Vov/2)
*   Rf      47.6 MOhm
XMIN   FOLD IN   VDD  VDD  sg13_lv_pmos w=640u l=0.5u ng=64 as=125p   ad=122p   ps=44.9u  pd=24.3u

* ---------------------------------------------------------------- fold and cascode
* About 350 uA sink, Vov near 0.2 V to keep its gm low. L 2 um cuts its
* flicker noise, which was the second ENC term at L 1 um. W 78 um is set from
* simulation, because the 1u/1u diode does not scale by W/L.
XMNS   FOLD SG   VSS  VSS  sg13_lv_nmos w=78u  l=2u   ng=6  as=15.9p  ad=15.9p  ps=32.6u  pd=32.6u

* ---------------------------------------------------------------- sink gate filter
* The sink mirrors its 5 uA diode by about 70, so the noise of the bias line
* and diode reached the input as the largest ENC term. A triode stack of 8 MOhm
* and 12 pF filters the sink gate at 1.7 kHz, far below the shaper band. The
* bypass closes while RST is high so the filter settles within the reset time.
XMSF1  IB   VDD  SF1  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF2  SF1  VDD  SF2  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF3  SF2  VDD  SF3  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF4  SF3  VDD  SF4  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF5  SF4  VDD  SF5  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF6  SF5  VDD  SF6  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF7  SF6  VDD  SF7  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF8  SF7  VDD  SF8  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF9  SF8  VDD  SF9  VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF10 SF9  VDD  SF10 VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF11 SF10 VDD  SF11 VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF12 SF11 VDD  SF12 VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF13 SF12 VDD  SF13 VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSF14 SF13 VDD  SG   VSS  sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* filter cap, four 45 um units
XCSF1  SG   VSS  cap_cmim w=45u l=45u
XCSF2  SG   VSS  cap_cmim w=45u l=45u
XCSF3  SG   VSS  cap_cmim w=45u l=45u
XCSF4  SG   VSS  cap_cmim w=45u l=45u
* bypass, on in reset
XMSFB  IB   RST  SG   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 15 uA cascode, weak inversion for gm against the fold node pole
XMNC   OUT  CN   FOLD VSS  sg13_lv_nmos w=10u  l=0.5u ng=1  as=3.4p   ad=3.4p   ps=20.7u  pd=20.7u
* Booster for the cascode gate, gain 30 to 40. The plain cascode left the
* fold node moving by 1/29 of OUT, so the input Cgd acted as 9 fF beside Cf
* and the open-loop gain stayed near 760. Its Vgs holds FOLD between 0.25 V
* (fast_hot) and 0.37 V (slow_cold), above the sink Vdsat. CN carries no
* compensation cap because any added cap slowed the booster and made the
* step overshoot.
XMNG   CN   FOLD VSS  VSS  sg13_lv_nmos w=5u   l=2u   ng=1  as=1.7p   ad=1.7p   ps=10.7u  pd=10.7u

* ---------------------------------------------------------------- cascoded load
* 15 uA, three times the reference; L 2 um for output resistance
XMPL   PL   PB   VDD  VDD  sg13_lv_pmos w=24u  l=2u   ng=2  as=8.16p  ad=4.56p  ps=25.4u  pd=0.76u
* Near weak inversion to keep its Vdsat low. At 30 uA in the branch the
* cascode went triode at fast_hot and the step fell 3 % short.
XMPC   OUT  CP   PL   VDD  sg13_lv_pmos w=48u  l=1u   ng=4  as=12.7p  ad=9.12p  ps=26.1u  pd=1.52u

* ---------------------------------------------------------------- feedback
* Cf and Ctest, two matched 50 fF units each
XCF1   IN   FB   cap_cmim w=5.72u l=5.72u
XCF2   IN   FB   cap_cmim w=5.72u l=5.72u
XCT1   TP   IN   cap_cmim w=5.72u l=5.72u
XCT2   TP   IN   cap_cmim w=5.72u l=5.72u
* Mf, eight 0.15u/10u triode devices in series
XMF1   RF1  VGF  IN   NW   sg13_lv_pmos w=0.15u l=10u ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMF2   RF2  VGF  RF1  NW   sg13_lv_pmos w=0.15u l=10u ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMF3   RF3  VGF  RF2  NW   sg13_lv_pmos w=0.15u l=10u ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMF4   RF4  VGF  RF3  NW   sg13_lv_pmos w=0.15u l=10u ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMF5   RF5  VGF  RF4  NW   sg13_lv_pmos w=0.15u l=10u ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMF6   RF6  VGF  RF5  NW   sg13_lv_pmos w=0.15u l=10u ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMF7   RF7  VGF  RF6  NW   sg13_lv_pmos w=0.15u l=10u ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XMF8   FB   VGF  RF7  NW   sg13_lv_pmos w=0.15u l=10u ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u
* 1 pF to VDD holds the Mf gate still during a pulse, because the replica
* leaves VGF at megohm impedance and the stack gate would couple FB into IN
XCVGF  VGF  VDD  cap_cmim w=26u l=26u

* ---------------------------------------------------------------- reset switch
XINV   RSTB RST  VDD  VSS  sg13g2_inv_1
* Weak on purpose. Above about 100 kOhm the Cf zero lands below the loop
* crossing in reset, so the loop stays damped while the switch is closed.
XMNR   IN   RST  FB   VSS  sg13_lv_nmos w=0.3u l=2u   ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XMPR   IN   RSTB FB   VDD  sg13_lv_pmos w=0.3u l=2u   ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* ---------------------------------------------------------------- wire loads
cw_in   IN   VSS  40f
cw_fold FOLD VSS  30f
cw_out  OUT  VSS  20f
cw_fb   FB   VSS  10f
cw_cn   CN   VSS  5f
cw_sg   SG   VSS  10f
cw_nw   NW   VSS  10f
.ends csa
