package require tcltest 2.5
namespace import ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set root [file dirname $test_dir]
source [file join $root scripts records records.tcl]
source [file join $test_dir cases synth.tcl]

set cases [file join $test_dir cases]
set scratch [synth::scratch_dir records]

proc near {value target tolerance} {
    expr {[string is double -strict $value] && abs($value - $target) <= $tolerance}
}

# SYNTHETIC RECORDS

# Samples of expression body in t from start to stop at step
proc samples {start stop step body} {
    set times {}
    set values {}
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$start + $i * $step}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    list $times $values
}

proc write_waveform {path times values} {
    set lines [list [format " %-15s %-15s" time v(out)]]
    foreach t $times x $values {
        lappend lines [format "% .8e % .8e " $t $x]
    }
    synth::write_text $path "[join $lines \n]\n"
}

# A run folder that a stub of records::simulate fills with prepared files, so
# that the records are tested without ngspice
proc fake_run {label files} {
    set run [file join $::scratch $label run]
    set out [file join $::scratch $label out]
    file delete -force $run $out
    file mkdir $run $out
    set ::stub_files $files
    list $run $out
}

rename records::simulate records::real_simulate
proc records::simulate {run deck} {
    foreach {name source} $::stub_files {
        file copy -force $source [file join $run $name]
    }
    return [dict create seconds 1.0 notes {} log stub.log]
}

proc item_texts {items} {
    set result {}
    foreach item $items {
        lappend result [lindex $item 1]
    }
    return $result
}

proc failed_items {items} {
    set result {}
    foreach item $items {
        if {![lindex $item 0]} {
            lappend result [lindex $item 1]
        }
    }
    return $result
}

proc table_rows {path} {
    set lines [split [string trimright [synth::read_text $path] \n] \n]
    lrange $lines 2 end
}

# SUBCIRCUITS OF THE CELLS FILE

test records-1.1 {takes the strings and banks and leaves the transistor core out} -body {
    set text [records::extract_subcircuits [synth::read_text [file join $cases records_cells.spice]] \
        {gebq_rstring gebq_cbank}]
    list [regexp -nocase {gebq_ccii|XM1} $text] \
        [llength [regexp -all -inline -nocase {\.subckt} $text]] \
        [regexp {^\.SUBCKT GEBQ_RSTRING A B VSS\n} $text] \
        [regexp {XMN1 E RNG BOT VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.84\n\+ nf=2\n\.ends\n$} $text]
} -result {0 2 1 1}

test records-1.2 {keeps the order asked for} -body {
    set text [records::extract_subcircuits [synth::read_text [file join $cases records_cells.spice]] \
        {gebq_cbank gebq_rstring}]
    expr {[string first gebq_cbank $text] < [string first GEBQ_RSTRING $text]}
} -result 1

test records-1.3 {a cells file without the banks fails and names them} -body {
    records::extract_subcircuits [synth::read_text [file join $cases records_cells_no_bank.spice]] \
        {gebq_rstring gebq_cbank}
} -returnCodes error -result {subcircuit gebq_cbank not found}

test records-1.4 {a subcircuit cut before its .ends fails} -body {
    records::extract_subcircuits [synth::read_text [file join $cases records_cells_unterminated.spice]] \
        {gebq_rstring gebq_cbank}
} -returnCodes error -result {subcircuit gebq_cbank from line 16 has no .ends}

test records-1.5 {a subcircuit defined twice fails} -body {
    set text [synth::read_text [file join $cases records_cells.spice]]
    records::extract_subcircuits "$text\n$text" {gebq_rstring gebq_cbank}
} -returnCodes error -match glob -result {*subcircuit gebq_ccii is defined twice}

test records-1.6 {an .ends that names another subcircuit fails} -body {
    records::extract_subcircuits ".subckt gebq_rstring A B VSS\nR1 A B 1\n.ends gebq_cbank\n" gebq_rstring
} -returnCodes error -result {line 3: .ends gebq_cbank closes subcircuit gebq_rstring}

test records-1.7 {a missing cells file fails and names it} -body {
    records::read_text [file join $scratch no_such_cells.spice]
} -returnCodes error -match glob -result {*no_such_cells.spice: file not found}

# MODEL CARD

