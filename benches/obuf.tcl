# ------------------------------------------------------------
# obuf.tcl: bench obuf, clkout as the enable switches
# ------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] obuf_widths.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set target 6e9
set bursts 16

proc say {text} {
    puts stderr $text
    flush stderr
}

proc fail {text} {
    say "bench failed: $text"
    exit 1
}

proc figure {name value {form %.6g}} {
    puts [format "%s = $form" $name $value]
    flush stdout
}

# signoff's variables
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name not set; run 'signoff sim signoff/pll.toml obuf --corner tt'"
    }
}
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)

# operating point: the band the logic picks and the vctrl of 6 GHz
if {[catch {exec python3 [file join $root benches ringtune.py] tune $target 2>@ stderr} out]} {
    fail "ringtune: $out"
}
set point {}
foreach line [split $out \n] {
    if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
        dict set point $name $value
    }
}
foreach name {band vctrl f_ghz} {
    if {![dict exists $point $name]} {
        fail "ringtune printed no $name: $out"
    }
}
set band [dict get $point band]
set vctrl [dict get $point vctrl]
set period [expr {1e-9 / [dict get $point f_ghz]}]
say "obuf $corner: band $band, vctrl $vctrl V, ring [dict get $point f_ghz] GHz"

# deck: the bench's .param lines set, header and cells after the title
set fh [open [file join $root benches obuf.sp] r]
set deck [read $fh]
close $fh
proc param_value {deck name} {
    if {![regexp -line "^\\.param $name = (\\S+)\$" $deck -> value]} {
        fail "benches/obuf.sp has no '.param $name = ...' line"
    }
    return $value
}
set settle [param_value $deck settle]
set steady [param_value $deck steady]
set gap [param_value $deck gap]
set high [param_value $deck high]
set low [param_value $deck low]
set shift [param_value $deck shift]
# stop on the 10 ps grid, after the last burst's low stretch
set repeat [expr {($high + $low + $shift) * $period}]
set tstop [expr {0.2e-9 + ($settle + $steady + $gap) * $period + $bursts * $repeat}]
set tstop [expr {ceil($tstop / 1e-11) * 1e-11}]
set values [dict create band0 [expr {$band & 1}] band1 [expr {($band >> 1) & 1}] \
                band2 [expr {($band >> 2) & 1}] band3 [expr {($band >> 3) & 1}] \
                vctrl [format %.6f $vctrl] period [format %.6gp [expr {$period * 1e12}]] \
                tstop [format %.5gn [expr {$tstop * 1e9}]]]
dict for {name value} $values {
    set n [regsub -line "^\\.param $name = \\S+\$" $deck ".param $name = $value" deck]
    if {$n != 1} {
        fail "benches/obuf.sp has $n '.param $name = ...' lines, one expected"
    }
}
set lines [split $deck \n]
set deck [join [concat [list "* obuf at $corner"] \
                    [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"] \
                    [lrange $lines 1 end]] \n]

# run folder, one ngspice thread
set dir [file join $env(SIGNOFF_DIR) obuf]
file mkdir $dir
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set fh [open [file join $dir .spiceinit] w]
puts $fh "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
puts $fh "osdi [file join $pdk asap7 models osdi bsimcmg.osdi]"
close $fh
set fh [open [file join $dir obuf.sp] w]
puts $fh $deck
close $fh
file delete -force [file join $dir obuf.txt]
say "obuf $corner: ngspice on $dir/obuf.sp, [format %.2f [expr {$tstop * 1e9}]] ns"
set code [catch {exec sh -c "cd '$dir' && exec ngspice -b obuf.sp > obuf.log 2>&1"} err]
set fh [open [file join $dir obuf.log] r]
set log [read $fh]
close $fh
set fatal {}
foreach line [split $log \n] {
    if {[regexp -nocase {\merror\M|aborted|timestep too small|singular matrix|could not find|unknown subckt|no such vector|simulation interrupted|source stepping failed} $line]
        && ![regexp -nocase {reltol|abstol|vntol|chgtol|trtol|error_|%error|errors? = 0} $line]} {
        lappend fatal [string trim $line]
    }
}
if {$code || [llength $fatal]} {
    fail "ngspice: [join [lrange $fatal 0 2] {; }] $err (log $dir/obuf.log)"
}
if {![regexp -line {^vco_ghz = (\S+)$} $log -> vco_ghz]} {
    fail "ngspice printed no vco_ghz (log $dir/obuf.log)"
}

# widths, phases and the steady stretch
if {[catch {obufw::measure [obufw::read_waves [file join $dir obuf.txt] 3] $vdd $tstop} m]} {
    fail $m
}
foreach kind {on off} word {rise fall} {
    set k 0
    foreach time [dict get $m ${kind}_times] phase [dict get $m ${kind}_phases] {
        set lat [expr {$k < [llength [dict get $m lat_$kind]] ? [format %.3f [lindex [dict get $m lat_$kind] $k]] : "-"}]
        say [format "en %s %2d at %8.4f ns: ring phase %.3f, latency %s cycles" $word $k [expr {$time * 1e9}] $phase $lat]
        incr k
    }
}
say [format "clkout: %d pulses, %d steady cycles, %d glitches" [dict get $m pulses] \
         [dict get $m steady_cycles] [dict get $m glitches]]

figure band $band %d
figure vctrl_v $vctrl %.5f
figure vco_ghz $vco_ghz
foreach name {min_high_ps min_low_ps} {
    figure $name [dict get $m $name]
}
figure runts [dict get $m runts] %d
figure stray_pulses [dict get $m stray_pulses] %d
foreach name {clkout_duty_pct clkout_rise_ps clkout_fall_ps clkout_ghz} {
    figure $name [dict get $m $name]
}
figure en_rises [dict get $m en_rises] %d
figure en_falls [dict get $m en_falls] %d
foreach name {rise_phase_gap_pct fall_phase_gap_pct on_latency_min_cycles on_latency_max_cycles
              off_latency_min_cycles off_latency_max_cycles clkout_end_mv} {
    figure $name [dict get $m $name]
}
