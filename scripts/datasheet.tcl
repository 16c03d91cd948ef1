source [file join [file dirname [file normalize [info script]]] measure.tcl]
package require csv

# SOURCES
# The model's THD records leave this table, amplitude in mV against THD in dB,
# in build/reports/model/CORNER/.
set thd_table thd_lp_h.txt

namespace eval datasheet {
    variable corners {tt ss_cold ff_hot}
    variable colours {tt "#000000" ss_cold "#1060c0" ff_hot "#c03010"}
    variable functions {lp low-pass bp band-pass notch notch}
    variable ranges {l L h H}
    variable max_bytes 80000
}

# READING

# The one value printed as "name = number" in a run's log
proc datasheet::read_figure {path name} {
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key value] && $key eq $name} {
            lappend values $value
        }
    }
    if {![llength $values]} {
        error "$path: no figure $name"
    }
    if {[llength $values] > 1} {
        error "$path: figure $name printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp $::measure::number_pattern $value]} {
        error "$path: figure $name is \"$value\", not a number"
    }
    return [expr {double($value)}]
}

# One figure of every mismatch sample at a corner, in sample order
proc datasheet::sample_figures {bench_dir corner name count} {
    set numbers {}
    foreach dir [glob -nocomplain -types d -directory $bench_dir ${corner}_sample_*] {
        if {![regexp {_sample_([0-9]+)$} $dir -> number]} {
            error "$dir: not a sample folder"
        }
        lappend numbers $number
    }
    if {[llength $numbers] != $count} {
        error "$bench_dir: [llength $numbers] samples at $corner, expected $count"
    }
    set values {}
    foreach number [lsort -integer $numbers] {
        lappend values [read_figure [file join $bench_dir ${corner}_sample_$number run.log] $name]
    }
    return $values
}

# A table of numbers, one row a line, with an optional header line of names
# and # comments
proc datasheet::read_table {path columns} {
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set line_number 0
    set seen_data 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] in {# *}} {
            continue
        }
        if {[llength $fields] != $columns} {
            error "$path: line $line_number has [llength $fields] fields, expected $columns"
        }
        set numeric [lmap field $fields {regexp $::measure::number_pattern $field}]
        if {!$seen_data && 1 ni $numeric} {
            set seen_data 1
            continue
        }
        set seen_data 1
        foreach field $fields flag $numeric {
            if {!$flag} {
                error "$path: line $line_number holds \"$field\", which is not a number"
            }
        }
        set row [lmap field $fields {expr {double($field)}}]
        if {[llength $rows] && [lindex $row 0] <= [lindex $rows end 0]} {
            error "$path: line $line_number does not rise in its first column"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path: [llength $rows] data rows, at least 2 needed"
    }
    return $rows
}

# The values of one row of signoff's values.csv, keyed by where they hold
proc datasheet::read_values {path row} {
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set header [csv::split [lindex $lines 0]]
    if {$header ne {row where value unit netlist}} {
        error "$path: header \"[lindex $lines 0]\" is not that of values.csv"
    }
    set result [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: line $line_number has [llength $fields] fields, expected 5"
        }
        lassign $fields name where value
        if {$name ne $row} {
            continue
        }
        if {![regexp $::measure::number_pattern $value]} {
            error "$path: line $line_number gives $row \"$value\", not a number"
        }
        dict set result $where [expr {double($value)}]
    }
    if {![dict size $result]} {
        error "$path: no row $row"
    }
    return $result
}

# STATISTICS

# Mean and sample standard deviation
proc datasheet::mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "mean_sigma: $count values, at least 2 needed"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Counts in bins of the given width centred on its multiples, {centre count}
# for every bin from the lowest to the highest value
proc datasheet::histogram {values width} {
    if {![string is double -strict $width] || $width <= 0} {
        error "histogram: width must be a positive number, got \"$width\""
    }
    if {![llength $values]} {
        error "histogram: no values"
    }
    set bins [lmap value $values {expr {int(round($value / $width))}}]
    set low [tcl::mathfunc::min {*}$bins]
    set high [tcl::mathfunc::max {*}$bins]
    set result {}
    for {set bin $low} {$bin <= $high} {incr bin} {
        lappend result [list [expr {$bin * $width}] [llength [lsearch -all -exact $bins $bin]]]
    }
    return $result
}

