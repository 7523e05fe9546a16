# ------------------------------------------------------------
# inwin_delay.tcl: inwin's delay after the reference's rise
# ------------------------------------------------------------
package require Tcl 8.6

# times at which v crosses level, linear between samples: {time rise|fall} pairs
proc crossings {times values level} {
    set out {}
    set n [llength $times]
    for {set i 1} {$i < $n} {incr i} {
        set a [expr {[lindex $values [expr {$i - 1}]] - $level}]
        set b [expr {[lindex $values $i] - $level}]
        if {($a < 0 && $b >= 0) || ($a > 0 && $b <= 0)} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend out [list [expr {$t0 + ($t1 - $t0) * $a / ($a - $b)}] \
                             [expr {$a < 0 ? "rise" : "fall"}]]
        }
    }
    return $out
}

# columns of a whitespace table of numbers: dict column -> list
proc read_columns {file columns} {
    if {![file isfile $file]} {
        error "inwin_delay: no file $file"
    }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set data [dict create]
    foreach c $columns {
        dict set data $c {}
    }
    set line_no 0
    foreach line [split $text "\n"] {
        incr line_no
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        foreach c $columns {
            set w [lindex $words $c]
            if {$w eq "" || ![string is double -strict $w]} {
                error "inwin_delay: $file line $line_no: no number in column $c"
            }
            dict lappend data $c $w
        }
    }
    if {[llength [dict get $data [lindex $columns 0]]] < 2} {
        error "inwin_delay: $file holds fewer than two samples"
    }
    return $data
}

# inwin's crossings after the first reference rise: {rise|fall ref_time delay} each
proc delays {times ref inwin vdd limit {name waveform}} {
    set half [expr {$vdd / 2.0}]
    set ref_rises {}
    foreach c [crossings $times $ref $half] {
        if {[lindex $c 1] eq "rise"} {
            lappend ref_rises [lindex $c 0]
        }
    }
    if {[llength $ref_rises] == 0} {
        error "inwin_delay: $name: ref never rises through [format %.4g $half] V"
    }

    # each crossing against the last reference rise before it
    set out {}
    foreach c [crossings $times $inwin $half] {
        lassign $c time dir
        set last ""
        foreach r $ref_rises {
            if {$r <= $time} {
                set last $r
            }
        }
        if {$last eq ""} {
            continue
        }
        set delay [expr {$time - $last}]
        if {$delay > $limit} {
            error [format "inwin_delay: %s: inwin's %s at %.4f ns is %.1f ps after ref's rise, over\
                           %.1f ps" $name $dir [expr {$time * 1e9}] [expr {$delay * 1e12}] \
                       [expr {$limit * 1e12}]]
        }
        lappend out [list $dir $last $delay]
    }
    return $out
}

# largest and least delay over files: {max min}; prints each crossing
proc delay_range {vdd limit ref_col inwin_col files} {
    if {[llength $files] == 0} {
        error "inwin_delay: no waveform file given"
    }
    set most ""
    set least ""
    foreach f $files {
        set data [read_columns $f [list 0 $ref_col $inwin_col]]
        foreach d [delays [dict get $data 0] [dict get $data $ref_col] [dict get $data $inwin_col] \
                       $vdd $limit $f] {
            lassign $d dir ref_time delay
            puts [format "crossing %s %s %.6e %.6e" $f $dir $ref_time $delay]
            if {$most eq "" || $delay > $most} {
                set most $delay
            }
            if {$least eq "" || $delay < $least} {
                set least $delay
            }
        }
    }
    if {$most eq ""} {
        error "inwin_delay: inwin crosses vdd/2 after a reference rise in none of [llength $files] files"
    }
    return [list $most $least]
}

# command line: VDD LIMIT REF_COLUMN INWIN_COLUMN FILE...
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 5} {
        puts stderr "usage: tclsh inwin_delay.tcl VDD LIMIT REF_COLUMN INWIN_COLUMN FILE..."
        exit 1
    }
    lassign $argv vdd limit ref_col inwin_col
    if {[catch {delay_range $vdd $limit $ref_col $inwin_col [lrange $argv 4 end]} range]} {
        puts stderr $range
        exit 1
    }
    puts [format "inwin_delay = %.6e" [lindex $range 0]]
    puts [format "inwin_delay_min = %.6e" [lindex $range 1]]
}
