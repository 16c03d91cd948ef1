source [file join [file dirname [file normalize [info script]]] .. post measure.tcl]
source [file join [file dirname [file normalize [info script]]] .. post ngspice.tcl]

namespace eval records {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # res_xhigh_po's sheet at the corner's temperature, which every deck
    # composed here includes after the corner's header
    variable kit_terms [file join $root benches kit_terms.spice]

    # the channel's first guess, which the ac bench includes
    variable first_guess [file join $root benches first_guess.spice]

    # the start of an operating point from gmin stepping, which the ac bench
    # and the terminal deck include
    variable dc_start [file join $root benches dc_start.spice]

    # the passive network, which the model's decks take from the cells file
    variable passive_cells {gebq_rstring gebq_cbank}

    variable source_line "* from the Verilog-A model gebq_ccii_va, corner"
    variable records {ac thd overload mode}

    # AC sweep of the deck: 0.1 Hz to 10 kHz at 100 points a decade
    variable sweep {first 0.1 last 1e4 rows 501}

    # THD record of the deck: 40 periods of 40 Hz ending at 1 s, because node E
    # settles in about 0.46 s at ff_hot and 20 periods left the 250 mV record
    # there moving by 1.1 dB
    variable tone {hz 40 stop 1.0 periods 4 min_amplitudes 8 required_mv {10 100 300}}

    # A record has settled when its THD moves by 1 dB at most between the
    # two windows, or when its harmonics move by less than -100 dB of the
    # fundamental, which is the simulator's own floor
    variable tone_settle_db 1.0
    variable tone_floor_db -100.0

    # Times of the overload deck, with the 2 mV band that the mode bench uses
    variable overload {before 0.045 after 0.7 release 0.16001 band 0.002}
    variable overload_cases {
        1 "V2 at VSS, -10 mV at Y"
        2 "V2 at VSS, +10 mV at Y"
        3 "V2 at VDD, -10 mV at Y"
        4 "V2 at VDD, +10 mV at Y"
        5 "V2 at VSS, no offset, no SETTLE pulse"
    }

    # Times of the mode deck
    variable mode {change 0.02001 stop 0.45 band 0.002}
}

# NETLIST PIECES

proc records::read_text {path} {
    if {![file exists $path]} {
        error "$path: file not found"
    }
    if {![file isfile $path]} {
        error "$path: not a regular file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc records::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The named subcircuits of a netlist, each whole, in the order asked
proc records::extract_subcircuits {text names} {
    set found [dict create]
    set current {}
    set body {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set keyword [lindex $words 0]
        if {$keyword eq ".subckt"} {
            if {$current ne ""} {
                error "line $line_number: .subckt inside subcircuit $current"
            }
            set current [lindex $words 1]
            if {$current eq ""} {
                error "line $line_number: .subckt without a name"
            }
            set start $line_number
            set body [list $line]
            continue
        }
        if {$current eq ""} {
            continue
        }
        lappend body $line
        if {$keyword eq ".ends"} {
            set closing [lindex $words 1]
            if {$closing ne "" && $closing ne $current} {
                error "line $line_number: .ends $closing closes subcircuit $current"
            }
            if {[dict exists $found $current]} {
                error "line $line_number: subcircuit $current is defined twice"
            }
            dict set found $current [join $body \n]
            set current {}
        }
    }
    if {$current ne ""} {
        error "subcircuit $current from line $start has no .ends"
    }
    set pieces {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "subcircuit $name not found"
        }
        lappend pieces [dict get $found $key]
    }
    return "[join $pieces \n\n]\n"
}

# The card must be exactly one .model line of gebq_ccii_fit on the module
proc records::check_card {text} {
    set statements {}
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $statements]} {
                error "card: continuation line before any statement"
            }
            lset statements end "[lindex $statements end] [string range $trimmed 1 end]"
        } else {
            lappend statements $trimmed
        }
    }
    if {[llength $statements] != 1} {
        error "card: [llength $statements] statements, expected one .model line"
    }
    set words [regexp -all -inline {\S+} [string tolower [lindex $statements 0]]]
    if {[lrange $words 0 2] ne {.model gebq_ccii_fit gebq_ccii_va}} {
        error "card: \"[lrange $words 0 2]\" is not \".model gebq_ccii_fit gebq_ccii_va\""
    }
    if {[llength $words] < 4} {
        error "card: the model line sets no parameter"
    }
    return $text
}

