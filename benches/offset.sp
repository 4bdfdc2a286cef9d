feschop residual offset bench
* ----------------------------------------------------------------------
* offset.sp   residual input offset, balanced bridge, chopper running
* ----------------------------------------------------------------------

.param vin_oc = 0
.param duty   = 0.5
.param t_rel  = {2*tclk + 1n}
.param t_stop = {12*tclk}
* 1 Tohm from every node to ground stands in for the junction leakage
* that the kit's models leave out (design notes 3.16). What reltol 1e-3
* moves is listed in design notes 3.13.
.option klu rshunt=1e12 reltol=1e-3
.include benches/offset_run.inc
.end