test records-2.1 {a card of one .model line on the module passes} -body {
    string length [records::check_card [synth::read_text [file join $cases records_card.card]]]
} -result [string length [synth::read_text [file join $cases records_card.card]]]

test records-2.2 {a card on another module fails} -body {
    records::check_card [synth::read_text [file join $cases records_card_module.card]]
} -returnCodes error -match glob -result {card: ".model gebq_ccii_fit follower" is not*}

test records-2.3 {a card cut before its .model line fails} -body {
    records::check_card [synth::read_text [file join $cases records_card_cut.card]]
} -returnCodes error -result {card: continuation line before any statement}

test records-2.4 {an empty card fails} -body {
    records::check_card "* nothing fitted\n"
} -returnCodes error -result {card: 0 statements, expected one .model line}

test records-2.5 {a card with a second statement fails} -body {
    records::check_card "[synth::read_text [file join $cases records_card.card]].include other.spice\n"
} -returnCodes error -result {card: 2 statements, expected one .model line}

# RECOVERY

# 150 mV above the level at 20 ms, decaying with 10 ms: inside 2 mV after
# 10 ms times ln(75)
test records-4.1 {recovery of a decay from above} -body {
    lassign [samples 0.0 0.45 250e-6 {
        expr {$t < 0.02 ? 0.3 : 0.3 + 0.15 * exp(-($t - 0.02) / 0.01)}
    }] times values
    near [records::recovery $times $values 0.02 0.3 0.002] [expr {0.01 * log(75.0)}] 2e-6
} -result 1

test records-4.2 {recovery of a decay from below takes the same time} -body {
    lassign [samples 0.0 0.45 250e-6 {
        expr {$t < 0.02 ? 0.3 : 0.3 - 0.15 * exp(-($t - 0.02) / 0.01)}
    }] times values
    near [records::recovery $times $values 0.02 0.3 0.002] [expr {0.01 * log(75.0)}] 2e-6
} -result 1

test records-4.3 {the last entry into the band counts, not the first} -body {
    lassign [samples 0.0 0.1 1e-3 {
        expr {($t > 0.0105 && $t < 0.0195) || ($t > 0.0305 && $t < 0.0395) ? 0.31 : 0.3}
    }] times values
    near [records::recovery $times $values 0.005 0.3 0.002] [expr {0.0398 - 0.005}] 1e-9
} -result 1

test records-4.4 {a signal inside the band from the start gives zero} -body {
    lassign [samples 0.0 0.1 1e-3 {expr {0.3 + 0.001 * sin(100.0 * $t)}}] times values
    records::recovery $times $values 0.01 0.3 0.002
} -result 0.0

test records-4.5 {a signal that ends outside the band fails} -body {
    lassign [samples 0.0 0.1 1e-3 {expr {0.3 + 0.1 * $t}}] times values
    records::recovery $times $values 0.01 0.3 0.002
} -returnCodes error -match glob -result {recovery: the signal ends 10 mV from the level*}

test records-4.6 {a start outside the record fails} -body {
    lassign [samples 0.0 0.1 1e-3 {expr {0.3}}] times values
    records::recovery $times $values 0.2 0.3 0.002
} -returnCodes error -match glob -result {recovery: start 0.2 s lies outside the record*}

# TONE FIGURES

test records-5.1 {a settled tone with a third harmonic at -60 dB} -body {
    set path [file join $scratch tone_settled.txt]
    synth::tone_file $path 40 0.1 {3 -60 0} 250e-6 1001 0.3
    set data [measure::read_wrdata $path time {v(out)}]
    set figures [records::tone_figures [dict get $data time] [dict get $data v(out)] 40 4]
    list [near [dict get $figures thd] -60.0 0.01] [near [dict get $figures thd_before] -60.0 0.01] \
        [near [dict get $figures fundamental] 0.1 1e-6] [near [dict get $figures fundamental_change_pct] 0.0 1e-6] \
        [expr {[dict get $figures harmonic_change_db] < -150.0}]
} -result {1 1 1 1 1}

# Amplitude 0.1 (1 + t/s): 0.12 over 0.15 to 0.25 s against 0.11 before it
test records-5.2 {a growing tone shows its change with the right sign} -body {
    lassign [samples 0.0 0.25 250e-6 {
        expr {0.3 + 0.1 * (1.0 + $t) * sin(2.0 * acos(-1.0) * 40.0 * $t)}
    }] times values
    set figures [records::tone_figures $times $values 40 4]
    near [dict get $figures fundamental_change_pct] [expr {100.0 / 12.0}] 0.05
} -result 1

