source [file join [file dirname [file normalize [info script]]] datasheet.tcl]

# BENCHES
# Each function and range that the sweep serves names the tone bench that
# carries it, the THD figure that its post script prints with the windows it
# also reads (ending at 500 and 1000 ms), the record of OUT that it measures
# and the figures that its deck prints beside it. A bench with ends names the
# row that holds one amplitude (mV) at each of the listed reference currents
# (A); the sweep's curves are at the decks' own 10 nA.
namespace eval thd_sweep {
    variable benches {
        bp,l {bench thd_bp figure thd_bp_l_db windows {500 1000} record thd_bp_l.txt
            others {a_min a_max x_lead_mv push_ratio} title "Band-pass THD at 40 Hz, range L"
            ends {row bp_thd_l amplitude 100 iref {7e-9 10e-9}}}
        lp,h {bench thd figure thd_db windows {500 1000} record thd_lp_h.txt
            others {tail_vsd_min gate_shift_mv gate_run_drift_mv} title "Low-pass THD at 40 Hz, range H"}
    }
    variable limit_db -40.0
    variable iref 10e-9
    variable tone_hz 40.0
    variable stop_s 1.5
    variable periods 4

    # A point whose THD moves by more than settle_db from the last window to
    # the end of the record has not reached its steady state.
    variable settle_db 0.2

    # OUT's fundamental over the input amplitude. Both functions pass the
    # 40 Hz tone with a gain of 0.7 to 1.1 at every corner, so a ratio outside
    # these bounds means that the run did not use the swept amplitude.
    variable gain_bounds {0.5 2.0}
}

proc thd_sweep::bench {function range} {
    variable benches
    set key [string tolower $function],[string tolower $range]
    if {![dict exists $benches $key]} {
        set known [join [lmap name [dict keys $benches] {string map {, " in range "} $name}] ", "]
        error "no tone bench for function \"$function\" in range \"$range\" (known: $known)"
    }
    return [dict get $benches $key]
}

# Amplitudes in whole mV peak, given with spaces or commas, rising
proc thd_sweep::amplitudes {text} {
    set values [regexp -all -inline {[^\s,]+} $text]
    if {![llength $values]} {
        error "no amplitudes in \"$text\""
    }
    set result {}
    foreach value $values {
        if {![string is integer -strict $value] || $value <= 0} {
            error "amplitude \"$value\" is not a whole number of mV above 0"
        }
        set value [expr {int($value)}]
        if {[llength $result] && $value <= [lindex $result end]} {
            error "amplitudes must rise, but $value mV follows [lindex $result end] mV"
        }
        lappend result $value
    }
    if {[llength $result] < 2} {
        error "one amplitude is no sweep"
    }
    return $result
}

# READING

# The reference current of a run folder, from its iref part as signoff
# names it (7e-09, 10n), or the decks' own 10 nA when it has none
proc thd_sweep::folder_iref {name} {
    variable iref
    if {![regexp {_iref_([^_]+)} $name -> text]} {
        return $iref
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix]
            && [string is double -strict $number]} {
        set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales $suffix]}]
        return [expr {$number * $scale}]
    }
    error "run folder $name: reference current \"$text\" is not a number"
}

# The run folder of one corner in a signoff sim folder, which is named after
# the corner alone or after the corner and the swept parameters, at the
# reference current given (the decks' own by default)
proc thd_sweep::corner_dir {run bench corner {current {}}} {
    variable iref
    if {$current eq ""} {
        set current $iref
    }
    set bench_dir [file join $run spec $bench]
    set found {}
    foreach dir [glob -nocomplain -types d -directory $bench_dir *] {
        set name [file tail $dir]
        if {$name eq $corner || [string match ${corner}_amp_* $name] || [string match ${corner}_iref_* $name]} {
            if {abs([folder_iref $name] / $current - 1.0) < 1e-6} {
                lappend found $dir
            }
        }
    }
    if {[llength $found] != 1} {
        error "$bench_dir: [llength $found] run folders at $corner and [format %g [expr {$current * 1e9}]] nA, expected 1"
    }
    return [lindex $found 0]
}

# OUT's fundamental in mV peak over the measured periods of a run's record,
# which must follow the amplitude that the sweep gave the run
proc thd_sweep::output_mv {path amplitude} {
    variable tone_hz
    variable stop_s
    variable periods
    variable gain_bounds
    set data [measure::read_wrdata $path time {v(out)} -last $stop_s -tolerance 1e-3]
    if {[catch {
        measure::harmonic_amplitudes [dict get $data time] [dict get $data v(out)] $tone_hz $periods 2
    } amplitudes]} {
        error "$path: $amplitudes"
    }
    set output [expr {1e3 * [lindex $amplitudes 0]}]
    set gain [expr {$output / $amplitude}]
    lassign $gain_bounds low high
    if {$gain < $low || $gain > $high} {
        error [format "%s: OUT carries %.3g mV at %g Hz, %.3g times the %d mV input, outside %g to %g" \
            $path $output $tone_hz $gain $amplitude $low $high]
    }
    return $output
}

