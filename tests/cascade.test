package require tcltest 2.5
namespace import ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set root [file dirname $test_dir]
source [file join $root scripts post measure.tcl]
source [file join $test_dir cases synth.tcl]

set scratch [synth::scratch_dir cascade]

proc relative_match {expected actual} {
    lassign $expected target tolerance
    expr {[string is double -strict $actual] && abs($actual / $target - 1.0) <= $tolerance}
}
proc absolute_match {expected actual} {
    lassign $expected target tolerance
    expr {[string is double -strict $actual] && abs($actual - $target) <= $tolerance}
}
customMatch relative relative_match
customMatch absolute absolute_match

# TWO SECTIONS

# Two equal sections of Q 1 give a band-pass of Q 1/sqrt(sqrt(2) - 1), 1.554,
# and a low-pass whose phase turns by -180 degrees at f0 with |H| = Q^2 there
test cascade-1.1 {two equal band-pass sections of Q 1 give a centre at f0 and Q 1.554} -body {
    set freqs [synth::sweep 1.0 1e4 100]
    set result [measure::bandpass $freqs [synth::cascade bandpass $freqs {{36.4 1.0 1.0} {36.4 1.0 1.0}}]]
    list [format %.2f [dict get $result f0]] [format %.3f [dict get $result q]]
} -result {36.40 1.554}

test cascade-1.2 {a second-order reading of two low-pass sections finds f0 and Q squared} -body {
    set freqs [synth::sweep 1.0 1e4 100]
    set result [measure::lowpass $freqs [synth::cascade lowpass $freqs {{145.6 1.1 1.0} {145.6 1.1 1.0}}] 2]
    list [format %.1f [dict get $result f0]] [format %.3f [dict get $result q]]
} -result {145.6 1.210}

test cascade-1.3 {a second-order reading of two high-pass sections finds f0} -body {
    set freqs [synth::sweep 1.0 1e4 100]
    set result [measure::highpass $freqs [synth::cascade highpass $freqs {{36.4 0.9 1.0} {36.4 0.9 1.0}}] 2]
    list [format %.2f [dict get $result f0]] [format %.3f [dict get $result q]]
} -result {36.40 0.810}

test cascade-1.4 {a first-order reading of a cascade low-pass lies well below its f0} -body {
    set freqs [synth::sweep 1.0 1e4 100]
    set result [measure::lowpass $freqs [synth::cascade lowpass $freqs {{145.6 1.0 1.0} {145.6 1.0 1.0}}]]
    expr {[dict get $result f0] < 0.7 * 145.6}
} -result 1

test cascade-1.5 {a low-pass order of 3 fails} -body {
    set freqs [synth::sweep 1.0 1e4 100]
    measure::lowpass $freqs [synth::values lowpass $freqs 36.4 1.0 1.0] 3
} -returnCodes error -result {lowpass: order must be 1 or 2 sections, got "3"}

test cascade-1.6 {one section read as two never turns far enough} -body {
    set freqs [synth::sweep 1.0 1e4 100]
    measure::highpass $freqs [synth::values highpass $freqs 36.4 1.0 1.0] 2
} -returnCodes error -match glob -result "highpass: phase never turns by +180 degrees*"

# RESPONSE ERROR OF SECTIONS

set number 0
foreach function {lowpass bandpass notch highpass} {
    incr number
    test cascade-2.$number "two ideal unequal $function sections have no error" -body {
        set freqs [synth::sweep 1.0 1e4 100]
        set values [synth::cascade $function $freqs {{36.4 0.95 1.1} {38.0 1.05 0.9}}]
        dict get [measure::cascade_error $function $freqs $values \
            [list {f0 36.4 q 0.95 gain 1.1} {f0 38.0 q 1.05 gain 0.9}]] pct
    } -match absolute -result {0.0 0.1}

    test cascade-3.$number "$function sections given in either order read alike" -body {
        set freqs [synth::sweep 1.0 1e4 100]
        set values [synth::cascade $function $freqs {{36.4 0.95 1.1} {40.0 1.05 0.9}}]
        set sections [list {f0 36.4 q 0.95 gain 1.1} {f0 37.0 q 1.05 gain 0.9}]
        set forward [dict get [measure::cascade_error $function $freqs $values $sections] pct]
        set backward [dict get [measure::cascade_error $function $freqs $values [lreverse $sections]] pct]
        list [expr {$forward > 1.0}] [expr {abs($forward - $backward) < 1e-9}]
    } -result {1 1}

    test cascade-4.$number "a $function cascade against one section at twice its f0 reads a large error" -body {
        set freqs [synth::sweep 1.0 1e4 100]
        set values [synth::cascade $function $freqs {{36.4 1.0 1.0} {36.4 1.0 1.0}}]
        expr {[dict get [measure::cascade_error $function $freqs $values \
            [list {f0 36.4 q 1.0 gain 1.0} {f0 72.8 q 1.0 gain 1.0}]] pct] > 20}
    } -result 1
}

test cascade-5.1 {one section of cascade_error equals response_error} -body {
    set freqs [synth::sweep 1.0 1e4 100]
    set values [synth::values notch $freqs 40.0 1.0 1.0 -floor 0.02]
    expr {[dict get [measure::cascade_error notch $freqs $values {{f0 36.4 q 1.0 gain 1.0}}] pct]
          == [dict get [measure::response_error notch $freqs $values 36.4 1.0 1.0] pct]}
} -result 1

test cascade-5.2 {a window that runs past the sweep from the higher section fails} -body {
    set freqs [synth::sweep 1.0 1e4 100]
    set values [synth::cascade bandpass $freqs {{36.4 1.0 1.0} {1200.0 1.0 1.0}}]
    measure::cascade_error bandpass $freqs $values [list {f0 36.4 q 1.0 gain 1.0} {f0 1200.0 q 1.0 gain 1.0}]
} -returnCodes error -match glob -result "cascade_error: window 3.6* to 12000.0 Hz runs beyond the sweep*"

test cascade-5.3 {a section without a gain fails} -body {
    set freqs [synth::sweep 1.0 1e4 100]
    measure::cascade_error lowpass $freqs [synth::values lowpass $freqs 36.4 1.0 1.0] {{f0 36.4 q 1.0}}
} -returnCodes error -result {cascade_error: gain must be a positive number, got ""}

test cascade-5.4 {no section fails} -body {
    measure::cascade_error lowpass {1 2 3} {{1 0} {1 0} {1 0}} {}
} -returnCodes error -result {cascade_error: no sections}

cleanupTests