# WAVEFORM FIGURES

# Time from start until the signal enters the band of level +- band for the
# last time, with the entry placed on a straight line between samples. The
# signal must end inside the band.
proc records::recovery {times values start level band} {
    measure::CheckSweep recovery $times $values
    if {$band <= 0} {
        error "recovery: band must be positive, got $band"
    }
    if {$start < [lindex $times 0] || $start >= [lindex $times end]} {
        error "recovery: start $start s lies outside the record ([lindex $times 0] to [lindex $times end] s)"
    }
    set deviations {}
    foreach x $values {
        lappend deviations [expr {abs($x - $level)}]
    }
    if {[lindex $deviations end] > $band} {
        error "recovery: the signal ends [format %.3g [expr {[lindex $deviations end] * 1e3}]] mV from the level, outside the band of [format %.3g [expr {$band * 1e3}]] mV"
    }
    for {set i [expr {[llength $times] - 2}]} {$i >= 0} {incr i -1} {
        if {[lindex $times $i] < $start} {
            break
        }
        if {[lindex $deviations $i] > $band} {
            set ta [lindex $times $i]
            set tb [lindex $times [expr {$i + 1}]]
            set da [lindex $deviations $i]
            set db [lindex $deviations [expr {$i + 1}]]
            return [expr {$ta + ($tb - $ta) * ($da - $band) / ($da - $db) - $start}]
        }
    }
    set entry [measure::interpolate $times $values $start]
    if {abs($entry - $level) > $band} {
        # outside at start, inside at the next sample
        set i [lsearch -sorted -real -bisect $times $start]
        set tb [lindex $times [expr {$i + 1}]]
        set da [expr {abs($entry - $level)}]
        set db [lindex $deviations [expr {$i + 1}]]
        return [expr {($tb - $start) * ($da - $band) / ($da - $db)}]
    }
    return 0.0
}

# THD of the last periods, and how far the THD, the fundamental and the
# harmonics moved against the same count of periods just before them
proc records::tone_figures {times values freq periods} {
    measure::CheckSweep thd $times $values
    set held [expr {([lindex $times end] - [lindex $times 0]) * $freq}]
    if {$held < 2 * $periods - 1e-3} {
        error "thd: record holds [format %.3f $held] periods of $freq Hz, fewer than [expr {2 * $periods}]"
    }
    set cut [expr {[lindex $times end] - double($periods) / $freq}]
    set last [lsearch -sorted -real -bisect $times $cut]
    set late [measure::harmonic_amplitudes $times $values $freq $periods]
    set early [measure::harmonic_amplitudes [lrange $times 0 $last] [lrange $values 0 $last] $freq $periods]
    set thd [measure::thd $times $values $freq $periods]
    set thd_before [measure::thd [lrange $times 0 $last] [lrange $values 0 $last] $freq $periods]
    set fundamental [lindex $late 0]
    set change [expr {100.0 * ($fundamental - [lindex $early 0]) / $fundamental}]
    set power 0.0
    foreach a [lrange $late 1 end] b [lrange $early 1 end] {
        set power [expr {$power + ($a - $b) * ($a - $b)}]
    }
    set moved [expr {$power > 0 ? 10.0 * log10($power) - 20.0 * log10($fundamental) : -Inf}]
    return [dict create thd $thd thd_before $thd_before fundamental $fundamental \
                fundamental_change_pct $change harmonic_change_db $moved]
}

# SUMMARY

proc records::Line {channel corner text} {
    set line "\[Verilog-A model, $corner\] $text"
    puts $channel $line
    flush $channel
    puts $line
}

proc records::Table {path corner header rows} {
    variable source_line
    set lines [list "$source_line $corner" $header]
    foreach row $rows {
        lappend lines $row
    }
    write_text $path "[join $lines \n]\n"
}

# SIMULATION

