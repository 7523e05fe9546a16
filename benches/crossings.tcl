# ------------------------------------------------------------
# crossings.tcl: every block's shortest bench at the corners' crossings
# ------------------------------------------------------------
package require Tcl 8.6
package require csv

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config benches/crossings.toml

    # the record's order
    variable benches {ring divider pfdcp spe spur lockwin clamp cpdump power obuf model}

    # Longest first (wall times of docs/run-details.md), so that the set does not end on one long run.
    variable start_order {spe pfdcp model cpdump lockwin spur divider ring power obuf clamp}

    # the scheduler's state
    variable queue   {}
    variable running 0
    variable jobs    8
    variable commit  {}
}

# ------------------------------------------------------------
# configuration
# ------------------------------------------------------------

# one TOML value: a string, a number, an inline table (as a dict) or the raw text
proc crossings::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"} $text -> string]} {
        return $string
    }
    if {[regexp {^\{(.*)\}} $text -> inner]} {
        set table {}
        foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*("[^"]*"|[^,\s]+)} $inner] {
            dict set table $key [string trim $value \"]
        }
        return $table
    }
    if {[regexp {^([-+0-9.eE_]+)(\s|#|$)} $text -> number]} {
        return $number
    }
    return $text
}

# every [[KIND]] entry of a TOML file as {KIND dict}, with its includes when follow is set
proc crossings::read_tables {path {follow 1}} {
    variable root
    set full [file join $root $path]
    if {![file isfile $full]} {
        error "crossings: $path missing"
    }
    set fh [open $full r]
    set text [read $fh]
    close $fh

    set tables {}
    set kind {}
    set entry {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]} $line -> name] || [regexp {^\[\s*([\w.]+)\s*\]} $line -> name]} {
            if {$kind ne ""} {
                lappend tables [list $kind $entry]
            }
            set kind [expr {[string match {\[\[*} $line] ? $name : ""}]
            set entry {}
            continue
        }
        if {![regexp {^([\w-]+)\s*=\s*(.*)$} $line -> key value]} continue
        if {$kind ne ""} {
            dict set entry $key [toml_value $value]
        } elseif {$key eq "include" && $follow} {
            foreach included [regexp -all -inline {"[^"]*"} $value] {
                lappend tables {*}[read_tables [string trim $included \"]]
            }
        }
    }
    if {$kind ne ""} {
        lappend tables [list $kind $entry]
    }
    return $tables
}

# the crossings of the configuration itself: name -> dict process vdd temp rfac cfac
proc crossings::corners {config} {
    set found [dict create]
    foreach table [read_tables $config 0] {
        lassign $table kind entry
        if {$kind ne "corner"} continue
        set params [expr {[dict exists $entry params] ? [dict get $entry params] : {}}]
        set corner [dict create]
        foreach key {process vdd temp} {
            dict set corner $key [expr {[dict exists $entry $key] ? [dict get $entry $key] : "?"}]
        }
        foreach key {rfac cfac} {
            dict set corner $key [expr {[dict exists $params $key] ? [dict get $params $key] : "?"}]
        }
        dict set found [dict get $entry name] $corner
    }
    return $found
}

# rows that judge a bench's figures: row -> figure
proc crossings::bench_rows {config bench} {
    set rows [dict create]
    foreach table [read_tables $config] {
        lassign $table kind entry
        if {$kind ne "spec" || ![dict exists $entry figure]} continue
        set figure [dict get $entry figure]
        if {[string match "$bench.*" $figure]} {
            dict set rows [dict get $entry name] [string range $figure [string length "$bench."] end]
        }
    }
    return $rows
}

# ------------------------------------------------------------
# arithmetic
# ------------------------------------------------------------

proc crossings::is_number {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    return [expr {![catch {expr {$text == $text && abs($text) < Inf}} finite] && $finite}]
}

# signoff's limit words: dict with min and/or max
proc crossings::limits {text} {
    if {$text eq "no limit"} {
        return {}
    }
    set found [dict create]
    foreach part [split $text ,] {
        set part [string trim $part]
        if {[regexp {^at least (\S+)$} $part -> bar] && [is_number $bar] && ![dict exists $found min]} {
            dict set found min $bar
        } elseif {[regexp {^at most (\S+)$} $part -> bar] && [is_number $bar] && ![dict exists $found max]} {
            dict set found max $bar
        } else {
            error "crossings: limit '$text' not understood"
        }
    }
    return $found
}

# distance inside the limits in the value's unit, the nearer end; negative outside
proc crossings::margin {value limits} {
    set sides {}
    if {[dict exists $limits min]} {
        lappend sides [expr {double($value) - [dict get $limits min]}]
    }
    if {[dict exists $limits max]} {
        lappend sides [expr {[dict get $limits max] - double($value)}]
    }
    if {$sides eq ""} {
        return 0.0
    }
    return [tcl::mathfunc::min {*}$sides]
}

# margin in % of each limit, the nearer end: {percent P}, or {absolute A} where a limit is 0
proc crossings::margin_percent {value limits} {
    set sides {}
    foreach {key sign} {min 1 max -1} {
        if {![dict exists $limits $key]} continue
        set bar [dict get $limits $key]
        if {$bar == 0} {
            return [list absolute [margin $value $limits]]
        }
        lappend sides [expr {$sign * (double($value) - $bar) / abs($bar) * 100.0}]
    }
    if {$sides eq ""} {
        return {}
    }
    return [list percent [tcl::mathfunc::min {*}$sides]]
}

# the value with the least margin; the first of equals
proc crossings::worst {values limits} {
    set best [lindex $values 0]
    foreach value $values {
        if {[margin $value $limits] < [margin $best $limits]} {
            set best $value
        }
    }
    return $best
}

# ------------------------------------------------------------
# reading a run
# ------------------------------------------------------------

# a file's lines, or error
proc crossings::lines_of {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return [split [string trimright $text \n] \n]
}

# run.txt: dict of bench, crossing, commit, clean, jobs, command, start, end, exit
proc crossings::read_status {folder} {
    set path [file join $folder run.txt]
    if {![file isfile $path]} {
        error "no run.txt, so the run's start, end and exit are unknown"
    }
    set status [dict create]
    foreach line [lines_of $path] {
        if {[catch {llength $line} n] || $n != 2} {
            error "run.txt line '$line' not understood"
        }
        dict set status {*}$line
    }
    return $status
}

# signoff's run summary: list of figures {name value}, or error with the bench's fault
proc crossings::summary_figures {text} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?|[-+]?inf|nan}
    set item "^(\[^=,\\s]+)=(none|(?:$number)(?:\\.\\.(?:$number)(?:\\(sigma (?:$number)\\))?)?)\$"
    set more 0
    regexp { and ([0-9]+) more$} $text -> more
    regsub { and [0-9]+ more$} $text {} list
    set figures {}
    foreach part [split [string map {", " \x01} $list] \x01] {
        if {![regexp $item $part -> name value]} {
            error $text
        }
        lappend figures [list $name $value]
    }
    if {$more > 0} {
        lappend figures [list "(and $more more, not printed)" ""]
    }
    return $figures
}

