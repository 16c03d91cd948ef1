package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model model_fit.tcl]
source [file join $root tests cases model_synth.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# KNOWN PARAMETERS

set synthetic [makeDirectory model_synthetic]
synth::blocks $synthetic
lassign [fit::parameters [fit::read_blocks $synthetic $synth::supply] $synth::supply] fitted fit_report
set known $synth::known

test model-fit-1 {small-signal parameters come back from their responses} -body {
    set misses {}
    foreach {name share} {
        alpha_band 1e-3 x_ugf 0.02 x_zero 0.1 y_conductance 0.02 y_capacitance 0.02
        y_series_resistance 0.02 xs_conductance 0.02 xs_capacitance 0.02
        xs_series_resistance 0.02 x_resistance 0.02 x_inductance 0.02 beta 1e-4
        z_conductance 0.02 z_capacitance 0.02 z_series_resistance 0.02
    } {
        if {![relative [dict get $fitted $name] [dict get $known $name] $share]} {
            lappend misses $name [dict get $fitted $name] [dict get $known $name]
        }
    }
    set misses
} -result {}

test model-fit-2 {loop phase margin of a two-pole loop} -body {
    near [dict get $fit_report x_pm_deg] [dict get $known x_pm_deg] 1.0
} -result 1

test model-fit-3 {DC parameters come back from the transfer} -body {
    set misses {}
    foreach {name tolerance} {
        alpha 1e-4 offset 1e-5 y_current 1e-15 supply_current 1e-11
        iref_resistance 1e3 z_current 1e-14 x_source_limit 1e-12 x_sink_limit 1e-12
    } {
        if {![near [dict get $fitted $name] [dict get $known $name] $tolerance]} {
            lappend misses $name [dict get $fitted $name] [dict get $known $name]
        }
    }
    set misses
} -result {}

test model-fit-4 {swing limits within one sweep step} -body {
    set misses {}
    foreach {name tolerance} {x_low 0.011 x_high 0.011 z_low 0.026 z_high 0.026} {
        if {![near [dict get $fitted $name] [dict get $known $name] $tolerance]} {
            lappend misses $name [dict get $fitted $name] [dict get $known $name]
        }
    }
    set misses
} -result {}

test model-fit-5 {the shelf corner lies near its known frequency} -body {
    relative [dict get $fitted alpha_corner] [dict get $known alpha_corner] 0.25
} -result 1

test model-fit-7 {a Y with no loss beyond DC is a plain capacitance} -body {
    set folder [makeDirectory model_plain]
    set saved $synth::known
    dict set synth::known y_series_resistance 1e-3
    synth::blocks $folder
    set synth::known $saved
    lassign [fit::parameters [fit::read_blocks $folder $synth::supply] $synth::supply] plain
    list [relative [dict get $plain y_capacitance] [dict get $known y_capacitance] 0.02] \
         [expr {[dict get $plain y_series_resistance] <= 1.0}]
} -result {1 1}

test model-fit-6 {a factor of two in the Z capacitance shows} -body {
    set folder [makeDirectory model_double]
    set saved $synth::known
    dict set synth::known z_capacitance [expr {2 * [dict get $saved z_capacitance]}]
    synth::blocks $folder
    set synth::known $saved
    lassign [fit::parameters [fit::read_blocks $folder $synth::supply] $synth::supply] doubled
    relative [dict get $doubled z_capacitance] [expr {2 * [dict get $known z_capacitance]}] 0.02
} -result 1

test model-fit-8 {alpha comes back behind a large X impedance} -body {
    set folder [makeDirectory model_divider]
    set saved $synth::known
    dict set synth::known x_resistance 2e6
    dict set synth::known x_inductance 4000.0
    synth::blocks $folder
    set synth::known $saved
    set data [fit::read_blocks $folder $synth::supply]
    lassign [fit::parameters $data $synth::supply] divided
    set follow [dict get $data follow]
    set raw [fit::Magnitude [fit::complex_at [dict get $follow frequency] [dict get $follow alpha] 100.0]]
    list [relative [dict get $divided alpha_band] [dict get $known alpha_band] 1e-3] \
         [relative [dict get $divided x_zero] [dict get $known x_zero] 0.1] \
         [expr {abs($raw / [dict get $known alpha_band] - 1) > 0.01}]
} -result {1 1 1}

test model-fit-9 {beta comes back when the Z admittance against X is large} -body {
    set folder [makeDirectory model_miller]
    set saved $synth::known
    dict set synth::known z_capacitance 3e-11
    synth::blocks $folder
    set synth::known $saved
    set data [fit::read_blocks $folder $synth::supply]
    lassign [fit::parameters $data $synth::supply] heavy
    set xdrive [dict get $data xdrive]
    set raw [lindex [fit::complex_at [dict get $xdrive frequency] [dict get $xdrive beta] 100.0] 0]
    list [relative [dict get $heavy beta] [dict get $known beta] 1e-4] \
         [expr {abs($raw - [dict get $known beta]) > 5e-3}]
} -result {1 1}

test model-fit-10 {an XS admittance that is not capacitive at the band fails} -body {
    set folder [makeDirectory model_inductive]
    set saved $synth::known
    dict set synth::known xs_capacitance -5e-13
    synth::blocks $folder
    set synth::known $saved
    fit::parameters [fit::read_blocks $folder $synth::supply] $synth::supply
} -returnCodes error -match glob -result {*XS admittance at 100.0 Hz is not capacitive*}

# FALLBACKS

# The fit of synthetic blocks with one known parameter changed, and the
# quantities of the fallbacks that it took. A reason holds no "=", so that
# signoff cannot read the model bench's line for a figure.
proc fit_with {folder changes} {
    set folder [makeDirectory $folder]
    set saved $synth::known
    foreach {name value} $changes {
        dict set synth::known $name $value
    }
    synth::blocks $folder
    set synth::known $saved
    lassign [fit::parameters [fit::read_blocks $folder $synth::supply] $synth::supply] parameters - fallbacks
    list $parameters $fallbacks
}

proc fallback_quantities {fallbacks} {
    set quantities {}
    foreach fallback $fallbacks {
        lassign $fallback quantity reason
        if {[string first = $reason] >= 0 || $reason eq ""} {
            lappend quantities "$quantity (bad reason: $reason)"
        } else {
            lappend quantities $quantity
        }
    }
    return $quantities
}

test model-fallback-1 {a fit with every quantity in reach takes no fallback} -body {
    lindex [fit::parameters [fit::read_blocks $synthetic $synth::supply] $synth::supply] 2
} -result {}

test model-fallback-2 {a Y with no loss beyond DC takes the plain capacitance and says so} -body {
    lassign [fit_with model_fallback_plain {y_series_resistance 1e-3}] parameters fallbacks
    list [dict get $parameters y_series_resistance] [fallback_quantities $fallbacks]
} -result {1.0 y_series_resistance}

test model-fallback-3 {alpha lagging beyond the loop pole puts the zero out of band and says so} -body {
    lassign [fit_with model_fallback_lag {x_zero -7000.0}] parameters fallbacks
    list [dict get $parameters x_zero] [fallback_quantities $fallbacks]
} -result {1e12 x_zero}

test model-fallback-4 {a shelf finished below the window puts its corner at the window's low end and says so} -body {
    lassign [fit_with model_fallback_shelf {alpha_corner 0.01}] parameters fallbacks
    list [dict get $parameters alpha_corner] [fallback_quantities $fallbacks]
} -result {0.1 alpha_corner}

test model-fallback-5 {alpha with no shelf, or past half at the first point, takes the default corner} -body {
    set fit::fallbacks {}
    set flat [fit::ShelfCorner {0.1 1 10 100} {{1.0 0} {1.0 0} {1.0 0} {1.0 0}} 1.0 1.0]
    set early [fit::ShelfCorner {0.2 1 10 100} {{1.9 0} {2.0 0} {2.0 0} {2.0 0}} 1.0 2.0]
    set normal [fit::ShelfCorner {0.1 1 10 100} {{1.0 0} {1.2 0} {1.8 0} {2.0 0}} 1.0 2.0]
    list $flat $early [expr {$normal > 1 && $normal < 10}] [fallback_quantities $fit::fallbacks]
} -result {100.0 0.2 1 {alpha_corner alpha_corner}}

test model-fallback-6 {a Z swing that reaches VSS takes the sweep's end and says so} -body {
    lassign [fit_with model_fallback_swing {z_low 0.0}] parameters fallbacks
    list [dict get $parameters z_low] [fallback_quantities $fallbacks]
} -result {0.0 z_low}

test model-fallback-7 {a limit found inside the sweep is no fallback} -body {
    set fit::fallbacks {}
    set xs {}
    set ys {}
    for {set i 0} {$i <= 100} {incr i} {
        set x [expr {$i / 100.0}]
        lappend xs $x
        lappend ys [expr {min(max($x, 0.2), 0.7)}]
    }
    fit::limit $xs $ys 0.5 low x_low
    fit::limit {0 0.1 0.2 0.3 0.4} {0 0.1 0.2 0.3 0.4} 0.2 high x_high
    fallback_quantities $fit::fallbacks
} -result {x_high}

# SWEEP HELPERS

test model-limit-1 {a clamped line gives both knees} -body {
    set xs {}
    set ys {}
    for {set i 0} {$i <= 100} {incr i} {
        set x [expr {$i / 100.0}]
        lappend xs $x
        lappend ys [expr {min(max($x, 0.2), 0.7)}]
    }
    list [near [fit::limit $xs $ys 0.5 low] 0.2 0.011] [near [fit::limit $xs $ys 0.5 high] 0.7 0.011]
} -result {1 1}

test model-limit-2 {a line with no knee gives the sweep's ends} -body {
    list [fit::limit {0 0.1 0.2 0.3 0.4} {0 0.1 0.2 0.3 0.4} 0.2 low] \
         [fit::limit {0 0.1 0.2 0.3 0.4} {0 0.1 0.2 0.3 0.4} 0.2 high]
} -result {0 0.4}

test model-limit-3 {a falling gain is judged against its own sign} -body {
    near [fit::limit {0 0.1 0.2 0.3 0.4 0.5} {0.5 0.4 0.3 0.2 0.2 0.2} 0.1 high] 0.3 0.051
} -result 1

test model-limit-4 {a start outside the sweep fails} -body {
    fit::limit {0 0.1 0.2} {0 0.1 0.2} 0.5 high
} -returnCodes error -match glob -result {*outside the sweep*}

test model-slope-1 {slope of a known line} -body {
    near [fit::slope {0 1 2 3 4 5 6} {1 3 5 7 9 11 13} 3 1.5] 2.0 1e-12
} -result 1

test model-unity-1 {unity-gain frequency of an integrator} -body {
    lassign [fit::unity_gain {100 1000 10000 100000} {{0 -40} {0 -4} {0 -0.4} {0 -0.04}}] ugf margin
    list [relative $ugf 4000 1e-9] [near $margin 90 1e-9]
} -result {1 1}

test model-unity-2 {a loop that never falls through unity fails} -body {
    fit::unity_gain {1 10 100} {{100 0} {50 0} {20 0}}
} -returnCodes error -match glob -result {*never falls through 1*}

# WORST OF BOTH RANGES

test model-worst-1 {the worse range is picked with range H worse} -body {
    lassign [fit::f0_errors {l 40.0 h 160.0} {l 40.4 h 164.8}] worst range
    list [near $worst 3.0 1e-9] $range
} -result {1 h}

test model-worst-2 {the worse range is picked with range L worse} -body {
    lassign [fit::f0_errors {l 40.0 h 160.0} {l 41.2 h 161.6}] worst range
    list [near $worst 3.0 1e-9] $range
} -result {1 l}

test model-worst-3 {an error below is as bad as one above} -body {
    lassign [fit::f0_errors {l 40.0 h 160.0} {l 38.0 h 161.6}] worst range
    list [near $worst 5.0 1e-9] $range
} -result {1 l}

test model-worst-4 {views with different ranges fail} -body {
    fit::f0_errors {l 40.0 h 160.0} {l 40.0}
} -returnCodes error -match glob -result {*different ranges*}

test model-worst-5 {a missing f0 fails} -body {
    fit::f0_errors {l 40.0 h {}} {l 40.0 h 160.0}
} -returnCodes error -match glob -result {*not a positive number*}

# HIGH-PASS AGREEMENT

set hp_core {l {f0 36.0 q 1.00 gain 1.00} h {f0 144.0 q 1.08 gain 1.00}}

test model-hp-1 {the worst of f0, Q and gain is picked with range H worse} -body {
    lassign [fit::response_errors $hp_core {l {f0 36.36 q 1.01 gain 1.005} h {f0 144.0 q 1.1016 gain 0.99}}] \
        worst item errors
    list [near $worst 2.0 1e-9] $item [near [dict get $errors f0_l] 1.0 1e-9] \
        [near [dict get $errors gain_h] 1.0 1e-9] [dict size $errors]
} -result {1 q_h 1 1 6}

test model-hp-2 {the worst of f0, Q and gain is picked with range L worse} -body {
    lassign [fit::response_errors $hp_core {l {f0 36.72 q 1.01 gain 1.005} h {f0 144.0 q 1.0908 gain 0.99}}] \
        worst item
    list [near $worst 2.0 1e-9] $item
} -result {1 f0_l}

test model-hp-3 {a gain below is as bad as one above} -body {
    lassign [fit::response_errors $hp_core {l {f0 36.0 q 1.00 gain 0.95} h {f0 144.0 q 1.08 gain 1.02}}] \
        worst item
    list [near $worst 5.0 1e-9] $item
} -result {1 gain_l}

test model-hp-4 {views with different ranges fail} -body {
    fit::response_errors $hp_core {l {f0 36.0 q 1.00 gain 1.00}}
} -returnCodes error -match glob -result {*different ranges*}

test model-hp-5 {a view without its gain fails} -body {
    fit::response_errors $hp_core {l {f0 36.0 q 1.00 gain 1.00} h {f0 144.0 q 1.08}}
} -returnCodes error -result {response_errors: no gain in range h}

test model-hp-6 {a garbled or zero value fails} -body {
    list [catch {fit::response_errors $hp_core {l {f0 nan q 1.00 gain 1.00} h {f0 144.0 q 1.08 gain 1.00}}} first] $first \
        [catch {fit::response_errors {l {f0 36.0 q 0 gain 1.00}} {l {f0 36.0 q 1.00 gain 1.00}}} second] $second
} -result {1 {response_errors: f0 "nan" in range l is not a positive number} 1 {response_errors: q "0" in range l is not a positive number}}

# RANGES

# Range L's blocks with its own loop, written beside range H's without the
# X load and Z sweeps, which the fit takes from range H
set range_l_changes {
    x_ugf 1200.0 x_pm_deg 75.0 x_zero 13000.0 x_resistance 1.5e5 x_inductance 2300.0
    offset -3e-4 supply_current 4.3e-8 z_capacitance 7.8e-12 z_series_resistance 5e6
}
set range_l_folder [makeDirectory model_range_l]
set saved $synth::known
foreach {name value} $range_l_changes {
    dict set synth::known $name $value
}
synth::blocks $range_l_folder
set known_l $synth::known
set synth::known $saved
foreach name {xload.txt zswing_low.txt zswing_high.txt} {
    file delete [file join $range_l_folder $name]
}
lassign [fit::parameters [fit::read_blocks $range_l_folder $synth::supply $synthetic] $synth::supply \
             $fit::band_l_hz] fitted_l report_l

test model-range-1 {range L's loop comes back from its own blocks} -body {
    set misses {}
    foreach {name share} {
        x_ugf 0.02 x_zero 0.1 x_resistance 0.02 x_inductance 0.02 z_capacitance 0.02
        z_series_resistance 0.02 beta 1e-4 alpha_band 1e-3
    } {
        if {![relative [dict get $fitted_l $name] [dict get $known_l $name] $share]} {
            lappend misses $name [dict get $fitted_l $name] [dict get $known_l $name]
        }
    }
    list $misses [near [dict get $report_l x_pm_deg] 75.0 1.0] \
        [near [dict get $fitted_l offset] -3e-4 1e-5] [near [dict get $fitted_l supply_current] 4.3e-8 1e-11]
} -result {{} 1 1 1}

test model-range-2 {the X load and Z sweeps come from range H's folder} -body {
    list [expr {[dict get $fitted_l x_source_limit] == [dict get $fitted x_source_limit]}] \
        [expr {[dict get $fitted_l z_high] == [dict get $fitted z_high]}] \
        [catch {fit::read_blocks $range_l_folder $synth::supply} message] \
        [string match {*xload.txt: file not found*} $message]
} -result {1 1 1 1}

test model-range-3 {the card carries range H's parameters and range L's own twins} -body {
    set merged [fit::ranges $fitted $fitted_l]
    set twins {}
    foreach name $fit::shared {
        if {[dict exists $merged ${name}_l]} {
            lappend twins ${name}_l
        }
    }
    list [relative [dict get $merged x_ugf] [dict get $known x_ugf] 0.02] \
        [relative [dict get $merged x_ugf_l] 1200.0 0.02] \
        [expr {[dict size $merged] == 2 * [dict size $fitted] - [llength $fit::shared]}] $twins
} -result {1 1 1 {}}

test model-range-4 {range L's loop 4 times slower than range H's shows in the twins} -body {
    set merged [fit::ranges $fitted $fitted_l]
    expr {[dict get $merged x_ugf] / [dict get $merged x_ugf_l]}
} -match regexp -result {^3\.[2-4]}

test model-range-8 {range L is read at a quarter of range H's band} -body {
    expr {$fit::band_hz / $fit::band_l_hz}
} -result 4.0

test model-range-9 {an in-band point that is no positive frequency fails} -body {
    list [catch {fit::parameters [fit::read_blocks $synthetic $synth::supply] $synth::supply 0} first] $first \
        [catch {fit::parameters [fit::read_blocks $synthetic $synth::supply] $synth::supply 25Hz} second] $second
} -result {1 {parameters: the in-band point must be a positive frequency, got "0"} 1 {parameters: the in-band point must be a positive frequency, got "25Hz"}}

test model-range-5 {a range-L fit without one of its parameters fails} -body {
    fit::ranges $fitted [dict remove $fitted_l x_inductance]
} -returnCodes error -result {ranges: no x_inductance in range L's fit}

test model-range-6 {a range-H fit without a shared parameter fails} -body {
    fit::ranges [dict remove $fitted z_low] $fitted_l
} -returnCodes error -result {ranges: no shared z_low in range H's fit}

# Every card parameter must be one of the model's, and every range-L twin of
# the model must be fitted, or the model would run on its default there
test model-range-7 {the card's parameters and the model's range-L twins agree} -body {
    set channel [open [file join $root models gebq_ccii.va] r]
    set source [read $channel]
    close $channel
    set declared [regexp -all -inline -line {^\s*parameter real (\w+)} $source]
    set names {}
    foreach {- name} $declared {
        lappend names $name
    }
    set merged [fit::ranges $fitted $fitted_l]
    set unknown {}
    dict for {name value} $merged {
        if {$name ni $names} {
            lappend unknown $name
        }
    }
    set unfitted {}
    foreach name $names {
        if {[string match *_l $name] && ![dict exists $merged $name]} {
            lappend unfitted $name
        }
    }
    list $unknown $unfitted
} -result {{} {}}

# RANGE L'S SHAPE

set shape_core {l {q 1.03 notch_depth 27.6}}

test model-shape-1 {the worse of Q and notch depth is picked with the notch worse} -body {
    lassign [fit::shape_errors $shape_core {l {q 1.0403 notch_depth 28.98}}] worst item errors
    list [near $worst 5.0 1e-9] $item [near [dict get $errors q_l] 1.0 1e-9]
} -result {1 notch_depth_l 1}

test model-shape-2 {the worse of Q and notch depth is picked with Q worse} -body {
    lassign [fit::shape_errors $shape_core {l {q 0.9785 notch_depth 27.876}}] worst item
    list [near $worst 5.0 1e-9] $item
} -result {1 q_l}

test model-shape-3 {a notch deeper by 12 dB is a miss of 43 percent} -body {
    lassign [fit::shape_errors {l {q 1.0334 notch_depth 27.58}} {l {q 1.0121 notch_depth 39.54}}] worst item
    list [format %.1f $worst] $item
} -result {43.4 notch_depth_l}

test model-shape-4 {a missing or garbled notch depth fails} -body {
    list [catch {fit::shape_errors $shape_core {l {q 1.03}}} first] $first \
        [catch {fit::shape_errors $shape_core {l {q 1.03 notch_depth -inf}}} second] $second
} -result {1 {shape_errors: no notch_depth in range l} 1 {shape_errors: notch_depth "-inf" in range l is not a positive number}}

# MISSING AND GARBLED RESULTS

proc copy_blocks {name} {
    set folder [makeDirectory $name]
    foreach path [glob -directory $::synthetic *.txt] {
        file copy -force $path $folder
    }
    return $folder
}

test model-read-1 {a missing block result fails} -body {
    set folder [copy_blocks model_missing]
    file delete [file join $folder loop.txt]
    fit::read_blocks $folder $synth::supply
} -returnCodes error -match glob -result {*loop.txt: file not found*}

test model-read-2 {a truncated block result fails} -body {
    set folder [copy_blocks model_truncated]
    set path [file join $folder transfer.txt]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
    fit::read_blocks $folder $synth::supply
} -returnCodes error -match glob -result {*transfer.txt: line * fields*}

test model-read-3 {a garbled value fails} -body {
    set folder [copy_blocks model_garbled]
    set path [file join $folder zdrive.txt]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 5 [regsub {\S+$} [lindex $lines 5] nan]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    fit::read_blocks $folder $synth::supply
} -returnCodes error -match glob -result {*zdrive.txt: line 6 holds "nan"*}

test model-read-5 {a sweep cut short fails} -body {
    set folder [copy_blocks model_short]
    set path [file join $folder loop.txt]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 end-10] \n]
    close $channel
    fit::read_blocks $folder $synth::supply
} -returnCodes error -match glob -result {*loop.txt: 111 data rows*}

test model-read-4 {a result without its vector fails} -body {
    set folder [copy_blocks model_header]
    set path [file join $folder xload.txt]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {x_current i_current} $text]
    close $channel
    fit::read_blocks $folder $synth::supply
} -returnCodes error -match glob -result {*xload.txt: header names*}

