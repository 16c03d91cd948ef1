package require tcltest 2.5

set test_dir [file dirname [file normalize [info script]]]
tcltest::configure -testdir $test_dir {*}$::argv

# OUTCOME RECORDING

# Wrap tcltest::test to learn the outcome of every test by name, because
# tcltest itself only keeps counts and each file's cleanupTests resets them
rename ::tcltest::test ::tcltest::UnrecordedTest
proc ::tcltest::test {name args} {
    variable numTests
    set passed $numTests(Passed)
    set failed $numTests(Failed)
    set skipped $numTests(Skipped)
    catch {uplevel 1 [list ::tcltest::UnrecordedTest $name {*}$args]} result options
    if {$numTests(Failed) > $failed} {
        lappend ::outcomes [list $name failed]
    } elseif {$numTests(Passed) > $passed} {
        lappend ::outcomes [list $name passed]
    } elseif {$numTests(Skipped) > $skipped} {
        lappend ::outcomes [list $name skipped]
    }
    return -options $options $result
}

# KNOWN MISSES

set known_misses [dict create]
set misses_file [file join $test_dir known_misses]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    set line_number 0
    foreach line [split [read $channel] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $channel
            puts stderr "known_misses line $line_number: \"$line\" gives no reason after the test name"
            exit 1
        }
        dict set known_misses $name $reason
    }
    close $channel
}

# RUN

set outcomes {}
set file_errors {}
set test_files [lsort [glob -nocomplain -directory $test_dir *.test]]
if {![llength $test_files]} {
    puts stderr "no *.test files in $test_dir"
    exit 1
}
foreach test_file $test_files {
    if {[catch {uplevel #0 [list source $test_file]} message]} {
        lappend file_errors [file tail $test_file]
        puts "==== [file tail $test_file] stopped outside a test: $message"
    }
}

# SUMMARY

set passed 0
set failed 0
set skipped 0
set blocking 0
set seen {}
foreach outcome $outcomes {
    lassign $outcome name result
    lappend seen $name
    set listed [dict exists $known_misses $name]
    switch -- $result {
        passed {
            incr passed
            if {$listed} {
                puts "listed miss passed: $name"
            }
        }
        failed {
            incr failed
            if {$listed} {
                puts "listed miss: $name ([dict get $known_misses $name])"
            } else {
                incr blocking
            }
        }
        skipped {
            incr skipped
        }
    }
}
incr failed [llength $file_errors]
incr blocking [llength $file_errors]
foreach name [dict keys $known_misses] {
    if {$name ni $seen} {
        puts "listed miss not run: $name"
    }
}
if {$skipped} {
    puts "$skipped skipped"
}
if {$passed + $failed == 0} {
    puts stderr "no test ran"
    set blocking 1
}
puts "$passed passed, $failed failed"
exit [expr {$blocking ? 1 : 0}]
