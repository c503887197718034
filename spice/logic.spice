* SHARED LIBRARY
* The deck defines the model situtune_cal_sim with the absolute path of the
* library in double quotes, usually by including the line that "make logic"
* writes to build/logic/situtune_cal_sim.spice:
*   .model situtune_cal_sim d_cosim simulation="/abs/build/logic/situtune_cal_cosim.so" delay=0.1n
* The path can't be passed through .param or a subcircuit parameter, because
* ngspice lowercases those strings. A library that fails to load is only a
* message in ngspice and leaves every output low, so a bench must check that
* done rises.

* BIT ORDER
* d_cosim takes each vector MSB first:
*   din[11:0]  = clk rst_n en warm ci6 ci5 ci4 ci3 ci2 ci1 ci0 osc
*   dout[11:0] = c6 c5 c4 c3 c2 c1 c0 done err win cal kick

* The output bridges are ideal sources from 0 to supply, so vss must be the
* ground node and every analog load is driven through kit-cell buffers.
.subckt situtune_logic clk rst_n en warm ci0 ci1 ci2 ci3 ci4 ci5 ci6 osc
+ c0 c1 c2 c3 c4 c5 c6 done err win cal kick vdd vss
+ params: supply={vdd}

* INPUT BRIDGES
ain [clk rst_n en warm ci6 ci5 ci4 ci3 ci2 ci1 ci0 osc]
+ [d_clk d_rst_n d_en d_warm d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_osc] logic_in
.model logic_in adc_bridge in_low={supply/2} in_high={supply/2}
+ rise_delay=10p fall_delay=10p

* CALIBRATION LOGIC
alogic [d_clk d_rst_n d_en d_warm d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_osc]
+ [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_err d_win d_cal d_kick] situtune_cal_sim

* OUTPUT BRIDGES
aout [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_err d_win d_cal d_kick]
+ [c6 c5 c4 c3 c2 c1 c0 done err win cal kick] logic_out
.model logic_out dac_bridge out_low=0 out_high={supply} out_undef={supply/2}
+ input_load=1f t_rise=0.1n t_fall=0.1n

.ends situtune_logic
