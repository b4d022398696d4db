# SDC of a design run by ttw/flows/orfs.py (the ORFS gcd constraint's form): clock ${clock_port} of
# period ${period} ns, inputs and outputs constrained at ${io_pct} of the period (string.Template fields).
current_design ${top}

set clk_name core_clock
set clk_port_name ${clock_port}
set clk_period ${period}
set clk_io_pct ${io_pct}

set clk_port [get_ports $$clk_port_name]

create_clock -name $$clk_name -period $$clk_period $$clk_port

set non_clock_inputs [all_inputs -no_clocks]

set_input_delay [expr $$clk_period * $$clk_io_pct] -clock $$clk_name $$non_clock_inputs
set_output_delay [expr $$clk_period * $$clk_io_pct] -clock $$clk_name [all_outputs]