# Third harmonic 1e-4 (1 + 10 t/s): 3e-4 over the last periods against 2e-4,
# so the harmonics move by -60 dB of the fundamental and THD by 3.52 dB
test records-5.4 {a growing harmonic shows in THD and in the harmonic change} -body {
    lassign [samples 0.0 0.25 250e-6 {
        set w [expr {2.0 * acos(-1.0) * 40.0}]
        expr {0.3 + 0.1 * sin($w * $t) + 1e-4 * (1.0 + 10.0 * $t) * sin(3.0 * $w * $t)}
    }] times values
    set figures [records::tone_figures $times $values 40 4]
    list [near [dict get $figures thd] [expr {20.0 * log10(3e-3)}] 0.01] \
        [near [dict get $figures thd_before] [expr {20.0 * log10(2e-3)}] 0.01] \
        [near [dict get $figures harmonic_change_db] -60.0 0.05]
} -result {1 1 1}

test records-5.3 {a record shorter than twice the periods fails} -body {
    lassign [samples 0.0 0.175 250e-6 {expr {0.3 + 0.1 * sin(2.0 * acos(-1.0) * 40.0 * $t)}}] times values
    records::tone_figures $times $values 40 4
} -returnCodes error -result {thd: record holds 7.000 periods of 40 Hz, fewer than 8}

# AC RECORD

proc ac_files {label {skip {}}} {
    set files {}
    foreach {range f0 q} {l 36.4 1.01 h 145.6 1.08} {
        foreach {short function} {lp lowpass bp bandpass notch notch hp highpass} {
            set name model_ac_${short}_${range}.txt
            if {$name in $skip} {
                continue
            }
            set path [file join $::scratch $label-$name]
            synth::ac_file $path $function $f0 $q 0.99 -start 0.1 -stop 1e4 -per-decade 100
            lappend files $name $path
        }
    }
    return $files
}

test records-6.1 {the AC record gives f0, Q, gain and the ratio of every response} -body {
    lassign [fake_run ac [ac_files ac]] run out
    set items [records::record_ac $run $out tt]
    set rows [table_rows [file join $out ac.txt]]
    set checks {}
    foreach row [lrange $rows 0 end-1] {f0 q} {
        36.4 1.01 36.4 1.01 36.4 1.01 36.4 1.01 145.6 1.08 145.6 1.08 145.6 1.08 145.6 1.08
    } {
        lassign $row short range f0_measured q_measured gain_measured
        lappend checks [near $f0_measured $f0 [expr {1e-4 * $f0}]] [near $q_measured $q 1e-3] \
            [near $gain_measured 0.99 1e-3]
    }
    list [failed_items $items] [llength [glob -directory $out model_ac_*.txt]] \
        [lsort -unique $checks] [llength $checks] [lsearch -all -inline -index 0 $rows hp] \
        [lindex $rows end]
} -match glob -result {{} 8 1 24 {{hp * l *} {hp * h *}} {band-pass f0 ratio H over L 4.0000}}

test records-6.2 {the AC table says where it comes from} -body {
    lassign [fake_run ac [ac_files ac]] run out
    records::record_ac $run $out ss_cold
    lrange [split [synth::read_text [file join $out ac.txt]] \n] 0 1
} -result {{* from the Verilog-A model gebq_ccii_va, corner ss_cold} {function range f0_hz q gain}}

test records-6.3 {a missing band-pass file fails its item and drops the ratio} -body {
    lassign [fake_run ac_missing [ac_files ac_missing model_ac_bp_h.txt]] run out
    set items [records::record_ac $run $out tt]
    list [failed_items $items] [llength [lsearch -all [item_texts $items] *ratio*]]
} -match glob -result {{{ac bp_h: FAILED (*model_ac_bp_h.txt: file not found)}} 0}