# PLOTTING

proc datasheet::write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc datasheet::preamble {output width height {label_height 0.975}} {
    return [join [list \
        "set terminal pngcairo noenhanced size $width,$height font \"Sans,9\"" \
        "set output \"$output\"" \
        "set label 99 \"generated by make datasheet\" at screen 0.99, screen $label_height right font \",7\" textcolor rgb \"#808080\"" \
        "set grid lc rgb \"#d8d8d8\"" \
        "set key font \",8\" samplen 2 spacing 0.9"] \n]
}

proc datasheet::run_gnuplot {work name script output} {
    variable max_bytes
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts $channel $script
    close $channel
    file delete $output
    exec gnuplot $path 2>@ stderr
    if {![file isfile $output]} {
        error "$output: gnuplot wrote no image"
    }
    if {[file size $output] >= $max_bytes} {
        error "$output: [file size $output] bytes, the limit is $max_bytes"
    }
}

proc datasheet::read_response {path} {
    set data [measure::read_wrdata $path frequency {v(out)} -complex 1 \
        -first 1 -last 1e4 -tolerance 0.01 -min-rows 81]
    set rows {}
    foreach f [dict get $data frequency] magnitude [measure::magnitudes [dict get $data v(out)]] {
        if {$magnitude <= 0} {
            error "$path: zero magnitude at $f Hz"
        }
        lappend rows [list $f [expr {20.0 * log10($magnitude)}]]
    }
    return $rows
}

# The three functions in one range a plot, extracted core solid and model
# dashed
proc datasheet::plot_responses {runs work out} {
    variable corners
    variable colours
    variable functions
    variable ranges
    set bench_dir [file join $runs spec model]
    set written {}
    foreach {range label} $ranges {
        set output [file join $out responses_$range.png]
        set script [preamble $output 960 360]
        append script "\nset multiplot layout 1,3 title \"Responses in range $label, extracted core against the model\" margins 0.06,0.98,0.14,0.80 spacing 0.05,0"
        append script "\nset logscale x\nset xrange \[1:1e4\]\nset yrange \[-80:10\]\nset ytics 20"
        append script "\nset xtics (\"1\" 1, \"10\" 10, \"100\" 100, \"1k\" 1000, \"10k\" 10000)"
        append script "\nset xlabel \"frequency (Hz)\""
        set panel 0
        foreach {short name} $functions {
            set curves {}
            foreach corner $corners {
                foreach {kind dash title} {core 1 "core" model 2 "model"} {
                    set path [file join $bench_dir $corner response_${kind}_${short}_${range}.txt]
                    set data [file join $work response_${kind}_${short}_${range}_$corner.dat]
                    write_rows $data [read_response $path]
                    set key [expr {$panel ? "notitle" : "title \"$title, $corner\""}]
                    lappend curves "\"$data\" using 1:2 with lines dt $dash lw 1.2 lc rgb \"[dict get $colours $corner]\" $key"
                }
            }
            append script "\nset title \"$name\""
            append script "\nset ylabel [expr {$panel ? {""} : {"gain (dB)"}}]"
            append script "\nset key [expr {$panel ? "off" : "bottom left"}]"
            append script "\nplot [join $curves {, }]"
            if {!$panel} {
                append script "\nunset label 99"
            }
            incr panel
        }
        append script "\nunset multiplot"
        run_gnuplot $work responses_$range $script $output
        lappend written $output
    }
    return $written
}