# Rows {amplitude thd window... out_mv other...} of every corner, one run
# folder an amplitude under sweep (SWEEP/50mv, SWEEP/100mv, ...). The window
# figures are the THD over the periods ending at each of the bench's windows.
proc thd_sweep::read_sweep {sweep spec amplitudes corners} {
    set table [dict create]
    foreach corner $corners {
        set rows {}
        foreach amplitude $amplitudes {
            set dir [corner_dir [file join $sweep ${amplitude}mv] [dict get $spec bench] $corner]
            set post [file join $dir post.log]
            set figure [dict get $spec figure]
            set row [list $amplitude [datasheet::read_figure $post $figure]]
            foreach ms [dict get $spec windows] {
                lappend row [datasheet::read_figure $post ${figure}_${ms}ms]
            }
            lappend row [output_mv [file join $dir [dict get $spec record]] $amplitude]
            foreach name [dict get $spec others] {
                lappend row [datasheet::read_figure [file join $dir run.log] $name]
            }
            lappend rows $row
        }
        dict set table $corner $rows
    }
    return $table
}

# ENDS OF THE REFERENCE CURRENT

# THD of the ends' amplitude at each corner and reference current, as
# {corner {iref thd ...} ...}
proc thd_sweep::read_ends {sweep spec corners} {
    set ends [dict get $spec ends]
    set amplitude [dict get $ends amplitude]
    set figure [dict get $spec figure]
    set table [dict create]
    foreach corner $corners {
        set values {}
        foreach current [dict get $ends iref] {
            set dir [corner_dir [file join $sweep ${amplitude}mv] [dict get $spec bench] $corner $current]
            lappend values $current [datasheet::read_figure [file join $dir post.log] $figure]
        }
        dict set table $corner $values
    }
    return $table
}

# One line a corner with the THD at each reference current, and the verdict
# on the worst against the limit
proc thd_sweep::ends_summary {table limit spec} {
    set ends [dict get $spec ends]
    set row [dict get $ends row]
    set amplitude [dict get $ends amplitude]
    set lines {}
    set worst {}
    dict for {corner values} $table {
        set parts {}
        foreach {current thd} $values {
            if {![regexp $::measure::number_pattern $thd]} {
                error "ends_summary: THD \"$thd\" at $corner and [format %g [expr {$current * 1e9}]] nA is not a number"
            }
            lappend parts [format "%.1f dB at %g nA" $thd [expr {$current * 1e9}]]
            if {![llength $worst] || $thd > [lindex $worst 0]} {
                set worst [list $thd $corner $current]
            }
        }
        lappend lines [format "%s at %d mV, %s: %s" $row $amplitude $corner [join $parts ", "]]
    }
    if {![llength $worst]} {
        error "ends_summary: no corners"
    }
    lassign $worst thd corner current
    set verdict [expr {$thd <= $limit ? "met" : "missed"}]
    lappend lines [format "%s at %d mV, worst %.1f dB (%s, %g nA) against at most %g dB: %s" \
        $row $amplitude $thd $corner [expr {$current * 1e9}] $limit $verdict]
    return $lines
}

# LARGEST INPUT

# The largest amplitude below which every point keeps THD at or below the
# limit, and where THD crosses the limit between that point and the next, by
# straight lines in dB against the logarithm of the amplitude. The crossing
# is empty when no point exceeds the limit. A sweep whose first point already
# exceeds the limit has no largest input.
proc thd_sweep::largest_input {rows limit} {
    if {[llength $rows] < 2} {
        error "largest_input: [llength $rows] points, at least 2 needed"
    }
    set kept {}
    set crossing {}
    set previous {}
    foreach row $rows {
        lassign $row amplitude thd
        if {![regexp $::measure::number_pattern $amplitude] || $amplitude <= 0} {
            error "largest_input: amplitude \"$amplitude\" is not above 0"
        }
        if {![regexp $::measure::number_pattern $thd]} {
            error "largest_input: THD \"$thd\" at $amplitude mV is not a number"
        }
        if {[llength $previous] && $amplitude <= [lindex $previous 0]} {
            error "largest_input: amplitudes must rise, but $amplitude mV follows [lindex $previous 0] mV"
        }
        if {$thd > $limit} {
            if {![llength $previous]} {
                error "largest_input: THD at the first point ($amplitude mV) is $thd dB, above $limit dB"
            }
            lassign $previous low low_thd
            set fraction [expr {($limit - $low_thd) / ($thd - $low_thd)}]
            set crossing [expr {exp(log($low) + $fraction * (log($amplitude) - log($low)))}]
            break
        }
        set kept $amplitude
        set previous $row
    }
    return [list $kept $crossing]
}

