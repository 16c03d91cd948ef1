package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts records records.tcl]

set param_line {.param iref=10n}
set source_line {iref vdd iref {iref}}

proc read_lines {path} {
    split [records::read_text $path] \n
}

proc count_lines {lines line} {
    llength [lsearch -all -exact $lines $line]
}

# Every deck that holds the core: the configurations' benches, the model's
# block decks and the long records
proc core_decks {} {
    set decks {}
    foreach config [lsort [glob -directory [file join $::root signoff] *.toml]] {
        foreach line [read_lines $config] {
            if {[regexp {^\s*deck\s*=\s*"([^"]+)"} $line -> deck]} {
                lappend decks [file join $::root $deck]
            }
        }
    }
    foreach folder {model records} {
        lappend decks {*}[lsort [glob -directory [file join $::root benches $folder] *.sp]]
    }
    set held {}
    foreach deck [lsort -unique $decks] {
        if {[regexp -line {^x\S*\s.*\m(gebq_ccii|gebq_channel)\s*$} [records::read_text $deck]]} {
            lappend held $deck
        }
    }
    return $held
}

# REFERENCE AS A PARAMETER

test iref-1.1 {every deck that holds the core feeds IREF from the parameter iref at 10 nA} -body {
    set wrong {}
    set decks [core_decks]
    foreach deck $decks {
        set lines [read_lines $deck]
        set sources [lsearch -all -inline -nocase -regexp $lines {^iref\s}]
        if {[count_lines $lines $param_line] != 1 || $sources ne [list $source_line]} {
            lappend wrong [file tail $deck]
        }
    }
    list [expr {[llength $decks] >= 20}] $wrong
} -result {1 {}}

test iref-1.2 {the model bench's composed decks keep the parameter} -body {
    set decks [records::model_decks /run/header.spice /run/cells.spice /run/passives.spice \
                   /run/fit.card /run/gebq_ccii.osdi]
    set result {}
    foreach name {terminals terminals_l transfer transfer_l swing core model} {
        set lines [split [dict get $decks $name] \n]
        lappend result $name [count_lines $lines $param_line] [count_lines $lines $source_line]
    }
    set result
} -result {terminals 1 1 terminals_l 1 1 transfer 1 1 transfer_l 1 1 swing 1 1 core 1 1 model 1 1}

cleanupTests
