# ------------------------------------------------------------
# flow_delay_test.tcl: tests of bench flow's enable delays
# ------------------------------------------------------------
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join $root build tests flow]
file mkdir $scratch
if {[info exists env(FLOW_HOME)]} {
    set flow_home $env(FLOW_HOME)
} else {
    set flow_home /opt/orfs/flow
}
set lib_dir [file join $flow_home platforms asap7 lib NLDM]
set lef_dir [file join $flow_home platforms asap7 lef]

# A rising-edge flop on ring_en, a falling-edge one on pump_en, a tie cell on tied
set netlist {
module pair (clk, d, ring_en, pump_en, tied);
  input clk, d;
  output ring_en, pump_en, tied;
  DFFHQNx1_ASAP7_75t_R rise_flop (.CLK(clk), .D(d), .QN(ring_en));
  DFFLQNx1_ASAP7_75t_R fall_flop (.CLK(clk), .D(d), .QN(pump_en));
  TIEHIx1_ASAP7_75t_R tie (.H(tied));
endmodule
}
set fh [open [file join $scratch pair.v] w]
puts $fh $netlist
close $fh

# One timing session at clock latency latency_ps: each query's answer on a line "name value"
proc session {latency_ps queries} {
    global scratch lib_dir lef_dir root
    set script [file join $scratch session.tcl]
    set fh [open $script w]
    puts $fh "read_lef [file join $lef_dir asap7_tech_1x_201209.lef]"
    puts $fh "read_lef [file join $lef_dir asap7sc7p5t_28_R_1x_220121a.lef]"
    puts $fh "read_liberty [file join $lib_dir asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib]"
    puts $fh "read_liberty [file join $lib_dir asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz]"
    puts $fh "read_verilog [file join $scratch pair.v]"
    puts $fh "link_design pair"
    puts $fh "create_clock -name ref -period 2000 \[get_ports clk\]"
    puts $fh "set_clock_latency $latency_ps \[get_clocks ref\]"
    puts $fh "set_input_delay 0 -clock ref \[get_ports d\]"
    puts $fh "set_output_delay 0 -clock ref \[all_outputs\]"
    puts $fh "set_load 2.0 \[all_outputs\]"
    puts $fh "source [file join $root flow clock_to_output.tcl]"
    foreach {name port edge} $queries {
        puts $fh "if {\[catch {clock_to_output $port $edge} v\]} { puts \"$name refused\" } else { puts \"$name \$v\" }"
    }
    close $fh
    set out [exec openroad -no_init -exit $script 2>@1]
    set got {}
    foreach {name port edge} $queries {
        if {![regexp -line "^$name (\\S+)\$" $out -> v]} {
            error "session printed no $name"
        }
        dict set got $name $v
    }
    return $got
}

set queries {r ring_en rise f pump_en fall swapped pump_en rise tied tied rise}
set at300 [session 300 $queries]
set at600 [session 600 $queries]

# ring_en from the rise, pump_en from the fall: the latency and a flop's delay, well under a half period
test rise_known {ring_en: 300 ps of latency and a flop} {
    set v [expr {[dict get $at300 r] * 1e12}]
    expr {$v > 310 && $v < 450}
} 1

test fall_known {pump_en from the fall, not from the rise before it} {
    set v [expr {[dict get $at300 f] * 1e12}]
    expr {$v > 310 && $v < 450}
} 1

test latency_counts_once {300 ps more latency, 300 ps more delay} {
    list [format %.2f [expr {([dict get $at600 r] - [dict get $at300 r]) * 1e12}]] \
        [format %.2f [expr {([dict get $at600 f] - [dict get $at300 f]) * 1e12}]]
} {300.00 300.00}

test swapped_edge_refused {pump_en asked from the rise has no path} {
    dict get $at300 swapped
} refused

test tied_port_refused {a port that no flop drives has no delay} {
    dict get $at300 tied
} refused

# The later corner of each delay, both orders
proc later {slow fast} {
    global root
    exec python3 -c "import sys; sys.path.insert(0, '[file join $root flow]'); import flow;\
        print(flow.later({'slow': {'d': $slow}, 'fast': {'d': $fast}}, 'd'))"
}

test later_slow {slow the later} {later 3e-10 2e-10} 3e-10
test later_fast {fast the later} {later 2e-10 3e-10} 3e-10

cleanupTests
