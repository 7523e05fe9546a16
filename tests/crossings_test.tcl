# ------------------------------------------------------------
# crossings_test.tcl: tests of the crossings' record
# ------------------------------------------------------------
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches crossings.tcl]
set cases [file join $here cases crossings]
set ring_rows {range_low f_low_ghz range_high f_high_ghz band_overlap overlap_min_pct}

proc run_of {name} {
    return [crossings::read_run [file join $::cases $name] ring x_ss_rc $::ring_rows]
}

proc rounded {margin} {
    lassign $margin kind amount
    return [list $kind [format %.3f $amount]]
}

# arithmetic
test margin-min "a least: (value - limit) / |limit|, signed" -body {
    list [rounded [crossings::margin_percent 5.79 {min 6}]] [rounded [crossings::margin_percent 12 {min 10}]]
} -result {{percent -3.500} {percent 20.000}}

test margin-max "a most: (limit - value) / |limit|, signed" -body {
    list [rounded [crossings::margin_percent 1.67575 {max 4}]] [rounded [crossings::margin_percent 5 {max 4}]]
} -result {{percent 58.106} {percent -25.000}}

test margin-both "both limits: the nearer end" -body {
    list [rounded [crossings::margin_percent 50 {min 45 max 55}]] [rounded [crossings::margin_percent 46 {min 45 max 55}]]
} -result {{percent 9.091} {percent 2.222}}

test margin-negative-limit "a negative least" -body {
    rounded [crossings::margin_percent -2 {min -4}]
} -result {percent 50.000}

test margin-zero "a limit of 0 gives the distance in the unit" -body {
    list [crossings::margin_percent 3 {max 0}] [crossings::margin_percent 0 {max 0}]
} -result {{absolute -3.0} {absolute 0.0}}

test worst-max "the largest value of a most, both orders" -body {
    list [crossings::worst {0.2 0.7 0.4} {max 0.5}] [crossings::worst {0.7 0.2 0.4} {max 0.5}]
} -result {0.7 0.7}

test worst-min "the smallest value of a least, both orders" -body {
    list [crossings::worst {30.9 12.5} {min 10}] [crossings::worst {12.5 30.9} {min 10}]
} -result {12.5 12.5}

test limits-words "signoff's limit words" -body {
    list [crossings::limits "at least 10"] [crossings::limits "at most 0.5"] [crossings::limits "at least 45, at most 55"] [crossings::limits "no limit"]
} -result {{min 10} {max 0.5} {min 45 max 55} {}}

test limits-garbled "a limit not understood fails" -body {
    crossings::limits "at leest 6"
} -returnCodes error -result {crossings: limit 'at leest 6' not understood}

# a run with a known answer
test known-rows "rows, values, margins and verdicts" -body {
    set run [run_of known]
    lmap row [dict get $run rows] {
        list [dict get $row row] [dict get $row figure] [dict get $row value] [dict get $row limit] \
            [rounded [dict get $row margin]] [dict get $row verdict]
    }
} -result {{range_low ring.f_low_ghz 1.67575 {at most 4} {percent 58.106} met} {range_high ring.f_high_ghz 5.79 {at least 6} {percent -3.500} missed} {band_overlap ring.overlap_min_pct 12.5 {at least 10} {percent 25.000} met}}

test known-figures "figures no row judges, and no failure" -body {
    set run [run_of known]
    list [dict get $run figures] [dict get $run problems] [dict get $run status exit]
} -result {{{f_max_ghz 7.9112} {ring_power_mw 1.3046}} {} 1}

# a row with its own passives (at = {...}): a second set, labelled
test own-at-rows "a row's own passives are read and labelled" -body {
    set rows [concat $::ring_rows {x1_ring_crossing_targets targets_missed x1_ring_crossing_overlap overlap_min_pct}]
    set run [crossings::read_run [file join $::cases own_at] ring x_ss_rc $rows]
    list [lmap row [dict get $run rows] {list [dict get $row row] [dict get $row value] [dict get $row verdict]}] \
        [dict get $run problems] [lsearch -inline -index 0 [dict get $run figures] {targets_missed (cfac=0.85 rfac=0.8)}]
} -result {{{range_low 1.92433 met} {range_high 7.03795 met} {band_overlap 54.9056 met} {{x1_ring_crossing_targets (its own cfac=0.85 rfac=0.8)} 0.0 met} {{x1_ring_crossing_overlap (its own cfac=0.85 rfac=0.8)} 54.9056 met}} {} {{targets_missed (cfac=0.85 rfac=0.8)} 0}}

