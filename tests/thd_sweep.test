package require tcltest 2.5
namespace import ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set root [file dirname $test_dir]
source [file join $root scripts thd_sweep.tcl]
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

# One sweep folder as signoff sim leaves it, a run folder a corner and
# amplitude with the deck's log and the post script's log
proc sweep_folder {name bench figure table {swept 1}} {
    set sweep [file join $::scratch $name]
    dict for {corner rows} $table {
        foreach row $rows {
            lassign $row amplitude thd a_min a_max lead
            set folder [expr {$swept ? "${corner}_amp_[expr {$amplitude / 1000.0}]" : $corner}]
            set dir [file join $sweep ${amplitude}mv spec $bench $folder]
            file mkdir $dir
            synth::write_text [file join $dir post.log] "$figure = $thd\n${figure}_500ms = -90\n"
            synth::write_text [file join $dir run.log] \
                "No. of Data Rows : 75001\na_min = $a_min\na_max = $a_max\nx_lead_mv = $lead\n"
        }
    }
    return $sweep
}

# BENCH OF A FUNCTION AND RANGE

test bench-1.1 {band-pass in range L and low-pass in range H name their tone benches} -body {
    list [dict get [thd_sweep::bench bp l] bench] [dict get [thd_sweep::bench LP H] bench] \
        [dict get [thd_sweep::bench bp L] figure]
} -result {thd_bp thd thd_bp_l_db}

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

set sweep_table {
    tt      {{50 -62.5 0.2 0.4 3.1} {100 -55.0 0.15 0.45 4.2}}
    ss_cold {{50 -58.0 0.21 0.39 3.3} {100 -38.5 0.16 0.44 12.5}}
}

test read-1.1 {reads THD from the post log and the swing from the deck log, by corner and amplitude} -body {
    set sweep [sweep_folder swept thd_bp thd_bp_l_db $sweep_table]
    thd_sweep::read_sweep $sweep thd_bp thd_bp_l_db {a_min a_max x_lead_mv} {50 100} {tt ss_cold}
} -match numbers -result $sweep_table

test read-1.2 {a run folder named after the corner alone is found} -body {
    set sweep [sweep_folder plain thd_bp thd_bp_l_db $sweep_table 0]
    dict get [thd_sweep::read_sweep $sweep thd_bp thd_bp_l_db {} {50 100} {ss_cold}] ss_cold
} -match numbers -result {50 -58.0 100 -38.5}

test read-2.1 {an amplitude that was not run fails} -body {
    set sweep [sweep_folder short thd_bp thd_bp_l_db $sweep_table]
    thd_sweep::read_sweep $sweep thd_bp thd_bp_l_db {} {50 100 150} {tt}
} -returnCodes error -match glob -result "*150mv/spec/thd_bp: 0 run folders at tt, expected 1"

test read-2.2 {a run without its post log fails} -body {
    set sweep [sweep_folder no_post thd_bp thd_bp_l_db $sweep_table]
    file delete [file join $sweep 100mv spec thd_bp ss_cold_amp_0.1 post.log]
    thd_sweep::read_sweep $sweep thd_bp thd_bp_l_db {} {50 100} {tt ss_cold}
} -returnCodes error -match glob -result "*ss_cold_amp_0.1/post.log: file not found"

test read-2.3 {a garbled THD figure fails} -body {
    set sweep [sweep_folder garbled thd_bp thd_bp_l_db $sweep_table]
    synth::write_text [file join $sweep 50mv spec thd_bp tt_amp_0.05 post.log] "thd_bp_l_db = -5O.1\n"
    thd_sweep::read_sweep $sweep thd_bp thd_bp_l_db {} {50 100} {tt}
} -returnCodes error -match glob -result "*tt_amp_0.05/post.log: figure thd_bp_l_db is \"-5O.1\", not a number"

test read-2.4 {a run whose deck printed no swing fails} -body {
    set sweep [sweep_folder no_swing thd_bp thd_bp_l_db $sweep_table]
    synth::write_text [file join $sweep 100mv spec thd_bp tt_amp_0.1 run.log] "Error: timestep too small\n"
    thd_sweep::read_sweep $sweep thd_bp thd_bp_l_db {a_min} {50 100} {tt}
} -returnCodes error -match glob -result "*tt_amp_0.1/run.log: no figure a_min"

test read-2.5 {a corner with two run folders fails} -body {
    set sweep [sweep_folder doubled thd_bp thd_bp_l_db $sweep_table]
    file mkdir [file join $sweep 50mv spec thd_bp tt]
    thd_sweep::read_sweep $sweep thd_bp thd_bp_l_db {} {50 100} {tt}
} -returnCodes error -match glob -result "*50mv/spec/thd_bp: 2 run folders at tt, expected 1"

# SUMMARY

test summary-1.1 {the summary names the corner that sets each figure} -body {
    thd_sweep::summary [dict create tt {{50 -70} {100 -60} {200 -45}} ss_cold {{50 -60} {100 -50} {200 -30}}] -40.0
} -result [list "largest_input_mv = 100 (ss_cold)" "crossing_mv = 141.4 (ss_cold)"]

file delete -force $scratch
cleanupTests
