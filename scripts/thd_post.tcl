source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc fail {message} {
    puts stderr "thd_post: $message"
    exit 1
}

proc usage {} {
    return "usage: thd_post.tcl --lp-stop S --bp-stop S ?--lp-hz HZ? ?--bp-hz HZ? ?--periods N?"
}

# OPTIONS

set options [dict create --lp-hz 40 --bp-hz 40 --periods 4]
if {[llength $::argv] % 2} {
    fail "option without a value in \"$::argv\"\n[usage]"
}
foreach {key value} $::argv {
    if {$key ni {--lp-hz --bp-hz --periods --lp-stop --bp-stop}} {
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

# The stop times are the bench's run length, demanded so that a record cut short fails
foreach key {--lp-stop --bp-stop} {
    if {![dict exists $options $key]} {
        fail "$key is required\n[usage]"
    }
    set value [dict get $options $key]
    if {![string is double -strict $value] || $value <= 0} {
        fail "$key must be a positive time in s, got \"$value\""
    }
}
set periods [dict get $options --periods]
if {![string is integer -strict $periods] || $periods < 2} {
    fail "--periods must be an integer of at least 2, got \"$periods\""
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set run_dir $::env(SIGNOFF_DIR)

# MEASURE

set figures {}
foreach {name file key stop} {thd_db thd_lp_h.txt --lp-hz --lp-stop thd_bp_l_db thd_bp_l.txt --bp-hz --bp-stop} {
    set path [file join $run_dir $file]
    if {[catch {
        measure::read_wrdata $path time {v(out)} -last [dict get $options $stop] -tolerance 1e-3
    } data]} {
        fail $data
    }
    set tone [dict get $options $key]
    if {[catch {
        measure::thd [dict get $data time] [dict get $data v(out)] $tone $periods
    } result]} {
        fail "$path: $result"
    }
    lappend figures $name $result
}

# REPORT

foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