# Copy a deck of benches/records into the run folder and run it there
proc records::simulate {run deck} {
    variable root
    set text [read_text [file join $root benches records $deck]]
    write_text [file join $run $deck] [string map [list {$ROOT} $root] $text]
    return [ngspice::run $run $deck]
}

proc records::RunNote {run_info count} {
    set text "ngspice [format %.0f [dict get $run_info seconds]] s for $count"
    set notes [dict get $run_info notes]
    if {[llength $notes]} {
        append text ", [llength $notes] convergence notes, first \"[lindex $notes 0]\""
    }
    return $text
}

# RECORDS
# Each returns a list of {ok text} items for the summary.

proc records::record_ac {run out corner} {
    variable sweep
    set info [simulate $run ac.sp]
    set items {}
    set rows {}
    foreach range {l h} {
        foreach {short function} {lp lowpass bp bandpass notch notch hp highpass} {
            set name model_ac_${short}_${range}.txt
            set path [file join $run $name]
            if {[catch {
                set data [measure::read_wrdata $path frequency {v(out)} -complex 1 \
                    -first [dict get $sweep first] -last [dict get $sweep last] \
                    -tolerance 0.01 -min-rows [dict get $sweep rows]]
                measure::$function [dict get $data frequency] [dict get $data v(out)]
            } result]} {
                lappend items [list 0 "ac ${short}_$range: FAILED ($result)"]
                continue
            }
            file copy -force $path [file join $out $name]
            set figures($short,$range) $result
            lappend rows [format "%-6s %-5s %10.4f %8.4f %8.4f" $short $range \
                [dict get $result f0] [dict get $result q] [dict get $result gain]]
            lappend items [list 1 [format "ac ${short}_$range: f0 = %.3f Hz, Q = %.4f, gain = %.4f (response in $name)" \
                [dict get $result f0] [dict get $result q] [dict get $result gain]]]
        }
    }
    if {[info exists figures(bp,l)] && [info exists figures(bp,h)]} {
        set ratio [expr {[dict get $figures(bp,h) f0] / [dict get $figures(bp,l) f0]}]
        lappend rows [format "band-pass f0 ratio H over L %.4f" $ratio]
        lappend items [list 1 [format "ac: band-pass f0 ratio H over L = %.4f" $ratio]]
    }
    Table [file join $out ac.txt] $corner "function range f0_hz q gain" $rows
    lappend items [list 1 "ac: [RunNote $info "8 sweeps of [dict get $sweep rows] points from [dict get $sweep first] Hz to [format %g [expr {[dict get $sweep last] / 1e3}]] kHz"]"]
    return $items
}

proc records::record_thd {run out corner} {
    variable tone
    variable tone_settle_db
    variable tone_floor_db
    set info [simulate $run thd.sp]
    set items {}

    # Amplitudes from the files the deck wrote
    set amplitudes {}
    foreach path [glob -nocomplain -directory $run model_thd_lp_h_*mv.txt] {
        if {[regexp {model_thd_lp_h_([0-9]+)mv\.txt$} $path -> mv]} {
            lappend amplitudes $mv
        }
    }
    set amplitudes [lsort -integer $amplitudes]
    set missing {}
    foreach mv [dict get $tone required_mv] {
        if {$mv ni $amplitudes} {
            lappend missing $mv
        }
    }
    if {[llength $missing] || [llength $amplitudes] < [dict get $tone min_amplitudes]} {
        error "thd: records for [llength $amplitudes] amplitudes ($amplitudes mV), at least [dict get $tone min_amplitudes] including [join [dict get $tone required_mv] {, }] mV needed"
    }

    set rows {}
    foreach mv $amplitudes {
        set path [file join $run model_thd_lp_h_${mv}mv.txt]
        if {[catch {
            set data [measure::read_wrdata $path time {v(out)} -last [dict get $tone stop] -tolerance 1e-3]
            tone_figures [dict get $data time] [dict get $data v(out)] [dict get $tone hz] [dict get $tone periods]
        } result]} {
            lappend items [list 0 "thd lp_h $mv mV: FAILED ($result)"]
            continue
        }
        set thd [dict get $result thd]
        set thd_before [dict get $result thd_before]
        set moved [dict get $result harmonic_change_db]
        set text [format "thd lp_h %d mV: %.2f dB over the last %d periods (%.2f dB over the %d before, harmonics moved by %.1f dB and the fundamental by %.2g %%)" \
            $mv $thd [dict get $tone periods] $thd_before [dict get $tone periods] $moved \
            [dict get $result fundamental_change_pct]]
        if {abs($thd - $thd_before) > $tone_settle_db && $moved > $tone_floor_db} {
            lappend items [list 0 "$text: FAILED (not settled, THD moved by more than $tone_settle_db dB)"]
            continue
        }
        lappend rows [format "%6d %10.3f" $mv [dict get $result thd]]
        lappend items [list 1 $text]
    }
    Table [file join $out thd_lp_h.txt] $corner "amplitude_mv thd_db" $rows
    set count "[llength $amplitudes] amplitudes of [expr {round([dict get $tone stop] * [dict get $tone hz])}] periods at 250 us"
    lappend items [list 1 "thd: [RunNote $info $count]"]
    return $items
}

