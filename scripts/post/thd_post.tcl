source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc fail {message} {
    puts stderr "thd_post: $message"
    exit 1
}

proc usage {} {
    return "usage: thd_post.tcl ?--lp-stop S? ?--bp-stop S? ?--lp-hz HZ? ?--bp-hz HZ? ?--periods N? ?--windows S,S...? ?--range-l-ratio N?"
}

# OPTIONS

set options [dict create --lp-hz 40 --bp-hz 40 --periods 4]
if {[llength $::argv] % 2} {
    fail "option without a value in \"$::argv\"\n[usage]"
}
foreach {key value} $::argv {
    if {$key ni {--lp-hz --bp-hz --periods --lp-stop --bp-stop --windows --range-l-ratio}} {
        fail "unknown option \"$key\"\n[usage]"
    }
    dict set options $key $value
}
foreach key {--lp-hz --bp-hz} {
    set value [dict get $options $key]
    if {![string is double -strict $value] || $value <= 0} {
        fail "$key must be a positive frequency in Hz, got \"$value\""
    }
}

# RANGE OF THE LOW-PASS RECORD
# With --range-l-ratio N, a run whose SIGNOFF_RANGEL is set and not 0 holds
# the low-pass tone in range L (thd_lp_l.txt), N times lower in frequency, so
# its stop time and windows are N times longer. The other records and the
# figure names stay as they are.
set lp_file thd_lp_h.txt
set ratio 1
if {[dict exists $options --range-l-ratio]} {
    set value [dict get $options --range-l-ratio]
    if {![string is double -strict $value] || $value <= 0} {
        fail "--range-l-ratio must be a positive number, got \"$value\""
    }
    if {[info exists ::env(SIGNOFF_RANGEL)] && $::env(SIGNOFF_RANGEL) ne ""} {
        set rangel $::env(SIGNOFF_RANGEL)
        if {![string is double -strict $rangel]} {
            fail "SIGNOFF_RANGEL must be a number, got \"$rangel\""
        }
        if {$rangel != 0} {
            set lp_file thd_lp_l.txt
            set ratio $value
        }
    }
}

# A record is measured only when its stop time is given. The stop time is the
# bench's run length, demanded so that a record cut short fails.
set records {}
foreach {key name file tone scale} [list --lp-stop thd_db $lp_file --lp-hz $ratio --bp-stop thd_bp_l_db thd_bp_l.txt --bp-hz 1] {
    if {![dict exists $options $key]} {
        continue
    }
    set value [dict get $options $key]
    if {![string is double -strict $value] || $value <= 0} {
        fail "$key must be a positive time in s, got \"$value\""
    }
    set hz [dict get $options $tone]
    if {$scale != 1} {
        set hz [expr {$hz / double($scale)}]
        set value [expr {$value * $scale}]
    }
    lappend records $name $file $hz $value $scale
}
if {![llength $records]} {
    fail "--lp-stop or --bp-stop is required\n[usage]"
}
set periods [dict get $options --periods]
if {![string is integer -strict $periods] || $periods < 2} {
    fail "--periods must be an integer of at least 2, got \"$periods\""
}

# Each window end names its figures in whole milliseconds (0.5 gives _500ms)
set windows {}
if {[dict exists $options --windows]} {
    set text [dict get $options --windows]
    foreach value [split $text ,] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "--windows must list positive times in s, got \"$text\""
        }
        set ms [expr {round($value * 1000.0)}]
        if {abs($value * 1000.0 - $ms) > 1e-6} {
            fail "--windows: $value s is not a whole number of milliseconds"
        }
        if {[dict exists $windows $ms]} {
            fail "--windows: $value s is listed twice"
        }
        dict set windows $ms $value
    }
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set run_dir $::env(SIGNOFF_DIR)

# MEASURE

set figures {}
foreach {name file tone stop scale} $records {
    set path [file join $run_dir $file]
    if {[catch {
        measure::read_wrdata $path time {v(out)} -last $stop -tolerance 1e-3
    } data]} {
        fail $data
    }
    set times [dict get $data time]
    set values [dict get $data v(out)]
    if {[catch {measure::thd $times $values $tone $periods} result]} {
        fail "$path: $result"
    }
    lappend figures $name $result

    # A window must end on a sample, because the measure counts its periods
    # back from the last sample it is given
    set count [llength $times]
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    dict for {ms end} $windows {
        if {$scale != 1} {
            set ms [expr {round($ms * $scale)}]
            set end [expr {$end * $scale}]
        }
        if {$end > [lindex $times end] + 1e-3 * $step} {
            fail "$path: window ending at $end s lies beyond the record, which ends at [lindex $times end] s"
        }
        set last [expr {int(round(($end - [lindex $times 0]) / $step))}]
        if {$last < 0 || abs([lindex $times $last] - $end) > 1e-3 * $step} {
            fail "$path: window ending at $end s does not end on a sample"
        }
        if {[catch {
            measure::thd [lrange $times 0 $last] [lrange $values 0 $last] $tone $periods
        } result]} {
            fail "$path: window ending at $end s: $result"
        }
        lappend figures ${name}_${ms}ms $result
    }
}

# REPORT

foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
