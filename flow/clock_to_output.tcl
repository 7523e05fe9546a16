# ===========================================================================
# flow/clock_to_output.tcl: a port's delay from its launching clock edge
# ===========================================================================

# Latest arrival at port from the rise or fall of clock ref at its pin, in seconds; an error when
# no path from that edge reaches the port
proc clock_to_output {port edge} {
    set clk [get_clocks ref]
    set pe [lindex [find_timing_paths -path_delay max -${edge}_from $clk -to [get_ports $port]] 0]
    if {$pe eq ""} {
        error "no path from the $edge of ref to $port"
    }
    set at [lindex [$clk waveform] [expr {$edge eq "rise" ? 0 : 1}]]
    return [expr {[$pe data_arrival_time] - $at}]
}
