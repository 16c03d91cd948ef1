package require tcltest 2.5
namespace import ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set root [file dirname $test_dir]
source [file join $test_dir cases synth.tcl]

set cases [file join $test_dir cases]
set scratch [synth::scratch_dir post]

# RUNNING A POST SCRIPT

# Returns {exit_status stdout stderr} of a script run with SIGNOFF_DIR set
proc run_post {script run_dir args} {
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    set saved [array get ::env SIGNOFF_DIR]
    if {$run_dir eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $run_dir
    }
    set status 0
    if {[catch {
        exec [info nameofexecutable] [file join $::root scripts post $script] {*}$args >$out 2>$err
    } message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $status [synth::read_text $out] [synth::read_text $err]
}

# Figures printed as name = number, in order
proc figures {stdout} {
    set result {}
    foreach line [split [string trimright $stdout \n] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "not a figure line: \"$line\""
        }
        lappend result $name $value
    }
    return $result
}

proc near {value target tolerance} {
    expr {abs($value / $target - 1.0) <= $tolerance}
}

# AC RUN FOLDER

# Range L and range H, each with its own f0 and Q, and a gain for each function
set ranges {l 36.4 0.93 h 145.6 1.08}
set gains {lp 0.98 bp 1.02 notch 0.95 hp 1.03}
set functions {lp lowpass bp bandpass notch notch hp highpass}

# Notch depths in dB by range and OUT load, shallowest in range H with no load
set depths {l,cl0 55.0 l,cl300f 52.0 h,cl0 44.0 h,cl300f 47.0}

# The notch of range H carries a bump of 3 % of its gain near 2 f0 (-bumps
# gives other functions and sizes, keyed by function and range), and the
# high-pass of the range given by -hp-bump one of 4 % in its passband, which
# resp_err_pct must leave out
proc make_ac_dir {name args} {
    set options [dict merge [list -depths $::depths -hp-bump l -bumps {notch,h 0.03}] $args]
    set depths [dict get $options -depths]
    set bumps [dict get $options -bumps]
    set run_dir [file join $::scratch $name]
    file mkdir $run_dir
    synth::write_text [file join $run_dir run.log] \
        "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    set freqs [synth::sweep 1.0 1e4 100]
    foreach {range f0 q} $::ranges {
        foreach {short function} $::functions {
            set extra {}
            if {[dict exists $bumps $short,$range]} {
                set extra [list -bump [list [lindex $freqs 246] [dict get $bumps $short,$range] 0.1]]
            }
            if {$short eq "notch"} {
                lappend extra -floor [synth::notch_floor $freqs $f0 $q [dict get $depths $range,cl300f]]
            }
            if {$short eq "hp" && $range eq [dict get $options -hp-bump]} {
                set extra [list -bump [list [lindex $freqs [dict get {l 200 h 300} $range]] 0.04 0.1]]
            }
            synth::write_ac [file join $run_dir ac_${short}_${range}.txt] $freqs \
                [synth::values $function $freqs $f0 $q [dict get $::gains $short] {*}$extra]
        }

        # Notch at each load, coarse with no load and fine at both
        set gain [dict get $::gains notch]
        foreach load {cl0 cl300f} {
            set floor [synth::notch_floor $freqs $f0 $q [dict get $depths $range,$load]]
            if {$load eq "cl0"} {
                synth::write_ac [file join $run_dir ac_notch_${range}_cl0.txt] $freqs \
                    [synth::values notch $freqs $f0 $q $gain -floor $floor]
            }
            synth::write_ac [file join $run_dir notch_fine_${range}_${load}.txt] \
                {*}[synth::notch_passes $freqs $f0 $q $gain $floor]
        }
    }
    return $run_dir
}

set ac_names [list {*}{
    f0_lp_l_hz q_lp_l gain_lp_l f0_bp_l_hz q_bp_l gain_bp_l f0_notch_l_hz q_notch_l gain_notch_l
    f0_hp_l_hz q_hp_l gain_hp_l
    f0_lp_h_hz q_lp_h gain_lp_h f0_bp_h_hz q_bp_h gain_bp_h f0_notch_h_hz q_notch_h gain_notch_h
    f0_hp_h_hz q_hp_h gain_hp_h
    f0_l_hz f0_h_hz f0_ratio q_l q_h
    resp_err_pct resp_err_l_pct resp_err_h_pct
    err_lp_l_pct err_bp_l_pct err_notch_l_pct err_lp_h_pct err_bp_h_pct err_notch_h_pct
    resp_err_hp_pct err_hp_l_pct err_hp_h_pct
}]

set ac_dir [make_ac_dir ac_good]
lassign [run_post ac_post.tcl $ac_dir] ac_status ac_stdout ac_stderr

test ac_post-1.1 {exits 0 and prints nothing on stderr} -body {
    list $ac_status $ac_stderr
} -result {0 {}}

test ac_post-1.2 {prints exactly the AC figures in order} -body {
    lmap {name value} [figures $ac_stdout] {set name}
} -result $ac_names

test ac_post-1.3 {recovers f0, Q and gain of every function and range} -body {
    set figures [figures $ac_stdout]
    set misses {}
    foreach {range f0 q} $ranges {
        foreach short {lp bp notch hp} {
            if {![near [dict get $figures f0_${short}_${range}_hz] $f0 0.005]
                    || ![near [dict get $figures q_${short}_${range}] $q 0.01]
                    || ![near [dict get $figures gain_${short}_${range}] [dict get $gains $short] 0.005]} {
                lappend misses ${short}_${range}
            }
        }
    }
    set misses
} -result {}

test ac_post-1.4 {band-pass centre figures and their ratio} -body {
    set figures [figures $ac_stdout]
    list [near [dict get $figures f0_l_hz] 36.4 0.005] [near [dict get $figures f0_h_hz] 145.6 0.005] \
         [near [dict get $figures f0_ratio] 4.0 0.005] \
         [near [dict get $figures q_l] 0.93 0.01] [near [dict get $figures q_h] 1.08 0.01] \
         [expr {[dict get $figures f0_l_hz] == [dict get $figures f0_bp_l_hz]}]
} -result {1 1 1 1 1 1}

test ac_post-1.5 {the response error is the bump on the range H notch} -body {
    set figures [figures $ac_stdout]
    set others {}
    foreach name {err_lp_l_pct err_bp_l_pct err_notch_l_pct err_lp_h_pct err_bp_h_pct} {
        lappend others [expr {[dict get $figures $name] < 0.1}]
    }
    list [format %.2f [dict get $figures resp_err_pct]] \
         [expr {[dict get $figures resp_err_pct] == [dict get $figures err_notch_h_pct]}] $others
} -result {3.00 1 {1 1 1 1 1}}

# The high-pass gain is read at 10 kHz, which lies 1e-4 above its passband in
# range H, so the bump reads 0.01 % low there
test ac_post-1.6 {the high-pass error is its own bump and stays out of resp_err_pct} -body {
    set figures [figures $ac_stdout]
    list [format %.2f [dict get $figures resp_err_hp_pct]] \
         [expr {[dict get $figures resp_err_hp_pct] == [dict get $figures err_hp_l_pct]}] \
         [expr {[dict get $figures err_hp_h_pct] < 0.1}] [format %.2f [dict get $figures resp_err_pct]]
} -result {4.00 1 1 3.00}

test ac_post-1.7 {the high-pass error picks range H when its bump is there} -body {
    lassign [run_post ac_post.tcl [make_ac_dir ac_1.7 -hp-bump h]] status stdout stderr
    set figures [figures $stdout]
    list $status [expr {abs([dict get $figures resp_err_hp_pct] - 4.0) < 0.02}] \
         [expr {[dict get $figures resp_err_hp_pct] == [dict get $figures err_hp_h_pct]}] \
         [expr {[dict get $figures err_hp_l_pct] < 0.1}]
} -result {0 1 1 1}

test ac_post-1.9 {each range's worst response error, range H's the bump on its notch} -body {
    set figures [figures $ac_stdout]
    list [format %.2f [dict get $figures resp_err_h_pct]] \
         [expr {[dict get $figures resp_err_h_pct] == [dict get $figures err_notch_h_pct]}] \
         [expr {[dict get $figures resp_err_l_pct] < 0.1}]
} -result {3.00 1 1}

# The larger bump last among range L's functions and first among range H's
test ac_post-1.10 {each range's worst response error whichever function holds it} -body {
    set run_dir [make_ac_dir ac_1.10r -bumps {lp,l 0.02 notch,l 0.05 lp,h 0.04 notch,h 0.01}]
    lassign [run_post ac_post.tcl $run_dir] status stdout stderr
    set figures [figures $stdout]
    list $status [expr {abs([dict get $figures resp_err_l_pct] - 5.0) < 0.1}] \
         [expr {abs([dict get $figures resp_err_h_pct] - 4.0) < 0.1}] \
         [expr {[dict get $figures resp_err_pct] == [dict get $figures resp_err_l_pct]}] \
         [expr {[dict get $figures resp_err_l_pct] == [dict get $figures err_notch_l_pct]}] \
         [expr {[dict get $figures resp_err_h_pct] == [dict get $figures err_lp_h_pct]}]
} -result {0 1 1 1 1 1}

# Depth figures rounded to 0.01 dB
proc depth_figures {figures} {
    set result {}
    foreach name {notch_depth_db notch_depth_l_db notch_depth_h_db notch_depth_l_cl0_db
                  notch_depth_l_cl300f_db notch_depth_h_cl0_db notch_depth_h_cl300f_db} {
        lappend result [format %.2f [dict get $figures $name]]
    }
    return $result
}

set notch_names [list {*}{
    notch_depth_db notch_depth_l_db notch_floor_l_pct notch_f_l_hz f0_l_hz
    notch_depth_h_db notch_floor_h_pct notch_f_h_hz f0_h_hz notch_depth_l_cl0_db notch_f_l_cl0_hz notch_depth_l_cl300f_db notch_f_l_cl300f_hz
    notch_depth_h_cl0_db notch_f_h_cl0_hz notch_depth_h_cl300f_db notch_f_h_cl300f_hz
}]
lassign [run_post notch_post.tcl $ac_dir] notch_status notch_stdout notch_stderr

test notch_post-1.1 {exits 0, prints nothing on stderr and exactly the notch figures in order} -body {
    list $notch_status $notch_stderr [expr {[lmap {name value} [figures $notch_stdout] {set name}] eq $notch_names}]
} -result {0 {} 1}

test notch_post-1.2 {notch depths by range and load, shallowest in range H with no load} -body {
    depth_figures [figures $notch_stdout]
} -result {44.00 52.00 44.00 55.00 52.00 44.00 47.00}

test notch_post-1.3 {notch depths, shallowest in range L with no load, range H at full load} -body {
    set run_dir [make_ac_dir ac_1.9 -depths {l,cl0 41.0 l,cl300f 45.0 h,cl0 48.0 h,cl300f 43.0}]
    lassign [run_post notch_post.tcl $run_dir] status stdout stderr
    list $status [depth_figures [figures $stdout]]
} -result {0 {41.00 41.00 43.00 41.00 45.00 48.00 43.00}}

test notch_post-1.4 {the notch's frequency in each range and load, beside the band-pass f0} -body {
    set figures [figures $notch_stdout]
    lmap {name target} {notch_f_l_hz 36.4 notch_f_l_cl0_hz 36.4 notch_f_h_hz 145.6 notch_f_h_cl0_hz 145.6
                        f0_l_hz 36.4 f0_h_hz 145.6} {
        near [dict get $figures $name] $target 1e-3
    }
} -result {1 1 1 1 1 1}

test notch_post-1.6 {each range's linear floor, in percent of its gain, from its shallower load} -body {
    set run_dir [make_ac_dir ac_1.10 -depths {l,cl0 41.0 l,cl300f 45.0 h,cl0 48.0 h,cl300f 43.0}]
    lassign [run_post notch_post.tcl $run_dir] status stdout stderr
    set figures [figures $stdout]
    list $status [format %.3f [dict get $figures notch_floor_l_pct]] [format %.3f [dict get $figures notch_floor_h_pct]]
} -result {0 0.891 0.708}

test notch_post-1.5 {fails without SIGNOFF_DIR} -body {
    run_post notch_post.tcl {}
} -result [list 1 {} "notch_post: SIGNOFF_DIR is not set\n"]

test ac_post-1.8 {a damaged fine notch sweep leaves the ac figures standing} -body {
    set run_dir [make_ac_dir ac_1.8]
    file delete [file join $run_dir notch_fine_h_cl0.txt]
    lassign [run_post ac_post.tcl $run_dir] status stdout stderr
    list $status $stderr [expr {[lmap {name value} [figures $stdout] {set name}] eq $ac_names}]
} -result {0 {} 1}

# A run folder with one file replaced by a case, or removed
proc damaged_ac_dir {name file source} {
    set run_dir [make_ac_dir $name]
    if {$source eq ""} {
        file delete [file join $run_dir $file]
    } else {
        file copy -force $source [file join $run_dir $file]
    }
    return $run_dir
}

foreach {number label file source pattern} [list \
        2.1 {a file cut inside a row} ac_bp_l.txt [file join $cases ac_cut_in_row.txt] "*line 202 has 2 fields*" \
        2.2 {a file cut short of 10 kHz} ac_bp_l.txt [file join $cases ac_cut_short.txt] "*last frequency is 2454.70892*" \
        2.3 {a garbled file} ac_bp_l.txt [file join $cases ac_garbled.txt] "*\"4.25O80505e-01\", which is not a number*" \
        2.4 {a wrong header} ac_bp_l.txt [file join $cases ac_wrong_header.txt] "*header names*" \
        2.5 {a missing file} ac_lp_h.txt {} "*file not found*"] {
    test ac_post-$number "fails on $label and names the file" -body {
        set run_dir [damaged_ac_dir ac_$number $file $source]
        lassign [run_post ac_post.tcl $run_dir] status stdout stderr
        list $status $stdout [string match "ac_post: [file join $run_dir $file]: $pattern" [string trim $stderr]]
    } -result {1 {} 1}
}

test ac_post-2.6 {fails when a measurement cannot be made and names the file} -body {
    set run_dir [make_ac_dir ac_2.6]
    set freqs [synth::sweep 1.0 1e4 100]
    synth::write_ac [file join $run_dir ac_bp_h.txt] $freqs [synth::values bandpass $freqs 20e3 1.0 1.0]
    lassign [run_post ac_post.tcl $run_dir] status stdout stderr
    list $status $stdout [string trim $stderr]
} -result [list 1 {} "ac_post: [file join $scratch ac_2.6 ac_bp_h.txt]: bandpass: peak |H| lies at the sweep end (10000.0 Hz)"]

test ac_post-2.7 {fails without SIGNOFF_DIR} -body {
    run_post ac_post.tcl {}
} -result [list 1 {} "ac_post: SIGNOFF_DIR is not set\n"]

test ac_post-2.9 {fails on an operating point taken from a transient ramp, in either post} -body {
    set run_dir [make_ac_dir ac_2.9]
    synth::write_text [file join $run_dir run.log] \
        "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    set results {}
    foreach script {ac_post.tcl notch_post.tcl} {
        lassign [run_post $script $run_dir] status stdout stderr
        lappend results $status $stdout [string match "*fell back to a transient one*" $stderr]
    }
    set results
} -result {1 {} 1 1 {} 1}

test ac_post-2.8 {fails on a sweep coarser than 20 points a decade} -body {
    set run_dir [make_ac_dir ac_2.8]
    set freqs [synth::sweep 1.0 1e4 10]
    synth::write_ac [file join $run_dir ac_lp_l.txt] $freqs [synth::values lowpass $freqs 36.4 0.93 1.0]
    lassign [run_post ac_post.tcl $run_dir] status stdout stderr
    list $status [string match "*ac_lp_l.txt: 41 data rows, at least 81 needed*" $stderr]
} -result {1 1}

# NOTCH DEPTH AND HIGH-PASS DAMAGE

# A run folder with one file damaged in place, removed or rewritten
proc damaged_notch_dir {name file damage} {
    set run_dir [make_ac_dir $name]
    set path [file join $run_dir $file]
    switch -- $damage {
        cut     {synth::cut_in_row $path $path 60}
        short   {synth::cut_after_row $path $path 80}
        garble  {synth::garble $path $path 51 1 -1.2O5e-03}
        missing {file delete $path}
        other   {file copy -force [file join $run_dir notch_fine_l_cl300f.txt] $path}
        edge {
            set coarse [synth::sweep 1.0 1e4 100]
            set freqs [synth::linear [lindex $coarse 215] 145.58 101]
            set floor [synth::notch_floor $coarse 145.6 1.08 47.0]
            synth::write_ac $path $freqs [synth::values notch $freqs 145.6 1.08 0.95 -floor $floor]
        }
        conjugate {
            set freqs [synth::sweep 1.0 1e4 100]
            synth::write_ac $path $freqs [synth::values highpass $freqs 36.4 0.93 1.03 -conjugate 1]
        }
    }
    return $run_dir
}

foreach {script number label file damage pattern} {
        notch_post 3.1 {a fine sweep cut inside a row} notch_fine_h_cl300f.txt cut "*line 62 has ? fields, the header has 3*"
        notch_post 3.2 {a fine sweep cut between rows} notch_fine_l_cl300f.txt short "*80 data rows, at least 101 needed"
        notch_post 3.3 {a garbled fine sweep} notch_fine_h_cl0.txt garble "*line 52 holds \"-1.2O5e-03\", which is not a number"
        notch_post 3.4 {a missing fine sweep} notch_fine_l_cl0.txt missing "*file not found"
        notch_post 3.5 {a missing coarse notch with no load} ac_notch_h_cl0.txt missing "*file not found"
        notch_post 3.6 {the other range's fine sweep} notch_fine_h_cl300f.txt other "notch_depth: fine sweep * lies outside the coarse minimum's neighbours *"
        notch_post 3.7 {a fine sweep that stops short of the minimum} notch_fine_h_cl300f.txt edge "notch_depth: minimum |H| lies at the fine sweep's end (145.58 Hz)"
        ac_post 3.8 {a missing high-pass sweep} ac_hp_h.txt missing "*file not found"
        ac_post 3.9 {a high-pass with the wrong sign of phase} ac_hp_l.txt conjugate "highpass: phase never turns by +90 degrees*"} {
    test $script-$number "fails on $label and names the file" -body {
        set run_dir [damaged_notch_dir ${script}_$number $file $damage]
        lassign [run_post $script.tcl $run_dir] status stdout stderr
        list $status $stdout [string match "$script: [file join $run_dir $file]: $pattern" [string trim $stderr]]
    } -result {1 {} 1}
}

# THD RUN FOLDER

set lp_harmonics {2 -40 30 3 -50 -70}
set bp_harmonics {2 -46 0}
set lp_db [expr {10.0 * log10(pow(10.0, -4.0) + pow(10.0, -5.0))}]

# last sample times of the synthetic records below
set stops {--lp-stop 0.249975 --bp-stop 0.19999}

proc make_thd_dir {name bp_hz} {
    set run_dir [file join $::scratch $name]
    file mkdir $run_dir
    synth::tone_file [file join $run_dir thd_lp_h.txt] 40 0.1 $::lp_harmonics 25e-6 10000
    synth::tone_file [file join $run_dir thd_bp_l.txt] $bp_hz 0.1 $::bp_harmonics 10e-6 20000 0.3
    return $run_dir
}

test thd_post-1.1 {prints both THD figures with the default tones} -body {
    lassign [run_post thd_post.tcl [make_thd_dir thd_default 40] {*}$stops] status stdout stderr
    set figures [figures $stdout]
    list $status $stderr [dict keys $figures] \
         [expr {abs([dict get $figures thd_db] - $lp_db) < 0.2}] \
         [expr {abs([dict get $figures thd_bp_l_db] + 46.0) < 0.2}]
} -result {0 {} {thd_db thd_bp_l_db} 1 1}

test thd_post-1.2 {takes the band-pass tone and period count from the options} -body {
    set run_dir [make_thd_dir thd_options 37]
    lassign [run_post thd_post.tcl $run_dir --bp-hz 37 --periods 6 {*}$stops] status stdout stderr
    set figures [figures $stdout]
    list $status $stderr [expr {abs([dict get $figures thd_bp_l_db] + 46.0) < 0.2}]
} -result {0 {} 1}

test thd_post-1.3 {a wrong tone frequency does not pass unnoticed} -body {
    set run_dir [make_thd_dir thd_wrong_tone 37]
    lassign [run_post thd_post.tcl $run_dir {*}$stops] status stdout stderr
    expr {abs([dict get [figures $stdout] thd_bp_l_db] + 46.0) > 3.0}
} -result 1

# One tone file damaged in place, or removed
proc damaged_thd_dir {name file damage} {
    set run_dir [make_thd_dir $name 40]
    set path [file join $run_dir $file]
    switch -- $damage {
        cut     {synth::cut_in_row $path $path 6000}
        short   {synth::cut_after_row $path $path 8000}
        garble  {synth::garble $path $path 4321 1 3.O1e-01}
        missing {file delete $path}
    }
    return $run_dir
}

foreach {number label file damage pattern} {
        2.1 {a file cut inside a row} thd_lp_h.txt cut "*line 6002 has 1 fields, the header has 2*"
        2.2 {a garbled file} thd_bp_l.txt garble "*line 4322 holds \"3.O1e-01\", which is not a number"
        2.3 {a missing file} thd_bp_l.txt missing "*file not found"
        2.7 {a record cut between rows that still holds the periods} thd_lp_h.txt short "*last time*"} {
    test thd_post-$number "fails on $label and names the file" -body {
        set run_dir [damaged_thd_dir thd_$number $file $damage]
        lassign [run_post thd_post.tcl $run_dir {*}$stops] status stdout stderr
        list $status $stdout [string match "thd_post: [file join $run_dir $file]: $pattern" [string trim $stderr]]
    } -result {1 {} 1}
}

test thd_post-2.4 {fails on a record shorter than the periods and names the file} -body {
    set run_dir [make_thd_dir thd_2.4 40]
    lassign [run_post thd_post.tcl $run_dir --periods 12 {*}$stops] status stdout stderr
    list $status [string trim $stderr]
} -result [list 1 "thd_post: [file join $scratch thd_2.4 thd_lp_h.txt]: thd: record holds 9.999 periods of 40 Hz, fewer than 12"]

test thd_post-2.5 {fails on an unknown option} -body {
    lassign [run_post thd_post.tcl [make_thd_dir thd_2.5 40] --tone 40 {*}$stops] status stdout stderr
    list $status [string match "thd_post: unknown option \"--tone\"*" $stderr]
} -result {1 1}

test thd_post-2.8 {fails when no stop time is given} -body {
    lassign [run_post thd_post.tcl [make_thd_dir thd_2.8 40]] status stdout stderr
    list $status $stdout [string match "thd_post: --lp-stop or --bp-stop is required*" $stderr]
} -result {1 {} 1}

test thd_post-2.6 {fails on a period count below 2} -body {
    lassign [run_post thd_post.tcl [make_thd_dir thd_2.6 40] --periods 1 {*}$stops] status stdout stderr
    list $status [string trim $stderr]
} -result {1 {thd_post: --periods must be an integer of at least 2, got "1"}}

# ONE RECORD ALONE

# A run folder that holds only the record named
proc make_one_thd_dir {name record} {
    set run_dir [file join $::scratch $name]
    file mkdir $run_dir
    switch -- $record {
        lp {synth::tone_file [file join $run_dir thd_lp_h.txt] 40 0.1 $::lp_harmonics 25e-6 10000}
        bp {synth::tone_file [file join $run_dir thd_bp_l.txt] 40 0.1 $::bp_harmonics 10e-6 20000 0.3}
    }
    return $run_dir
}

test thd_post-3.1 {measures the low-pass record alone} -body {
    set run_dir [make_one_thd_dir thd_3.1 lp]
    lassign [run_post thd_post.tcl $run_dir --lp-stop 0.249975] status stdout stderr
    set figures [figures $stdout]
    list $status $stderr [dict keys $figures] [expr {abs([dict get $figures thd_db] - $lp_db) < 0.2}]
} -result {0 {} thd_db 1}

test thd_post-3.2 {measures the band-pass record alone} -body {
    set run_dir [make_one_thd_dir thd_3.2 bp]
    lassign [run_post thd_post.tcl $run_dir --bp-stop 0.19999] status stdout stderr
    set figures [figures $stdout]
    list $status $stderr [dict keys $figures] [expr {abs([dict get $figures thd_bp_l_db] + 46.0) < 0.2}]
} -result {0 {} thd_bp_l_db 1}

test thd_post-3.3 {prints the low-pass record first whichever stop time comes first} -body {
    set run_dir [make_thd_dir thd_3.3 40]
    lassign [run_post thd_post.tcl $run_dir --bp-stop 0.19999 --lp-stop 0.249975] status stdout stderr
    list $status $stderr [dict keys [figures $stdout]]
} -result {0 {} {thd_db thd_bp_l_db}}

foreach {number record other} {3.4 lp thd_bp_l.txt 3.5 bp thd_lp_h.txt} {
    test thd_post-$number "fails when the record of a given stop time is missing ($record)" -body {
        set run_dir [make_one_thd_dir thd_$number $record]
        lassign [run_post thd_post.tcl $run_dir {*}$stops] status stdout stderr
        list $status $stdout [string trim $stderr]
    } -result [list 1 {} "thd_post: [file join $scratch thd_$number $other]: file not found"]
}

# WINDOWS

# 12 periods of 40 Hz whose harmonics change every 4 periods, and the THD of
# each 4 periods in dB
set sections {
    lp_h {0.1 {2 -40 30} 0.2 {3 -52 0} 0.3 {2 -46 0 3 -60 90}}
    bp_l {0.1 {3 -58 0} 0.2 {2 -44 120} 0.3 {2 -50 0}}
}
set lp_section_db [list -40.0 -52.0 [expr {10.0 * log10(pow(10.0, -4.6) + pow(10.0, -6.0))}]]
set bp_section_db {-58.0 -44.0 -50.0}
set windows {--windows 0.1,0.2}

proc make_windows_dir {name records} {
    set run_dir [file join $::scratch $name]
    file mkdir $run_dir
    foreach record $records {
        synth::sectioned_tone_file [file join $run_dir thd_${record}.txt] 40 0.1 \
            [dict get $::sections $record] 25e-6 12001
    }
    return $run_dir
}

# Each figure against its section's THD, so that a window moved by one section,
# swapped with another or off by a factor of 2 shows
proc section_misses {figures names targets} {
    set misses {}
    foreach name $names target $targets {
        if {![dict exists $figures $name] || abs([dict get $figures $name] - $target) > 0.1} {
            lappend misses $name
        }
    }
    return $misses
}

test thd_post-4.1 {measures the low-pass record in each window} -body {
    set run_dir [make_windows_dir thd_4.1 lp_h]
    lassign [run_post thd_post.tcl $run_dir --lp-stop 0.3 {*}$windows] status stdout stderr
    set figures [figures $stdout]
    list $status $stderr [dict keys $figures] \
         [section_misses $figures {thd_db_100ms thd_db_200ms thd_db} $lp_section_db]
} -result {0 {} {thd_db thd_db_100ms thd_db_200ms} {}}

test thd_post-4.2 {measures the band-pass record in each window} -body {
    set run_dir [make_windows_dir thd_4.2 bp_l]
    lassign [run_post thd_post.tcl $run_dir --bp-stop 0.3 {*}$windows] status stdout stderr
    set figures [figures $stdout]
    list $status $stderr [dict keys $figures] \
         [section_misses $figures {thd_bp_l_db_100ms thd_bp_l_db_200ms thd_bp_l_db} $bp_section_db]
} -result {0 {} {thd_bp_l_db thd_bp_l_db_100ms thd_bp_l_db_200ms} {}}

test thd_post-4.3 {measures both records in each window, each record's figures together} -body {
    set run_dir [make_windows_dir thd_4.3 {lp_h bp_l}]
    lassign [run_post thd_post.tcl $run_dir --lp-stop 0.3 --bp-stop 0.3 --windows 0.2,0.1] status stdout stderr
    set figures [figures $stdout]
    list $status $stderr [dict keys $figures] \
         [section_misses $figures {thd_db_100ms thd_db_200ms thd_db} $lp_section_db] \
         [section_misses $figures {thd_bp_l_db_100ms thd_bp_l_db_200ms thd_bp_l_db} $bp_section_db]
} -result {0 {} {thd_db thd_db_200ms thd_db_100ms thd_bp_l_db thd_bp_l_db_200ms thd_bp_l_db_100ms} {} {}}

test thd_post-5.1 {fails on a window beyond the record and names the file} -body {
    set run_dir [make_windows_dir thd_5.1 lp_h]
    lassign [run_post thd_post.tcl $run_dir --lp-stop 0.3 --windows 0.1,0.5] status stdout stderr
    list $status $stdout [string trim $stderr]
} -result [list 1 {} "thd_post: [file join $scratch thd_5.1 thd_lp_h.txt]: window ending at 0.5 s lies beyond the record, which ends at 0.3 s"]

test thd_post-5.2 {fails on a window that ends before the first full set of periods} -body {
    set run_dir [make_windows_dir thd_5.2 bp_l]
    lassign [run_post thd_post.tcl $run_dir --bp-stop 0.3 --windows 0.05] status stdout stderr
    list $status $stdout [string trim $stderr]
} -result [list 1 {} "thd_post: [file join $scratch thd_5.2 thd_bp_l.txt]: window ending at 0.05 s: thd: record holds 2.000 periods of 40 Hz, fewer than 4"]

foreach {number label list pattern} {
        5.3 {an empty entry} 0.1,,0.2 {--windows must list positive times in s, got "0.1,,0.2"}
        5.4 {a negative time} -0.1 {--windows must list positive times in s, got "-0.1"}
        5.5 {a time between milliseconds} 0.1005 {--windows: 0.1005 s is not a whole number of milliseconds}
        5.6 {a time listed twice} 0.1,0.100 {--windows: 0.100 s is listed twice}} {
    test thd_post-$number "fails on a window list with $label" -body {
        set run_dir [make_windows_dir thd_$number lp_h]
        lassign [run_post thd_post.tcl $run_dir --lp-stop 0.3 --windows $list] status stdout stderr
        list $status $stdout [string trim $stderr]
    } -result [list 1 {} "thd_post: $pattern"]
}

# RANGE L

# Returns run_post's result with SIGNOFF_RANGEL set, or unset when empty
proc run_post_in_range {rangel script run_dir args} {
    set saved [array get ::env SIGNOFF_RANGEL]
    if {$rangel eq ""} {
        unset -nocomplain ::env(SIGNOFF_RANGEL)
    } else {
        set ::env(SIGNOFF_RANGEL) $rangel
    }
    set result [run_post $script $run_dir {*}$args]
    unset -nocomplain ::env(SIGNOFF_RANGEL)
    array set ::env $saved
    return $result
}

# Range L's low-pass record holds the low-pass sections at 10 Hz, four times
# slower, and range H's file beside it holds the band-pass sections, so that
# a run that reads the wrong file shows. The band-pass record keeps 40 Hz.
proc make_range_l_dir {name {tone 10}} {
    set run_dir [file join $::scratch $name]
    file mkdir $run_dir
    set slow {}
    foreach {until harmonics} [dict get $::sections lp_h] {
        lappend slow [expr {4 * $until}] $harmonics
    }
    synth::sectioned_tone_file [file join $run_dir thd_lp_l.txt] $tone 0.1 $slow 100e-6 12001
    synth::sectioned_tone_file [file join $run_dir thd_lp_h.txt] 40 0.1 [dict get $::sections bp_l] 25e-6 12001
    synth::sectioned_tone_file [file join $run_dir thd_bp_l.txt] 40 0.1 [dict get $::sections bp_l] 25e-6 12001
    return $run_dir
}
set range_l {--lp-stop 0.3 --bp-stop 0.3 --windows 0.1,0.2 --range-l-ratio 4}

test thd_post-6.1 {range L reads its own low-pass record at a quarter of the tone, its windows four times later} -body {
    set run_dir [make_range_l_dir thd_6.1]
    lassign [run_post_in_range 1 thd_post.tcl $run_dir {*}$range_l] status stdout stderr
    set figures [figures $stdout]
    list $status $stderr [dict keys $figures] \
         [section_misses $figures {thd_db_400ms thd_db_800ms thd_db} $lp_section_db] \
         [section_misses $figures {thd_bp_l_db_100ms thd_bp_l_db_200ms thd_bp_l_db} $bp_section_db]
} -result {0 {} {thd_db thd_db_400ms thd_db_800ms thd_bp_l_db thd_bp_l_db_100ms thd_bp_l_db_200ms} {} {}}

foreach {number rangel} {6.2 0 6.3 {}} {
    test thd_post-$number "range H's record as given when SIGNOFF_RANGEL is \"$rangel\"" -body {
        set run_dir [make_range_l_dir thd_$number]
        lassign [run_post_in_range $rangel thd_post.tcl $run_dir {*}$range_l] status stdout stderr
        set figures [figures $stdout]
        list $status $stderr [lrange [dict keys $figures] 0 2] \
             [section_misses $figures {thd_db_100ms thd_db_200ms thd_db} $bp_section_db]
    } -result {0 {} {thd_db thd_db_100ms thd_db_200ms} {}}
}

test thd_post-6.4 {a range-L record left at range H's tone does not pass unnoticed} -body {
    set run_dir [make_range_l_dir thd_6.4 40]
    lassign [run_post_in_range 1 thd_post.tcl $run_dir {*}$range_l] status stdout stderr
    expr {$status != 0 || abs([dict get [figures $stdout] thd_db] - [lindex $lp_section_db end]) > 3.0}
} -result 1

test thd_post-6.5 {fails when range L's record is missing and names it} -body {
    set run_dir [make_range_l_dir thd_6.5]
    file delete [file join $run_dir thd_lp_l.txt]
    lassign [run_post_in_range 1 thd_post.tcl $run_dir {*}$range_l] status stdout stderr
    list $status $stdout [string trim $stderr]
} -result [list 1 {} "thd_post: [file join $scratch thd_6.5 thd_lp_l.txt]: file not found"]

foreach {number rangel ratio message} {
        6.6 x 4 {SIGNOFF_RANGEL must be a number, got "x"}
        6.7 1 0 {--range-l-ratio must be a positive number, got "0"}} {
    test thd_post-$number "fails on $message" -body {
        set run_dir [make_range_l_dir thd_$number]
        lassign [run_post_in_range $rangel thd_post.tcl $run_dir --lp-stop 0.3 --range-l-ratio $ratio] status stdout stderr
        list $status $stdout [string trim $stderr]
    } -result [list 1 {} "thd_post: $message"]
}

file delete -force $scratch
cleanupTests
