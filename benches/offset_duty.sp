feschop residual offset bench at the CLK duty limit
* ----------------------------------------------------------------------
* offset_duty.sp   residual input offset with CLK at 50.4 % duty
* ----------------------------------------------------------------------
* A CLK duty D away from 50 % turns the OTA offset into an input offset
* of about 1.1 Vos (2D - 1). One limit is run, because the mismatch
* samples carry offsets of both signs.

.param vin_oc = 0
.param duty   = 0.504
.param t_rel  = {2*tclk + 1n}
.param t_stop = {12*tclk}
* 1 Tohm from every node to ground stands in for the junction leakage
* that the kit's models leave out (design notes 3.16). What reltol 1e-3
* moves is listed in design notes 3.13.
.option klu rshunt=1e12 reltol=1e-3
.include benches/offset_run.inc
.end
