# connect the rails first, because global_connect skips an instance marked dont_touch
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# keep every instance as the netlist draws it, so that repair neither removes the port
# buffers nor resizes the stages' inverters
set_dont_touch [get_cells *]
