source [file join [file dirname [file normalize [info script]]] model_fit.tcl]
source [file join [file dirname [file normalize [info script]]] .. records records.tcl]
source [file join [file dirname [file normalize [info script]]] .. post ngspice.tcl]

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [pwd]
set run_dir $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set supply $::env(SIGNOFF_VDD)
set corner $::env(SIGNOFF_CORNER)
if {![string is double -strict $supply] || $supply <= 0} {
    fail "SIGNOFF_VDD is \"$supply\""
}

set source [file join $root models gebq_ccii.va]
set osdi [file join $root build models gebq_ccii.osdi]
if {![file exists $osdi]} {
    fail "$osdi is missing (make osdi)"
}
if {[file mtime $osdi] < [file mtime $source]} {
    fail "$osdi is older than $source (make osdi)"
}
foreach path [list $header $netlist] {
    if {![file readable $path]} {
        fail "$path is missing"
    }
}

# Every deck's small-signal runs and sweeps start from an operating point,
# which must be a DC solution and not one that ngspice took from a transient
# ramp.
proc write_deck {folder name deck} {
    file mkdir $folder
    records::write_text [file join $folder $name.sp] $deck
    return [list $folder $name.sp]
}

proc simulate {jobs} {
    foreach run [ngspice::run_all $jobs] {
        ngspice::check_dc [dict get $run log]
    }
}

cd $run_dir

# BLOCK BENCHES AND THE CHANNEL ON THE CORE
# Neither the block decks nor the channel on the core need the fit, so the
# six runs (the terminals and the swing deck's Y sweep in each range, the
# swing deck's limits, and the channel) go at once, one ngspice process each,
# and the bench takes the longest of them instead of their sum. Signoff
# counts the bench as one run, so for those minutes it holds up to six cores.

set card_path [file join $run_dir gebq_ccii_fit.card]

if {[catch {
    set decks [records::model_decks $header $netlist [file join $run_dir passives.spice] $card_path $osdi]
    simulate [list [write_deck blocks_h terminals [dict get $decks terminals]] \
                   [write_deck blocks_l terminals [dict get $decks terminals_l]] \
                   [write_deck blocks_h transfer [dict get $decks transfer]] \
                   [write_deck blocks_l transfer [dict get $decks transfer_l]] \
                   [write_deck blocks_h swing [dict get $decks swing]] \
                   [write_deck core ac [dict get $decks core]]]
} message]} {
    fail $message
}

# FIT
# Each range is fitted from its own block benches near its own band, with the
# X load and Z sweeps of range H in both.

set fits {}
foreach range {h l} band [list $fit::band_hz $fit::band_l_hz] {
    if {[catch {
        fit::parameters [fit::read_blocks blocks_$range $supply blocks_h] $supply $band
    } result]} {
        fail "range $range: $result"
    }
    dict set fits $range $result
}
lassign [dict get $fits h] parameters report
lassign [dict get $fits l] parameters_l report_l
if {[catch {fit::ranges $parameters $parameters_l} parameters]} {
    fail $parameters
}
dict for {name value} $report_l {
    dict set report ${name}_l $value
}
records::write_text $card_path "* fitted by the model bench at $corner\n[fit::card gebq_ccii_fit $parameters]\n"

# Each fallback goes to the log as a line of words, which signoff does not
# take for a figure
foreach range {h l} {
    foreach fallback [lindex [dict get $fits $range] 2] {
        lassign $fallback quantity reason
        puts "model_fit: fallback for $quantity in range [string toupper $range] at $corner, because $reason"
    }
}

# CHANNEL ON THE FITTED MODEL

if {[catch {
    records::write_text passives.spice [records::extract_subcircuits [records::read_text $netlist] $records::passive_cells]
    simulate [list [write_deck model ac [dict get $decks model]]]
} message]} {
    fail $message
}

# MEASURE

set figures {}
set core_f0 [dict create]
set model_f0 [dict create]
set core_hp [dict create]
set model_hp [dict create]
set core_shape [dict create]
set model_shape [dict create]
foreach range {l h} {
    foreach view {core model} {
        foreach function {lp bp notch hp} {
            set path [file join $view ac_${function}_${range}.txt]
            if {[catch {
                measure::read_wrdata $path frequency {v(out)} -complex 1 \
                    -first 1.0 -last 1e4 -tolerance 0.01 -min-rows 81
            } response]} {
                fail $response
            }
            file copy -force $path response_${view}_${function}_${range}.txt
            if {$function eq "notch"} {
                set fine_path [file join $view notch_fine_${range}_cl300f.txt]
                if {[catch {
                    set fine [measure::read_wrdata $fine_path frequency {v(out)} -complex 1 -min-rows 101]
                    measure::notch_depth [dict get $response frequency] [dict get $response v(out)] \
                        [dict get $fine frequency] [dict get $fine v(out)]
                } result]} {
                    fail "$fine_path: $result"
                }
                set depth($view) [dict get $result depth]
                continue
            }
            if {$function ni {bp hp}} {
                continue
            }
            set measure [dict get {bp bandpass hp highpass} $function]
            if {[catch {
                measure::$measure [dict get $response frequency] [dict get $response v(out)]
            } result]} {
                fail "$path: $result"
            }
            if {$function eq "bp"} {
                dict set ${view}_f0 $range [dict get $result f0]
                set q($view) [dict get $result q]
            } else {
                dict set ${view}_hp $range [dict filter $result key f0 q gain]
            }
        }
        dict set ${view}_shape $range [dict create q $q($view) notch_depth $depth($view)]
    }
    lappend figures f0_core_${range}_hz [dict get $core_f0 $range] \
        f0_model_${range}_hz [dict get $model_f0 $range] \
        q_core_${range} $q(core) q_model_${range} $q(model) \
        notch_core_${range}_db $depth(core) notch_model_${range}_db $depth(model)
    foreach quantity {f0 q gain} unit {_hz {} {}} {
        foreach view {core model} {
            lappend figures ${quantity}_hp_${view}_${range}$unit [dict get [set ${view}_hp] $range $quantity]
        }
    }
}
# a comparison's worst error and each of its parts, as figures NAME_err_pct
# and NAME_err_PART_pct
proc report_errors {name comparison} {
    upvar #0 figures figures
    if {[catch {uplevel #0 $comparison} result]} {
        fail $result
    }
    lassign $result worst where errors
    lappend figures ${name}_err_pct $worst
    dict for {part value} $errors {
        lappend figures ${name}_err_${part}_pct $value
    }
}

report_errors f0 {fit::f0_errors $core_f0 $model_f0}

# The high-pass is read as the ac bench reads it, and its worst of f0, Q and
# gain over both ranges is one figure
report_errors hp {fit::response_errors $core_hp $model_hp}

# Range L's band-pass Q and notch depth (in dB) follow its own loop, which
# range L's f0 alone barely shows
report_errors range_l {fit::shape_errors [dict filter $core_shape key l] [dict filter $model_shape key l]}

# REPORT

foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
dict for {name value} $parameters {
    puts [format "%s = %.6g" $name $value]
}
dict for {name value} $report {
    puts [format "%s = %.6g" $name $value]
}