proc records::record_overload {run out corner} {
    variable overload
    variable overload_cases
    set info [simulate $run overload.sp]
    set items {}
    set rows {}
    set errors {}
    foreach {case label} $overload_cases {
        set name model_overload_case$case.txt
        set path [file join $run $name]
        if {[catch {
            set data [measure::read_wrdata $path time {v(out)} -first 0 \
                -last [dict get $overload after] -tolerance 1e-3]
            set times [dict get $data time]
            set values [dict get $data v(out)]
            set before [measure::interpolate $times $values [dict get $overload before]]
            set after [measure::interpolate $times $values [dict get $overload after]]
            set recovered [recovery $times $values [dict get $overload release] $before [dict get $overload band]]
            list [expr {1e3 * abs($after - $before)}] [expr {1e3 * $recovered}]
        } result]} {
            lappend items [list 0 "overload case $case ($label): FAILED ($result)"]
            continue
        }
        lassign $result error_mv recovery_ms
        file copy -force $path [file join $out $name]
        if {$case != 5} {
            lappend errors $error_mv
        }
        lappend rows [format "%4d %10.4f %10.3f" $case $error_mv $recovery_ms]
        lappend items [list 1 [format "overload case %d (%s): OUT %.4f mV from its level before the pulse at %g ms, back within %g mV %.2f ms after V2 returns (OUT in %s)" \
            $case $label $error_mv [expr {1e3 * [dict get $overload after]}] \
            [expr {1e3 * [dict get $overload band]}] $recovery_ms $name]]
    }
    if {[llength $errors] == 4} {
        set worst [lindex [measure::worst largest $errors] 0]
        lappend rows [format "worst error of cases 1 to 4 %.4f mV" $worst]
        lappend items [list 1 [format "overload: worst error of cases 1 to 4 = %.4f mV" $worst]]
    }
    Table [file join $out overload.txt] $corner "case error_mv recovery_ms" $rows
    lappend items [list 1 "overload: [RunNote $info "5 cases of 700 ms at 500 us"]"]
    return $items
}

proc records::record_mode {run out corner} {
    variable mode
    set info [simulate $run mode.sp]
    set name model_mode_out.txt
    set path [file join $run $name]
    set data [measure::read_wrdata $path time {v(out)} -first 0 -last [dict get $mode stop] -tolerance 1e-3]
    set times [dict get $data time]
    set values [dict get $data v(out)]
    set final [lindex $values end]
    set recovery_ms [expr {1e3 * [recovery $times $values [dict get $mode change] $final [dict get $mode band]]}]
    set step_mv [expr {1e3 * ($final - [lindex $values 0])}]
    file copy -force $path [file join $out $name]
    Table [file join $out mode.txt] $corner "recovery_ms out_step_mv" \
        [list [format "%10.3f %10.4f" $recovery_ms $step_mv]]
    return [list \
        [list 1 [format "mode: OUT back within %g mV of its final level %.2f ms after RNG changes, OUT step %.4f mV (OUT in %s)" \
            [expr {1e3 * [dict get $mode band]}] $recovery_ms $step_mv $name]] \
        [list 1 "mode: [RunNote $info "450 ms at 250 us"]"]]
}

