source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

proc fail {message} {
    puts stderr "ac_post: $message"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set run_dir $::env(SIGNOFF_DIR)
if {[catch {ngspice::check_dc [file join $run_dir run.log]} message]} {
    fail $message
}

set functions {lp lowpass bp bandpass notch notch hp highpass}
set ranges {l h}

# --bandpass-l reads range L's band-pass alone, the one sweep of the macro's
# own bench
if {$argv eq "--bandpass-l"} {
    set functions {bp bandpass}
    set ranges {l}
} elseif {[llength $argv]} {
    fail "usage: ac_post.tcl ?--bandpass-l?"
}

# Demand 20 points a decade at least, because the interpolated edges move Q
# by tenths of a percent on coarser sweeps
set sweep_first 1.0
set sweep_last 1e4
set min_rows 81

proc read_sweep {path} {
    if {[catch {
        measure::read_response $path -first $::sweep_first -last $::sweep_last -tolerance 0.01 -min-rows $::min_rows
    } result]} {
        fail $result
    }
    return $result
}

# READ AND MEASURE

set figures {}
foreach range $ranges {
    foreach {short function} $functions {
        set path [file join $run_dir ac_${short}_${range}.txt]
        lassign [read_sweep $path] freqs values
        if {[catch {measure::$function $freqs $values} result]} {
            fail "$path: $result"
        }
        set response($short,$range) [list $path $freqs $values]
        set measured($short,$range) $result
        lappend figures f0_${short}_${range}_hz [dict get $result f0] \
                        q_${short}_${range} [dict get $result q] \
                        gain_${short}_${range} [dict get $result gain]
    }
}

# BAND-PASS CENTRE

if {$ranges eq "l"} {
    puts [format "f0_l_hz = %.6g" [dict get $measured(bp,l) f0]]
    puts [format "q_l = %.6g" [dict get $measured(bp,l) q]]
    exit 0
}

set f0_l [dict get $measured(bp,l) f0]
set f0_h [dict get $measured(bp,h) f0]
lappend figures f0_l_hz $f0_l f0_h_hz $f0_h f0_ratio [expr {$f0_h / $f0_l}] \
                q_l [dict get $measured(bp,l) q] q_h [dict get $measured(bp,h) q]

# RESPONSE ERROR

# The locked rows read resp_err_pct over the three original functions, so
# the high-pass gets a worst figure of its own. Each range's worst of the
# three is printed too, because the rows see only the worse range.
set error_figures {}
set error_values {}
set range_figures {}
set hp_figures {}
set hp_values {}
foreach range $ranges {
    set range_values {}
    set f0 [dict get $measured(bp,$range) f0]
    set q [dict get $measured(bp,$range) q]
    foreach {short function} $functions {
        lassign $response($short,$range) path freqs values
        set gain [dict get $measured($short,$range) gain]
        if {[catch {measure::response_error $function $freqs $values $f0 $q $gain} result]} {
            fail "$path: $result"
        }
        if {$short eq "hp"} {
            lappend hp_figures err_hp_${range}_pct [dict get $result pct]
            lappend hp_values [dict get $result pct]
        } else {
            lappend error_figures err_${short}_${range}_pct [dict get $result pct]
            lappend error_values [dict get $result pct]
            lappend range_values [dict get $result pct]
        }
    }
    lappend range_figures resp_err_${range}_pct [lindex [measure::worst largest $range_values] 0]
}
lappend figures resp_err_pct [lindex [measure::worst largest $error_values] 0]
lappend figures {*}$range_figures
lappend figures {*}$error_figures
lappend figures resp_err_hp_pct [lindex [measure::worst largest $hp_values] 0]
lappend figures {*}$hp_figures

# REPORT

foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