# values.csv: row -> list of values
proc crossings::read_values {path} {
    set lines [lines_of $path]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values.csv: header '[lindex $lines 0]' not understood"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![is_number [lindex $fields 2]]} {
            error "values.csv: line '$line' not understood"
        }
        dict lappend values [lindex $fields 0] [lindex $fields 2]
    }
    return $values
}

# one run: dict bench crossing status rows figures problems misses
proc crossings::read_run {folder bench crossing rows} {
    variable root
    set run [dict create bench $bench crossing $crossing status {} rows {} figures {} problems {}]
    set shown [string map [list "$root/" ""] $folder]
    if {![file isdirectory $folder]} {
        dict lappend run problems "run folder $shown missing"
        return $run
    }

    # start, end, exit
    if {[catch {read_status $folder} status]} {
        dict lappend run problems $status
        set status {}
    }
    dict set run status $status
    set code {}
    if {$status ne ""} {
        if {![dict exists $status end] || ![dict exists $status exit]} {
            dict lappend run problems "the run has no end or exit recorded: it did not finish"
        } elseif {![string is integer -strict [dict get $status exit]]} {
            dict lappend run problems "signoff sim ended with '[dict get $status exit]'"
        } else {
            set code [dict get $status exit]
        }
    }

    # signoff sim's output
    set log [file join $folder sim.log]
    if {![file isfile $log]} {
        dict lappend run problems "no sim.log: signoff sim's output is missing"
        return $run
    }
    set fault {}
    set summaries 0
    set closed 0
    set printed [dict create]
    set n 0
    foreach line [lines_of $log] {
        incr n
        set line [string map [list "$root/" ""] $line]
        if {$line eq ""} continue
        if {[regexp {^row ([\w.+-]+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)$} $line -> name verdict rest]} {
            dict set printed $name [list $verdict $rest $n]
        } elseif {[string match "Not a sign-off. *" $line]} {
            set closed 1
        } elseif {[regexp {^SIGNOFF ERROR: (.*)$} $line -> text]} {
            dict lappend run problems "signoff sim: $text"
        } elseif {[regexp {^(\S+) (\S+?)((?: [\w]+=[^\s:]+)*)( mismatch)?: (.*)$} $line -> name where at - text] && $name eq $bench} {
            incr summaries
            # a row's own parameters (at = {...}) run as a second set: its figures keep the label
            if {$where ne $crossing} {
                dict lappend run problems "sim.log line $n is of corner $where, not $crossing"
            } elseif {$at ne ""} {
                if {[catch {summary_figures $text} figures]} {
                    dict lappend run problems $figures
                } else {
                    dict set run figures [concat [dict get $run figures] [lmap figure $figures {
                        list "[lindex $figure 0] ([string trim $at])" [lindex $figure 1]
                    }]]
                }
            } elseif {[catch {summary_figures $text} figures]} {
                set fault $figures
                dict lappend run problems $fault
            } else {
                dict set run figures [concat [dict get $run figures] $figures]
            }
        } else {
            dict lappend run problems "sim.log line $n not understood: [string range $line 0 199]"
        }
    }
    if {$summaries == 0} {
        dict lappend run problems "signoff sim printed no figures of bench $bench"
    }
    if {!$closed} {
        dict lappend run problems "sim.log ends before signoff sim's closing line"
    }

    # the rows' values
    set values {}
    set csv [file join $folder signoff spec values.csv]
    if {[file isfile $csv]} {
        if {[catch {read_values $csv} values]} {
            dict lappend run problems $values
            set values {}
        }
    } elseif {[dict size $printed] > 0} {
        dict lappend run problems "values.csv missing: the rows' values are unknown"
    }

    # rows, their verdicts and margins
    set unmeasured {}
    set judged [dict values $rows]
    dict for {name entry} $printed {
        lassign $entry verdict rest n
        if {![dict exists $rows $name]} {
            dict lappend run problems "row $name is no row of bench $bench in the configuration"
            continue
        }
        if {$verdict eq "not measured"} {
            if {$fault ne "" && [string first $fault $rest] >= 0} {
                lappend unmeasured $name
            } else {
                dict lappend run problems "row $name not measured: $rest"
            }
            continue
        }
        set problem [judge_row $name $verdict $rest $values]
        if {[lindex $problem 0] eq "problem"} {
            dict lappend run problems [lindex $problem 1]
            continue
        }
        dict lappend run rows [dict merge [lindex $problem 1] [dict create figure "$bench.[dict get $rows $name]"]]
    }
    if {$unmeasured ne ""} {
        dict lappend run problems "rows not measured: [join $unmeasured {, }]"
    }
    foreach name [dict keys $rows] {
        if {![dict exists $printed $name]} {
            dict lappend run problems "row $name printed no verdict"
        }
    }
    foreach name [dict keys $values] {
        if {![dict exists $printed $name]} {
            dict lappend run problems "values.csv holds row $name, which printed no verdict"
        }
    }

    # figures no row judges
    dict set run figures [lmap figure [dict get $run figures] {
        if {[lindex $figure 0] in $judged} continue
        set figure
    }]

    # exit against verdicts
    set misses [llength [lmap row [dict get $run rows] {expr {[dict get $row verdict] eq "missed" ? 1 : [continue]}}]]
    if {$code eq "0" && ($misses > 0 || [llength [dict get $run problems]] > 0)} {
        dict lappend run problems "signoff sim exited with 0 although the record holds a miss or failure"
    }
    if {$code ne "" && $code != 0 && $misses == 0 && [llength [dict get $run problems]] == 0} {
        dict lappend run problems "signoff sim exited with $code, and printed no miss or failure"
    }
    return $run
}

