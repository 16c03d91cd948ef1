namespace eval synth {}

# SWEEPS AND RESPONSES

# Points of an ngspice "dec" sweep from start to stop
proc synth::sweep {start stop per_decade} {
    set count [expr {int(round(log10(double($stop) / $start) * $per_decade))}]
    set freqs {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend freqs [expr {$start * pow(10.0, double($i) / $per_decade)}]
    }
    return $freqs
}

# Ideal second-order response {re im} at f. A notch's floor adds floor * x
# to the numerator's imaginary part, which leaves the minimum exactly at f0
# with |H| = gain * floor * q there.
proc synth::response {function f f0 q gain {floor 0.0}} {
    set x [expr {double($f) / $f0}]
    set dre [expr {1.0 - $x * $x}]
    set dim [expr {$x / $q}]
    switch -- $function {
        lowpass  {set nre $gain;                      set nim 0.0}
        bandpass {set nre 0.0;                        set nim [expr {$gain * $dim}]}
        notch    {set nre [expr {$gain * $dre}];      set nim [expr {$gain * $floor * $x}]}
        highpass {set nre [expr {-$gain * $x * $x}];  set nim 0.0}
        default  {error "synth: unknown function $function"}
    }
    set d2 [expr {$dre * $dre + $dim * $dim}]
    return [list [expr {($nre * $dre + $nim * $dim) / $d2}] \
                 [expr {($nim * $dre - $nre * $dim) / $d2}]]
}

# Response values over freqs. Options:
#   -bump {hz amplitude width}  add amplitude * gain to |H| as a Gaussian in ln f
#   -conjugate 1                flip the sign of every phase
#   -floor e                    a notch's floor, as in response
proc synth::values {function freqs f0 q gain args} {
    set options [dict merge {-bump {} -conjugate 0 -floor 0.0} $args]
    set values {}
    foreach f $freqs {
        lassign [response $function $f $f0 $q $gain [dict get $options -floor]] re im
        if {[dict get $options -bump] ne ""} {
            lassign [dict get $options -bump] hz amplitude width
            set magnitude [expr {hypot($re, $im)}]
            set added [expr {$amplitude * $gain * exp(-pow(log($f / $hz) / $width, 2))}]
            set scale [expr {($magnitude + $added) / $magnitude}]
            set re [expr {$re * $scale}]
            set im [expr {$im * $scale}]
        }
        if {[dict get $options -conjugate]} {
            set im [expr {-$im}]
        }
        lappend values [list $re $im]
    }
    return $values
}

# Floor that puts a notch depth_db below its own gain at the first of freqs
proc synth::notch_floor {freqs f0 q depth_db} {
    set x [expr {[lindex $freqs 0] / $f0}]
    set passband [expr {abs(1.0 - $x * $x) / hypot(1.0 - $x * $x, $x / $q)}]
    expr {$passband * pow(10.0, -$depth_db / 20.0) / $q}
}

# Linear sweep of count points from start to stop
proc synth::linear {start stop count} {
    set freqs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend freqs [expr {$start + ($stop - $start) * $i / ($count - 1.0)}]
    }
    return $freqs
}

# The ac bench's fine sweep of a floored notch: two linear passes of count
# points, each across the two neighbours of the previous least point
proc synth::notch_passes {freqs f0 q gain floor {count 101}} {
    foreach pass {1 2} {
        set values [values notch $freqs $f0 $q $gain -floor $floor]
        set least {}
        set at 0
        set index 0
        foreach value $values {
            set m [expr {hypot([lindex $value 0], [lindex $value 1])}]
            if {$least eq "" || $m < $least} {
                set least $m
                set at $index
            }
            incr index
        }
        set at [expr {min(max($at, 1), [llength $freqs] - 2)}]
        set freqs [linear [lindex $freqs [expr {$at - 1}]] [lindex $freqs [expr {$at + 1}]] $count]
    }
    list $freqs [values notch $freqs $f0 $q $gain -floor $floor]
}

# FILES IN WRDATA FORMAT

