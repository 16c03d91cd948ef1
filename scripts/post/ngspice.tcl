namespace eval ngspice {
    # A log line that voids the run, and one kept as a note. ngspice prints
    # "Warning: singular matrix" before gmin stepping recovers the operating
    # point, so a singular matrix voids the run only outside a warning. The
    # warning goes to stderr and can land in the middle of a stdout line, so
    # it is matched anywhere in the line.
    variable fatal_pattern {\m(error|fatal|aborted)\M|too small|failed!}
    variable singular_pattern {\msingular\M}
    variable warning_pattern {warning:}
    variable note_pattern {warning|gmin stepping|source stepping|transient op}

    # A behavioural resistor body can overflow in a trial iterate of Newton
    # (the kit's res_xhigh_po at ss_cold and ff_hot in the swing deck, in its
    # power or, from an infinite term, its difference or its magnitude). That
    # is a note when gmin or source stepping then completes within a few
    # lines, because the point is then solved afresh, and fatal otherwise.
    variable overflow_pattern {^\s*Error: .* out of range for ([-+*/^]|abs)\s*$}
    variable recovery_pattern {\m(gmin|source) stepping completed\M}
    variable recovery_lines 8
}

# LOG SCAN

# The notes of an ngspice log, or an error naming its first fatal line
proc ngspice::scan_log {path} {
    variable fatal_pattern
    variable singular_pattern
    variable warning_pattern
    variable note_pattern
    variable overflow_pattern
    variable recovery_pattern
    variable recovery_lines
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set notes {}
    set lines [split $text \n]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp $overflow_pattern $line]} {
            set after [lrange $lines [expr {$index + 1}] [expr {$index + $recovery_lines}]]
            if {[lsearch -regexp -nocase $after $recovery_pattern] >= 0} {
                lappend notes [string trim $line]
                continue
            }
        }
        if {[regexp -nocase $fatal_pattern $line]
                || ([regexp -nocase $singular_pattern $line] && ![regexp -nocase $warning_pattern $line])} {
            error "ngspice: \"[string trim $line]\" in $path"
        }
        if {[regexp -nocase $note_pattern $line]} {
            lappend notes [string trim $line]
        }
    }
    return $notes
}

# DC SOLUTION

# An error unless every operating point in the log was solved as a DC point.
# When Newton and every stepping fail, ngspice takes the point from a
# transient ramp and goes on, and that point is no DC solution, so a
# small-signal figure about it is void.
proc ngspice::check_dc {path} {
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {transient op started} $line]} {
            error "the operating point fell back to a transient one (\"[string trim $line]\") in $path"
        }
    }
}

# RUN

# Runs deck, a file in folder, in batch mode there, with its log beside it
# under the deck's root name. ngspice -b exits 0 after most errors of its
# control block, so the log is scanned as well as the exit status.
proc ngspice::run {folder deck} {
    return [lindex [run_all [list [list $folder $deck]]] 0]
}

# Runs each {folder deck} pair of jobs as ngspice::run does, one ngspice
# process each, and returns their results in the order given. All start at
# once, or at most NGSPICE_RUNS at a time where that is set, for a machine
# whose cores are shared. Each process's output is copied to its log as it
# comes, and its time runs until its output ends. Every job is waited for
# before an error, which names each job that failed.
proc ngspice::run_all {jobs} {
    variable running
    variable ended
    set most [llength $jobs]
    if {[info exists ::env(NGSPICE_RUNS)] && $::env(NGSPICE_RUNS) ne ""} {
        set most $::env(NGSPICE_RUNS)
        if {![string is integer -strict $most] || $most < 1} {
            error "NGSPICE_RUNS is \"$most\", not a positive count"
        }
    }
    set running [dict create]
    set ended 0
    set started 0
    set index 0
    foreach job $jobs {
        while {$started - $ended >= $most} {
            vwait ngspice::ended
        }
        lassign $job folder deck
        set folder [file normalize $folder]
        set log [file join $folder [file rootname $deck].log]
        dict set running $index [dict create deck $deck log $log start [clock milliseconds] \
            end {} pipe {} output {} failure {}]
        set previous [pwd]
        if {[catch {
            cd $folder
            set pipe [open |[list ngspice -b $deck < /dev/null 2>@1] r]
        } message]} {
            cd $previous
            dict set running $index failure $message
            dict set running $index end [clock milliseconds]
            incr index
            continue
        }
        cd $previous
        set output [open $log w]
        fconfigure $pipe -translation binary
        fconfigure $output -translation binary
        dict set running $index pipe $pipe
        dict set running $index output $output
        fcopy $pipe $output -command [list ngspice::output_ended $index]
        incr started
        incr index
    }
    while {$ended < $started} {
        vwait ngspice::ended
    }
    set runs {}
    set errors {}
    dict for {index job} $running {
        set deck [dict get $job deck]
        set log [dict get $job log]
        set failure [dict get $job failure]
        if {[dict get $job output] ne ""} {
            close [dict get $job output]
        }
        if {[dict get $job pipe] ne "" && [catch {close [dict get $job pipe]} message] && $failure eq ""} {
            set failure $message
        }
        if {$failure ne ""} {
            lappend errors "ngspice stopped on $deck ($failure), see $log"
            continue
        }
        if {[catch {scan_log $log} notes]} {
            lappend errors $notes
            continue
        }
        set seconds [expr {([dict get $job end] - [dict get $job start]) / 1000.0}]
        lappend runs [dict create seconds $seconds notes $notes log $log]
    }
    if {[llength $errors]} {
        error [join $errors "; "]
    }
    return $runs
}

# fcopy's callback: the output of job index has ended, or failed to copy
proc ngspice::output_ended {index bytes {message {}}} {
    variable running
    variable ended
    dict set running $index end [clock milliseconds]
    if {$message ne ""} {
        dict set running $index failure "its output could not be copied: $message"
    }
    incr ended
}
