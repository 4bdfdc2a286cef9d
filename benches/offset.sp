feschop residual offset bench
* ----------------------------------------------------------------------
* offset.sp   residual input offset, balanced bridge, chopper running
* ----------------------------------------------------------------------

.param vin_oc = 0
.param duty   = 0.5
.param t_rel  = {2*tclk + 1n}
.param t_stop = {12*tclk}
* At reltol 1e-3 one sample at ss_cold stopped on a short time step at a
* CLK edge (design notes, section 3.16), so this deck keeps 1e-4.
.option klu
.include benches/offset_run.inc
.end
