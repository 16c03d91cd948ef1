package require tcltest 2.5
namespace import ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set root [file dirname $test_dir]
source [file join $root scripts doc thd_sweep.tcl]
source [file join $test_dir cases synth.tcl]

set scratch [synth::scratch_dir thd_sweep]

# Nested lists compared word by word, numbers to a relative 1e-9 and other
# words exactly
proc flatten {list} {
    if {[llength $list] == 1 && [lindex $list 0] eq $list} {
        return $list
    }
    concat {*}[lmap item $list {flatten $item}]
}

proc relative_match {expected actual} {
    set expected [flatten $expected]
    set actual [flatten $actual]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach target $expected value $actual {
        if {[string is double -strict $target]} {
            if {![string is double -strict $value] || abs($value - $target) > 1e-9 * max(1.0, abs($target))} {
                return 0
            }
        } elseif {$target ne $value} {
            return 0
        }
    }
    return 1
}
customMatch numbers relative_match

# As relative_match, to a relative 1e-6, for figures read back from a
# sampled record
proc close_match {expected actual} {
    set expected [flatten $expected]
    set actual [flatten $actual]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach target $expected value $actual {
        if {[string is double -strict $target]} {
            if {![string is double -strict $value] || abs($value - $target) > 1e-6 * max(1.0, abs($target))} {
                return 0
            }
        } elseif {$target ne $value} {
            return 0
        }
    }
    return 1
}
customMatch close close_match

# One sweep folder as signoff sim leaves it, a run folder a corner and
# amplitude with the post script's log, the deck's log and the record of OUT,
# from rows {amplitude thd window... out_mv other...}. The record is a pure
# tone at out_mv about mid-rail, 1.5 s at 1 ms steps.
proc sweep_folder {name spec table {swept 1} {iref {}}} {
    set sweep [file join $::scratch $name]
    set figure [dict get $spec figure]
    set count [llength [dict get $spec windows]]
    dict for {corner rows} $table {
        foreach row $rows {
            set amplitude [lindex $row 0]
            set folder [expr {$swept ? "${corner}_amp_[expr {$amplitude / 1000.0}]" : $corner}]
            if {$iref ne ""} {
                append folder _iref_$iref
            }
            set dir [file join $sweep ${amplitude}mv spec [dict get $spec bench] $folder]
            file mkdir $dir
            set post "$figure = [lindex $row 1]\n"
            foreach ms [dict get $spec windows] value [lrange $row 2 $count+1] {
                append post "${figure}_${ms}ms = $value\n"
            }
            synth::write_text [file join $dir post.log] $post
            set log "No. of Data Rows : 15001\n"
            foreach other [dict get $spec others] value [lrange $row $count+3 end] {
                append log "$other = $value\n"
            }
            synth::write_text [file join $dir run.log] $log
            synth::tone_file [file join $dir [dict get $spec record]] 40.0 \
                [expr {[lindex $row $count+2] / 1000.0}] {} 1e-3 1501 0.3
        }
    }
    return $sweep
}

# The rows of a case file by corner
proc case_table {name} {
    set table [dict create]
    foreach line [split [synth::read_text [file join $::test_dir cases $name]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] && [string index [lindex $fields 0] 0] ne "#"} {
            dict lappend table [lindex $fields 0] [lrange $fields 1 end]
        }
    }
    return $table
}

set bp_spec [thd_sweep::bench bp l]
set lp_spec [thd_sweep::bench lp h]
set lp_case [case_table thd_sweep_lp_h.txt]

# BENCH OF A FUNCTION AND RANGE

test bench-1.1 {band-pass in range L and low-pass in range H name their tone benches} -body {
    list [dict get [thd_sweep::bench bp l] bench] [dict get [thd_sweep::bench LP H] bench] \
        [dict get [thd_sweep::bench bp L] figure]
} -result {thd_bp thd thd_bp_l_db}

test bench-1.2 {each tone bench names the windows and the record that its post script reads} -body {
    lmap spec [list $bp_spec $lp_spec] {list [dict get $spec record] [dict get $spec windows]}
} -result {{thd_bp_l.txt {500 1000}} {thd_lp_h.txt {500 1000}}}