test known-record "the record holds the miss, with its sign" -body {
    set text [crossings::record [list [run_of known]] {x_ss_rc {process ss vdd 0.665 temp 125 rfac 0.8 cfac 0.85}} "tclsh benches/crossings.tcl" 77]
    list [string match "Generated file: *benches/crossings.tcl*" [lindex [split $text \n] 0]] \
        [string match "*| ring | range_high | ring.f_high_ghz | 5.79 | at least 6 GHz | -3.5 % | missed |*" $text] \
        [string match "*## Misses and failures\n\n- x_ss_rc, ring, row range_high: missed, 5.79 GHz (at least 6), margin -3.5 %\n*" $text] \
        [string match "*| x_ss_rc | ring | 2026-12-24 10:00:00 | 2026-12-24 10:04:05 | 4 min 05 s | 1 |*" $text]
} -result {1 1 1 1}

# failures
test failed-bench "a bench that printed no figure is a failure with its error" -body {
    dict get [run_of failed] problems
} -result {{the command of bench ring exited with 1: bench failed: the band search fails for 6 GHz: no power point; see build/crossings/x_ss_rc/ring/signoff/spec/ring/x_ss_rc/command.log} {rows not measured: range_low, range_high, band_overlap}}

test failed-record "the record lists the failure" -body {
    set text [crossings::record [list [run_of failed]] {x_ss_rc {process ss vdd 0.665 temp 125 rfac 0.8 cfac 0.85}} "tclsh benches/crossings.tcl" 77]
    string match "*## Misses and failures\n\n- x_ss_rc, ring: failed, the command of bench ring exited with 1: bench failed: the band search fails for 6 GHz*" $text
} -result 1

test missing-folder "a missing run folder is a failure" -body {
    set run [run_of absent]
    list [llength [dict get $run problems]] [string match "run folder * missing" [lindex [dict get $run problems] 0]] [dict get $run rows]
} -result {1 1 {}}

test missing-record "a missing run is a failure in the record" -body {
    set text [crossings::record [list [run_of absent]] {x_ss_rc {process ss vdd 0.665 temp 125 rfac 0.8 cfac 0.85}} "tclsh benches/crossings.tcl" 77]
    list [string match "*- x_ss_rc, ring: failed, run folder * missing*" $text] [string match "*| x_ss_rc | ring | none | none |  | none |*" $text]
} -result {1 1}

test garbled-lines "a garbled limit and a cut line are failures" -body {
    dict get [run_of garbled] problems
} -result {{sim.log line 4 not understood: row band_ov} {row range_high: crossings: limit 'at leest 6' not understood} {row band_overlap printed no verdict} {values.csv holds row band_overlap, which printed no verdict}}

test unfinished-run "a run without an end is a failure" -body {
    lindex [dict get [run_of unfinished] problems] 0
} -result {the run has no end or exit recorded: it did not finish}

test exit-zero-with-miss "exit 0 beside a miss is a failure" -setup {
    set scratch [file join [file dirname $here] build tests crossings]
    file delete -force $scratch
    file mkdir [file dirname $scratch]
    file copy [file join $cases known] $scratch
    set fh [open [file join $scratch run.txt] a]
    puts $fh "exit 0"
    close $fh
} -body {
    dict get [crossings::read_run $scratch ring x_ss_rc $ring_rows] problems
} -result {{signoff sim exited with 0 although the record holds a miss or failure}}

test printed-worst "a printed worst that values.csv does not hold fails" -body {
    crossings::judge_row band_overlap met "30.919 % (at least 10) at x_ss_rc" {band_overlap {30.919 12.5}}
} -result {problem {row band_overlap: printed 30.919, values.csv's worst 12.5}}

test verdict-sign "a verdict against the margin's sign fails" -body {
    crossings::judge_row range_high met "5.79 GHz (at least 6) at x_ss_rc" {range_high 5.79}
} -result {problem {row range_high: signoff says met, the margin to 'at least 6' is -0.20999999999999996}}

test summary-garbled "a figures line with a stray word is the bench's fault" -body {
    crossings::summary_figures "f_low_ghz=1.6, f_high_ghz=oops"
} -returnCodes error -result {f_low_ghz=1.6, f_high_ghz=oops}

# configuration
test config-rows "the rows of bench ring in the configuration" -body {
    crossings::bench_rows benches/crossings.toml ring
} -result {range_low f_low_ghz range_high f_high_ghz band_overlap overlap_min_pct x1_ring_crossing_targets targets_missed x1_ring_crossing_overlap overlap_min_pct}

test config-crossings "the seven crossings and their passives" -body {
    set corners [crossings::corners benches/crossings.toml]
    list [dict keys $corners] [dict get $corners x_ff_hot_lv]
} -result {{x_ss_rc x_ss_cold_rc x_ff_rc x_ff_hot_rc x_ff_hot_lv x_tt_r08 x_tt_r12} {process ff vdd 0.665 temp 125 rfac 0.8 cfac 0.85}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
