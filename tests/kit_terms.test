package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts records records.tcl]

set kit_line {.include $ROOT/benches/kit_terms.spice}
set kit_file [file join $root benches kit_terms.spice]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit_dir [file join $pdk sky130A libs.tech combined continuous]

proc read_lines {path} {
    split [records::read_text $path] \n
}

proc count_lines {lines line} {
    llength [lsearch -all -exact $lines $line]
}

# Every deck named by a [[bench]] of a configuration, in the order given
proc bench_decks {} {
    set decks {}
    foreach config [lsort [glob -directory [file join $::root signoff] *.toml]] {
        foreach line [read_lines $config] {
            if {[regexp {^\s*deck\s*=\s*"([^"]+)"} $line -> deck]} {
                lappend decks $deck
            }
        }
    }
    return $decks
}

# The kit's nominal sheet of res_xhigh_po for a corner's res setting
proc kit_sheet {res} {
    set name [dict get {nom parameters_res_nom.spice high parameters_res_high.spice
                        low parameters_res_low.spice} $res]
    foreach line [read_lines [file join $::kit_dir $name]] {
        if {[regexp {^\.param sw_sky130_fd_pr__res_xhigh_po_rs = \{([0-9.]+)\+corner_factor\*(-?[0-9.]+)\}} \
                 $line -> base step]} {
            return [expr {$base + $step}]
        }
    }
    error "$name: no sheet of res_xhigh_po"
}

# The kit's temperature terms of the res_xhigh_po body: tc1 = a + b rs, tc2, tnom
proc kit_body_terms {} {
    foreach line [read_lines [file join $::kit_dir models_resistors.spice]] {
        if {[regexp {^\.model resbody r tc1 = \{(-?[0-9.]+(?:e-?[0-9]+)?)-([0-9.]+(?:e-?[0-9]+)?)\*sw_sky130_fd_pr__res_xhigh_po_rs\} tc2 = ([0-9.]+(?:e-?[0-9]+)?) tnom = ([0-9.]+)} \
                 $line -> a b tc2 tnom]} {
            return [list $a [expr {-$b}] $tc2 $tnom]
        }
    }
    error "models_resistors.spice: no resbody model"
}

# Each corner of a limits file as a dict of name, temp, res and xhigh_po_rs
proc locked_corners {path} {
    set corners {}
    set corner {}
    foreach line [read_lines $path] {
        if {[string trim $line] eq {[[corner]]}} {
            if {[dict size $corner]} {
                lappend corners $corner
            }
            set corner [dict create res nom]
        } elseif {[string index [string trim $line] 0] eq "\["} {
            if {[dict size $corner]} {
                lappend corners $corner
            }
            set corner {}
        } elseif {[dict size $corner]} {
            if {[regexp {^name = "(\S+)"} $line -> value]} {
                dict set corner name $value
            } elseif {[regexp {^temp = (-?[0-9.]+)} $line -> value]} {
                dict set corner temp $value
            } elseif {[regexp {^res = "(\S+)"} $line -> value]} {
                dict set corner res $value
            } elseif {[regexp {xhigh_po_rs = ([0-9.]+)} $line -> value]} {
                dict set corner xhigh_po_rs $value
            }
        }
    }
    if {[dict size $corner]} {
        lappend corners $corner
    }
    return $corners
}

# INCLUDE IN EVERY DECK

test kit-1.1 {every bench deck of every configuration includes the kit terms once} -body {
    set missing {}
    set decks [bench_decks]
    foreach deck $decks {
        if {[count_lines [read_lines [file join $root $deck]] $kit_line] != 1} {
            lappend missing $deck
        }
    }
    list [expr {[llength $decks] >= 10}] $missing
} -result {1 {}}

test kit-1.2 {the redefinition carries the kit's own GAUSS term} -body {
    set ours {}
    foreach line [read_lines $kit_file] {
        if {[regexp {^\.param sw_sky130_fd_pr__res_xhigh_po_rs = \{xhigh_po_rs\} \+ (.+)$} $line -> tail]} {
            lappend ours [string trim $tail]
        }
    }
    set kit {}
    foreach line [read_lines [file join $kit_dir parameters_res_nom.spice]] {
        if {[regexp {^\.param sw_sky130_fd_pr__res_xhigh_po_rs = \{[^\}]+\} \+ (.+)$} $line -> tail]} {
            lappend kit [string trim $tail]
        }
    }
    list [llength $ours] [expr {$ours eq $kit}]
} -result {1 1}