test bench-2.1 {a function and range without a tone bench fail} -body {
    thd_sweep::bench bp h
} -returnCodes error -match glob -result {no tone bench for function "bp" in range "h" (known: bp in range l, lp in range h)}

# AMPLITUDE LISTS

test amplitudes-1.1 {spaces and commas both separate} -body {
    thd_sweep::amplitudes "50,100 150, 200  300"
} -result {50 100 150 200 300}

foreach {number label text message} {
    2.1 {an empty list}       {}          {no amplitudes in ""}
    2.2 {a zero amplitude}    {0 50}      {amplitude "0" is not a whole number of mV above 0}
    2.3 {a fraction of a mV}  {50 62.5}   {amplitude "62.5" is not a whole number of mV above 0}
    2.4 {a falling list}      {100 50}    {amplitudes must rise, but 50 mV follows 100 mV}
    2.5 {a repeated point}    {50 50 100} {amplitudes must rise, but 50 mV follows 50 mV}
    2.6 {a single point}      {100}       {one amplitude is no sweep}
} {
    test amplitudes-$number "$label fails" -body {
        thd_sweep::amplitudes $text
    } -returnCodes error -result $message
}

# LARGEST INPUT AT ONE CORNER

# -50 dB at 100 mV and -30 dB at 200 mV cross -40 dB halfway in log
# amplitude, at the geometric mean of the two
test largest-1.1 {the crossing lies between the last point kept and the first lost} -body {
    thd_sweep::largest_input {{50 -60} {100 -50} {200 -30} {300 -20}} -40.0
} -match numbers -result [list 100 [expr {sqrt(100.0 * 200.0)}]]

test largest-1.2 {a sweep that keeps the limit throughout has no crossing} -body {
    thd_sweep::largest_input {{50 -70} {100 -60} {300 -41}} -40.0
} -result {300 {}}

test largest-1.3 {a point at the limit is kept} -body {
    lindex [thd_sweep::largest_input {{50 -60} {100 -40.0} {200 -35}} -40.0] 0
} -result 100

test largest-1.4 {a point that recovers after the first loss does not extend the range} -body {
    thd_sweep::largest_input {{50 -60} {100 -30} {200 -45}} -40.0
} -match numbers -result [list 50 [expr {exp(log(50.0) + (20.0 / 30.0) * log(2.0))}]]

foreach {number label rows message} {
    2.1 {a first point beyond the limit} {{50 -35} {100 -30}} {largest_input: THD at the first point (50 mV) is -35 dB, above -40.0 dB}
    2.2 {falling amplitudes}             {{100 -60} {50 -70}} {largest_input: amplitudes must rise, but 50 mV follows 100 mV}
    2.3 {a THD that is not a number}     {{50 -60} {100 nan}} {largest_input: THD "nan" at 100 mV is not a number}
    2.4 {a single point}                 {{50 -60}}           {largest_input: 1 points, at least 2 needed}
} {
    test largest-$number "$label fails" -body {
        thd_sweep::largest_input $rows -40.0
    } -returnCodes error -result $message
}

# WORST OF THE CORNERS

test corners-1.1 {the least range and crossing are picked with their corners, in both orders} -body {
    set low {{50 -60} {100 -50} {200 -30}}
    set high {{50 -70} {100 -60} {200 -45} {300 -38}}
    list [thd_sweep::every_corner [dict create tt $high ss_cold $low] -40.0] \
        [thd_sweep::every_corner [dict create ss_cold $low tt $high] -40.0]
} -match numbers -result [list [list 100 ss_cold [expr {sqrt(100.0 * 200.0)}] ss_cold] \
                [list 100 ss_cold [expr {sqrt(100.0 * 200.0)}] ss_cold]]

