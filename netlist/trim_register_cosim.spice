* ------------------------------------------------------------------------------
* trim_register_cosim.spice   Trim register co-simulated for transients
* ------------------------------------------------------------------------------
* Transient benches run the register's logic in Verilator through d_cosim. Its
* standard cells (netlist/trim_register.spice) took half as much time again in
* every whole-filter transient (tran bench at tt, 100 s of CPU against 68 s),
* and Icarus under d_cosim stopped on a time reversal whenever ngspice rejected
* a step after an edge. d_cosim in turn gives no output at an operating point,
* so analyses about one (ac, noise, dc) simulate the standard cells.
*
* The deck defines the model trim_register_logic, since only the deck knows
* where the compiled register lies (build/rtl/trim_register_cosim.so).

.subckt trim_register_cosim rst_n sclk sdi le sdo stored4 stored3 stored2 stored1 stored0
+ t4 t3 t2 t1 t0 vdd vss

* Inputs
* One threshold at half the supply, because an undefined band between two
* thresholds passes an unknown on every edge.
Ainputs  [rst_n sclk sdi le stored4 stored3 stored2 stored1 stored0]
+        [d_rst_n d_sclk d_sdi d_le d_stored4 d_stored3 d_stored2 d_stored1 d_stored0] input_bridge
.model input_bridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})

* Register, ports in the order of rtl/trim_register_cosim.sv
Alogic   [d_rst_n d_sclk d_sdi d_le d_stored4 d_stored3 d_stored2 d_stored1 d_stored0]
+        [d_sdo d_code4 d_code3 d_code2 d_code1 d_code0] trim_register_logic

* Outputs through the kit's buffers on the macro's supply
Aoutputs [d_sdo d_code4 d_code3 d_code2 d_code1 d_code0]
+        [sdo_core code4 code3 code2 code1 code0] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n)

Xbuffer_sdo sdo_core vss vss vdd vdd sdo sky130_fd_sc_hd__buf_2
Xbuffer_t4  code4    vss vss vdd vdd t4  sky130_fd_sc_hd__buf_2
Xbuffer_t3  code3    vss vss vdd vdd t3  sky130_fd_sc_hd__buf_2
Xbuffer_t2  code2    vss vss vdd vdd t2  sky130_fd_sc_hd__buf_2
Xbuffer_t1  code1    vss vss vdd vdd t1  sky130_fd_sc_hd__buf_2
Xbuffer_t0  code0    vss vss vdd vdd t0  sky130_fd_sc_hd__buf_2

.ends trim_register_cosim
