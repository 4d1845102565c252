ctrl_cosim: settle controller in d_cosim with its output drivers as transistors

.include $ROOT/build/ctrl/settle_ctrl_drivers.spice

* supply
vsup vdd 0 {vdd}

* clk through 1 kOhm with 5 ns edges, rising 5 us after each multiple of 10 us.
* The release of pd at 20 us then falls mid-cycle, so the synchroniser's first edge
* is the one at 25 us and the release edge R is at 35 us.
vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n {5u - 5n} 10u)
rclk clk_src clk 1k

* pd asserted at 1 us and released at 20 us, range low, both through 1 kOhm.
* A level present at t = 0 reaches the Verilog with no event, so pd rises after it.
vpd pd_src 0 pwl(0 0 1u 0 {1u + 5n} {vdd} 20u {vdd} {20u + 5n} 0)
rpd pd_src pd 1k
vrange range_src 0 0
rrange range_src range 1k

* inputs at the cells' threshold of half the supply, each node loaded with the
* input pin of the cell it drives (Liberty, tt). A node with no capacitance lets the
* time step jump over some 5 ns clock edges, and the logic then sees them up to 20 ns late.
cclk clk 0 4.9f
cpd pd 0 2.3f
crange range 0 2.3f
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
aclk [clk pd range] [clk_d pd_d range_d] to_logic

* gate netlist without its output drivers, ports as the compiled module declares them
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/settle_ctrl.vvp"]
actrl [clk_d pd_d range_d]
+ [bias_range_d fol_d folb_d hrst_d hrstb_d prst_d prstb_d rcen_d rcenb_d ready_d] ctrl_logic

* internal nets into the drivers with the edges of a small cell's output
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p)
adrive [bias_range_d fol_d folb_d hrst_d hrstb_d prst_d prstb_d rcen_d rcenb_d ready_d]
+ [bias_range_a fol_a folb_a hrst_a hrstb_a prst_a prstb_a rcen_a rcenb_a ready_a] to_analog

* output drivers as transistors, each output loaded with 50 fF
xdrivers vdd 0 bias_range_a fol_a folb_a hrst_a hrstb_a prst_a prstb_a rcen_a rcenb_a ready_a
+ bias_range fol folb hrst hrstb prst prstb rcen rcenb ready settle_ctrl_drivers
cbias_range bias_range 0 50f
cfol fol 0 50f
cfolb folb 0 50f
chrst hrst 0 50f
chrstb hrstb 0 50f
cprst prst 0 50f
cprstb prstb 0 50f
crcen rcen 0 50f
crcenb rcenb 0 50f
cready ready 0 50f

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(prst) v(prstb) v(fol) v(folb) v(hrst) v(hrstb) v(rcen) v(rcenb) v(bias_range) v(ready)
tran 1n 2.7m 0 200n
wrdata ctrl_cosim.txt v(vdd) v(prst) v(prstb) v(fol) v(folb) v(hrst) v(hrstb) v(rcen) v(rcenb) v(bias_range) v(ready)
.endc

.end