# MODEL BENCH DECKS

# Each deck is the bench's title line, the includes, then the bench without
# its own title; a line of the bench can be swapped for others.
proc records::compose {bench includes {swaps {}}} {
    set lines [split [read_text $bench] \n]
    set body [lrange $lines 1 end]
    foreach {old new} $swaps {
        set index [lsearch -exact $body $old]
        if {$index < 0 || [lsearch -exact -start [expr {$index + 1}] $body $old] >= 0} {
            error "$bench: line \"$old\" is not there exactly once"
        }
        set body [lreplace $body $index $index {*}$new]
    }
    set deck [list [lindex $lines 0]]
    foreach path $includes {
        lappend deck ".include $path"
    }
    return [join [concat $deck $body] \n]
}

# The model bench's decks: the block benches on the core, and the ac bench on
# the core and on the model, whose $ROOT includes are swapped for the files
# of the run.
proc records::model_decks {header netlist passives card osdi} {
    variable root
    variable kit_terms
    variable first_guess
    variable dc_start
    set ac_bench [file join $root benches ac.sp]
    set core_line {.include $ROOT/cells/gebq_ccii.spice}
    set channel_line {.include $ROOT/build/pex/gebq_channel_hier.spice}
    set kit_line {.include $ROOT/benches/kit_terms.spice}
    set guess_line {.include $ROOT/benches/first_guess.spice}
    set channel [list ".include [file join $root build pex gebq_channel_hier.spice]"]
    set guess [list ".include $first_guess"]
    set start_line {.include $ROOT/benches/dc_start.spice}
    set start [list ".include $dc_start"]
    # Both channel decks run on KLU. At ss_cold the default solver's
    # pivoting found pairs of the strings' nodes singular in range H, and
    # whether dynamic gmin stepping then completed or fell to true gmin
    # stepping, minutes a point, depended on the order of the core's devices
    # in its extracted netlist.
    set solver_line {.option gmin=1e-18}
    set solver [list {.option gmin=1e-18 klu}]
    # the notch's fine passes at the full OUT load in both ranges, for its depth
    set notch_line {      set load = cl300f}
    set notch [list $notch_line [list $notch_line {      set fine = 1}]]
    set blocks [list $header $kit_terms $netlist]
    set range_l {{.param rangel=0} {{.param rangel=1}}}
    set terminals [file join $root benches model terminals.sp]
    dict set decks terminals [compose $terminals $blocks [list $start_line $start]]
    dict set decks terminals_l [compose $terminals $blocks [list $start_line $start {*}$range_l]]
    # the swing deck's two parts, which the model bench runs side by side; the
    # X load and Z sweeps run in range H alone, because RNG moves only the
    # pair's tail and not the buffers that set those limits
    set swing [file join $root benches model swing.sp]
    dict set decks transfer [compose $swing $blocks {{.param part=0} {{.param part=1}}}]
    dict set decks transfer_l [compose $swing $blocks [list {.param part=0} {{.param part=1}} {*}$range_l]]
    dict set decks swing [compose $swing $blocks {{.param part=0} {{.param part=2}}}]
    dict set decks core [compose $ac_bench $blocks \
        [list $core_line {} $channel_line $channel $kit_line {} $guess_line $guess $start_line $start \
              $solver_line $solver {*}$notch]]
    dict set decks model [compose $ac_bench [list $header $kit_terms $passives] \
        [list $core_line [list ".include [file join $root models gebq_ccii_model.spice]" \
                               ".include $card"] \
              $channel_line $channel $kit_line {} $guess_line $guess $start_line $start \
              $solver_line $solver .control [list .control "pre_osdi $osdi"] {*}$notch]]
    return $decks
}

# CORNER