# a printed verdict with its values: {row dict} or {problem text}
proc crossings::judge_row {name verdict rest values} {
    if {![regexp {^(\S+)(?: (.+?))? \(([^()]*)\) at (\S+)((?: [\w]+=[^\s;]+)*)(?:; .*)?$} $rest -> shown unit limit where at]} {
        return [list problem "row $name: '$rest' not understood"]
    }
    if {[catch {limits $limit} bars]} {
        return [list problem "row $name: $bars"]
    }
    if {![dict exists $values $name]} {
        return [list problem "row $name: no value in values.csv"]
    }
    set value [worst [dict get $values $name] $bars]
    if {![is_number $shown] || abs($value - $shown) > 1e-6 * abs($value) + 1e-12} {
        return [list problem "row $name: printed $shown, values.csv's worst $value"]
    }
    set margin [margin $value $bars]
    if {$verdict eq "measured" ? $bars ne "" : ($verdict eq "met") != ($margin >= 0)} {
        return [list problem "row $name: signoff says $verdict, the margin to '$limit' is $margin"]
    }
    if {$at ne ""} {
        set name "$name (its own[string map {" " " "} $at])"
    }
    return [list row [dict create row $name value $value unit $unit limit $limit \
        margin [margin_percent $value $bars] verdict $verdict]]
}