test records-6.5 {a missing high-pass file fails its own item and keeps the ratio} -body {
    lassign [fake_run ac_no_hp [ac_files ac_no_hp model_ac_hp_l.txt]] run out
    set items [records::record_ac $run $out tt]
    list [failed_items $items] [llength [lsearch -all [item_texts $items] *ratio*]] \
        [llength [table_rows [file join $out ac.txt]]]
} -match glob -result {{{ac hp_l: FAILED (*model_ac_hp_l.txt: file not found)}} 1 8}

test records-6.4 {a sweep that stops short fails} -body {
    set files [ac_files ac_short model_ac_lp_l.txt]
    set path [file join $scratch ac_short_lp_l.txt]
    synth::ac_file $path lowpass 36.4 1.01 0.99 -start 0.1 -stop 1e3 -per-decade 125
    lassign [fake_run ac_short [list model_ac_lp_l.txt $path {*}$files]] run out
    failed_items [records::record_ac $run $out tt]
} -match glob -result {{ac lp_l: FAILED (*last frequency is 1000.0, expected 1e4 *cut short*)}}

# THD RECORD

proc tone_files {label amplitudes {body {}}} {
    set files {}
    foreach mv $amplitudes {
        set name model_thd_lp_h_${mv}mv.txt
        set path [file join $::scratch $label-$name]
        synth::tone_file $path 40 [expr {$mv / 1000.0}] {3 -60 0} 250e-6 4001 0.3
        lappend files $name $path
    }
    return $files
}

set amplitudes {10 20 30 50 70 100 150 200 250 300}

test records-7.1 {the THD table holds every amplitude and its THD} -body {
    lassign [fake_run thd [tone_files thd $amplitudes]] run out
    set items [records::record_thd $run $out tt]
    set rows [table_rows [file join $out thd_lp_h.txt]]
    list [failed_items $items] [llength $rows] [lindex $rows 0] [lindex $rows end]
} -result {{} 10 {    10    -60.000} {   300    -60.000}}

test records-7.2 {the THD table says where it comes from} -body {
    lassign [fake_run thd [tone_files thd $amplitudes]] run out
    records::record_thd $run $out ff_hot
    lrange [split [synth::read_text [file join $out thd_lp_h.txt]] \n] 0 1
} -result {{* from the Verilog-A model gebq_ccii_va, corner ff_hot} {amplitude_mv thd_db}}

test records-7.3 {a THD run without the 300 mV record fails} -body {
    lassign [fake_run thd_missing [tone_files thd_missing [lrange $amplitudes 0 end-1]]] run out
    records::record_thd $run $out tt
} -returnCodes error -result {thd: records for 9 amplitudes (10 20 30 50 70 100 150 200 250 mV), at least 8 including 10, 100, 300 mV needed}

test records-7.4 {a THD run of fewer than 8 amplitudes fails} -body {
    lassign [fake_run thd_few [tone_files thd_few {10 50 100 200 300}]] run out
    records::record_thd $run $out tt
} -returnCodes error -match glob -result {thd: records for 5 amplitudes*}

test records-7.5 {a garbled and a cut record fail their own amplitudes only} -body {
    set files [tone_files thd_bad $amplitudes]
    set garbled [file join $scratch thd_bad_garbled.txt]
    set cut [file join $scratch thd_bad_cut.txt]
    synth::garble [dict get $files model_thd_lp_h_50mv.txt] $garbled 300 1 0.3x
    synth::cut_after_row [dict get $files model_thd_lp_h_200mv.txt] $cut 3900
    dict set files model_thd_lp_h_50mv.txt $garbled
    dict set files model_thd_lp_h_200mv.txt $cut
    lassign [fake_run thd_bad $files] run out
    set items [records::record_thd $run $out tt]
    list [llength [failed_items $items]] [llength [table_rows [file join $out thd_lp_h.txt]]] \
        [lsearch -inline [failed_items $items] {thd lp_h 50 mV: FAILED (*not a number)}] \
        [lsearch -inline [failed_items $items] {thd lp_h 200 mV: FAILED (*cut short*)}]
} -match glob -result {2 8 {thd lp_h 50 mV: FAILED (*)} {thd lp_h 200 mV: FAILED (*)}}

