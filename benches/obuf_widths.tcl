# ------------------------------------------------------------
# obuf_widths.tcl: clkout's pulse widths, edges and enable phases
# ------------------------------------------------------------
package require Tcl 8.6

namespace eval obufw {
    # a partial pulse: high or low time under this share of the period
    variable RUNT_SHARE 0.4
}

# wrdata file of nvec vectors: dict with t and one list per vector
proc obufw::read_waves {path nvec} {
    if {![file isfile $path]} {
        error "obuf: $path missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set t {}
    set cols [lrepeat $nvec {}]
    set n 0
    set last -Inf
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 2 * $nvec} {
            error "obuf: $path line $n has [llength $f] fields, [expr {2 * $nvec}] expected"
        }
        foreach x $f {
            if {![string is double -strict $x]} {
                error "obuf: $path line $n: '$x' is not a number"
            }
        }
        set time [lindex $f 0]
        if {$time < $last} {
            error "obuf: $path line $n: time runs back"
        }
        set last $time
        lappend t $time
        for {set k 0} {$k < $nvec} {incr k} {
            lset cols $k end+1 [lindex $f [expr {2 * $k + 1}]]
        }
    }
    if {[llength $t] < 100} {
        error "obuf: $path holds [llength $t] points, at least 100 expected"
    }
    return [dict create t $t cols $cols]
}

# times at which v crosses level, linear between points
proc obufw::crossings {t v level rising} {
    set out {}
    set t0 [lindex $t 0]
    set s0 [expr {[lindex $v 0] - $level}]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        set s1 [expr {$v1 - $level}]
        if {$rising ? ($s0 < 0 && $s1 >= 0) : ($s0 > 0 && $s1 <= 0)} {
            lappend out [expr {$t0 + (-$s0 / ($s1 - $s0)) * ($t1 - $t0)}]
        }
        set t0 $t1
        set s0 $s1
    }
    return $out
}

# high and low times at vdd/2: dict highs, lows of {start width}; every high closed
proc obufw::intervals {t v vdd} {
    set half [expr {$vdd / 2.0}]
    set events {}
    foreach x [crossings $t $v $half 1] {
        lappend events [list $x 1]
    }
    foreach x [crossings $t $v $half 0] {
        lappend events [list $x 0]
    }
    set events [lsort -real -index 0 $events]
    set highs {}
    set lows {}
    set prev {}
    foreach e $events {
        lassign $e time up
        if {$prev ne ""} {
            lassign $prev ptime pup
            if {$pup == $up} {
                error "obuf: two [expr {$up ? {rises} : {falls}}] in a row at [format %.4g $time] s"
            }
            if {$pup} {
                lappend highs [list $ptime [expr {$time - $ptime}]]
            } else {
                lappend lows [list $ptime [expr {$time - $ptime}]]
            }
        }
        set prev $e
    }
    if {$prev ne "" && [lindex $prev 1]} {
        error "obuf: clkout ends high: the last pulse never closes"
    }
    return [dict create highs $highs lows $lows]
}

# swings that leave a rail band and return without crossing vdd/2
proc obufw::glitches {t v vdd} {
    set lo [expr {0.1 * $vdd}]
    set lo2 [expr {0.2 * $vdd}]
    set hi [expr {0.9 * $vdd}]
    set hi2 [expr {0.8 * $vdd}]
    set half [expr {0.5 * $vdd}]
    set out {}
    # state: settled low or high (inside the rail band), out: left it toward the middle
    set state ""
    set away 0
    set tstart 0
    foreach time $t x $v {
        if {$x <= $lo} {
            if {$state eq "low" && $away} {
                lappend out $tstart
            }
            set state low
            set away 0
        } elseif {$x >= $hi} {
            if {$state eq "high" && $away} {
                lappend out $tstart
            }
            set state high
            set away 0
        } elseif {$state eq "low" && !$away && $x > $lo2 && $x < $half} {
            set away 1
            set tstart $time
        } elseif {$state eq "high" && !$away && $x < $hi2 && $x > $half} {
            set away 1
            set tstart $time
        } elseif {($state eq "low" && $x >= $half) || ($state eq "high" && $x <= $half)} {
            set state ""
            set away 0
        }
    }
    return $out
}