test corners-1.2 {a corner without a crossing is passed over for the crossing only} -body {
    lassign [thd_sweep::every_corner [dict create tt {{50 -70} {300 -50}} ff_hot {{50 -70} {100 -50} {300 -30}}] -40.0] \
        kept kept_corner crossing crossing_corner
    list $kept $kept_corner $crossing_corner [expr {$crossing > 100 && $crossing < 300}]
} -result {100 ff_hot ff_hot 1}

# READING A SWEEP

# Rows {amplitude thd thd_500ms thd_1000ms out_mv a_min a_max x_lead_mv push_ratio}
set sweep_table {
    tt      {{50 -62.5 -62.4 -62.5 48.0 0.2 0.4 3.1 0.21} {100 -55.0 -55.1 -55.0 96.5 0.15 0.45 4.2 0.33}}
    ss_cold {{50 -58.0 -57.9 -58.0 38.0 0.21 0.39 3.3 0.25} {100 -38.5 -38.0 -38.4 76.0 0.16 0.44 12.5 0.48}}
}

test read-1.1 {reads THD and its windows from the post log, OUT from the record and the swing from the deck log} -body {
    set sweep [sweep_folder swept $bp_spec $sweep_table]
    thd_sweep::read_sweep $sweep $bp_spec {50 100} {tt ss_cold}
} -match close -result $sweep_table

test read-1.2 {a run folder named after the corner alone is found} -body {
    set sweep [sweep_folder plain $bp_spec $sweep_table 0]
    dict get [thd_sweep::read_sweep $sweep $bp_spec {50 100} {ss_cold}] ss_cold
} -match close -result [dict get $sweep_table ss_cold]

test read-1.3 {the low-pass sweep reads its own figure, record, tail headroom and gate levels} -body {
    set sweep [sweep_folder low_pass $lp_spec $lp_case]
    thd_sweep::read_sweep $sweep $lp_spec {10 100 300} {tt ss_cold ff_hot}
} -match close -result $lp_case

test read-2.1 {an amplitude that was not run fails} -body {
    set sweep [sweep_folder short $bp_spec $sweep_table]
    thd_sweep::read_sweep $sweep $bp_spec {50 100 150} {tt}
} -returnCodes error -match glob -result "*150mv/spec/thd_bp: 0 run folders at tt and 10 nA, expected 1"

test read-2.2 {a run without its post log fails} -body {
    set sweep [sweep_folder no_post $bp_spec $sweep_table]
    file delete [file join $sweep 100mv spec thd_bp ss_cold_amp_0.1 post.log]
    thd_sweep::read_sweep $sweep $bp_spec {50 100} {tt ss_cold}
} -returnCodes error -match glob -result "*ss_cold_amp_0.1/post.log: file not found"

test read-2.3 {a garbled THD figure fails} -body {
    set sweep [sweep_folder garbled $bp_spec $sweep_table]
    synth::write_text [file join $sweep 50mv spec thd_bp tt_amp_0.05 post.log] "thd_bp_l_db = -5O.1\n"
    thd_sweep::read_sweep $sweep $bp_spec {50 100} {tt}
} -returnCodes error -match glob -result "*tt_amp_0.05/post.log: figure thd_bp_l_db is \"-5O.1\", not a number"

test read-2.4 {a run whose deck printed no swing fails} -body {
    set sweep [sweep_folder no_swing $bp_spec $sweep_table]
    synth::write_text [file join $sweep 100mv spec thd_bp tt_amp_0.1 run.log] "Error: timestep too small\n"
    thd_sweep::read_sweep $sweep $bp_spec {50 100} {tt}
} -returnCodes error -match glob -result "*tt_amp_0.1/run.log: no figure a_min"

test read-2.5 {a corner with two run folders fails} -body {
    set sweep [sweep_folder doubled $bp_spec $sweep_table]
    file mkdir [file join $sweep 50mv spec thd_bp tt]
    thd_sweep::read_sweep $sweep $bp_spec {50 100} {tt}
} -returnCodes error -match glob -result "*50mv/spec/thd_bp: 2 run folders at tt and 10 nA, expected 1"

