# ------------------------------------------------------------
# inwin_delay_test.tcl: tests of bench lockwin's inwin delay
# ------------------------------------------------------------
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches inwin_delay.tcl]
set scratch [file join [file dirname $here] build tests inwin_delay]
file mkdir $scratch

set vdd 0.7
set limit 1e-9

# value at time of a linear ramp list {{t v} ...}
proc ramp_at {points time} {
    set v [lindex $points 0 1]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a t0 v0
        lassign $b t1 v1
        if {$time >= $t0 && $time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set v $v1
    }
    return $v
}

# wrdata file: time, ref pair, inwin pair; every 1 ps to 4 ns
proc write_waves {file ref inwin} {
    set fh [open $file w]
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-12}]
        puts $fh [format "%.6e %.6e %.6e %.6e" $t [ramp_at $ref $t] $t [ramp_at $inwin $t]]
    }
    close $fh
}

# ref rises through 0.35 V at 0.5 and 2.5 ns (20 ps edges)
set ref {{0 0} {0.49e-9 0} {0.51e-9 0.7} {1.49e-9 0.7} {1.51e-9 0} {2.49e-9 0} {2.51e-9 0.7}
         {3.49e-9 0.7} {3.51e-9 0}}

# inwin rises 30 ps after the first rise, falls 55 ps after the second
set inwin_a {{0 0} {0.52e-9 0} {0.54e-9 0.7} {2.547e-9 0.7} {2.563e-9 0}}
write_waves [file join $scratch a.txt] $ref $inwin_a

# inwin rises 80 ps after the first rise only
set inwin_b {{0 0} {0.57e-9 0} {0.59e-9 0.7}}
write_waves [file join $scratch b.txt] $ref $inwin_b

test known-signal {a rise and a fall, each at its known delay} -body {
    set data [read_columns [file join $scratch a.txt] {0 1 3}]
    set d [dict create]
    foreach c [delays [dict get $data 0] [dict get $data 1] [dict get $data 3] $vdd $limit] {
        lassign $c dir ref_time delay
        dict set d $dir [format "%.1f %.2f" [expr {$ref_time * 1e12}] [expr {$delay * 1e12}]]
    }
    set d
} -result {rise {500.0 30.00} fall {2500.0 55.00}}

test range-both-orders {the largest and least delays whatever the files' order} -body {
    set files [list [file join $scratch a.txt] [file join $scratch b.txt]]
    set r1 [delay_range $vdd $limit 1 3 $files]
    set r2 [delay_range $vdd $limit 1 3 [lreverse $files]]
    lmap x [concat $r1 $r2] {format %.2f [expr {$x * 1e12}]}
} -output {*} -match glob -result {80.00 30.00 80.00 30.00}

test off-edge {a crossing far from any reference rise fails} -body {
    write_waves [file join $scratch late.txt] $ref {{0 0} {1.99e-9 0} {2.01e-9 0.7}}
    delay_range $vdd 0.5e-9 1 3 [list [file join $scratch late.txt]]
} -returnCodes error -match glob -result {*1500.0 ps after ref's rise*}

test missing-file {a file that is not there fails} -body {
    delay_range $vdd $limit 1 3 [list [file join $scratch none.txt]]
} -returnCodes error -match glob -result {*no file*}

test no-reference {a reference that never rises fails} -body {
    write_waves [file join $scratch flat.txt] {{0 0} {4e-9 0}} $inwin_a
    delay_range $vdd $limit 1 3 [list [file join $scratch flat.txt]]
} -returnCodes error -match glob -result {*ref never rises*}

test no-crossing {inwin that never moves in any file fails} -body {
    write_waves [file join $scratch held.txt] $ref {{0 0.7} {4e-9 0.7}}
    delay_range $vdd $limit 1 3 [list [file join $scratch held.txt]]
} -returnCodes error -match glob -result {*in none of 1 files*}

test garbled {a line without a number fails} -body {
    set fh [open [file join $scratch garbled.txt] w]
    puts $fh "0 0 0 0"
    puts $fh "1e-12 0 1e-12 x"
    close $fh
    delay_range $vdd $limit 1 3 [list [file join $scratch garbled.txt]]
} -returnCodes error -match glob -result {*line 2: no number in column 3*}

test no-files {no file given fails} -body {
    delay_range $vdd $limit 1 3 {}
} -returnCodes error -match glob -result {*no waveform file*}

cleanupTests