# 20-80 % times of the edges that start within t0 .. t1
proc obufw::edges {t v vdd rising t0 t1} {
    set a [crossings $t $v [expr {0.2 * $vdd}] $rising]
    set b [crossings $t $v [expr {0.8 * $vdd}] $rising]
    if {$rising} {
        lassign [list $a $b] first last
    } else {
        lassign [list $b $a] first last
    }
    set out {}
    foreach x $first {
        if {$x < $t0 || $x > $t1} continue
        foreach y $last {
            if {$y > $x} {
                lappend out [expr {$y - $x}]
                break
            }
        }
    }
    return $out
}

# phase of each time in a ring cycle (0..1), from the ring's rises around it
proc obufw::phases {times rises} {
    set out {}
    foreach te $times {
        set before {}
        set after {}
        foreach r $rises {
            if {$r <= $te} {
                set before $r
            } else {
                set after $r
                break
            }
        }
        if {$before eq "" || $after eq ""} {
            error "obuf: no ring cycle around the switching at [format %.4g $te] s"
        }
        lappend out [expr {($te - $before) / ($after - $before)}]
    }
    return $out
}

# largest gap between phases around the cycle
proc obufw::largest_gap {phases} {
    if {[llength $phases] == 0} {
        error "obuf: no phases"
    }
    set p [lsort -real $phases]
    set gap [expr {1.0 + [lindex $p 0] - [lindex $p end]}]
    foreach a [lrange $p 0 end-1] b [lrange $p 1 end] {
        set gap [expr {max($gap, $b - $a)}]
    }
    return $gap
}

# switchings whose stretch (to the next switching) holds a partial pulse or a glitch
proc obufw::runts {switches highs lows glitches limit} {
    set switches [lsort -real $switches]
    set count 0
    set n [llength $switches]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $switches $i]
        set b [expr {$i + 1 < $n ? [lindex $switches [expr {$i + 1}]] : Inf}]
        set bad 0
        foreach iv [concat $highs $lows] {
            lassign $iv start width
            if {$start < $b && $start + $width > $a && $width < $limit} {
                set bad 1
            }
        }
        foreach g $glitches {
            if {$g >= $a && $g < $b} {
                set bad 1
            }
        }
        incr count $bad
    }
    return $count
}

# first time of a sorted list after x, Inf if none
proc obufw::next_after {times x} {
    foreach y $times {
        if {$y > $x} {
            return $y
        }
    }
    return Inf
}

# clkout rises with en low over the whole span before them (a pulse en never asked for)
proc obufw::strays {rises on off span} {
    set count 0
    foreach r $rises {
        set asked 0
        foreach a $on {
            set b [next_after $off $a]
            if {$a < $r && $b > $r - $span} {
                set asked 1
                break
            }
        }
        if {!$asked} {
            incr count
        }
    }
    return $count
}

# clkout over the first enable stretch: dict duty, ghz, rise, fall, cycles
proc obufw::steady {t v vdd on off {skip 2} {need 12}} {
    set half [expr {$vdd / 2.0}]
    set rises {}
    foreach r [crossings $t $v $half 1] {
        if {$r > $on && $r < $off} {
            lappend rises $r
        }
    }
    set rises [lrange $rises $skip end]
    if {[llength $rises] < $need + 1} {
        error "obuf: [llength $rises] clkout rises in the steady stretch after $skip, [expr {$need + 1}] needed"
    }
    set falls [crossings $t $v $half 0]
    set duties {}
    foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] {
        set f {}
        foreach x $falls {
            if {$x > $a && $x < $b} {
                lappend f $x
            }
        }
        if {[llength $f] != 1} {
            error "obuf: [llength $f] falls in one steady cycle"
        }
        lappend duties [expr {([lindex $f 0] - $a) / ($b - $a)}]
    }
    set r0 [lindex $rises 0]
    set r1 [lindex $rises end]
    set cycles [llength $duties]
    set up [edges $t $v $vdd 1 $r0 $r1]
    set down [edges $t $v $vdd 0 $r0 $r1]
    if {[llength $up] < $cycles || [llength $down] < $cycles - 1} {
        error "obuf: [llength $up] rising, [llength $down] falling whole edges in $cycles steady cycles"
    }
    set sum 0.0
    foreach d $duties {
        set sum [expr {$sum + $d}]
    }
    return [dict create duty [expr {$sum / $cycles}] ghz [expr {$cycles / ($r1 - $r0) / 1e9}] \
                rise [tcl::mathfunc::max {*}$up] fall [tcl::mathfunc::max {*}$down] cycles $cycles]
}