test kit-1.3 {the model bench's block and channel decks include the kit terms after the header} -body {
    set decks [records::model_decks /run/header.spice /run/cells.spice /run/passives.spice \
                   /run/fit.card /run/gebq_ccii.osdi]
    set result {}
    foreach name {terminals terminals_l transfer transfer_l swing core model} {
        set lines [split [dict get $decks $name] \n]
        set header [lsearch -exact $lines ".include /run/header.spice"]
        set kit [lsearch -exact $lines ".include $kit_file"]
        lappend result $name [count_lines $lines ".include $kit_file"] [expr {$kit > $header && $header > 0}] \
            [llength [lsearch -all -glob $lines {*$ROOT*}]]
    }
    set result
} -result {terminals 1 1 0 terminals_l 1 1 0 transfer 1 1 0 transfer_l 1 1 0 swing 1 1 0 core 1 1 0 model 1 1 0}

test kit-1.4 {the records' corner file includes the kit terms after the header} -setup {
    set scratch [makeDirectory kit_terms_records]
    set fits [file join $scratch fits]
    set run [file join $scratch run]
    file mkdir [file join $fits tt] $run
    file copy -force [file join $root tests cases records_cells.spice] [file join $fits tt cells.spice]
    file copy -force [file join $root tests cases records_card.card] [file join $fits tt gebq_ccii_fit.card]
    records::write_text [file join $fits tt header.spice] "* header\n"
} -body {
    records::prepare tt $fits $run
    set lines [read_lines [file join $run corner.spice]]
    set header [lsearch -exact $lines ".include [file join $run header.spice]"]
    set kit [lsearch -exact $lines ".include $kit_file"]
    list [count_lines $lines ".include $kit_file"] [expr {$header >= 0 && $kit == $header + 1}]
} -cleanup {
    removeDirectory kit_terms_records
} -result {1 1}

test kit-1.5 {every deck with the string's noise injector includes the string's size once} -body {
    set decks [glob -directory [file join $root benches] *.sp */*.sp]
    set users {}
    set missing {}
    foreach deck [lsort $decks] {
        set lines [read_lines $deck]
        if {[count_lines $lines {.include $ROOT/benches/string_noise.spice}]} {
            lappend users [file tail $deck]
            if {[count_lines $lines {.include $ROOT/benches/string_size.spice}] != 1} {
                lappend missing [file tail $deck]
            }
        }
    }
    list [expr {"string.sp" in $users && "noise.sp" in $users}] $missing
} -result {1 {}}

# LOCKED SHEETS AGAINST THE KIT

test kit-2.1 {each locked corner's sheet is the kit's nominal sheet at its temperature} -body {
    lassign [kit_body_terms] a b tc2 tnom
    set result {}
    foreach config {gebq gebq_ccii gebq_rstring} {
        foreach corner [locked_corners [file join $root signoff $config.limits.toml]] {
            set rs [kit_sheet [dict get $corner res]]
            set delta [expr {[dict get $corner temp] - $tnom}]
            set expected [expr {$rs * (1 + ($a + $b * $rs) * $delta + $tc2 * $delta * $delta)}]
            lappend result $config [dict get $corner name] \
                [expr {abs([dict get $corner xhigh_po_rs] - $expected) < 0.01}]
        }
    }
    set result
} -result [list gebq tt 1 gebq ss_cold 1 gebq ff_hot 1 gebq_ccii tt 1 gebq_ccii ss_cold 1 gebq_ccii ff_hot 1 \
               gebq_rstring tt 1 gebq_rstring ss_cold 1 gebq_rstring ff_hot 1]

test kit-2.2 {the kit's terms read back as the published ones} -body {
    lassign [kit_body_terms] a b tc2 tnom
    list $a $b $tc2 $tnom [kit_sheet nom] [kit_sheet high] [kit_sheet low]
} -result {-1.47e-3 -5e-7 2.7e-6 25 2000.0 2300.0 1700.0}

cleanupTests
