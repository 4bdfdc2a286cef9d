feschop residual offset bench
* ----------------------------------------------------------------------
* offset.sp   residual input offset, balanced bridge, chopper running
* ----------------------------------------------------------------------

.param vin_oc = 0
.param duty   = 0.5
.param t_rel  = {2*tclk + 1n}
.param t_stop = {12*tclk}
.option klu
.include benches/offset_run.inc
.end
