current_design ub_mulmon

create_clock -name CK -period 20.0 [get_ports CK]

# configuration inputs
set_input_delay 4.0 -clock CK [get_ports {TRIM[*] LOW BYPASS}]

# TRIM and LOW are loaded only while BYPASS selects the raw clock, and BYPASS switches only with CK stopped, so
# neither the trim registers nor BYPASS change the clock in use, and their paths into the clock are not timed.
set_false_path -from [get_cells -hierarchical trim_q*]
set_false_path -from [get_cells -hierarchical low_q*]
set_false_path -from [get_ports BYPASS]