# Model THD against amplitude, with the transistor figure at 100 mV
proc datasheet::plot_thd {records table values_path work out} {
    variable corners
    variable colours
    set transistor [read_values $values_path lp_thd]
    set curves {}
    set marks {}
    foreach corner $corners {
        set data [file join $work thd_model_$corner.dat]
        set rows [read_table [file join $records $corner $table] 2]
        foreach row $rows {
            if {[lindex $row 0] <= 0} {
                error "[file join $records $corner $table]: amplitude [lindex $row 0] mV is not positive"
            }
        }
        write_rows $data $rows
        set colour [dict get $colours $corner]
        lappend curves "\"$data\" using 1:2 with linespoints pt 7 ps 0.5 lw 1.2 lc rgb \"$colour\" title \"model, $corner\""
        if {![dict exists $transistor $corner]} {
            error "$values_path: no lp_thd at $corner"
        }
        set mark [file join $work thd_transistor_$corner.dat]
        write_rows $mark [list [list 100 [dict get $transistor $corner]]]
        lappend marks "\"$mark\" using 1:2 with points pt 6 ps 1.6 lw 1.5 lc rgb \"$colour\" title \"extracted core, $corner\""
    }
    set script [preamble [file join $out thd.png] 640 440]
    append script "
set title \"Low-pass THD at 40 Hz, range H\"
set logscale x
set xrange \[9:330\]
set yrange \[*:-30\]
set xtics (10, 20, 50, 100, 200, 300)
set xlabel \"input amplitude (mV peak)\"
set ylabel \"THD (dB)\"
set key bottom right
set arrow from 10, -40 to 300, -40 nohead lc rgb \"#c00000\" dt 2
set label \"limit\" at 12, -38.5 textcolor rgb \"#c00000\" font \",8\"
plot [join [concat $curves $marks] {, }]"
    run_gnuplot $work thd $script [file join $out thd.png]
    return [list [file join $out thd.png]]
}

# Input-referred noise density of the low-pass output in range H
proc datasheet::plot_noise {runs work out} {
    variable corners
    variable colours
    set bench_dir [file join $runs noise spec noise]
    set curves {}
    foreach corner $corners {
        set path [file join $bench_dir $corner noise_spectrum.txt]
        set data [measure::read_wrdata $path frequency inoise_spectrum -first 1 -last 1e3 -tolerance 0.01 -min-rows 41]
        set rows {}
        foreach f [dict get $data frequency] density [dict get $data inoise_spectrum] {
            if {$density <= 0} {
                error "$path: no noise at $f Hz"
            }
            lappend rows [list $f [expr {$density * 1e6}]]
        }
        set file [file join $work noise_$corner.dat]
        write_rows $file $rows
        lappend curves "\"$file\" using 1:2 with lines lw 1.4 lc rgb \"[dict get $colours $corner]\" title \"$corner\""
    }
    set script [preamble [file join $out noise.png] 640 420]
    append script "
set title \"Input-referred noise, low-pass, range H, extracted core\"
set logscale xy
set xrange \[1:1000\]
set yrange \[1:30\]
set ytics (1, 2, 3, 5, 10, 20, 30)
set xlabel \"frequency (Hz)\"
set ylabel \"noise density (uV/rtHz)\"
set key top right
set object 1 circle at 100, 5 size screen 0.006 fc rgb \"#c00000\" fs solid
set label \"limit at 100 Hz\" at 110, 5.4 textcolor rgb \"#c00000\" font \",8\"
plot [join $curves {, }]"
    run_gnuplot $work noise $script [file join $out noise.png]
    return [list [file join $out noise.png]]
}