# every figure of one run: waves t, clkout, en, vco
proc obufw::measure {waves vdd tstop} {
    variable RUNT_SHARE
    set t [dict get $waves t]
    lassign [dict get $waves cols] clk en vco
    if {[lindex $t end] < $tstop * 0.999} {
        error "obuf: the waveform ends at [format %.4g [lindex $t end]] s, before $tstop s"
    }
    set half [expr {$vdd / 2.0}]
    set on [crossings $t $en $half 1]
    set off [crossings $t $en $half 0]
    if {[llength $on] == 0 || [llength $off] == 0} {
        error "obuf: en never switches"
    }
    set st [steady $t $clk $vdd [lindex $on 0] [lindex $off 0]]
    set period [expr {1e-9 / [dict get $st ghz]}]
    set iv [intervals $t $clk $vdd]
    set highs [dict get $iv highs]
    set lows [dict get $iv lows]
    if {[llength $highs] == 0 || [llength $lows] == 0} {
        error "obuf: clkout has no whole pulse"
    }
    set glitch [glitches $t $clk $vdd]
    set switches [lsort -real [concat $on $off]]
    set nrunt [runts $switches $highs $lows $glitch [expr {$RUNT_SHARE * $period}]]

    # switching phases in the ring's cycle
    set vrises [crossings $t $vco $half 1]
    set pon [phases $on $vrises]
    set poff [phases $off $vrises]

    # latency: en rise to the first clkout rise, en fall to the last clkout fall before the next rise
    set crises [crossings $t $clk $half 1]
    set cfalls [crossings $t $clk $half 0]
    set lat_on {}
    foreach x $on {
        foreach r $crises {
            if {$r > $x} {
                lappend lat_on [expr {($r - $x) / $period}]
                break
            }
        }
    }
    set lat_off {}
    foreach x $off {
        set next [next_after $on $x]
        set last {}
        foreach f $cfalls {
            if {$f > $x && $f < $next} {
                set last $f
            }
        }
        if {$last ne ""} {
            lappend lat_off [expr {($last - $x) / $period}]
        }
    }
    if {[llength $lat_on] != [llength $on]} {
        error "obuf: [expr {[llength $on] - [llength $lat_on]}] enable rises without a clkout pulse"
    }

    # pulses with en low for three periods before them: the flop's retiming takes at most two
    set nstray [strays $crises $on $off [expr {3 * $period}]]

    # clkout over the last period, en low
    set tail -Inf
    foreach time $t x $clk {
        if {$time >= [lindex $t end] - $period} {
            set tail [expr {max($tail, $x)}]
        }
    }

    set wh {}
    foreach h $highs {
        lappend wh [lindex $h 1]
    }
    set wl {}
    foreach l $lows {
        lappend wl [lindex $l 1]
    }
    return [dict create \
        min_high_ps [expr {[tcl::mathfunc::min {*}$wh] * 1e12}] \
        min_low_ps [expr {[tcl::mathfunc::min {*}$wl] * 1e12}] \
        runts $nrunt \
        stray_pulses $nstray \
        glitches [llength $glitch] \
        pulses [llength $highs] \
        clkout_duty_pct [expr {[dict get $st duty] * 100}] \
        clkout_rise_ps [expr {[dict get $st rise] * 1e12}] \
        clkout_fall_ps [expr {[dict get $st fall] * 1e12}] \
        clkout_ghz [dict get $st ghz] \
        steady_cycles [dict get $st cycles] \
        en_rises [llength $on] \
        en_falls [llength $off] \
        rise_phase_gap_pct [expr {[largest_gap $pon] * 100}] \
        fall_phase_gap_pct [expr {[largest_gap $poff] * 100}] \
        on_latency_min_cycles [tcl::mathfunc::min {*}$lat_on] \
        on_latency_max_cycles [tcl::mathfunc::max {*}$lat_on] \
        off_latency_min_cycles [tcl::mathfunc::min {*}$lat_off] \
        off_latency_max_cycles [tcl::mathfunc::max {*}$lat_off] \
        clkout_end_mv [expr {$tail * 1e3}] \
        on_times $on off_times $off on_phases $pon off_phases $poff lat_on $lat_on lat_off $lat_off]
}
