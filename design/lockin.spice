* lockin
* lockin_core with the settle controller. The controller's gates run in d_cosim (Icarus)
* from the routed netlist, and the standard cells that drive the control lines run as
* transistors, so every analog net is driven by a transistor.

.include lockin_core.spice
.include $ROOT/build/ctrl/settle_ctrl_drivers.spice

.subckt lockin vdd vss in clk clkb iref range pd outp outn ready
xcore vdd vss in clk clkb iref bias_range pd prst prstb fol folb hrst hrstb rcen rcenb outp outn lockin_core

* inputs to the logic at half the supply, each node loaded with its cell's input pin
* (Liberty, tt), so that the time step cannot jump over a 5 ns edge
cw_clk_logic clk vss 4.9f
cw_pd_logic pd vss 2.3f
cw_range_logic range vss 2.3f
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
aclk [clk pd range] [clk_d pd_d range_d] to_logic

* gate netlist without its output buffers, ports in the compiled module's order
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/settle_ctrl.vvp"]
actrl [clk_d pd_d range_d]
+ [bias_range_d fol_d folb_d hrst_d hrstb_d prst_d prstb_d rcen_d rcenb_d ready_d] ctrl_logic

* Buffer inputs with the edges of a small cell's output. out_undef is each line's level
* in reset, but it does not act at the operating point, where every line reads low. The
* lines take their reset levels at the first rising edge of clk, so run clk from time zero.
.model to_analog_set dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=100p t_fall=100p)
.model to_analog_clear dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
adrive_set [bias_range_d fol_d hrst_d prst_d rcenb_d] [bias_range_a fol_a hrst_a prst_a rcenb_a] to_analog_set
adrive_clear [folb_d hrstb_d prstb_d rcen_d ready_d] [folb_a hrstb_a prstb_a rcen_a ready_a] to_analog_clear

* output buffers as transistors
xdrivers vdd vss bias_range_a fol_a folb_a hrst_a hrstb_a prst_a prstb_a rcen_a rcenb_a ready_a
+ bias_range fol folb hrst hrstb prst prstb rcen rcenb ready settle_ctrl_drivers

* wire loads of the controller's own nets
cw_bias_range bias_range vss 5f
cw_ready ready vss 5f
.ends lockin
