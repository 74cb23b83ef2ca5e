# codebias_drive timing

current_design codebias_drive

set inputs [get_ports {C0 C1 C2 C3 C4 C5 C6}]
set whole_copies [get_ports {GO4 GO5A GO5B GO6A GO6B GO6C GO6D GD4 GD5A GD5B GD6A GD6B GD6C GD6D}]
set arms [get_ports {GO0 GO1 GO2 GO3 GD0 GD1 GD2 GD3}]
set zero_flags [get_ports {ZERO ZEROB}]

# virtual clock of the code's source
set period 10.0
create_clock -name code_clock -period $period

# code pins, a fifth of the period on each side as in the kit's example design
set port_delay [expr {0.2 * $period}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock code_clock -max $port_delay $inputs
set_input_delay -clock code_clock -min 0 $inputs
set_output_delay -clock code_clock -max $port_delay [all_outputs]
set_output_delay -clock code_clock -min 0 [all_outputs]

# Load each gate net with the extracted ladder's capacitance (benches/gate_load.sp), 1.67 to
# 2.48 pF on a whole copy's net over tt, ss_cold and ff_hot. An arm's net of the 4-bit copy
# carries one switch gate, and takes one fifth of those figures, rounded outward, not measured.
set_load -max 2.48 $whole_copies
set_load -min 1.67 $whole_copies
set_load -max 0.50 $arms
set_load -min 0.33 $arms

# ZEROB drives four nfet switch gates and a pfet steering gate, ZERO one or two small gates.
# Both loads are estimates, since the circuits they drive are not drawn yet.
set_load -max 0.10 $zero_flags
set_load -min 0.05 $zero_flags

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
