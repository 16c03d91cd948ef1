source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc fail {message} {
    puts stderr "ac_post: $message"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set run_dir $::env(SIGNOFF_DIR)

set functions {lp lowpass bp bandpass notch notch hp highpass}
set loads {cl0 _cl0 cl300f {}}
set ranges {l h}

# Demand 20 points a decade at least, because the interpolated edges move Q
# by tenths of a percent on coarser sweeps
set sweep_first 1.0
set sweep_last 1e4
set min_rows 81
set fine_rows 101

proc read_ac {path args} {
    if {[catch {measure::read_wrdata $path frequency {v(out)} -complex 1 {*}$args} data]} {
        fail $data
    }
    list [dict get $data frequency] [dict get $data v(out)]
}

proc read_sweep {path} {
    read_ac $path -first $::sweep_first -last $::sweep_last -tolerance 0.01 -min-rows $::min_rows
}

# READ AND MEASURE

set figures {}
foreach range $ranges {
    foreach {short function} $functions {
        set path [file join $run_dir ac_${short}_${range}.txt]
        lassign [read_sweep $path] freqs values
        if {[catch {measure::$function $freqs $values} result]} {
            fail "$path: $result"
        }
        set response($short,$range) [list $path $freqs $values]
        set measured($short,$range) $result
        lappend figures f0_${short}_${range}_hz [dict get $result f0] \
                        q_${short}_${range} [dict get $result q] \
                        gain_${short}_${range} [dict get $result gain]
    }
}

# NOTCH DEPTH

set depth_figures {}
set all_depths {}
foreach range $ranges {
    set depths {}
    foreach {load suffix} $loads {
        set coarse_path [file join $run_dir ac_notch_${range}${suffix}.txt]
        lassign [read_sweep $coarse_path] coarse_freqs coarse_values
        if {[catch {measure::notch $coarse_freqs $coarse_values} result]} {
            fail "$coarse_path: $result"
        }
        set fine_path [file join $run_dir notch_fine_${range}_${load}.txt]
        lassign [read_ac $fine_path -min-rows $fine_rows] fine_freqs fine_values
        if {[catch {
            measure::notch_depth $coarse_freqs $coarse_values $fine_freqs $fine_values
        } result]} {
            fail "$fine_path: $result"
        }
        set depth($range,$load) [dict get $result depth]
        set notch_hz($range,$load) [dict get $result hz]
        lappend depths [dict get $result depth]
    }
    set shallowest($range) [lindex [measure::worst smallest $depths] 0]
    lappend all_depths {*}$depths
    lappend depth_figures notch_depth_${range}_db $shallowest($range)
}
foreach range $ranges {
    foreach {load suffix} $loads {
        lappend depth_figures notch_depth_${range}_${load}_db $depth($range,$load)
    }
    lappend depth_figures notch_f_${range}_cl0_hz $notch_hz($range,cl0)
}

# BAND-PASS CENTRE

set f0_l [dict get $measured(bp,l) f0]
set f0_h [dict get $measured(bp,h) f0]
lappend figures f0_l_hz $f0_l f0_h_hz $f0_h \
                notch_f_l_hz $notch_hz(l,cl300f) notch_f_h_hz $notch_hz(h,cl300f) \
                f0_ratio [expr {$f0_h / $f0_l}] \
                q_l [dict get $measured(bp,l) q] q_h [dict get $measured(bp,h) q] \
                notch_depth_db [lindex [measure::worst smallest $all_depths] 0] {*}$depth_figures

# RESPONSE ERROR

# The locked rows read resp_err_pct over the three original functions, so
# the high-pass gets a worst figure of its own
set error_figures {}
set error_values {}
set hp_figures {}
set hp_values {}
foreach range $ranges {
    set f0 [dict get $measured(bp,$range) f0]
    set q [dict get $measured(bp,$range) q]
    foreach {short function} $functions {
        lassign $response($short,$range) path freqs values
        set gain [dict get $measured($short,$range) gain]
        if {[catch {measure::response_error $function $freqs $values $f0 $q $gain} result]} {
            fail "$path: $result"
        }
        if {$short eq "hp"} {
            lappend hp_figures err_hp_${range}_pct [dict get $result pct]
            lappend hp_values [dict get $result pct]
        } else {
            lappend error_figures err_${short}_${range}_pct [dict get $result pct]
            lappend error_values [dict get $result pct]
        }
    }
}
lappend figures resp_err_pct [lindex [measure::worst largest $error_values] 0]
lappend figures {*}$error_figures
lappend figures resp_err_hp_pct [lindex [measure::worst largest $hp_values] 0]
lappend figures {*}$hp_figures

# REPORT

foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
