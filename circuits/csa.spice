* ----------------------------------------------------------------------------
* csa.spice  charge-sensitive amplifier, drawn core and bias
* ----------------------------------------------------------------------------
.subckt csa VDD VSS IN OUT FB TP RST IB IBF IBMF
xcore VDD VSS IN OUT FB TP RST RSTB VGF NW SG PB CP csa_core
xbias VDD VSS FB IB IBF IBMF RST RSTB VGF NW SG PB CP csa_bias
.ends csa
