# klockring_ctrl timing constraints, in ps and fF
current_design klockring_ctrl
source /opt/signoff/sdc.tcl

# Clocks
create_clock -name ref_clk -period 4000 [get_ports ref_clk]

# fb_clk at its fastest: the ring's clamped maximum of 10.803 GHz (divider bench, ff, band 7 with
# vctrl at the rail, 0.735 V, -40 C, junction areas on every device; commit c39a189) over N = 8, the
# smallest ratio the register block accepts, is 1.350 GHz, so 740 ps. fb is the second divider
# cell's modulus output and stays high for two input cycles at N = 8: 171.9 ps at 11.884 GHz in the
# same run, 3.6 ps over two input periods; at 10.803 GHz that is 188.8 ps, rounded down to 185 ps.
set fb_period 740
create_clock -name fb_clk -period $fb_period -waveform {0 185} [get_ports fb_clk]

# Derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Drivers and loads
# BUFx2 stands in for the SoC's register outputs and for the analog top's reference and fb
# buffers, all of small kit-buffer strength.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
# 4 fF: the route to the SoC's bus or to an analog block beside the logic, and the few-fin gates
# that take the codes, with margin over the 0.6 fF wire load of a net between blocks.
set_load 4 [all_outputs]

# Port budgets
# rst_n and the register bus's inputs come from the SoC's registers on ref_clk. Their
# clock-to-output, tree and route take up to 40 % of the cycle, and no credit is taken on hold.
set outside [at_mean_arrival ref_clk]
set soc_delay 1600
set soc_inputs [get_ports {rst_n reg_addr* reg_wdata* reg_we}]
set_input_delay {*}$outside -max $soc_delay $soc_inputs
set_input_delay {*}$outside -min 0 $soc_inputs
# reg_rdata goes back to the SoC's registers, with the same 40 % for its route and setup.
set_output_delay {*}$outside -max $soc_delay [get_ports reg_rdata*]
set_output_delay {*}$outside -min 0 [get_ports reg_rdata*]
# The analog blocks take the codes and enables as levels. Half a reference cycle is left for
# their route and settling, because the pump enable and the preset's release must stand before
# the PFD's next comparison.
set analog_outputs [get_ports {ndiv* band* icp* cp_en pre_en pre_sel* lock lol band_fail cal_fail trim*}]
set_output_delay {*}$outside -max 2000 $analog_outputs
set_output_delay {*}$outside -min 0 $analog_outputs

# Crossings
# The window comparator's outputs are asynchronous levels, taken by the centring path's two-flop
# synchronizers; no arrival time at them means anything.
set_false_path -from [get_ports {centre_hi centre_lo}]
# The Gray count from fb_clk's registers into the reference domain's first stage: its bits' skew
# must stay under one fb period, so that each sample is a count within one edge of the truth. A
# bound with -ignore_clock_latency holds the data path alone; hold between the unrelated clocks
# means nothing.
set gray_first_stage [get_cells {fb_sync.meta*}]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb_clk] -to $gray_first_stage
set_false_path -hold -from [get_clocks fb_clk] -to $gray_first_stage
# rst_n's release reaches fb_clk's reset synchronizer at any phase of fb, which the synchronizer
# takes. The bound counts from the SoC's register, so it is the SoC's budget plus one fb period on
# chip; removal against fb_clk means nothing.
set fb_reset_sync [get_cells {fb_counter.fb_reset.*}]
set_max_delay [expr {$soc_delay + $fb_period}] -ignore_clock_latency -from [get_ports rst_n] -to $fb_reset_sync
set_false_path -hold -from [get_ports rst_n] -to $fb_reset_sync
