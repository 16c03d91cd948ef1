source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

proc fail {message} {
    puts stderr "cascade_post: $message"
    exit 1
}

if {[llength $argv]} {
    fail "usage: cascade_post.tcl"
}
if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set run_dir $::env(SIGNOFF_DIR)
if {[catch {ngspice::check_dc [file join $run_dir run.log]} message]} {
    fail $message
}

# Each function's measure and its order: the cascade at OUT holds two
# sections, and each channel alone one
set functions {bp bandpass lp lowpass notch notch hp highpass}
set ranges {l h}

proc measured {function values order} {
    upvar freqs freqs path path
    if {$function in {lowpass highpass}} {
        set command [list measure::$function $freqs $values $order]
    } else {
        set command [list measure::$function $freqs $values]
    }
    if {[catch $command result]} {
        fail "$path: $result"
    }
    return $result
}

# Channel 2 alone is OUT over FOUT
proc ratios {numerators denominators} {
    set result {}
    foreach top $numerators bottom $denominators {
        lassign $top a b
        lassign $bottom c d
        set size [expr {$c * $c + $d * $d}]
        if {$size == 0} {
            error "FOUT is zero"
        }
        lappend result [list [expr {($a * $c + $b * $d) / $size}] [expr {($b * $c - $a * $d) / $size}]]
    }
    return $result
}

# The high-pass and the notch are read up to ten times the band-pass centre,
# the top of the response error's window, because at the sweep's top (10 kHz)
# the high-pass gain reads the follower's own bandwidth in range L and its
# peaking in range H, and the notch's least point can lie on that roll-off
proc below {freqs values top} {
    set kept_freqs {}
    set kept_values {}
    foreach f $freqs value $values {
        if {$f <= $top} {
            lappend kept_freqs $f
            lappend kept_values $value
        }
    }
    list $kept_freqs $kept_values
}

# READ AND MEASURE
# Demand 20 points a decade at least, as the channel's ac post does. The
# band-pass goes first in each range, so that the notch and the high-pass can
# be cut at ten times its centre.

set figures {}
foreach range $ranges {
    foreach {short function} $functions {
        set path [file join $run_dir ac_${short}_${range}.txt]
        if {[catch {
            measure::read_wrdata $path frequency {v(fout) v(out)} -complex 1 \
                -first 1.0 -last 1e4 -tolerance 0.01 -min-rows 81
        } data]} {
            fail $data
        }
        set freqs [dict get $data frequency]
        set out [dict get $data v(out)]
        set fout [dict get $data v(fout)]
        if {[catch {ratios $out $fout} second]} {
            fail "$path: $second"
        }
        set response($short,$range) [list $path $freqs $out]
        if {$short in {notch hp}} {
            set top [expr {10.0 * max([dict get $cascade(bp,$range) f0], [dict get $first(bp,$range) f0],
                                      [dict get $last(bp,$range) f0])}]
            set all_freqs $freqs
            lassign [below $all_freqs $out $top] freqs out
            lassign [below $all_freqs $fout $top] freqs fout
            lassign [below $all_freqs $second $top] freqs second
        }
        set cascade($short,$range) [measured $function $out 2]
        set first($short,$range) [measured $function $fout 1]
        set last($short,$range) [measured $function $second 1]
        lappend figures f0_${short}_${range}_hz [dict get $cascade($short,$range) f0] \
                        q_${short}_${range} [dict get $cascade($short,$range) q] \
                        gain_${short}_${range} [dict get $cascade($short,$range) gain]
    }
    foreach section {1 2} view {first last} {
        set result [set ${view}(bp,$range)]
        lappend figures f0_${section}_${range}_hz [dict get $result f0] q_${section}_${range} [dict get $result q]
    }
}

# BAND-PASS CENTRE

set f0_l [dict get $cascade(bp,l) f0]
set f0_h [dict get $cascade(bp,h) f0]
lappend figures f0_l_hz $f0_l f0_h_hz $f0_h f0_ratio [expr {$f0_h / $f0_l}] \
                q_l [dict get $cascade(bp,l) q] q_h [dict get $cascade(bp,h) q]

# RESPONSE ERROR
# Each function against two ideal sections, each at its channel's band-pass
# f0 and Q in that range and at that channel's own gain in the function

set all_values {}
foreach range $ranges {
    set range_values {}
    foreach {short function} $functions {
        set sections {}
        foreach view {first last} {
            set band [set ${view}(bp,$range)]
            lappend sections [dict create f0 [dict get $band f0] q [dict get $band q] \
                gain [dict get [set ${view}($short,$range)] gain]]
        }
        lassign $response($short,$range) path freqs values
        if {[catch {measure::cascade_error $function $freqs $values $sections} result]} {
            fail "$path: $result"
        }
        lappend figures err_${short}_${range}_pct [dict get $result pct]
        lappend range_values [dict get $result pct]
        lappend all_values [dict get $result pct]
    }
    lappend figures resp_err_${range}_pct [lindex [measure::worst largest $range_values] 0]
}
lappend figures resp_err_pct [lindex [measure::worst largest $all_values] 0]

# REPORT

foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