# A harmonic growing by rate nepers a second over a 100 mV tone
proc growing_harmonic {label level rate} {
    set path [file join $::scratch $label.txt]
    lassign [samples 0.0 1.0 250e-6 [format {
        set w [expr {2.0 * acos(-1.0) * 40.0}]
        expr {0.3 + 0.1 * sin($w * $t) + %s * exp(%s * $t) * sin(3.0 * $w * $t)}
    } $level $rate]] times values
    write_waveform $path $times $values
    return $path
}

test records-7.6 {a THD still moving by more than 1 dB fails as not settled} -body {
    set files [tone_files thd_growing $amplitudes]
    dict set files model_thd_lp_h_100mv.txt [growing_harmonic thd_growing 1e-4 3.0]
    lassign [fake_run thd_growing $files] run out
    failed_items [records::record_thd $run $out tt]
} -match glob -result {{thd lp_h 100 mV: *: FAILED (not settled, *)}}

test records-7.7 {a THD moving by more than 1 dB at the simulator's floor passes} -body {
    set files [tone_files thd_floor $amplitudes]
    dict set files model_thd_lp_h_100mv.txt [growing_harmonic thd_floor 1e-9 3.0]
    lassign [fake_run thd_floor $files] run out
    list [failed_items [records::record_thd $run $out tt]] \
        [lindex [table_rows [file join $out thd_lp_h.txt]] 5]
} -match glob -result {{} {   100   -135.*}}

# OVERLOAD RECORD

# OUT at 0.31 V, at the rail during the overload, then back with 5 ms to a
# level error mv above where it was: inside 2 mV after 5 ms times
# ln(0.24 / (0.002 - error))
proc overload_file {label error_mv} {
    set path [file join $::scratch $label-overload-$error_mv.txt]
    set error [expr {$error_mv / 1000.0}]
    lassign [samples 0.0 0.7 500e-6 [format {
        if {$t < 0.06} {
            expr {0.31}
        } elseif {$t < 0.16001} {
            expr {0.55}
        } else {
            expr {0.31 + %s + 0.24 * exp(-($t - 0.16001) / 0.005)}
        }
    } $error]] times values
    write_waveform $path $times $values
    return $path
}

proc overload_files {label errors} {
    set files {}
    set case 0
    foreach error_mv $errors {
        lappend files model_overload_case[incr case].txt [overload_file $label $error_mv]
    }
    return $files
}

test records-8.1 {the overload record gives each case its error and recovery} -body {
    lassign [fake_run overload [overload_files overload {0.5 0.2 0.2 0.2 1.9}]] run out
    set items [records::record_overload $run $out tt]
    set rows [table_rows [file join $out overload.txt]]
    lassign [lindex $rows 0] case error_mv recovery_ms
    list [failed_items $items] $case $error_mv \
        [near $recovery_ms [expr {5.0 * log(0.24 / 0.0015)}] 0.01] \
        [lindex $rows end] [llength [glob -directory $out model_overload_case*.txt]]
} -result {{} 1 0.5000 1 {worst error of cases 1 to 4 0.5000 mV} 5}

test records-8.2 {the worst error is found last as well as first, and case 5 is left out} -body {
    lassign [fake_run overload_last [overload_files overload_last {0.2 0.2 0.2 0.7 1.9}]] run out
    records::record_overload $run $out tt
    lindex [table_rows [file join $out overload.txt]] end
} -result {worst error of cases 1 to 4 0.7000 mV}

test records-8.3 {a case that never comes back into the band fails} -body {
    lassign [fake_run overload_stuck [overload_files overload_stuck {0.2 0.2 3.0 0.2 0.2}]] run out
    set items [records::record_overload $run $out tt]
    list [failed_items $items] [llength [lsearch -all [item_texts $items] *worst*]]
} -match glob -result {{{overload case 3 (V2 at VDD, -10 mV at Y): FAILED (recovery: the signal ends 3 mV *)}} 0}

test records-8.4 {a missing case fails} -body {
    set files [overload_files overload_missing {0.2 0.2 0.2 0.2 0.2}]
    lassign [fake_run overload_missing [lrange $files 0 end-2]] run out
    failed_items [records::record_overload $run $out tt]
} -match glob -result {{overload case 5 (*): FAILED (*model_overload_case5.txt: file not found)}}

# MODE RECORD

proc mode_file {label body} {
    set path [file join $::scratch $label-mode.txt]
    lassign [samples 0.0 0.45 250e-6 $body] times values
    write_waveform $path $times $values
    return $path
}

