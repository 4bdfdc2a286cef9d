* ----------------------------------------------------------------------
* feschop.spice   amplifier top with the sequencer in co-simulation
* ----------------------------------------------------------------------
* fes_ctrl runs in Icarus through d_cosim. Its outputs pass through
* bridges into the kit's standard-cell buffers, so the analog blocks see
* real edges and a real drive. ngspice can run one Icarus image once per
* process, so a deck holds one feschop and one transient.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt feschop VDD VSS INP INN OUTP OUTN CLK PD TSTB TSEL ATEST BUSY
xafe VDD VSS INP INN OUTP OUTN CLK PD TSEL ATEST RST SHRT CHEN RRLEN fes_afe

* ---- sequencer ----
adigin  [CLK PD TSTB] [dclk dpd dtstb]                                fes_ctrl_in
actrl   [dclk dpd dtstb] [drst dshrt dchen dbusy drrlen]              fes_ctrl_cosim
adigout [drst dshrt dchen dbusy drrlen] [rstd shrtd chend busyd rrlend] fes_ctrl_out

.model fes_ctrl_in    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model fes_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fes_ctrl"] delay=100p
.model fes_ctrl_out   dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* ---- output buffers, kit standard cells ----
xrstbuf  RST  rstd  VDD VSS sg13g2_buf_2
xshrtbuf SHRT shrtd VDD VSS sg13g2_buf_2
xchenbuf CHEN chend VDD VSS sg13g2_buf_2
xbusybuf BUSY busyd VDD VSS sg13g2_buf_2
xrrlbuf  RRLEN rrlend VDD VSS sg13g2_buf_2
.ends feschop
