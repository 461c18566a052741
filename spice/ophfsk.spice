* ophfsk: body-channel fsk demodulator macro

* the analog receive chain, ophfsk_rx, is in spice/ophfsk_rx.spice

* macro with its logic (checker and trim controller), which runs as its rtl in icarus;
* the controller's code drives the all-pass and shows on CODE3..CODE0, half bit last
.subckt ophfsk VDD VSS INP INN IBIAS CLK TRIM2 TRIM1 TRIM0 CAL TEST RST_N DATA
+ ERRORS7 ERRORS6 ERRORS5 ERRORS4 ERRORS3 ERRORS2 ERRORS1 ERRORS0 PASS CAL_DONE CODE3 CODE2 CODE1 CODE0
xrx VDD VSS INP INN IBIAS CLK CODE3 CODE2 CODE1 CODE0 DATA ophfsk_rx
* the wire from the receive chain's DATA pin to the logic and the logic's input, outside the drawn macro
cw_data DATA VSS 5f
ain [CLK RST_N TEST DATA CAL TRIM2 TRIM1 TRIM0] [dclk drst_n dtest ddata dcal dt2 dt1 dt0] ophfsk_logic_in
alogic [dclk drst_n dtest ddata dcal dt2 dt1 dt0]
+ [de7 de6 de5 de4 de3 de2 de1 de0 dpass ddone dc3 dc2 dc1 dc0] ophfsk_logic_rtl
aout [de7 de6 de5 de4 de3 de2 de1 de0 dpass ddone dc3 dc2 dc1 dc0]
+ [ERRORS7 ERRORS6 ERRORS5 ERRORS4 ERRORS3 ERRORS2 ERRORS1 ERRORS0 PASS CAL_DONE CODE3 CODE2 CODE1 CODE0]
+ ophfsk_logic_out
.model ophfsk_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model ophfsk_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
* icarus reads the compiled logic from the run folder
.model ophfsk_logic_rtl d_cosim simulation="ivlng" sim_args=["ophfsk_logic.vvp"] delay=100p
.ends ophfsk