test read-2.6 {a post log without the window figures fails} -body {
    set sweep [sweep_folder no_window $lp_spec $lp_case]
    synth::write_text [file join $sweep 100mv spec thd ff_hot_amp_0.1 post.log] "thd_db = -68.4\nthd_db_500ms = -68.3\n"
    thd_sweep::read_sweep $sweep $lp_spec {10 100 300} {ff_hot}
} -returnCodes error -match glob -result "*ff_hot_amp_0.1/post.log: no figure thd_db_1000ms"

# A deck that ignored the swept amplitude runs its own 100 mV at every point
test read-2.7 {a record whose tone is not the swept amplitude fails} -body {
    set sweep [sweep_folder unswept $lp_spec $lp_case]
    synth::tone_file [file join $sweep 10mv spec thd tt_amp_0.01 thd_lp_h.txt] 40.0 0.104 {} 1e-3 1501 0.3
    thd_sweep::read_sweep $sweep $lp_spec {10 100 300} {tt}
} -returnCodes error -match glob -result "*tt_amp_0.01/thd_lp_h.txt: OUT carries 104 mV at 40 Hz, 10.4 times the 10 mV input, outside 0.5 to 2"

test read-2.8 {a record at half the swept amplitude fails too} -body {
    set sweep [sweep_folder halved $lp_spec $lp_case]
    synth::tone_file [file join $sweep 300mv spec thd ss_cold_amp_0.3 thd_lp_h.txt] 40.0 0.12 {} 1e-3 1501 0.3
    thd_sweep::read_sweep $sweep $lp_spec {10 100 300} {ss_cold}
} -returnCodes error -match glob -result "*ss_cold_amp_0.3/thd_lp_h.txt: OUT carries 120 mV at 40 Hz, 0.4 times the 300 mV input, outside 0.5 to 2"

test read-2.9 {a record cut short of the run's end fails} -body {
    set sweep [sweep_folder cut $lp_spec $lp_case]
    synth::tone_file [file join $sweep 100mv spec thd tt_amp_0.1 thd_lp_h.txt] 40.0 0.104 {} 1e-3 1201 0.3
    thd_sweep::read_sweep $sweep $lp_spec {10 100 300} {tt}
} -returnCodes error -match glob -result "*tt_amp_0.1/thd_lp_h.txt: last time is 1.2, expected 1.5 (file cut short or wrong sweep)"

test read-2.10 {a run without its record fails} -body {
    set sweep [sweep_folder no_record $lp_spec $lp_case]
    file delete [file join $sweep 300mv spec thd ff_hot_amp_0.3 thd_lp_h.txt]
    thd_sweep::read_sweep $sweep $lp_spec {10 100 300} {ff_hot}
} -returnCodes error -match glob -result "*ff_hot_amp_0.3/thd_lp_h.txt: file not found"

# REFERENCE CURRENT

test iref-1.1 {reads the reference current of a run folder as signoff names it, 10 nA without one} -body {
    lmap name {tt_amp_0.1_iref_7e-09 ff_hot_amp_0.05_iref_10n ss_cold_iref_1.3e-08 tt_amp_0.1 ff_hot} {
        thd_sweep::folder_iref $name
    }
} -match numbers -result {7e-9 1e-8 1.3e-8 1e-8 1e-8}

test iref-1.2 {a garbled reference current fails} -body {
    thd_sweep::folder_iref tt_amp_0.1_iref_7x
} -returnCodes error -result {run folder tt_amp_0.1_iref_7x: reference current "7x" is not a number}

# The 100 mV point at 7 nA beside the sweep at 10 nA, whose folders name the
# current as the row's own key gives it (1e-08) or as --at does (10n)
set ends_table {
    tt      {{100 -52.0 -52.1 -52.0 95.0 0.15 0.45 4.6 0.36}}
    ss_cold {{100 -41.5 -41.0 -41.4 75.0 0.16 0.44 13.0 0.51}}
}
proc ends_folder {name {ten 1e-08}} {
    set sweep [sweep_folder $name $::bp_spec $::sweep_table 1 $ten]
    sweep_folder $name $::bp_spec $::ends_table 1 7e-09
    return $sweep
}