# 160 mV below a final level 5 mV above the start, back with 10 ms
test records-9.1 {the mode record gives the recovery and the step of OUT} -body {
    set path [mode_file mode {
        expr {$t < 0.02001 ? 0.3 : 0.305 - 0.16 * exp(-($t - 0.02001) / 0.01)}
    }]
    lassign [fake_run mode [list model_mode_out.txt $path]] run out
    set items [records::record_mode $run $out tt]
    lassign [lindex [table_rows [file join $out mode.txt]] 0] recovery step
    list [failed_items $items] [near $recovery [expr {10.0 * log(80.0)}] 0.002] $step \
        [file exists [file join $out model_mode_out.txt]]
} -result {{} 1 5.0000 1}

test records-9.2 {a garbled OUT record fails} -body {
    set path [mode_file mode_garbled {expr {0.3}}]
    set garbled [file join $scratch mode_garbled.txt]
    synth::garble $path $garbled 10 1 --
    lassign [fake_run mode_garbled [list model_mode_out.txt $garbled]] run out
    records::record_mode $run $out tt
} -returnCodes error -match glob -result {*line 11 holds "--", which is not a number}

test records-9.3 {an OUT record cut short fails} -body {
    set path [mode_file mode_cut {expr {0.3}}]
    set cut [file join $scratch mode_cut.txt]
    synth::cut_in_row $path $cut 1000
    lassign [fake_run mode_cut [list model_mode_out.txt $cut]] run out
    records::record_mode $run $out tt
} -returnCodes error -match glob -result {*line 1002 has 1 fields, the header has 2*}

# CORNER RUNS AND SUMMARY