# ------------------------------------------------------------
# running
# ------------------------------------------------------------

proc crossings::now {} {
    return [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%SZ -gmt 1]
}

proc crossings::seconds {stamp} {
    return [clock scan $stamp -format %Y-%m-%dT%H:%M:%SZ -gmt 1]
}

proc crossings::write_status {folder status} {
    set fh [open [file join $folder run.txt] w]
    dict for {key value} $status {
        puts $fh [list $key $value]
    }
    close $fh
}

# the short commit, and whether any file but the record differs from it or is untracked
proc crossings::tree {record} {
    variable root
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set changed {}
    foreach line [split [exec git -C $root status --porcelain] \n] {
        set path [string range $line 3 end]
        if {$line ne "" && $path ne $record} {
            lappend changed $path
        }
    }
    return [list $commit [expr {$changed eq "" ? "clean" : "not clean ([llength $changed] files changed or untracked)"}]]
}

proc crossings::launch {out bench crossing} {
    variable config
    variable commit
    variable jobs
    set folder [file join $out $crossing $bench]
    file delete -force $folder
    file mkdir $folder
    set command [list signoff sim $config $bench --corner $crossing --out [file join $folder signoff] -j 1]
    set status [dict create bench $bench crossing $crossing commit [lindex $commit 0] clean [lindex $commit 1] \
        jobs $jobs command $command start [now]]
    write_status $folder $status
    puts "start $crossing $bench"
    set log [open [file join $folder sim.log] w]
    set pipe [open |[list {*}$command 2>@1] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list crossings::drain $pipe $log $folder $status]
}

proc crossings::drain {pipe log folder status} {
    variable running
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} return

    # the run's end and exit
    fileevent $pipe readable {}
    fconfigure $pipe -blocking 1
    set code 0
    if {[catch {close $pipe} message options]} {
        set error [dict get $options -errorcode]
        switch -- [lindex $error 0] {
            CHILDSTATUS {set code [lindex $error 2]}
            CHILDKILLED {set code "killed by [lindex $error 2]"}
            default     {set code "lost: $message"}
        }
    }
    close $log
    dict set status end [now]
    dict set status exit $code
    write_status $folder $status
    puts "end   [dict get $status crossing] [dict get $status bench]: exit $code"
    incr running -1
    fill [file dirname [file dirname $folder]]
}

proc crossings::fill {out} {
    variable queue
    variable running
    variable jobs
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue next]
        incr running
        launch $out {*}$next
    }
}

# ------------------------------------------------------------
# the record
# ------------------------------------------------------------

proc crossings::duration {seconds} {
    set h [expr {$seconds / 3600}]
    set m [expr {$seconds % 3600 / 60}]
    set s [expr {$seconds % 60}]
    if {$h > 0} {
        return [format "%d h %02d min %02d s" $h $m $s]
    }
    return [format "%d min %02d s" $m $s]
}

proc crossings::passive {factor} {
    if {![is_number $factor]} {
        return "?"
    }
    set percent [expr {round(($factor - 1.0) * 100)}]
    return [expr {$percent == 0 ? "typical" : [format "%+d %%" $percent]}]
}

proc crossings::format_margin {margin unit} {
    if {$margin eq ""} {
        return ""
    }
    lassign $margin kind amount
    if {$kind eq "percent"} {
        return [format "%+.1f %%" $amount]
    }
    return [string trim [format "%+.4g %s (limit 0)" $amount $unit]]
}

proc crossings::cell {text} {
    return [string map {| \\|} $text]
}

