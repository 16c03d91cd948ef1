package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts records records.tcl]

set start_line {.include $ROOT/benches/dc_start.spice}
set start_file [file join $root benches dc_start.spice]

proc deck_lines {path} {
    split [records::read_text $path] \n
}

# DECKS

test start-1.1 {the decks that start from gmin stepping include the file once and set none of its options} -body {
    set including {}
    set wrong {}
    foreach path [lsort [concat [glob -directory [file join $root benches] *.sp] \
                              [glob -directory [file join $root benches model] *.sp]]] {
        set lines [deck_lines $path]
        set includes [llength [lsearch -all -exact $lines $start_line]]
        if {$includes} {
            lappend including [file rootname [file tail $path]]
        }
        if {$includes > 1 || [llength [lsearch -all -regexp $lines {^\.option.*\m(noopiter|itl1)\M}]]} {
            lappend wrong [file tail $path]
        }
    }
    list [lsort $including] $wrong
} -result {{ac cascade_psr cascade_startup loop macro_ac mode offset psr psr_tran startup startup_fast terminals} {}}

test start-1.2 {the file holds the one option line} -body {
    lsearch -all -inline -regexp [deck_lines $start_file] {^\.}
} -result {{.option noopiter itl1=1000}}

# CASCADE DECKS
# The cascade's small-signal and tone decks start from a plain Newton solve
# from their corner's own levels (benches/cascade_start.spice) instead.

set cascade_line {.include $ROOT/benches/cascade_start.spice}
set cascade_file [file join $root benches cascade_start.spice]

test start-3.1 {the cascade decks that start from Newton include its file once and set none of its options} -body {
    set including {}
    set wrong {}
    foreach path [lsort [glob -directory [file join $root benches] *.sp]] {
        set lines [deck_lines $path]
        set includes [llength [lsearch -all -exact $lines $cascade_line]]
        if {$includes} {
            lappend including [file rootname [file tail $path]]
        }
        if {($includes && [llength [lsearch -all -exact $lines $start_line]])
                || $includes > 1 || ($includes && [llength [lsearch -all -regexp $lines {^\.option.*\m(noopiter|itl1)\M}]])} {
            lappend wrong [file tail $path]
        }
    }
    list $including $wrong
} -result {{cascade_ac cascade_noise cascade_offset cascade_power cascade_thd} {}}

test start-3.2 {the cascade's file holds its option line and a shunt of 1e15 ohm to VSS on each bank's node E} -body {
    lsearch -all -inline -regexp [deck_lines $cascade_file] {^[^*]}
} -result {{.option itl1=5000} {rshunt_e11 xdut.xch1.xc1.e 0 1e15} {rshunt_e12 xdut.xch1.xc2.e 0 1e15} {rshunt_e21 xdut.xch2.xc1.e 0 1e15} {rshunt_e22 xdut.xch2.xc2.e 0 1e15}}

# FOLLOWER'S LOOP DECK
# The follower's loop deck starts from a plain Newton solve from its corner's
# own levels of channel 2's core and the follower (benches/follow_start.spice).

set follow_line {.include $ROOT/benches/follow_start.spice}
set follow_file [file join $root benches follow_start.spice]

test start-4.1 {the decks that include the follower's start file include it once, include no other start file and set none of its options} -body {
    set including {}
    set wrong {}
    foreach path [lsort [glob -directory [file join $root benches] *.sp]] {
        set lines [deck_lines $path]
        set includes [llength [lsearch -all -exact $lines $follow_line]]
        if {$includes} {
            lappend including [file rootname [file tail $path]]
        }
        if {($includes && ([llength [lsearch -all -exact $lines $start_line]]
                           || [llength [lsearch -all -exact $lines $cascade_line]]))
                || $includes > 1 || ($includes && [llength [lsearch -all -regexp $lines {^\.option.*\m(noopiter|itl1)\M}]])} {
            lappend wrong [file tail $path]
        }
    }
    list $including $wrong
} -result {follow_loop {}}

test start-4.2 {the follower's file holds its option line and a shunt of 1e15 ohm to VSS on each of channel 2's node E} -body {
    lsearch -all -inline -regexp [deck_lines $follow_file] {^[^*+.]|^\.option}
} -result {{.option itl1=5000} {rshunt_e1 xdut.xc1.e 0 1e15} {rshunt_e2 xdut.xc2.e 0 1e15}}

test start-4.3 {the follower's file sets each nodeset from a level of its own corner table} -body {
    set lines [deck_lines $follow_file]
    set text [join [lsearch -all -inline -regexp $lines {^(\.nodeset|\+)}] " "]
    set values [lsort -unique [regexp -all -inline {=\{[a-z_]+\}} $text]]
    set params [lmap line [lsearch -all -inline -regexp $lines {^\.param follow_[a-z_]+ *= *\{follow_guess_at\(}] {
        lindex [regexp -inline {^\.param (follow_[a-z_]+)} $line] 1
    }]
    list [llength [regexp -all -inline {v\([^)]*\)=} $text]] \
        [expr {[lsort [lmap v $values {string range $v 2 end-1}]] eq [lsort $params]}]
} -result {26 1}

# MODEL BENCH

test start-2.1 {the model bench's decks include the file by its path} -body {
    set decks [records::model_decks /run/header.spice /run/cells.spice /run/passives.spice \
                   /run/fit.card /run/gebq_ccii.osdi]
    set result {}
    foreach name {terminals terminals_l core model} {
        set lines [split [dict get $decks $name] \n]
        lappend result $name [llength [lsearch -all -exact $lines ".include $start_file"]] \
            [llength [lsearch -all -exact $lines $start_line]]
    }
    set result
} -result {terminals 1 0 terminals_l 1 0 core 1 0 model 1 0}

cleanupTests
