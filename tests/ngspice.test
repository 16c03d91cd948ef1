package require tcltest 2.5
namespace import ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set root [file dirname $test_dir]
source [file join $root scripts post ngspice.tcl]
source [file join $test_dir cases synth.tcl]

set scratch [synth::scratch_dir ngspice]

proc write_log {name lines} {
    set path [file join $::scratch $name]
    synth::write_text $path "[join $lines \n]\n"
    return $path
}

proc write_deck {folder name lines} {
    file mkdir [file join $::scratch $folder]
    synth::write_text [file join $::scratch $folder $name] "[join $lines \n]\n"
    file join $::scratch $folder
}

set divider {
    {ngspice scan test}
    {r1 a b 1k}
    {r2 b 0 1k}
    {v1 a 0 dc 1}
    {.control}
    {set num_threads=1}
    {op}
    {print v(b)}
}

# LOG SCAN

test scan-1.1 {warnings and convergence steps are notes, not failures} -body {
    ngspice::scan_log [write_log notes.log {
        {Warning: singular matrix:  check node xccii.xxbuf_gn}
        {Note: Starting dynamic gmin stepping}
        {Note: Dynamic gmin stepping completed}
        {Doing analysis at TEMP = 0.000000 and TNOM = 27.000000}
        {x_ugf = 5564.52}
    }]
} -result {{Warning: singular matrix:  check node xccii.xxbuf_gn} {Note: Starting dynamic gmin stepping} {Note: Dynamic gmin stepping completed}}

test scan-1.2 {each kind of fatal line fails and is named} -body {
    set result {}
    foreach line {
        {Error: RHS "nosuchvector" invalid}
        {doAnalyses: TRAN:  Timestep too small; time = 0.00058, timestep = 1.25e-19}
        {tran simulation(s) aborted}
        { meas fu_l_hz failed!}
        {Fatal error in the netlist}
        {*****  singular at (12,12)}
    } {
        set path [write_log fatal.log [list {Note: Starting dynamic gmin stepping} $line]]
        catch {ngspice::scan_log $path} message
        lappend result [string match "ngspice: \"[string trim $line]\" in *fatal.log" $message]
    }
    set result
} -result {1 1 1 1 1 1}

test scan-1.3 {a missing log fails} -body {
    ngspice::scan_log [file join $scratch no_such.log]
} -returnCodes error -match glob -result {*no_such.log: file not found}

test scan-1.4 {an empty log has no notes} -body {
    ngspice::scan_log [write_log empty.log {}]
} -result {}

test scan-1.5 {a body overflow that gmin stepping then recovers is a note} -body {
    ngspice::scan_log [write_log overflow.log {
        {Note: Dynamic gmin stepping completed}
        {}
        {Error: 7.86764e+222, 2 out of range for ^}
        {    in line b.xccii.x260.x0.brbody}
        {}
        {Note: Starting dynamic gmin stepping}
        {Note: Dynamic gmin stepping completed}
    }]
} -result {{Note: Dynamic gmin stepping completed} {Error: 7.86764e+222, 2 out of range for ^} {Note: Starting dynamic gmin stepping} {Note: Dynamic gmin stepping completed}}

test scan-1.8 {an infinite difference in a body that gmin stepping then recovers is a note} -body {
    ngspice::scan_log [write_log overflow_difference.log {
        {Error: inf, -inf out of range for -}
        {    in line b.xccii.x26.x0.brbody}
        {}
        {Note: Starting dynamic gmin stepping}
        {Note: Dynamic gmin stepping completed}
    }]
} -result {{Error: inf, -inf out of range for -} {Note: Starting dynamic gmin stepping} {Note: Dynamic gmin stepping completed}}

test scan-1.9 {an infinite difference with no stepping completed after it fails} -body {
    set path [write_log overflow_difference_lost.log {
        {Error: inf, -inf out of range for -}
        {    in line b.xccii.x26.x0.brbody}
        {Warning: Dynamic gmin stepping failed}
    }]
    catch {ngspice::scan_log $path} message
    string match {ngspice: "Error: inf, -inf out of range for -" in *overflow_difference_lost.log} $message
} -result 1