# the record of runs (each a read_run dict) as markdown text
proc crossings::record {runs corners command full} {
    variable benches

    # times and commits
    set starts {}
    set ends {}
    set commits [dict create]
    set jobs {}
    foreach run $runs {
        set status [dict get $run status]
        foreach {key list} {start starts end ends} {
            if {[dict exists $status $key] && ![catch {seconds [dict get $status $key]} t]} {
                lappend $list $t
            }
        }
        if {[dict exists $status commit]} {
            dict incr commits "[dict get $status commit], [dict get $status clean]"
        } else {
            dict incr commits "unknown"
        }
        if {[dict exists $status jobs]} {
            lappend jobs [dict get $status jobs]
        }
    }

    set text {}
    lappend text "Generated file: written by `$command` (make crossings) from the run folders under build/crossings; do not edit, rerun it. Generator: benches/crossings.tcl."
    lappend text "" "# Corners' crossings" ""
    lappend text "Each block's shortest bench runs once at each crossing of benches/crossings.toml, by `signoff sim benches/crossings.toml BENCH --corner CROSSING`, so every row of the bench is judged there. The crossings set the devices against the passives (R and C), and ff_hot at the low supply. These runs are not part of CI." ""
    lappend text "| Crossing | Devices | vdd (V) | Temperature (°C) | R | C |" "|---|---|---|---|---|---|"
    dict for {name corner} $corners {
        dict with corner {
            lappend text "| $name | $process | $vdd | $temp | [passive $rfac] | [passive $cfac] |"
        }
    }
    lappend text ""

    set line [list]
    if {[dict size $commits] == 1} {
        lappend line "Commit [string map {unknown "not recorded"} [lindex [dict keys $commits] 0]]."
    } else {
        lappend line "Commits: [join [lmap {key count} $commits {format "%s (%d runs)" $key $count}] {; }]."
    }
    if {$starts ne "" && $ends ne ""} {
        set first [tcl::mathfunc::min {*}$starts]
        set last  [tcl::mathfunc::max {*}$ends]
        lappend line "Runs from [clock format $first -format {%Y-%m-%d %H:%M:%S} -gmt 1] to [clock format $last -format {%Y-%m-%d %H:%M:%S} -gmt 1] UTC, [duration [expr {$last - $first}]] wall"
    } else {
        lappend line "No run recorded its start and end"
    }
    set most [lsort -unique $jobs]
    if {$most eq ""} {
        lappend text "[join $line { }], so the number of runs at once is unknown."
    } else {
        lappend text "[join $line { }], at most [join $most { or }] at once, one ngspice thread a run (benches model and divider run up to 8 and 3 of their own)."
    }
    set count [llength $runs]
    if {$count != $full} {
        lappend text "" "This record holds $count of the $full runs: benches [join [lmap bench $benches {expr {$bench in [lmap run $runs {dict get $run bench}] ? $bench : [continue]}}] {, }] at [join [dict keys $corners] {, }]."
    }
    lappend text "" "Margin is in % of the limit: (value - limit) / |limit| for a least, (limit - value) / |limit| for a most, the nearer end for a row with both. A row whose limit is 0 gives its distance in the row's unit. A negative margin is a miss. Values are the rows' worst as signoff sim wrote them (spec/values.csv). A row marked '(its own rfac=... cfac=...)' is a project row with its own passives (`at = {...}` in signoff/pll.toml): signoff sim runs it a second time at the crossing's process, supply and temperature with those passives in place of the crossing's, and its figures carry the same mark."

    # one section a crossing
    set misses {}
    dict for {name corner} $corners {
        set here [lmap run $runs {expr {[dict get $run crossing] eq $name ? $run : [continue]}}]
        if {$here eq ""} continue
        dict with corner {
            lappend text "" "## $name ($process, $vdd V, $temp °C, R [passive $rfac], C [passive $cfac])" ""
        }
        lappend text "| Bench | Row | Figure | Value | Limit | Margin | Verdict |" "|---|---|---|---|---|---|---|"
        set extra {}
        set failed {}
        foreach run $here {
            set bench [dict get $run bench]
            foreach entry [dict get $run rows] {
                dict with entry {
                    lappend text "| $bench | $row | $figure | [format %.5g $value] | [string trim "$limit $unit"] | [format_margin $margin $unit] | $verdict |"
                    if {$verdict eq "missed"} {
                        lappend misses "$name, $bench, row $row: missed, [string trim "[format %.5g $value] $unit"] ($limit), margin [format_margin $margin $unit]"
                    }
                }
            }
            if {[dict get $run figures] ne ""} {
                lappend extra "- $bench: [join [lmap figure [dict get $run figures] {string trimright [join $figure =] =}] {, }]"
            }
            if {[dict get $run problems] ne ""} {
                lappend failed "- $bench: [cell [join [dict get $run problems] {; }]]"
                lappend misses "$name, $bench: failed, [join [dict get $run problems] {; }]"
            }
        }
        if {$extra ne ""} {
            lappend text "" "Figures no row judges:" "" {*}$extra
        }
        if {$failed ne ""} {
            lappend text "" "Failures:" "" {*}$failed
        }
    }

    # misses and failures
    lappend text "" "## Misses and failures" ""
    if {$misses eq ""} {
        lappend text "None."
    } else {
        foreach miss $misses {
            lappend text "- $miss"
        }
    }

    # runs
    lappend text "" "## Runs" "" "| Crossing | Bench | Start (UTC) | End (UTC) | Wall | Exit |" "|---|---|---|---|---|---|"
    foreach run $runs {
        set status [dict get $run status]
        set cells {}
        foreach key {start end} {
            lappend cells [expr {[dict exists $status $key] ? [string map {T " " Z ""} [dict get $status $key]] : "none"}]
        }
        set wall ""
        if {![catch {expr {[seconds [dict get $status end]] - [seconds [dict get $status start]]}} seconds]} {
            set wall [duration $seconds]
        }
        set code [expr {[dict exists $status exit] ? [dict get $status exit] : "none"}]
        lappend text "| [dict get $run crossing] | [dict get $run bench] | [join $cells { | }] | $wall | $code |"
    }
    return [join $text \n]\n
}

