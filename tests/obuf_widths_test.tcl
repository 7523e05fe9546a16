# ------------------------------------------------------------
# obuf_widths_test.tcl: tests of bench obuf's measurement
# ------------------------------------------------------------
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches obuf_widths.tcl]
set cases [file join $here cases]
set scratch [file join [file dirname $here] build tests obuf]
file mkdir $scratch

set vdd 0.7
set period [expr {1e-9 / 6.0}]

# piecewise-linear waveform sampled every dt from 0 to tend
proc sample {points dt tend} {
    set out {}
    set k 0
    set n [llength $points]
    for {set i 0} {$i * $dt <= $tend + 1e-18} {incr i} {
        set time [expr {$i * $dt}]
        while {$k + 1 < $n && [lindex $points [expr {$k + 1}] 0] <= $time} {
            incr k
        }
        lassign [lindex $points $k] t0 v0
        if {$k + 1 < $n && $time >= $t0} {
            lassign [lindex $points [expr {$k + 1}]] t1 v1
            lappend out [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        } else {
            lappend out $v0
        }
    }
    return $out
}

# breakpoints of pulses {start width} (start and width at vdd/2), linear edges of rise and fall
proc pulses {list rise fall} {
    set p [list {0 0}]
    foreach pulse $list {
        lassign $pulse start width
        set a [expr {$start - $rise / 2.0}]
        set b [expr {$start + $width - $fall / 2.0}]
        lappend p [list $a 0] [list [expr {$a + $rise}] $::vdd] [list $b $::vdd] [list [expr {$b + $fall}] 0]
    }
    return $p
}

# wrdata file of vectors (each a list of samples at dt)
proc write_waves {path dt vectors} {
    set fh [open $path w]
    set n [llength [lindex $vectors 0]]
    for {set i 0} {$i < $n} {incr i} {
        set time [format %.6e [expr {$i * $dt}]]
        set row {}
        foreach v $vectors {
            lappend row $time [format %.6e [lindex $v $i]]
        }
        puts $fh [join $row " "]
    }
    close $fh
}

# a square ring of period p, rises at k p from k = 1
proc ring {p tend edge} {
    set list {}
    for {set k 1} {$k * $p < $tend} {incr k} {
        lappend list [list [expr {$k * $p}] [expr {$p / 2.0}]]
    }
    return [pulses $list $edge $edge]
}

set dt 1e-12

test widths-known "high and low times at vdd/2" -body {
    set clk [sample [pulses {{100e-12 80e-12} {266.67e-12 80e-12} {433.34e-12 80e-12}} 10e-12 20e-12] $dt 700e-12]
    set t [sample {{0 0} {1 1}} $dt 700e-12]
    set iv [obufw::intervals $t $clk $vdd]
    set h [lmap x [dict get $iv highs] {format %.2f [expr {[lindex $x 1] * 1e12}]}]
    set l [lmap x [dict get $iv lows] {format %.2f [expr {[lindex $x 1] * 1e12}]}]
    list $h $l
} -result {{80.00 80.00 80.00} {86.67 86.67}}

test widths-unequal-both-orders "the shortest high and low, whichever comes first" -body {
    set out {}
    foreach order {{80e-12 50e-12} {50e-12 80e-12}} gaps {{90e-12 60e-12} {60e-12 90e-12}} {
        lassign $order w1 w2
        lassign $gaps g1 g2
        set s2 [expr {100e-12 + $w1 + $g1}]
        set s3 [expr {$s2 + $w2 + $g2}]
        set clk [sample [pulses [list [list 100e-12 $w1] [list $s2 $w2] [list $s3 80e-12]] 10e-12 10e-12] $dt 800e-12]
        set t [sample {{0 0} {1 1}} $dt 800e-12]
        set iv [obufw::intervals $t $clk $vdd]
        set wh [lmap x [dict get $iv highs] {lindex $x 1}]
        set wl [lmap x [dict get $iv lows] {lindex $x 1}]
        lappend out [format %.2f [expr {[tcl::mathfunc::min {*}$wh] * 1e12}]] \
                    [format %.2f [expr {[tcl::mathfunc::min {*}$wl] * 1e12}]]
    }
    set out
} -result {50.00 60.00 50.00 60.00}

test steady-duty-edges "duty, frequency and 20-80 % edges of unequal rise and fall" -body {
    set list {}
    for {set k 0} {$k < 20} {incr k} {
        lappend list [list [expr {200e-12 + $k * $period}] 75e-12]
    }
    # 20-80 % of a linear edge is 0.6 of it: rise 10 ps -> 6 ps, fall 20 ps -> 12 ps
    set clk [sample [pulses $list 10e-12 20e-12] $dt 3.6e-9]
    set t [sample {{0 0} {1 1}} $dt 3.6e-9]
    set st [obufw::steady $t $clk $vdd 0 3.5e-9]
    list [format %.2f [expr {[dict get $st duty] * 100}]] [format %.3f [dict get $st ghz]] \
         [format %.2f [expr {[dict get $st rise] * 1e12}]] [format %.2f [expr {[dict get $st fall] * 1e12}]]
} -result {45.00 6.000 6.00 12.00}

test steady-too-short "a steady stretch under 12 cycles fails" -body {
    set list {}
    for {set k 0} {$k < 10} {incr k} {
        lappend list [list [expr {200e-12 + $k * $period}] 80e-12]
    }
    set clk [sample [pulses $list 10e-12 10e-12] $dt 2e-9]
    set t [sample {{0 0} {1 1}} $dt 2e-9]
    obufw::steady $t $clk $vdd 0 2e-9
} -returnCodes error -match glob -result {*rises in the steady stretch*}

test phases-and-gap "ring phase of a switching, largest gap in both orders" -body {
    set t [sample {{0 0} {1 1}} $dt 1e-9]
    set vco [sample [ring $period 1e-9 10e-12] $dt 1e-9]
    set rises [obufw::crossings $t $vco [expr {$vdd / 2}] 1]
    set p [obufw::phases [list [expr {2 * $period + 0.25 * $period}] [expr {3 * $period + 0.75 * $period}]] $rises]
    list [lmap x $p {format %.3f $x}] [format %.2f [obufw::largest_gap {0.1 0.2 0.9}]] \
         [format %.2f [obufw::largest_gap {0.9 0.2 0.1}]] [format %.2f [obufw::largest_gap {0.05 0.5}]]
} -result {{0.250 0.750} 0.70 0.70 0.55}

test glitch-below-half "a swing to 0.3 vdd and back is a glitch, a whole pulse is not" -body {
    set p [pulses {{100e-12 80e-12}} 10e-12 10e-12]
    lappend p {400e-12 0} {410e-12 0.21} {420e-12 0} {600e-12 0}
    set clk [sample $p $dt 600e-12]
    set t [sample {{0 0} {1 1}} $dt 600e-12]
    lmap x [obufw::glitches $t $clk $vdd] {format %.0f [expr {$x * 1e12}]}
} -result {407}

test runts-by-switching "a partial pulse or a glitch marks the switching before it" -body {
    set highs {{1.0e-9 83e-12} {2.0e-9 30e-12} {3.0e-9 83e-12}}
    set lows {{1.083e-9 917e-12} {2.030e-9 970e-12}}
    list [obufw::runts {0.9e-9 1.9e-9 2.9e-9} $highs $lows {} 66.67e-12] \
         [obufw::runts {0.9e-9 1.9e-9 2.9e-9} $highs $lows {3.5e-9} 66.67e-12] \
         [obufw::runts {0.9e-9 1.9e-9 2.9e-9} {{1.0e-9 83e-12}} {{1.083e-9 50e-12}} {} 66.67e-12]
} -result {1 2 1}

test strays "a pulse with en low for three periods before it is stray, one within them is not" -body {
    set on {1.0e-9 3.0e-9}
    set off {2.0e-9 4.0e-9}
    set span [expr {3 * $period}]
    list [obufw::strays {0.4e-9 1.2e-9 2.3e-9 2.6e-9 3.2e-9} $on $off $span] \
         [obufw::strays {2.6e-9 0.4e-9} $on $off $span] [obufw::strays {4.4e-9} $on $off $span] \
         [obufw::strays {4.6e-9} $on $off $span]
} -result {2 2 0 1}

test measure-whole-run "every figure of a synthetic run with one runt" -body {
    global period dt
    set tend 7e-9
    set path [file join $::scratch run.txt]
    set vco [sample [ring $period $tend 10e-12] $dt $tend]
    set en [sample [pulses [list {1.0e-9 2.9e-9} {4.0e-9 0.6e-9} {5.5e-9 0.6e-9}] 20e-12 20e-12] $dt $tend]
    set list {}
    for {set k 8} {$k < 24} {incr k} {
        lappend list [list [expr {$k * $period + $period / 2}] 83e-12]
    }
    for {set k 26} {$k < 29} {incr k} {
        lappend list [list [expr {$k * $period + $period / 2}] 83e-12]
    }
    lappend list [list [expr {35 * $period + $period / 2}] 30e-12]
    lappend list [list [expr {36 * $period + $period / 2}] 83e-12]
    set clk [sample [pulses $list 10e-12 10e-12] $dt $tend]
    write_waves $path $dt [list $clk $en $vco]
    set m [obufw::measure [obufw::read_waves $path 3] $vdd $tend]
    list [format %.2f [dict get $m min_high_ps]] [format %.2f [dict get $m min_low_ps]] [dict get $m runts] \
         [format %.2f [dict get $m clkout_duty_pct]] [format %.3f [dict get $m clkout_ghz]] \
         [format %.2f [dict get $m clkout_rise_ps]] [dict get $m en_rises] [dict get $m en_falls] \
         [format %.2f [dict get $m on_latency_min_cycles]] [dict get $m stray_pulses]
} -result {30.00 83.67 1 49.80 6.000 6.00 3 3 2.50 0}

test measure-ends-high "a run that ends with clkout high fails" -body {
    global period dt
    set tend 4.5e-9
    set path [file join $::scratch high.txt]
    set vco [sample [ring $period $tend 10e-12] $dt $tend]
    set en [sample [pulses {{1.0e-9 2.9e-9}} 20e-12 20e-12] $dt $tend]
    set list {}
    for {set k 8} {$k < 24} {incr k} {
        lappend list [list [expr {$k * $period + $period / 2}] 83e-12]
    }
    lappend list [list [expr {$tend - 50e-12}] 1e-9]
    set clk [sample [pulses $list 10e-12 10e-12] $dt $tend]
    write_waves $path $dt [list $clk $en $vco]
    obufw::measure [obufw::read_waves $path 3] $vdd $tend
} -returnCodes error -match glob -result {*ends high*}

test measure-short-run "a waveform that stops before the run's end fails" -body {
    set path [file join $::scratch run.txt]
    obufw::measure [obufw::read_waves $path 3] $vdd 9e-9
} -returnCodes error -match glob -result {*ends at*}

test read-missing "a missing file fails" -body {
    obufw::read_waves [file join $::scratch no_such_file.txt] 3
} -returnCodes error -match glob -result {*missing*}

test read-garbled "a line that is not numbers fails" -body {
    obufw::read_waves [file join $cases obuf_garbled.txt] 3
} -returnCodes error -match glob -result {*is not a number*}

test read-truncated "a line with missing fields fails" -body {
    obufw::read_waves [file join $cases obuf_truncated.txt] 3
} -returnCodes error -match glob -result {*fields, 6 expected*}

test read-empty "a file with too few points fails" -body {
    set path [file join $::scratch empty.txt]
    close [open $path w]
    obufw::read_waves $path 3
} -returnCodes error -match glob -result {*at least 100 expected*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