# Offset of the mismatch samples at tt
proc datasheet::plot_offset {runs work out} {
    set values [sample_figures [file join $runs offset spec offset] tt vos_mv 30]
    lassign [mean_sigma $values] mean sigma
    set file [file join $work offset.dat]
    write_rows $file [histogram $values 1.0]
    set low [expr {$mean - 3 * $sigma}]
    set high [expr {$mean + 3 * $sigma}]
    set script [preamble [file join $out offset.png] 640 440]
    append script "
set title \"Input-referred offset, 30 mismatch samples at tt\"
set xrange \[-14:14\]
set yrange \[0:*\]
set xtics 2
set xlabel \"offset (mV)\"
set ylabel \"samples in 1 mV\"
set style fill solid 0.5 border lc rgb \"#404040\"
set boxwidth 0.9
set arrow from $mean, graph 0 to $mean, graph 1 nohead front lc rgb \"#000000\" lw 1.5
set arrow from $low, graph 0 to $low, graph 1 nohead front lc rgb \"#1060c0\" dt 2 lw 1.5
set arrow from $high, graph 0 to $high, graph 1 nohead front lc rgb \"#1060c0\" dt 2 lw 1.5
set arrow from -12, graph 0 to -12, graph 1 nohead front lc rgb \"#c00000\" lw 1.5
set arrow from 12, graph 0 to 12, graph 1 nohead front lc rgb \"#c00000\" lw 1.5
set offsets 0, 0, 1, 0
set key below maxrows 2 width 2
set bmargin 6.5
plot \"$file\" using 1:2 with boxes lc rgb \"#8090a0\" title \"samples\", \\
    NaN with lines lc rgb \"#000000\" lw 1.5 title \"[format {mean, %.2f mV} $mean]\", \\
    NaN with lines lc rgb \"#1060c0\" dt 2 lw 1.5 title \"[format {mean and 3 sigma, %.2f and %.2f mV} $low $high]\", \\
    NaN with lines lc rgb \"#c00000\" lw 1.5 title \"limit\""
    run_gnuplot $work offset $script [file join $out offset.png]
    return [list [file join $out offset.png]]
}

# Supply, OUT and the eight reset gates after the 1 ms supply ramp, and in a
# second plot the errors that the bench holds to 2 mV and 10 mV
proc datasheet::plot_startup {runs work out} {
    variable corners
    set bench_dir [file join $runs startup spec startup]
    set gates {xdut.xccii.xota_gla xdut.xccii.xota_gra xdut.xccii.xota_glb xdut.xccii.xota_grb
        xdut.xccii.xota_glc xdut.xccii.xota_grc xdut.xccii.xxbuf_gn xdut.xccii.xzbuf_gn}
    set vectors [list v(vdd) v(out) {*}[lmap gate $gates {string cat v( $gate )}]]
    set ramp_ms 1.0
    set hold_ms 100.0
    set release [expr {$ramp_ms + $hold_ms}]

    # data
    set files {}
    set settles {}
    foreach corner $corners {
        set dir [file join $bench_dir $corner]
        set data [measure::read_wrdata [file join $dir startup_1m.txt] time $vectors -first 0 -last 0.7 -tolerance 1e-3]
        lappend settles [read_figure [file join $dir run.log] settle_ramp_1m]
        set columns [lmap vector $vectors {dict get $data $vector}]
        set finals [lmap column $columns {lindex $column end}]
        set rows {}
        set index 0
        foreach time [dict get $data time] {
            set row [list [expr {$time * 1e3}]]
            set errors {}
            foreach column $columns final $finals {
                set value [lindex $column $index]
                lappend row $value
                lappend errors [expr {($value - $final) * 1e3}]
            }
            set gate_sum 0.0
            foreach error [lrange $errors 2 end] {
                set gate_sum [expr {$gate_sum + abs($error)}]
            }
            lappend rows [concat $row [list [expr {abs([lindex $errors 1])}] $gate_sum]]
            incr index
        }
        set file [file join $work startup_$corner.dat]
        write_rows $file $rows
        lappend files $file
    }

    # levels
    set levels [file join $out startup.png]
    set script [preamble $levels 960 360]
    append script "\nset multiplot layout 1,3 title \"Start-up from a 1 ms supply ramp, extracted core\" margins 0.06,0.98,0.14,0.80 spacing 0.05,0"
    append script "\nset xrange \[0:400\]\nset yrange \[-0.05:0.75\]\nset xlabel \"time (ms)\""
    set panel 0
    foreach corner $corners file $files {
        set curves [list \
            "\"$file\" using 1:2 with lines lw 1.2 lc rgb \"#909090\" title \"VDD\"" \
            "\"$file\" using 1:3 with lines lw 1.6 lc rgb \"#000000\" title \"OUT\""]
        for {set column 4} {$column <= 9} {incr column} {
            set key [expr {$column == 4 ? {title "input gates"} : "notitle"}]
            lappend curves "\"$file\" using 1:$column with lines lw 1 lc rgb \"#1060c0\" $key"
        }
        lappend curves "\"$file\" using 1:10 with lines lw 1 lc rgb \"#20a040\" title \"pull gates\"" \
            "\"$file\" using 1:11 with lines lw 1 lc rgb \"#20a040\" notitle"
        append script "\nset title \"$corner\""
        append script "\nset ylabel [expr {$panel ? {""} : {"V"}}]"
        append script "\nset key [expr {$panel ? "off" : "center right"}]"
        append script "\nset arrow 1 from $release, graph 0 to $release, graph 1 nohead dt 2 lc rgb \"#c06000\""
        append script "\nset label 1 \"SETTLE falls\" at [expr {$release + 6}], graph 0.06 textcolor rgb \"#c06000\" font \",8\""
        append script "\nplot [join $curves {, }]"
        if {!$panel} {
            append script "\nunset label 99"
        }
        incr panel
    }
    append script "\nunset multiplot"
    run_gnuplot $work startup $script $levels

    # settling
    set settling [file join $out startup_settling.png]
    set script [preamble $settling 960 360]
    append script "\nset multiplot layout 1,3 title \"Settling after SETTLE falls, against the final levels\" margins 0.06,0.98,0.14,0.80 spacing 0.05,0"
    append script "\nset xrange \[80:240\]\nset logscale y\nset yrange \[0.001:100\]\nset format y \"%g\"\nset xlabel \"time (ms)\""
    set panel 0
    foreach corner $corners file $files settle $settles {
        set settled [expr {$ramp_ms + $settle}]
        set curves [list \
            "\"$file\" using 1:12 with lines lw 1.6 lc rgb \"#000000\" title \"OUT error\"" \
            "\"$file\" using 1:13 with lines lw 1.2 lc rgb \"#1060c0\" title \"gate errors summed\""]
        append script "\nset title \"$corner, settled [format %.1f $settle] ms after the ramp\""
        append script "\nset ylabel [expr {$panel ? {""} : {"mV"}}]"
        append script "\nset key [expr {$panel ? "off" : "top right"}]"
        append script "\nset arrow 1 from $release, graph 0 to $release, graph 1 nohead dt 2 lc rgb \"#c06000\""
        append script "\nset arrow 2 from $settled, graph 0 to $settled, graph 1 nohead dt 3 lw 1.5 lc rgb \"#000000\""
        append script "\nset arrow 3 from 80, 2 to 240, 2 nohead dt 3 lc rgb \"#000000\""
        append script "\nset arrow 4 from 80, 10 to 240, 10 nohead dt 3 lc rgb \"#1060c0\""
        append script "\nplot [join $curves {, }]"
        if {!$panel} {
            append script "\nunset label 99"
        }
        incr panel
    }
    append script "\nunset multiplot"
    run_gnuplot $work startup_settling $script $settling
    return [list $levels $settling]
}