test model-read-6 {a follow result without the X current fails} -body {
    set folder [copy_blocks model_no_current]
    set path [file join $folder follow.txt]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {x_current i_current} $text]
    close $channel
    fit::read_blocks $folder $synth::supply
} -returnCodes error -match glob -result {*follow.txt: header names*}

test model-parameters-1 {a result left out of the set fails} -body {
    set data [fit::read_blocks $synthetic $synth::supply]
    fit::parameters [dict remove $data zhigh] $synth::supply
} -returnCodes error -match glob -result {*no "zhigh" result*}

test model-parameters-2 {a current sweep that never saturates X fails} -body {
    set data [fit::read_blocks $synthetic $synth::supply]
    set xload [dict get $data xload]
    set levels {}
    foreach level [dict get $xload v(x)] {
        lappend levels 0.298
    }
    dict set xload v(x) $levels
    dict set data xload $xload
    fit::parameters $data $synth::supply
} -returnCodes error -match glob -result {*no current limit was reached*}

test model-card-1 {the card holds every parameter and no garbled value} -body {
    set card [fit::card gebq_ccii_fit $fitted]
    set missing {}
    dict for {name value} $fitted {
        if {![regexp "\\m$name=" $card]} {
            lappend missing $name
        }
    }
    list [string match {.model gebq_ccii_fit gebq_ccii_va *} $card] $missing \
         [catch {fit::card gebq_ccii_fit {alpha nan}}]
} -result {1 {} 1}

cleanupTests