proc run_records {args} {
    set status 0
    if {[catch {
        exec [info nameofexecutable] [file join $::root scripts records records.tcl] {*}$args 2>@1
    } output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

proc fits_folder {label args} {
    set folder [file join $::scratch $label fits tt]
    file delete -force $folder
    file mkdir $folder
    foreach {name source} $args {
        file copy $source [file join $folder $name]
    }
    file dirname $folder
}

proc corner_summary {label} {
    split [string trimright [synth::read_text [file join $::scratch $label out tt summary.log]] \n] \n
}

test records-10.1 {a corner without its model-bench folder fails every record} -body {
    set fits [file join $scratch no_fits]
    lassign [run_records corner tt $fits [file join $scratch no_fits out] [file join $scratch no_fits run]] status
    set lines [corner_summary no_fits]
    list $status [llength $lines] [lindex $lines 0] [lindex $lines end]
} -match glob -result {1 5 {\[Verilog-A model, tt\] ac: FAILED (model-bench folder */no_fits/tt not found)} {\[Verilog-A model, tt\] end of corner: 4 FAILED}}

test records-10.2 {a corner without its card fails every record and names the card} -body {
    set fits [fits_folder no_card header.spice [file join $cases records_card.card] \
        cells.spice [file join $cases records_cells.spice]]
    lassign [run_records corner tt $fits [file join $scratch no_card out] [file join $scratch no_card run]] status
    set lines [corner_summary no_card]
    list $status [lindex $lines 3] [lindex $lines end]
} -match glob -result {1 {\[Verilog-A model, tt\] mode: FAILED (*/tt/gebq_ccii_fit.card: file not found)} {* 4 FAILED}}

test records-10.3 {a corner whose cells lack the banks fails every record} -body {
    set fits [fits_folder no_bank header.spice [file join $cases records_card.card] \
        cells.spice [file join $cases records_cells_no_bank.spice] \
        gebq_ccii_fit.card [file join $cases records_card.card]]
    lassign [run_records corner tt $fits [file join $scratch no_bank out] [file join $scratch no_bank run]] status
    list $status [lindex [corner_summary no_bank] 1]
} -result {1 {[Verilog-A model, tt] thd: FAILED (subcircuit gebq_cbank not found)}}

proc summary_folder {label summaries} {
    set out [file join $::scratch $label]
    file delete -force $out
    foreach {corner text} $summaries {
        file mkdir [file join $out $corner]
        synth::write_text [file join $out $corner summary.log] $text
    }
    return $out
}

set good_summary "\[Verilog-A model, tt\] ac lp_l: f0 = 36.4 Hz\n\[Verilog-A model, tt\] end of corner: 0 FAILED\n"

test records-11.1 {the summary of corners that all passed exits 0} -body {
    set out [summary_folder summary_good [list tt $good_summary ss_cold [string map {tt ss_cold} $good_summary]]]
    lassign [run_records summary $out tt ss_cold] status output
    set lines [split $output \n]
    list $status [llength $lines] [lindex $lines end] \
        [llength [lsearch -all -regexp $lines {^(\* from the Verilog-A model|\[Verilog-A model, |Verilog-A model records)}]]
} -result {0 6 {Verilog-A model records at tt, ss_cold: 0 FAILED} 6}

test records-11.2 {a FAILED line, a missing summary and a summary cut short each fail} -body {
    set failed "\[Verilog-A model, tt\] ac lp_l: FAILED (lowpass: phase never turns)\n\[Verilog-A model, tt\] end of corner: 1 FAILED\n"
    set cut "\[Verilog-A model, ss_cold\] ac lp_l: f0 = 26.4 Hz\n"
    set out [summary_folder summary_bad [list tt $failed ss_cold $cut]]
    lassign [run_records summary $out tt ss_cold ff_hot] status output
    set lines [split $output \n]
    list $status [lindex $lines end] [lsearch -inline $lines *ss_cold*FAILED*] [lsearch -inline $lines *ff_hot*FAILED*]
} -match glob -result {1 {Verilog-A model records at tt, ss_cold, ff_hot: 3 FAILED} {*ss_cold\] FAILED (summary stops before its end line)} {*ff_hot\] FAILED (no summary: *file not found)}}

test records-11.3 {a call without corners fails} -body {
    lindex [run_records summary [file join $scratch summary_good]] 0
} -result 2

rename records::simulate {}
rename records::real_simulate records::simulate
file delete -force $scratch
test records-12.1 {the model bench runs the swing deck in two parts, each with its sweeps} -body {
    set decks [records::model_decks /run/header.spice /run/cells.spice /run/passives.spice \
                   /run/fit.card /run/gebq_ccii.osdi]
    set result {}
    foreach name {transfer swing} {
        set lines [split [dict get $decks $name] \n]
        lappend result $name [lsearch -all -inline -glob $lines {.param part=*}]
    }
    set result
} -result {transfer {{.param part=1}} swing {{.param part=2}}}

test records-12.2 {the model bench's block decks set RNG for their range} -body {
    set decks [records::model_decks /run/header.spice /run/cells.spice /run/passives.spice \
                   /run/fit.card /run/gebq_ccii.osdi]
    set result {}
    foreach name {terminals terminals_l transfer transfer_l swing} {
        set lines [split [dict get $decks $name] \n]
        lappend result $name [lsearch -all -inline -glob $lines {.param rangel=*}] \
            [llength [lsearch -all -exact $lines {vrng rng 0 dc {vctl*rangel}}]]
    }
    set result
} -result {terminals {{.param rangel=0}} 1 terminals_l {{.param rangel=1}} 1 transfer {{.param rangel=0}} 1 transfer_l {{.param rangel=1}} 1 swing {{.param rangel=0}} 1}

test records-12.3 {both channel decks of the model bench take the notch's fine passes at the full load} -body {
    set decks [records::model_decks /run/header.spice /run/cells.spice /run/passives.spice \
                   /run/fit.card /run/gebq_ccii.osdi]
    set result {}
    foreach name {core model} {
        set lines [split [dict get $decks $name] \n]
        set load [lsearch -exact $lines {      set load = cl300f}]
        lappend result $name [lindex $lines [expr {$load + 1}]]
    }
    set result
} -result {core {      set fine = 1} model {      set fine = 1}}

test records-12.4 {both channel decks of the model bench run on KLU, with the ac bench's gmin} -body {
    set decks [records::model_decks /run/header.spice /run/cells.spice /run/passives.spice \
                   /run/fit.card /run/gebq_ccii.osdi]
    set result {}
    foreach name {core model} {
        set lines [split [dict get $decks $name] \n]
        lappend result $name [lsearch -all -inline -regexp $lines {^\.option}]
    }
    set result
} -result {core {{.option gmin=1e-18 klu}} model {{.option gmin=1e-18 klu}}}

cleanupTests