# MAIN

proc datasheet::main {arguments} {
    set options [dict create --runs build/datasheet --model build/model --records build/reports/model \
        --values build/datasheet/thd/spec/values.csv --work build/datasheet/plots --out doc/plots]
    set plots {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments key]
        if {[string match --* $key]} {
            if {![dict exists $options $key] || ![llength $arguments]} {
                error "unknown option or option without a value: $key"
            }
            set arguments [lassign $arguments value]
            dict set options $key $value
        } elseif {$key in {responses thd noise offset startup}} {
            lappend plots $key
        } else {
            error "unknown plot \"$key\""
        }
    }
    if {![llength $plots]} {
        set plots {responses thd noise offset startup}
    }
    foreach {name key} {runs --runs model --model records --records values --values work --work out --out} {
        set $name [dict get $options $key]
    }
    file mkdir $work $out

    set failed 0
    foreach plot $plots {
        switch -- $plot {
            thd {set command [list plot_thd $records $::thd_table $values $work $out]}
            responses {set command [list plot_responses $model $work $out]}
            default {set command [list plot_$plot $runs $work $out]}
        }
        if {[catch $command message]} {
            puts stderr "datasheet: $plot: $message"
            set failed 1
        } else {
            foreach file $message {
                puts "datasheet: wrote $file ([file size $file] bytes)"
            }
        }
    }
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $::argv} failed]} {
        puts stderr "datasheet: $failed"
        exit 1
    }
    exit $failed
}