test iref-1.3 {the sweep's curves read the 10 nA runs beside the 7 nA ones} -body {
    thd_sweep::read_sweep [ends_folder ends_swept] $bp_spec {50 100} {tt ss_cold}
} -match close -result $sweep_table

test ends-1.1 {reads the ends' amplitude at each corner and reference current} -body {
    thd_sweep::read_ends [ends_folder ends_read 10n] $bp_spec {tt ss_cold}
} -match numbers -result {tt {7e-9 -52.0 1e-8 -55.0} ss_cold {7e-9 -41.5 1e-8 -38.5}}

test ends-1.2 {the worst end is found whichever corner and current holds it} -body {
    list [lindex [thd_sweep::ends_summary {tt {7e-9 -52.0 1e-8 -55.0} ss_cold {7e-9 -41.5 1e-8 -38.5}} -40.0 $bp_spec] end] \
         [lindex [thd_sweep::ends_summary {ss_cold {7e-9 -38.5 1e-8 -41.5} tt {7e-9 -55.0 1e-8 -52.0}} -40.0 $bp_spec] end]
} -result {{bp_thd_l at 100 mV, worst -38.5 dB (ss_cold, 10 nA) against at most -40 dB: missed} {bp_thd_l at 100 mV, worst -38.5 dB (ss_cold, 7 nA) against at most -40 dB: missed}}

test ends-1.3 {every end within the limit is met, with a line a corner} -body {
    thd_sweep::ends_summary {tt {7e-9 -52.0 1e-8 -55.0} ff_hot {7e-9 -44.8 1e-8 -45.9}} -40.0 $bp_spec
} -result {{bp_thd_l at 100 mV, tt: -52.0 dB at 7 nA, -55.0 dB at 10 nA} {bp_thd_l at 100 mV, ff_hot: -44.8 dB at 7 nA, -45.9 dB at 10 nA} {bp_thd_l at 100 mV, worst -44.8 dB (ff_hot, 7 nA) against at most -40 dB: met}}

test ends-2.1 {a missing run at 7 nA fails and names the current} -body {
    set sweep [sweep_folder ends_missing $bp_spec $sweep_table 1 1e-08]
    thd_sweep::read_ends $sweep $bp_spec {tt}
} -returnCodes error -match glob -result "*100mv/spec/thd_bp: 0 run folders at tt and 7 nA, expected 1"

test ends-2.2 {a garbled THD at an end fails} -body {
    thd_sweep::ends_summary {tt {7e-9 -5O.0 1e-8 -55.0}} -40.0 $bp_spec
} -returnCodes error -result {ends_summary: THD "-5O.0" at tt and 7 nA is not a number}

# STEADY STATE

test settle-1.1 {points that move by more than the tolerance over the last window are kept, either way} -body {
    thd_sweep::unsettled $lp_case 2 0.5
} -match numbers -result {{ss_cold 300 -30.0 -28.0 -29.0} {ff_hot 300 -38.0 -39.5 -39.0}}

test settle-1.2 {a move of exactly the tolerance counts as settled} -body {
    thd_sweep::unsettled {tt {{100 -60.0 -60.2 -60.5}}} 2 0.5
} -result {}

test settle-1.3 {only the last window counts, however far the first lies} -body {
    thd_sweep::unsettled {tt {{100 -60.0 -70.0 -60.2}}} 2 0.5
} -result {}

test settle-1.4 {with one window the end is compared with it} -body {
    thd_sweep::unsettled {tt {{100 -60.0 -61.0 4.2}}} 1 0.5
} -match numbers -result {{tt 100 -60.0 -61.0}}

foreach {number label rows windows message} {
    2.1 {a garbled window}  {tt {{100 -60.0 -6O.1 -60.0}}} 2 {unsettled: THD "-6O.1" at tt and 100 mV is not a number}
    2.2 {a row short of its windows} {tt {{100 -60.0 -60.1}}} 2 {unsettled: the row at tt and 100 mV holds 1 of 2 windows}
    2.3 {no window}         {tt {{100 -60.0}}}               0 {unsettled: 0 windows, at least 1 needed}
} {
    test settle-$number "$label fails" -body {
        thd_sweep::unsettled $rows $windows 0.5
    } -returnCodes error -result $message
}

