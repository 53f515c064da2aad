foreach path $::env(LIBERTY) {
	read_liberty $path
}
read_verilog $::env(NETLIST)
link_design $::env(DESIGN)
read_spef $::env(SPEF)

# the reset is a clear arc, which timing leaves out unless asked
set sta_preset_clear_arcs_enabled 1

# write_sdf gives zero for an arc that loop breaking disables, and each stage closes a
# loop through its successor, so every such arc is assigned the delay of report_dcalc
sta::redirect_string_begin
report_disabled_edges
set disabled [sta::redirect_string_end]
set loops {}
foreach line [split $disabled "\n"] {
	if {[regexp {^(\S+) (\S+) (\S+) .*\mloop$} $line -> instance from to]} {
		dict set loops [list $instance $from $to] 1
	}
}
dict for {arc unused} $loops {
	lassign $arc instance from to
	set from_pin [get_pins $instance/$from]
	set to_pin [get_pins $instance/$to]
	foreach limit {min max} {
		sta::redirect_string_begin
		report_dcalc -from $from_pin -to $to_pin -$limit -digits 6
		set report [sta::redirect_string_end]
		set count 0
		foreach line [split $report "\n"] {
			if {[regexp {^\S+ [v^] -> \S+ ([v^])$} $line -> edge]} {
				set transition [expr {$edge eq "^" ? "-rise" : "-fall"}]
			} elseif {[regexp {^Delay = (\S+)$} $line -> delay]} {
				set_assigned_delay -cell $transition -$limit -from $from_pin -to $to_pin $delay
				incr count
			}
		}
		if {$count == 0} {
			error "report_dcalc gives no delay from $instance/$from to $instance/$to"
		}
	}
	puts "assigned $instance $from $to"
}

write_sdf -include_typ -no_timestamp -no_version -divider / $::env(SDF)
puts "sdf written"