# The least of the corners' largest inputs and crossings, with the corner
# that sets each. A corner without a crossing is passed over for it.
proc thd_sweep::every_corner {table limit} {
    if {![dict size $table]} {
        error "every_corner: no corners"
    }
    set kept {}
    set kept_corner {}
    set crossing {}
    set crossing_corner {}
    dict for {corner rows} $table {
        lassign [largest_input $rows $limit] corner_kept corner_crossing
        if {![llength $kept] || $corner_kept < $kept} {
            set kept $corner_kept
            set kept_corner $corner
        }
        if {$corner_crossing ne "" && ($crossing eq "" || $corner_crossing < $crossing)} {
            set crossing $corner_crossing
            set crossing_corner $corner
        }
    }
    return [list $kept $kept_corner $crossing $crossing_corner]
}

# STEADY STATE

# Points whose THD moved by more than tolerance dB between the window ending
# last before the record's end and the end itself, as {corner amplitude thd
# window...} with the windows in the bench's order
proc thd_sweep::unsettled {table window_count tolerance} {
    if {![string is integer -strict $window_count] || $window_count < 1} {
        error "unsettled: $window_count windows, at least 1 needed"
    }
    set result {}
    dict for {corner rows} $table {
        foreach row $rows {
            set figures [lrange $row 1 $window_count+1]
            if {[llength $figures] != $window_count + 1} {
                error "unsettled: the row at $corner and [lindex $row 0] mV holds [expr {max([llength $figures] - 1, 0)}] of $window_count windows"
            }
            foreach value $figures {
                if {![regexp $::measure::number_pattern $value]} {
                    error "unsettled: THD \"$value\" at $corner and [lindex $row 0] mV is not a number"
                }
            }
            if {abs([lindex $figures 0] - [lindex $figures end]) > $tolerance} {
                lappend result [list $corner [lindex $row 0] {*}$figures]
            }
        }
    }
    return $result
}

# REPORT

proc thd_sweep::write_table {path table spec note} {
    set windows [lmap ms [dict get $spec windows] {string cat [dict get $spec figure] _ $ms ms}]
    set channel [open $path w]
    puts $channel "# $note"
    puts $channel "# corner amplitude_mv thd_db $windows out_mv [dict get $spec others]"
    set count [llength $windows]
    dict for {corner rows} $table {
        foreach row $rows {
            set thd [lmap value [lrange $row 1 $count+1] {format %.2f $value}]
            set columns [lmap value [lrange $row $count+2 end] {format %.5g $value}]
            puts $channel [format "%-8s %5d %s %s" $corner [lindex $row 0] [join $thd " "] [join $columns " "]]
        }
    }
    close $channel
}

proc thd_sweep::summary {table limit spec tolerance} {
    variable stop_s
    lassign [every_corner $table $limit] kept kept_corner crossing crossing_corner
    set lines [list [format "largest_input_mv = %d (%s)" $kept $kept_corner]]
    if {$crossing ne ""} {
        lappend lines [format "crossing_mv = %.1f (%s)" $crossing $crossing_corner]
    }
    dict for {corner rows} $table {
        lassign [largest_input $rows $limit] corner_kept corner_crossing
        if {$corner_crossing eq ""} {
            set last [lindex $rows end]
            lappend lines [format "%s: at or below %g dB up to %d mV, %.1f dB there" \
                $corner $limit [lindex $last 0] [lindex $last 1]]
        } else {
            set next [lindex $rows [lsearch -exact -index 0 $rows $corner_kept]+1 0]
            lappend lines [format "%s: crosses %g dB at %.1f mV, between %d and %d mV" \
                $corner $limit $corner_crossing $corner_kept $next]
        }
    }
    set windows [dict get $spec windows]
    set ends [concat [lmap ms $windows {format %.1f [expr {$ms / 1000.0}]}] [list [format %.1f $stop_s]]]
    foreach point [unsettled $table [llength $windows] $tolerance] {
        set figures [lassign $point corner amplitude thd]
        set values [lmap value [concat $figures [list $thd]] {format %.1f $value}]
        lappend lines [format "not settled: %s at %d mV, THD %s and %s dB over the periods ending at %s and %s s" \
            $corner $amplitude [join [lrange $values 0 end-1] ", "] [lindex $values end] \
            [join [lrange $ends 0 end-1] ", "] [lindex $ends end]]
    }
    return $lines
}

