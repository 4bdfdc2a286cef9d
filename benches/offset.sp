feschop residual offset bench
* ----------------------------------------------------------------------
* offset.sp   residual input offset, balanced bridge, chopper running
* ----------------------------------------------------------------------

.param vin_oc = 0
.param duty   = 0.5
.param t_rel  = {2*tclk + 1n}
.param t_stop = {12*tclk}
* This deck keeps reltol 1e-4, with which every sample ran (design
* notes, section 3.16).
.option klu
.include benches/offset_run.inc
.end
