* Lumped spiral inductor, Q of 12 at 10 GHz

* The spiral's DC resistance stands in series, and the rest of the loss is a
* resistor across the inductance, sized so that Q is 12 at 10 GHz. A single
* series resistor of wL/12 would also drop DC that the real spiral does not.
* Capacitances are estimates for a TopMetal2 spiral: 6 fF/nH across the turns
* and 4 fF/nH to the substrate, half at each end.
.subckt ind_q12 a b gnd l=1n rdc_per_nh=0.8 q=12 f_q=10e9
.param rdc={rdc_per_nh*l*1e9}
.param wl={2*3.14159265*f_q*l}
.param rpar={wl/(1/q - rdc/wl)}
rdc a m {rdc}
lcore m b {l}
rloss m b {rpar}
cturns a b {6e-15*l*1e9}
csub_a a gnd {2e-15*l*1e9}
csub_b b gnd {2e-15*l*1e9}
.ends ind_q12