# ------------------------------------------------------------
# main
# ------------------------------------------------------------

proc crossings::usage {} {
    puts stderr "usage: tclsh benches/crossings.tcl ?-j N? ?-benches a,b? ?-crossings x,y? ?-record-only? ?-out DIR? ?-record FILE?"
    exit 2
}

proc crossings::main {argv} {
    variable root
    variable config
    variable benches
    variable start_order
    variable jobs
    variable queue
    variable running
    variable commit
    cd $root

    # options
    set chosen $benches
    set corners [corners $config]
    set places [dict keys $corners]
    set only 0
    set out build/crossings
    set record docs/crossings.md
    while {[llength $argv] > 0} {
        set argv [lassign $argv option]
        switch -- $option {
            -j           {set argv [lassign $argv jobs]}
            -benches     {set argv [lassign $argv list]; set chosen [split $list ,]}
            -crossings   {set argv [lassign $argv list]; set places [split $list ,]}
            -record-only {set only 1}
            -out         {set argv [lassign $argv out]}
            -record      {set argv [lassign $argv record]}
            default      usage
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} usage
    foreach bench $chosen {
        if {$bench ni $benches} {
            puts stderr "crossings: no bench $bench; the benches are [join $benches {, }]"
            exit 2
        }
    }
    foreach place $places {
        if {![dict exists $corners $place]} {
            puts stderr "crossings: no crossing $place in $config; there are [join [dict keys $corners] {, }]"
            exit 2
        }
    }

    # runs
    if {!$only} {
        set commit [tree $record]
        foreach bench $start_order {
            if {$bench ni $chosen} continue
            foreach place $places {
                lappend queue [list $bench $place]
            }
        }
        fill $out
        while {$running > 0} {
            vwait ::crossings::running
        }
    }

    # the record, in the record's order
    set runs {}
    dict for {place corner} $corners {
        if {$place ni $places} continue
        foreach bench $benches {
            if {$bench ni $chosen} continue
            lappend runs [read_run [file join $root $out $place $bench] $bench $place [bench_rows $config $bench]]
        }
    }
    set shown [list tclsh benches/crossings.tcl -j $jobs]
    if {$chosen ne $benches} {
        lappend shown -benches [join $chosen ,]
    }
    if {$places ne [dict keys $corners]} {
        lappend shown -crossings [join $places ,]
    }
    if {$only} {
        lappend shown -record-only
    }
    set text [record $runs [dict filter $corners script {place -} {expr {$place in $places}}] [join $shown] \
        [expr {[llength $benches] * [dict size $corners]}]]
    set fh [open $record w]
    puts -nonewline $fh $text
    close $fh

    set bad [llength [lmap run $runs {expr {[dict get $run problems] ne "" ? 1 : [continue]}}]]
    set missed 0
    foreach run $runs {
        foreach row [dict get $run rows] {
            incr missed [expr {[dict get $row verdict] eq "missed"}]
        }
    }
    puts "crossings: [llength $runs] runs, $missed rows missed, $bad runs failed; $record"
    exit [expr {$missed + $bad > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    crossings::main $::argv
}