# SUMMARY

test summary-1.1 {the summary names the corner that sets each figure} -body {
    lrange [thd_sweep::summary [dict create \
        tt {{50 -70 -70 -70} {100 -60 -60 -60} {200 -45 -45 -45}} \
        ss_cold {{50 -60 -60 -60} {100 -50 -50 -50} {200 -30 -30 -30}}] -40.0 $lp_spec 0.5] 0 1
} -result [list "largest_input_mv = 100 (ss_cold)" "crossing_mv = 141.4 (ss_cold)"]

test summary-1.2 {each corner's level, and every point not settled with its windows} -body {
    thd_sweep::summary $lp_case -40.0 $lp_spec 0.5
} -result [list "largest_input_mv = 100 (ss_cold)" \
    [format "crossing_mv = %.1f (ss_cold)" [expr {100.0 * 3.0 ** (15.7 / 25.7)}]] \
    "tt: at or below -40 dB up to 300 mV, -45.0 dB there" \
    [format "ss_cold: crosses -40 dB at %.1f mV, between 100 and 300 mV" [expr {100.0 * 3.0 ** (15.7 / 25.7)}]] \
    [format "ff_hot: crosses -40 dB at %.1f mV, between 100 and 300 mV" [expr {100.0 * 3.0 ** (28.4 / 30.4)}]] \
    "not settled: ss_cold at 300 mV, THD -28.0, -29.0 and -30.0 dB over the periods ending at 0.5, 1.0 and 1.5 s" \
    "not settled: ff_hot at 300 mV, THD -39.5, -39.0 and -38.0 dB over the periods ending at 0.5, 1.0 and 1.5 s"]

test summary-1.3 {the crossings are those of 195.6 and 279.1 mV worked by hand} -body {
    lmap line [lrange [thd_sweep::summary $lp_case -40.0 $lp_spec 0.5] 3 4] {lindex $line 5}
} -result {195.6 279.1}

# TABLE

test table-1.1 {the table says what made it and holds every column of every point} -body {
    set path [file join $scratch table.txt]
    thd_sweep::write_table $path [dict create ss_cold [dict get $lp_case ss_cold]] $lp_spec \
        "generated by make datasheet from benches/thd.sp"
    split [string trimright [synth::read_text $path]] \n
} -result [list "# generated by make datasheet from benches/thd.sp" \
    "# corner amplitude_mv thd_db thd_db_500ms thd_db_1000ms out_mv tail_vsd_min gate_shift_mv gate_run_drift_mv" \
    "ss_cold     10 -89.30 -88.90 -89.00 10.8 0.108 0.008 0.002" \
    "ss_cold    100 -55.70 -55.50 -55.60 108 0.024 0.185 0.127" \
    "ss_cold    300 -30.00 -28.00 -29.00 320 0.001 23.3 11.8"]

# PLOT TICS

test tics-1.1 {a sweep of 10 to 300 mV is labelled on the 1, 1.5, 2, 3, 5, 7 series} -body {
    thd_sweep::tics 10 300
} -result {10 15 20 30 50 70 100 150 200 300}

test tics-1.2 {a narrow sweep keeps the series' points inside it} -body {
    thd_sweep::tics 100 150
} -result {100 150}

# COMMAND LINE

test main-2.1 {a report without the target that it names fails} -body {
    thd_sweep::main [list report --function lp --range h --amplitudes "10 100 300" \
        --runs [file join $scratch low_pass] --work $scratch --out [file join $scratch lp.png]]
} -returnCodes error -result "--target is required"

test main-2.2 {a report of a function without a tone bench fails} -body {
    thd_sweep::main [list report --function notch --range h --amplitudes "10 100" \
        --runs $scratch --work $scratch --out [file join $scratch notch.png] --target datasheet]
} -returnCodes error -match glob -result {no tone bench for function "notch" in range "h"*}

file delete -force $scratch
cleanupTests