# The run folder takes copies of the model bench's header and card, and only
# the strings and banks of its cells, so that the Verilog-A view is the only
# gebq_ccii in the circuit.
proc records::prepare {corner fits run} {
    variable root
    variable kit_terms
    set folder [file join $fits $corner]
    if {![file isdirectory $folder]} {
        error "model-bench folder $folder not found"
    }
    set header [read_text [file join $folder header.spice]]
    set cells [read_text [file join $folder cells.spice]]
    set card [check_card [read_text [file join $folder gebq_ccii_fit.card]]]
    set passives [extract_subcircuits $cells $records::passive_cells]
    write_text [file join $run header.spice] $header
    write_text [file join $run passives.spice] $passives
    write_text [file join $run gebq_ccii_fit.card] $card
    set osdi [file join $root build models gebq_ccii.osdi]
    if {![file isfile $osdi]} {
        error "$osdi not found (make osdi)"
    }
    set lines {}
    foreach path [list [file join $run header.spice] $kit_terms [file join $run passives.spice] \
                      [file join $root models gebq_ccii_model.spice] \
                      [file join $root build pex gebq_channel_hier.spice] \
                      [file join $run gebq_ccii_fit.card]] {
        lappend lines ".include $path"
    }
    write_text [file join $run corner.spice] "[join $lines \n]\n"
    return [file join $folder gebq_ccii_fit.card]
}

proc records::run_corner {corner fits out_root run_root} {
    variable records
    set out [file join $out_root $corner]
    set run [file join $run_root $corner]
    file delete -force $out $run
    file mkdir $out $run
    set channel [open [file join $out summary.log] w]

    set failed 0
    if {[catch {prepare $corner $fits $run} result]} {
        foreach record $records {
            Line $channel $corner "$record: FAILED ($result)"
            incr failed
        }
    } else {
        Line $channel $corner "card $result, run folder $run"
        foreach record $records {
            if {[catch {record_$record $run $out $corner} items]} {
                set items [list [list 0 "$record: FAILED ($items)"]]
            }
            foreach item $items {
                lassign $item ok text
                Line $channel $corner $text
                if {!$ok} {
                    incr failed
                }
            }
        }
    }
    Line $channel $corner "end of corner: $failed FAILED"
    close $channel
    return $failed
}

# The summary of every corner, failing on a corner that wrote none, stopped
# before its end line or holds a FAILED line
proc records::summary {out_root corners} {
    set lines [list "* from the Verilog-A model gebq_ccii_va at [join $corners {, }]. The responses and OUT waveforms are wrdata files named model_*.txt in $out_root/CORNER, which carry no header line."]
    set failed 0
    foreach corner $corners {
        set path [file join $out_root $corner summary.log]
        if {[catch {read_text $path} text]} {
            lappend lines "\[Verilog-A model, $corner\] FAILED (no summary: $text)"
            incr failed
            continue
        }
        set body [split [string trimright $text \n] \n]
        lappend lines {*}$body
        incr failed [llength [lsearch -all -regexp $body {FAILED \(}]]
        if {![string match "\\\[Verilog-A model, $corner\\\] end of corner: *" [lindex $body end]]} {
            lappend lines "\[Verilog-A model, $corner\] FAILED (summary stops before its end line)"
            incr failed
        }
    }
    lappend lines "Verilog-A model records at [join $corners {, }]: $failed FAILED"
    return [list $failed [join $lines \n]]
}

# COMMAND LINE

proc records::usage {} {
    return "usage: records.tcl corner CORNER FITS OUT ?RUN? | summary OUT CORNER..."
}

proc records::main {arguments} {
    variable root
    set command [lindex $arguments 0]
    switch -- $command {
        corner {
            if {[llength $arguments] ni {4 5}} {
                puts stderr [usage]
                return 2
            }
            lassign $arguments - corner fits out run
            if {$run eq ""} {
                set run [file join $root build records]
            }
            return [expr {[run_corner $corner $fits $out $run] ? 1 : 0}]
        }
        summary {
            if {[llength $arguments] < 3} {
                puts stderr [usage]
                return 2
            }
            lassign [summary [lindex $arguments 1] [lrange $arguments 2 end]] failed text
            puts $text
            return [expr {$failed ? 1 : 0}]
        }
        default {
            puts stderr [usage]
            return 2
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [records::main $::argv]
}
