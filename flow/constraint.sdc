# times in ps and loads in fF, as the ASAP7 libraries give them
current_design lugsail_logic

set period 4000

# the top declares \ref, which the netlist and the database name ref
create_clock -name ref -period $period [get_ports ref]
create_clock -name fb -period $period [get_ports fb]
set_clock_groups -asynchronous -group ref -group fb
set_clock_uncertainty 20 [all_clocks]
set_clock_transition 40 [all_clocks]

# register bus, synchronous to ref
set bus_inputs [get_ports {addr[*] wdata[*] write}]
set_input_delay [expr 0.4 * $period] -clock ref $bus_inputs
set_input_delay 0 -clock ref -min $bus_inputs
set_output_delay [expr 0.4 * $period] -clock ref [get_ports {rdata[*]}]

# flags from the analog core arrive at any time and are synchronized
set flags [get_ports {reset_n wide dec}]
set_input_delay 0 -clock ref $flags
set_false_path -from $flags

# controls to the analog core
set controls [get_ports {bias_en pump_en ring_en div_en hold preset rstb band* nsel* trim* sel* chop dclk}]
set_output_delay [expr 0.25 * $period] -clock ref $controls

set_input_transition 40 [get_ports {addr[*] wdata[*] write reset_n wide dec}]
set_load 4 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