test scan-1.10 {an infinite magnitude in a body that gmin stepping then recovers is a note} -body {
    ngspice::scan_log [write_log overflow_magnitude.log {
        {Error: -inf out of range for abs}
        {    in line b.xccii.x26.x0.brbody}
        {}
        {Note: Starting dynamic gmin stepping}
        {Note: Dynamic gmin stepping completed}
    }]
} -result {{Error: -inf out of range for abs} {Note: Starting dynamic gmin stepping} {Note: Dynamic gmin stepping completed}}

test scan-1.11 {an infinite magnitude with no stepping completed after it fails} -body {
    set path [write_log overflow_magnitude_lost.log {
        {Error: -inf out of range for abs}
        {    in line b.xccii.x26.x0.brbody}
        {Warning: Dynamic gmin stepping failed}
    }]
    catch {ngspice::scan_log $path} message
    string match {ngspice: "Error: -inf out of range for abs" in *overflow_magnitude_lost.log} $message
} -result 1

test scan-1.12 {an overflow in another function stays fatal} -body {
    set path [write_log overflow_other.log {
        {Error: -inf out of range for sqrt}
        {    in line b.xccii.x26.x0.brbody}
        {}
        {Note: Starting dynamic gmin stepping}
        {Note: Dynamic gmin stepping completed}
    }]
    catch {ngspice::scan_log $path} message
    string match {ngspice: "Error: -inf out of range for sqrt" in *overflow_other.log} $message
} -result 1

test scan-1.6 {a body overflow with no stepping completed after it fails} -body {
    set path [write_log overflow_lost.log {
        {Error: 7.86764e+222, 2 out of range for ^}
        {    in line b.xccii.x260.x0.brbody}
        {Note: Starting dynamic gmin stepping}
        {Warning: Dynamic gmin stepping failed}
    }]
    catch {ngspice::scan_log $path} message
    string match {ngspice: "Error: 7.86764e+222, 2 out of range for ^" in *overflow_lost.log} $message
} -result 1

test scan-1.7 {a singular-matrix warning inside a stdout line is a note} -body {
    ngspice::scan_log [write_log interleaved.log {
        {Using SPARSE 1.3 as Direct Linear SWarning: singular matrix:  check node xdut.xccii.xxbuf_gn}
        {Note: Starting dynamic gmin stepping}
    }]
} -result {{Using SPARSE 1.3 as Direct Linear SWarning: singular matrix:  check node xdut.xccii.xxbuf_gn} {Note: Starting dynamic gmin stepping}}

# DC SOLUTION

test dc-1.1 {points solved by gmin or source stepping pass} -body {
    ngspice::check_dc [write_log stepped.log {
        {Note: Starting dynamic gmin stepping}
        {Warning: Dynamic gmin stepping failed}
        {Note: Starting true gmin stepping}
        {Note: True gmin stepping completed}
        {No. of Data Rows : 241}
    }]
} -result {}

test dc-1.2 {a point taken from a transient ramp fails} -body {
    ngspice::check_dc [write_log ramp.log {
        {Note: Starting source stepping}
        {Warning: source stepping failed}
        {Note: Transient op started}
        {Note: Transient op finished successfully}
        {No. of Data Rows : 241}
    }]
} -returnCodes error -match glob -result {the operating point fell back to a transient one ("Note: Transient op started") in *ramp.log}

test dc-1.3 {a missing log fails} -body {
    ngspice::check_dc [file join $scratch no_such.log]
} -returnCodes error -match glob -result {*no_such.log: file not found}

test dc-1.4 {the post script fails on a ramp's point and passes a solved one} -body {
    set folder [file join $scratch post]
    file mkdir $folder
    set results {}
    foreach name {stepped.log ramp.log} {
        file copy -force [file join $scratch $name] [file join $folder run.log]
        lappend results [catch {
            exec env SIGNOFF_DIR=$folder [info nameofexecutable] [file join $root scripts post op_post.tcl] 2>@1
        }]
    }
    set results
} -result {0 1}