proc synth::write_ac {path freqs values {vector v(out)}} {
    set channel [open $path w]
    puts $channel [format " %-15s %-15s %-15s" frequency $vector $vector]
    foreach f $freqs value $values {
        lassign $value re im
        puts $channel [format "% .8e % .8e % .8e " $f $re $im]
    }
    close $channel
}

proc synth::ac_file {path function f0 q gain args} {
    set options [dict merge {-per-decade 100 -start 1.0 -stop 1e4} $args]
    set freqs [sweep [dict get $options -start] [dict get $options -stop] [dict get $options -per-decade]]
    set extra [dict remove $options -per-decade -start -stop]
    write_ac $path $freqs [values $function $freqs $f0 $q $gain {*}$extra]
}

# A tone of amplitude with harmonics given as {order dB phase_degrees ...}
# relative to the fundamental, sampled count times at step from zero
proc synth::tone_file {path freq amplitude harmonics step count {offset 0.0} {vector v(out)}} {
    set pi [expr {acos(-1.0)}]
    set channel [open $path w]
    puts $channel [format " %-15s %-15s" time $vector]
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * $step}]
        set x [expr {$offset + $amplitude * sin(2.0 * $pi * $freq * $t)}]
        foreach {order db phase} $harmonics {
            set x [expr {$x + $amplitude * pow(10.0, $db / 20.0)
                         * sin(2.0 * $pi * $order * $freq * $t + $phase * $pi / 180.0)}]
        }
        puts $channel [format "% .8e % .8e " $t $x]
    }
    close $channel
}

# A tone whose harmonics change in sections given as {until harmonics ...},
# each section holding the samples before its until time
proc synth::sectioned_tone_file {path freq amplitude sections step count {vector v(out)}} {
    set pi [expr {acos(-1.0)}]
    set channel [open $path w]
    puts $channel [format " %-15s %-15s" time $vector]
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * $step}]
        set harmonics [lindex $sections end]
        foreach {until section} $sections {
            if {$t < $until - 0.5 * $step} {
                set harmonics $section
                break
            }
        }
        set x [expr {$amplitude * sin(2.0 * $pi * $freq * $t)}]
        foreach {order db phase} $harmonics {
            set x [expr {$x + $amplitude * pow(10.0, $db / 20.0)
                         * sin(2.0 * $pi * $order * $freq * $t + $phase * $pi / 180.0)}]
        }
        puts $channel [format "% .8e % .8e " $t $x]
    }
    close $channel
}

# DAMAGED COPIES

# Keep the header and rows, then half of the next row without its newline
proc synth::cut_in_row {source path rows} {
    set lines [split [string trimright [read_text $source] \n] \n]
    set kept [lrange $lines 0 $rows]
    set partial [lindex $lines [expr {$rows + 1}]]
    write_text $path "[join $kept \n]\n[string range $partial 0 [expr {[string length $partial] / 2}]]"
}

proc synth::cut_after_row {source path rows} {
    set lines [split [string trimright [read_text $source] \n] \n]
    write_text $path "[join [lrange $lines 0 $rows] \n]\n"
}

# Replace the field-th field of data row row by text
proc synth::garble {source path row field text} {
    set lines [split [string trimright [read_text $source] \n] \n]
    set fields [regexp -all -inline {\S+} [lindex $lines $row]]
    lset fields $field $text
    lset lines $row " [join $fields {  }] "
    write_text $path "[join $lines \n]\n"
}

proc synth::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc synth::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SCRATCH FOLDERS

proc synth::scratch_dir {label} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set serial 0
    while {[file exists [set path [file join $base "gebq-$label-[pid]-$serial"]]]} {
        incr serial
    }
    file mkdir $path
    return $path
}

# Two sections in cascade, each {f0 q gain}: the product of their responses
proc synth::cascade {function freqs sections} {
    set values {}
    foreach f $freqs {
        set re 1.0
        set im 0.0
        foreach section $sections {
            lassign $section f0 q gain
            lassign [response $function $f $f0 $q $gain] a b
            set next [expr {$re * $a - $im * $b}]
            set im [expr {$re * $b + $im * $a}]
            set re $next
        }
        lappend values [list $re $im]
    }
    return $values
}