# Amplitude tics on the 1, 1.5, 2, 3, 5, 7 series from low to high, so that a
# dense sweep keeps its labels apart
proc thd_sweep::tics {low high} {
    set result {}
    for {set decade [expr {int(floor(log10($low)))}]} {$decade <= int(ceil(log10($high)))} {incr decade} {
        foreach step {1 1.5 2 3 5 7} {
            set value [expr {$step * 10.0 ** $decade}]
            if {$value >= $low * 0.999 && $value <= $high * 1.001} {
                lappend result [format %g $value]
            }
        }
    }
    return $result
}

proc thd_sweep::plot {table limit title output work name target} {
    set curves {}
    set marks {}
    set low [lindex [dict get $table [lindex [dict keys $table] 0]] 0 0]
    set high $low
    set worst $limit
    dict for {corner rows} $table {
        set data [file join $work ${name}_$corner.dat]
        datasheet::write_rows $data [lmap row $rows {lrange $row 0 1}]
        foreach row $rows {
            set low [expr {min($low, [lindex $row 0])}]
            set high [expr {max($high, [lindex $row 0])}]
            set worst [expr {max($worst, [lindex $row 1])}]
        }
        set colour [dict get $datasheet::colours $corner]
        lappend curves "\"$data\" using 1:2 with linespoints pt 7 ps 0.6 lw 1.2 lc rgb \"$colour\" title \"$corner\""
        set crossing [lindex [largest_input $rows $limit] 1]
        if {$crossing ne ""} {
            set mark [file join $work ${name}_${corner}_crossing.dat]
            datasheet::write_rows $mark [list [list $crossing $limit]]
            lappend marks "\"$mark\" using 1:2 with points pt 6 ps 1.4 lw 1.5 lc rgb \"$colour\" notitle"
        }
    }
    set left [expr {$low * 0.85}]
    set right [expr {$high * 1.15}]
    set top [expr {10.0 * ceil(($worst + 2.0) / 10.0)}]
    set script [datasheet::preamble $output 640 420 $target]
    append script "
set title \"$title, extracted core\"
set logscale x
set xrange \[$left:$right\]
set yrange \[*:$top\]
set xtics ([join [tics $low $high] {, }])
set xlabel \"input amplitude (mV peak)\"
set ylabel \"THD (dB)\"
set key bottom right
set arrow from $left, $limit to $right, $limit nohead lc rgb \"#c00000\" dt 2
set label \"[format %g $limit] dB\" at [expr {$low * 0.88}], [expr {$limit + 2.0}] textcolor rgb \"#c00000\" font \",8\"
plot [join [concat $curves $marks] {, }]"
    datasheet::run_gnuplot $work $name $script $output
}

# MAIN

proc thd_sweep::main {arguments} {
    variable limit_db
    variable settle_db
    set arguments [lassign $arguments command]
    switch -- $command {
        bench {
            if {[llength $arguments] != 2} {
                error "usage: thd_sweep.tcl bench FUNCTION RANGE"
            }
            return [dict get [bench {*}$arguments] bench]
        }
        report {}
        default {
            error "usage: thd_sweep.tcl bench FUNCTION RANGE | report --function F --range R --amplitudes LIST --runs DIR --work DIR --out FILE --target TARGET"
        }
    }
    set options [dict create --function {} --range {} --amplitudes {} --runs {} --work {} --out {} --target {}]
    if {[llength $arguments] % 2} {
        error "option without a value in \"$arguments\""
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option \"$key\""
        }
        dict set options $key $value
    }
    dict for {key value} $options {
        if {$value eq ""} {
            error "$key is required"
        }
    }
    set spec [bench [dict get $options --function] [dict get $options --range]]
    set amplitudes [amplitudes [dict get $options --amplitudes]]
    set work [dict get $options --work]
    set output [dict get $options --out]
    set name [file rootname [file tail $output]]
    file mkdir $work [file dirname $output]

    set target [dict get $options --target]
    set table [read_sweep [dict get $options --runs] $spec $amplitudes $datasheet::corners]
    set note "generated by make $target from benches/[dict get $spec bench].sp"
    write_table [file join $work $name.txt] $table $spec $note
    plot $table $limit_db [dict get $spec title] $output $work $name $target
    set lines [summary $table $limit_db $spec $settle_db]
    if {[dict exists $spec ends]} {
        set ends [dict get $spec ends]
        if {[dict get $ends amplitude] in $amplitudes} {
            set ends_table [read_ends [dict get $options --runs] $spec $datasheet::corners]
            lappend lines {*}[ends_summary $ends_table $limit_db $spec]
        } else {
            lappend lines [format "%s at %d mV: not in this sweep" [dict get $ends row] [dict get $ends amplitude]]
        }
    }
    lappend lines "wrote [file join $work $name.txt] and $output ([file size $output] bytes)"
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {thd_sweep::main $::argv} result]} {
        puts stderr "thd_sweep: $result"
        exit 1
    }
    puts $result
}
