package require json
package require csv

namespace eval results {}

proc results::read_text {path} {
    if {![file readable $path]} {
        error "$path: file not found"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The [[spec]] tables of the configurations, in the order of the files, each a
# dict of name, about, unit, min, max, stretch and out_of_reach
proc results::read_rows {paths} {
    set rows {}
    foreach path $paths {
        set row {}
        set in_spec 0
        foreach line [split [read_text $path] \n] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {$in_spec} {
                    lappend rows $row
                }
                set in_spec [expr {$line eq {[[spec]]}}]
                set row [dict create stretch 0 out_of_reach 0]
            } elseif {!$in_spec} {
                continue
            } elseif {[regexp {^(name|about|unit)\s*=\s*"([^"]*)"} $line -> key value]} {
                dict set row $key $value
            } elseif {[regexp {^(min|max)\s*=\s*(\S+)} $line -> key value]} {
                dict set row $key $value
            } elseif {[regexp {^stretch\s*=\s*true$} $line]} {
                dict set row stretch 1
            } elseif {[regexp {^out_of_reach\s*=} $line]} {
                dict set row out_of_reach 1
            }
        }
        if {$in_spec} {
            lappend rows $row
        }
    }
    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row about]} {
            error "a \[\[spec\]\] table without name or about: $row"
        }
    }
    return $rows
}

# Every value of values.csv as a dict: row -> corner -> list of values
proc results::read_values {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header \"[lindex $lines 0]\""
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: unparsed line \"$line\""
        }
        lassign $fields row where value
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path: value \"$value\" of row $row is not a number"
        }
        set corner [lindex [split $where " ,"] 0]
        set list {}
        if {[dict exists $values $row $corner]} {
            set list [dict get $values $row $corner]
        }
        dict set values $row $corner [linsert $list end $value]
    }
    return $values
}

# Each row's status in report.json's spec check
proc results::read_status {path} {
    set report [json::json2dict [read_text $path]]
    if {![dict exists $report checks spec items]} {
        error "$path: no spec check"
    }
    set status [dict create]
    foreach item [dict get $report checks spec items] {
        dict set status [dict get $item name] [dict get $item status]
    }
    return $status
}

# The value that lies furthest toward the row's limits: the least under a
# lone min, the greatest under a lone max, and the one furthest from the
# middle of a band
proc results::worst {row values} {
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {$has_min && $has_max} {
        set middle [expr {([dict get $row min] + [dict get $row max]) / 2.0}]
        set worst [lindex $values 0]
        foreach value $values {
            if {abs($value - $middle) > abs($worst - $middle)} {
                set worst $value
            }
        }
        return $worst
    }
    if {$has_min} {
        return [tcl::mathfunc::min {*}$values]
    }
    return [tcl::mathfunc::max {*}$values]
}

proc results::limit {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        set text "[dict get $row min] to [dict get $row max]$unit"
    } elseif {[dict exists $row min]} {
        set text "at least [dict get $row min]$unit"
    } elseif {[dict exists $row max]} {
        set text "at most [dict get $row max]$unit"
    } else {
        set text "none"
    }
    if {[dict get $row stretch]} {
        append text " (stretch)"
    }
    return $text
}

# Each row as a list: its name, about, limit, a value for each corner and its
# status. which keeps every row (all), the rows with a limit (limited) or the
# rows without one (unlimited).
proc results::rows {report_dir corners configs {which all}} {
    if {$which ni {all limited unlimited}} {
        error "rows: which must be all, limited or unlimited, got \"$which\""
    }
    set rows {}
    foreach row [read_rows $configs] {
        set limited [expr {[dict exists $row min] || [dict exists $row max]}]
        if {$which eq "all" || ($which eq "limited") == $limited} {
            lappend rows $row
        }
    }
    set values [read_values [file join $report_dir spec values.csv]]
    set status [read_status [file join $report_dir report.json]]
    set table {}
    foreach row $rows {
        set name [dict get $row name]
        set cells [list $name [dict get $row about] [limit $row]]
        foreach corner $corners {
            if {[dict exists $values $name $corner]} {
                lappend cells [format %.4g [worst $row [dict get $values $name $corner]]]
            } else {
                lappend cells -
            }
        }
        if {[dict exists $status $name]} {
            set verdict [dict get $status $name]
            if {$verdict eq "fail" && [dict get $row out_of_reach]} {
                set verdict "open, out of reach"
            }
            lappend cells $verdict
        } elseif {[dict get $row stretch]} {
            lappend cells stretch
        } else {
            error "row $name has no status in the report"
        }
        lappend table $cells
    }
    return $table
}

# Both tables' header
proc results::header {corners} {
    concat row parameter limit $corners status
}

# A Markdown table
proc results::table {report_dir corners configs {which all}} {
    set header [header $corners]
    set lines [list "| [join $header { | }] |"]
    lappend lines "|[string repeat { --- |} [llength $header]]"
    foreach cells [rows $report_dir $corners $configs $which] {
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# An rst list-table
proc results::list_table {report_dir corners configs {which all}} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach cells [concat [list [header $corners]] [rows $report_dir $corners $configs $which]] {
        lappend lines "   * - [lindex $cells 0]"
        foreach cell [lrange $cells 1 end] {
            lappend lines "     - $cell"
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command table
    set which all
    while {[string match --* [lindex $argv 0]]} {
        switch -- [lindex $argv 0] {
            --rst       {set command list_table}
            --limited   {set which limited}
            --unlimited {set which unlimited}
            default {
                puts stderr "results_table: unknown option [lindex $argv 0]"
                exit 1
            }
        }
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/doc/results_table.tcl ?--rst? ?--limited|--unlimited? REPORT_DIR CONFIG..."
        exit 1
    }
    if {[catch {results::$command [lindex $argv 0] {tt ss_cold ff_hot} [lrange $argv 1 end] $which} table]} {
        puts stderr "results_table: $table"
        exit 1
    }
    puts $table
}