# RUN

test run-1.1 {a clean deck runs in its folder and leaves its log beside it} -body {
    set folder [write_deck clean divider.sp [concat $divider {.endc .end}]]
    set run [ngspice::run $folder divider.sp]
    set log [synth::read_text [file join $folder divider.log]]
    list [dict get $run log] [regexp {v\(b\) = 5\.0+e-01} $log] [string is double -strict [dict get $run seconds]]
} -result [list [file join $scratch clean divider.log] 1 1]

test run-1.2 {an error in the control block fails although ngspice exits 0} -body {
    set folder [write_deck control divider.sp [concat $divider {{let y = nosuchvector} .endc .end}]]
    ngspice::run $folder divider.sp
} -returnCodes error -match glob -result {ngspice: "Error: RHS "nosuchvector" invalid" in *control/divider.log}

test run-1.3 {a missing deck fails on ngspice's exit status} -body {
    ngspice::run [write_deck missing other.sp {{* nothing}}] divider.sp
} -returnCodes error -match glob -result {ngspice stopped on divider.sp (*), see *missing/divider.log}

test run-2.1 {decks run together give their results in the order given} -body {
    set first [write_deck together_a divider.sp [concat $divider {.endc .end}]]
    set second [write_deck together_b half.sp [concat [lreplace $divider 3 3 {v1 a 0 dc 2}] {.endc .end}]]
    set runs [ngspice::run_all [list [list $first divider.sp] [list $second half.sp]]]
    set result {}
    foreach run $runs expected {{5\.0+e-01} {1\.0+e\+00}} {
        set log [synth::read_text [dict get $run log]]
        lappend result [file tail [dict get $run log]] [regexp "v\\(b\\) = $expected" $log]
    }
    set result
} -result {divider.log 1 half.log 1}

test run-2.2 {a failing deck among others fails by name after the others have ended} -body {
    set good [write_deck mixed_good divider.sp [concat $divider {.endc .end}]]
    set bad [write_deck mixed_bad divider.sp [concat $divider {{let y = nosuchvector} .endc .end}]]
    set status [catch {ngspice::run_all [list [list $bad divider.sp] [list $good divider.sp]]} message]
    list $status [string match {ngspice: "Error: RHS "nosuchvector" invalid" in *mixed_bad/divider.log} $message] \
        [regexp {v\(b\) = 5\.0+e-01} [synth::read_text [file join $good divider.log]]]
} -result {1 1 1}

test run-2.3 {decks held to one at a time still give every result in order} -body {
    set first [write_deck one_a divider.sp [concat $divider {.endc .end}]]
    set second [write_deck one_b half.sp [concat [lreplace $divider 3 3 {v1 a 0 dc 2}] {.endc .end}]]
    set ::env(NGSPICE_RUNS) 1
    set runs [ngspice::run_all [list [list $first divider.sp] [list $second half.sp]]]
    set result {}
    foreach run $runs expected {{5\.0+e-01} {1\.0+e\+00}} {
        set log [synth::read_text [dict get $run log]]
        lappend result [file tail [dict get $run log]] [regexp "v\\(b\\) = $expected" $log]
    }
    set result
} -cleanup {
    unset -nocomplain ::env(NGSPICE_RUNS)
} -result {divider.log 1 half.log 1}

test run-2.4 {a count of runs at a time that is no positive integer fails} -body {
    set folder [write_deck garbled_count divider.sp [concat $divider {.endc .end}]]
    set ::env(NGSPICE_RUNS) two
    ngspice::run_all [list [list $folder divider.sp]]
} -cleanup {
    unset -nocomplain ::env(NGSPICE_RUNS)
} -returnCodes error -result {NGSPICE_RUNS is "two", not a positive count}

cleanupTests
