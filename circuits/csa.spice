* ----------------------------------------------------------------------------
* csa.spice  charge-sensitive amplifier, drawn core and bias
* ----------------------------------------------------------------------------
* The whole CSA runs from AVDD_IN. The loop holds IN at AVDD_IN less the
* input device's Vsg, and the loads' gate lines must follow the same supply.
.subckt csa AVDD_IN VSS IN OUT FB TP RST IB IBF IBMF
xcore AVDD_IN VSS IN OUT FB TP RST RSTB VGF NW SG PB CP csa_core
xbias AVDD_IN VSS FB IB IBF IBMF RST RSTB VGF NW SG PB CP csa_bias
.ends csa
