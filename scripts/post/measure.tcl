namespace eval measure {
    namespace export read_wrdata magnitudes phases interpolate lowpass bandpass notch highpass \
        notch_depth ideal_magnitude response_error cascade_error worst harmonic_amplitudes thd

    # Plain decimal or exponent form only, so nan, inf and hex are refused
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# RESULT FILES

# The figures of a post script's log, one "name = number" a line. Every line
# must be a figure, because a post script writes nothing else there and
# anything more is an error message or a cut line.
proc measure::read_figures {path} {
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        error "$path: cannot read ($message)"
    }
    if {[string trim $text] eq ""} {
        error "$path: file is empty"
    }
    set figures [dict create]
    set line_number 0
    foreach line [split [string trimright $text \n] \n] {
        incr line_number
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]
                || ![regexp $measure::number_pattern $value]} {
            error "$path: line $line_number is not a figure: \"$line\""
        }
        if {[dict exists $figures $name]} {
            error "$path: line $line_number gives $name a second time"
        }
        dict set figures $name $value
    }
    return $figures
}

# The frequency and complex v(out) columns of an ac wrdata file, as a list
proc measure::read_response {path args} {
    set data [read_wrdata $path frequency {v(out)} -complex 1 {*}$args]
    list [dict get $data frequency] [dict get $data v(out)]
}

proc measure::read_wrdata {path scale vectors args} {
    variable number_pattern

    set options [dict create -complex 0 -first {} -last {} -tolerance 1e-6 -min-rows 2]
    if {[llength $args] % 2} {
        error "read_wrdata: options must come in pairs, got \"$args\""
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "read_wrdata: unknown option \"$key\""
        }
        dict set options $key $value
    }
    set complex [dict get $options -complex]
    set first [dict get $options -first]
    set last [dict get $options -last]
    set tolerance [dict get $options -tolerance]
    set min_rows [dict get $options -min-rows]
    if {![string is boolean -strict $complex]} {
        error "read_wrdata: -complex must be a boolean, got \"$complex\""
    }
    foreach {name value} [list -first $first -last $last] {
        if {$value ne "" && ![string is double -strict $value]} {
            error "read_wrdata: $name must be a number, got \"$value\""
        }
    }
    if {![string is double -strict $tolerance] || $tolerance < 0} {
        error "read_wrdata: -tolerance must be a number of at least 0, got \"$tolerance\""
    }
    if {![string is integer -strict $min_rows] || $min_rows < 1} {
        error "read_wrdata: -min-rows must be a positive integer, got \"$min_rows\""
    }
    if {![llength $vectors]} {
        error "read_wrdata: no vectors named"
    }

    # Read
    if {![file exists $path]} {
        error "$path: file not found"
    }
    if {![file isfile $path]} {
        error "$path: not a regular file"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        error "$path: cannot read ($message)"
    }
    set lines [split $text \n]
    while {[llength $lines] && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {![llength $lines]} {
        error "$path: file is empty"
    }

    # Header
    set expected [list $scale]
    foreach vector $vectors {
        lappend expected $vector
        if {$complex} {
            lappend expected $vector
        }
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] && [regexp $number_pattern [lindex $header 0]]} {
        error "$path: header line missing, line 1 holds numbers"
    }
    if {$header ne $expected} {
        error "$path: header names \"$header\", expected \"$expected\""
    }
    set columns [llength $expected]

    # Rows
    set table [lrepeat $columns {}]
    set line_number 1
    set previous {}
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            error "$path: line $line_number is blank inside the data"
        }
        if {[llength $fields] != $columns} {
            error "$path: line $line_number has [llength $fields] fields, the header has $columns (truncated or garbled row)"
        }
        foreach field $fields {
            if {![regexp $number_pattern $field]} {
                error "$path: line $line_number holds \"$field\", which is not a number"
            }
        }
        set value [expr {double([lindex $fields 0])}]
        if {$previous ne "" && $value <= $previous} {
            error "$path: line $line_number has $scale $value, not above the previous $previous"
        }
        set previous $value
        set column 0
        foreach field $fields {
            lset table $column end+1 [expr {double($field)}]
            incr column
        }
    }

    # Extent
    set rows [llength [lindex $table 0]]
    if {$rows < $min_rows} {
        error "$path: $rows data rows, at least $min_rows needed"
    }
    set scale_values [lindex $table 0]
    foreach {name demanded actual} [list first $first [lindex $scale_values 0] \
                                        last $last [lindex $scale_values end]] {
        if {$demanded eq ""} {
            continue
        }
        if {abs($actual - $demanded) > $tolerance * abs($demanded)} {
            error "$path: $name $scale is $actual, expected $demanded (file cut short or wrong sweep)"
        }
    }

    set result [dict create $scale $scale_values]
    set column 1
    foreach vector $vectors {
        if {$complex} {
            set pairs {}
            foreach re [lindex $table $column] im [lindex $table [expr {$column + 1}]] {
                lappend pairs [list $re $im]
            }
            dict set result $vector $pairs
            incr column 2
        } else {
            dict set result $vector [lindex $table $column]
            incr column
        }
    }
    return $result
}

# COMPLEX VALUES

proc measure::magnitudes {values} {
    set result {}
    foreach value $values {
        lassign $value re im
        lappend result [expr {hypot($re, $im)}]
    }
    return $result
}

# Phase in degrees, unwrapped so that no step between points exceeds 180
proc measure::phases {values} {
    set pi [expr {acos(-1.0)}]
    set result {}
    set offset 0.0
    set previous {}
    foreach value $values {
        lassign $value re im
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            set phase [expr {$phase + $offset}]
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
                set offset [expr {$offset - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
                set offset [expr {$offset + 360.0}]
            }
        }
        lappend result $phase
        set previous $phase
    }
    return $result
}

# INTERPOLATION

# xs and ys must pair up as numbers, with xs rising strictly over at least
# minimum points
proc measure::CheckSweep {caller xs ys {minimum 2}} {
    variable number_pattern
    if {[llength $xs] != [llength $ys]} {
        error "$caller: [llength $xs] points against [llength $ys] values"
    }
    if {[llength $xs] < $minimum} {
        error "$caller: [llength $xs] points, at least $minimum needed"
    }
    set previous {}
    foreach x $xs y $ys {
        if {![regexp $number_pattern $x] || ![regexp $number_pattern $y]} {
            error "$caller: point \"$x $y\" is not a pair of numbers"
        }
        if {$previous ne "" && $x <= $previous} {
            error "$caller: sweep must rise strictly, got $x after $previous"
        }
        set previous $x
    }
}

# Value of ys at x on a straight line between the points around it, which
# must lie inside the sweep
proc measure::interpolate {xs ys x} {
    CheckSweep interpolate $xs $ys
    if {![string is double -strict $x]} {
        error "interpolate: \"$x\" is not a number"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "interpolate: $x lies outside the sweep [lindex $xs 0] to [lindex $xs end]"
    }
    set i [lsearch -sorted -real -bisect $xs $x]
    if {$i == [llength $xs] - 1} {
        return [lindex $ys end]
    }
    set x0 [lindex $xs $i]
    set x1 [lindex $xs [expr {$i + 1}]]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys [expr {$i + 1}]]
    return [expr {$y0 + ($y1 - $y0) * double($x - $x0) / ($x1 - $x0)}]
}

proc measure::CheckResponse {function freqs values} {
    if {[llength $freqs] != [llength $values]} {
        error "$function: [llength $freqs] frequencies but [llength $values] values"
    }
    if {[llength $freqs] < 3} {
        error "$function: [llength $freqs] points, at least 3 needed"
    }
    set previous 0.0
    foreach f $freqs {
        if {![string is double -strict $f] || $f <= $previous} {
            error "$function: frequencies must be positive and strictly increasing, got $f after $previous"
        }
        set previous $f
    }
    foreach value $values {
        if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]]
                || ![string is double -strict [lindex $value 1]]} {
            error "$function: \"$value\" is not a complex value {re im}"
        }
    }
}

proc measure::CheckOrder {function order} {
    if {$order ni {1 2}} {
        error "$function: order must be 1 or 2 sections, got \"$order\""
    }
}

# Vertex of the parabola through three points around index, in ln f
proc measure::Vertex {freqs ys index kind} {
    set x0 [expr {log([lindex $freqs [expr {$index - 1}]])}]
    set x1 [expr {log([lindex $freqs $index])}]
    set x2 [expr {log([lindex $freqs [expr {$index + 1}]])}]
    set y0 [lindex $ys [expr {$index - 1}]]
    set y1 [lindex $ys $index]
    set y2 [lindex $ys [expr {$index + 1}]]
    set h0 [expr {$x0 - $x1}]
    set h2 [expr {$x2 - $x1}]
    set a [expr {(($y2 - $y1) / $h2 - ($y0 - $y1) / $h0) / ($h2 - $h0)}]
    set b [expr {($y2 - $y1) / $h2 - $a * $h2}]
    if {($kind eq "max" && $a >= 0) || ($kind eq "min" && $a <= 0)} {
        return [list [lindex $freqs $index] $y1]
    }
    set u [expr {-$b / (2.0 * $a)}]
    return [list [expr {exp($x1 + $u)}] [expr {$y1 - $b * $b / (4.0 * $a)}]]
}

# Quadratic through three points, evaluated at x
proc measure::Quadratic {xs ys x} {
    lassign $xs x0 x1 x2
    lassign $ys y0 y1 y2
    expr {$y0 * ($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2))
          + $y1 * ($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2))
          + $y2 * ($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}
}

# Root of the quadratic at target between the first two points, which
# bracket it, by a fixed count of bisections
proc measure::Solve {xs ys target} {
    set low [lindex $xs 0]
    set high [lindex $xs 1]
    set sign [expr {[lindex $ys 0] - $target}]
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set x [expr {0.5 * ($low + $high)}]
        if {([Quadratic $xs $ys $x] - $target) * $sign > 0} {
            set low $x
        } else {
            set high $x
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Indices inside, outside and one more outward of a crossing between
# inside and outside, or one more inward where the sweep ends
proc measure::Triple {count inside outside} {
    set step [expr {$outside - $inside}]
    set further [expr {$outside + $step}]
    if {$further < 0 || $further >= $count} {
        set further [expr {$inside - $step}]
    }
    return [list $inside $outside $further]
}

proc measure::Column {values indices {transform {}}} {
    set result {}
    foreach index $indices {
        set value [lindex $values $index]
        switch -- $transform {
            log     {lappend result [expr {log($value)}]}
            square  {lappend result [expr {$value * $value}]}
            default {lappend result $value}
        }
    }
    return $result
}

# Walk from start by step until |H| passes level, then solve a quadratic
# in |H|^2 over ln f. Returns {} when the crossing is not inside the sweep.
proc measure::Edge {freqs mags start step level} {
    set above [expr {[lindex $mags $start] > $level}]
    set count [llength $mags]
    for {set i [expr {$start + $step}]} {$i >= 0 && $i < $count} {incr i $step} {
        set m [lindex $mags $i]
        if {($above && $m <= $level) || (!$above && $m >= $level)} {
            set indices [Triple $count [expr {$i - $step}] $i]
            set x [Solve [Column $freqs $indices log] [Column $mags $indices square] \
                       [expr {$level * $level}]]
            set f [expr {exp($x)}]
            if {$f <= [lindex $freqs 0] || $f >= [lindex $freqs end]} {
                return {}
            }
            return $f
        }
    }
    return {}
}

# SECOND-ORDER FIGURES

# Both -3 dB points around index, or an error naming the caller
proc measure::Edges {caller freqs mags index level} {
    set f1 [Edge $freqs $mags $index -1 $level]
    set f2 [Edge $freqs $mags $index 1 $level]
    if {$f1 eq ""} {
        error "$caller: lower -3 dB point lies at or below the sweep start ([lindex $freqs 0] Hz)"
    }
    if {$f2 eq ""} {
        error "$caller: upper -3 dB point lies at or above the sweep end ([lindex $freqs end] Hz)"
    }
    return [list $f1 $f2]
}

proc measure::bandpass {freqs values} {
    CheckResponse bandpass $freqs $values
    set mags [magnitudes $values]
    lassign [worst largest $mags] peak index
    if {$index == 0 || $index == [llength $mags] - 1} {
        error "bandpass: peak |H| lies at the sweep end ([lindex $freqs $index] Hz)"
    }
    lassign [Vertex $freqs $mags $index max] f0 gain
    lassign [Edges bandpass $freqs $mags $index [expr {$gain / sqrt(2.0)}]] f1 f2
    return [dict create f0 $f0 q [expr {$f0 / ($f2 - $f1)}] gain $gain f1 $f1 f2 $f2]
}

# order is the number of second-order sections in cascade, each of which
# turns the phase by 90 degrees at its f0; Q is then |H(f0)| over the gain
proc measure::lowpass {freqs values {order 1}} {
    CheckResponse lowpass $freqs $values
    CheckOrder lowpass $order
    set mags [magnitudes $values]
    set phases [phases $values]
    set gain [lindex $mags 0]
    if {$gain <= 0} {
        error "lowpass: |H| is zero at the lowest frequency"
    }

    # Snap the reference to the DC phase (0 or 180) of a real network. At
    # 1 Hz the phase of range L already lags by about 1.7 degrees, which
    # would move f0 by 1.6 % if taken as the reference.
    set reference [expr {round([lindex $phases 0] / 180.0) * 180.0}]
    set target [expr {$reference - 90.0 * $order}]

    set count [llength $phases]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $phases $i] <= $target} {
            break
        }
    }
    if {$i == $count} {
        error "lowpass: phase never turns by -[expr {90 * $order}] degrees within the sweep (last turn [format %.3g [expr {[lindex $phases end] - $reference}]] degrees)"
    }
    # Interpolate the phase on a straight line, because it is odd about f0
    # in ln f and a quadratic through uneven neighbours does worse
    set indices [Triple $count [expr {$i - 1}] $i]
    set xs [Column $freqs $indices log]
    lassign [Column $phases $indices] pa pb
    lassign $xs xa xb
    set x [expr {$xa + ($target - $pa) / ($pb - $pa) * ($xb - $xa)}]
    set f0 [expr {exp($x)}]
    set magnitude [Quadratic $xs [Column $mags $indices] $x]
    return [dict create f0 $f0 q [expr {$magnitude / $gain}] gain $gain]
}

proc measure::notch {freqs values} {
    CheckResponse notch $freqs $values
    set mags [magnitudes $values]
    set gain [lindex $mags 0]
    if {$gain <= 0} {
        error "notch: |H| is zero at the lowest frequency"
    }
    lassign [worst smallest $mags] least index
    if {$index == 0 || $index == [llength $mags] - 1} {
        error "notch: minimum |H| lies at the sweep end ([lindex $freqs $index] Hz)"
    }

    # Fit |H|^2, not |H|, because |H| has a V-shaped floor at the zero
    set powers {}
    foreach m $mags {
        lappend powers [expr {$m * $m}]
    }
    lassign [Vertex $freqs $powers $index min] f0 power
    set depth [expr {sqrt(max($power, 0.0))}]

    lassign [Edges notch $freqs $mags $index [expr {$gain / sqrt(2.0)}]] f1 f2
    return [dict create f0 $f0 q [expr {$f0 / ($f2 - $f1)}] gain $gain f1 $f1 f2 $f2 depth $depth]
}

proc measure::highpass {freqs values {order 1}} {
    CheckResponse highpass $freqs $values
    CheckOrder highpass $order
    set mags [magnitudes $values]
    set phases [phases $values]
    set gain [lindex $mags end]
    if {$gain <= 0} {
        error "highpass: |H| is zero at the highest frequency"
    }

    # Mirror of the low-pass: the reference is the phase at the top of the
    # sweep snapped to 0 or 180, and f0 lies where it has turned by +90
    set reference [expr {round([lindex $phases end] / 180.0) * 180.0}]
    set target [expr {$reference + 90.0 * $order}]

    set count [llength $phases]
    for {set i [expr {$count - 2}]} {$i >= 0} {incr i -1} {
        if {[lindex $phases $i] >= $target} {
            break
        }
    }
    if {$i < 0} {
        error "highpass: phase never turns by +[expr {90 * $order}] degrees within the sweep (last turn [format %.3g [expr {[lindex $phases 0] - $reference}]] degrees)"
    }
    set indices [Triple $count [expr {$i + 1}] $i]
    set xs [Column $freqs $indices log]
    lassign [Column $phases $indices] pa pb
    lassign $xs xa xb
    set x [expr {$xa + ($target - $pa) / ($pb - $pa) * ($xb - $xa)}]
    set f0 [expr {exp($x)}]
    set magnitude [Quadratic $xs [Column $mags $indices] $x]
    return [dict create f0 $f0 q [expr {$magnitude / $gain}] gain $gain]
}

# NOTCH DEPTH

# Depth in dB of the notch below its own gain, from the coarse sweep and a
# fine sweep that lies between the coarse least point's two neighbours. The
# floor is the least fine sample, and both its neighbours must lie within
# resolution_db of it, so that on a parabola the true floor lies at most an
# eighth of that below it. A fitted vertex is not used, because the solver's
# noise of a few parts per million tilts a parabola through points that
# close together.
proc measure::notch_depth {coarse_freqs coarse_values fine_freqs fine_values {resolution_db 0.01}} {
    set gain [dict get [notch $coarse_freqs $coarse_values] gain]
    CheckResponse notch_depth $fine_freqs $fine_values
    if {![string is double -strict $resolution_db] || $resolution_db <= 0} {
        error "notch_depth: resolution must be a positive number of dB, got \"$resolution_db\""
    }

    # Placement against the coarse minimum
    lassign [worst smallest [magnitudes $coarse_values]] coarse_least index
    set below [lindex $coarse_freqs [expr {$index - 1}]]
    set above [lindex $coarse_freqs [expr {$index + 1}]]
    set first [lindex $fine_freqs 0]
    set last [lindex $fine_freqs end]
    set slack 1e-9
    if {$first < $below * (1.0 - $slack) || $last > $above * (1.0 + $slack)} {
        error "notch_depth: fine sweep $first to $last Hz lies outside the coarse minimum's neighbours $below to $above Hz"
    }

    # Floor
    set mags [magnitudes $fine_values]
    lassign [worst smallest $mags] floor index
    if {$floor <= 0} {
        error "notch_depth: |H| is zero at [lindex $fine_freqs $index] Hz"
    }
    set last [expr {[llength $mags] - 1}]
    if {$index == 0 || $index == $last} {
        # A last pass about a shallow notch can be flatter than the solver's
        # noise, which then puts its least point at an end. Such a sweep is
        # taken as read when all of it lies within the resolution of the floor.
        set highest [lindex [worst largest $mags] 0]
        if {20.0 * log10($highest / $floor) > $resolution_db} {
            error "notch_depth: minimum |H| lies at the fine sweep's end ([lindex $fine_freqs $index] Hz)"
        }
    }
    if {$floor > 1.01 * $coarse_least} {
        error "notch_depth: fine minimum |H| $floor lies above the coarse one $coarse_least"
    }
    set hz [lindex $fine_freqs $index]
    foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
        if {$neighbour < 0 || $neighbour > $last} {
            continue
        }
        set excess [expr {20.0 * log10([lindex $mags $neighbour] / $floor)}]
        if {$excess > $resolution_db} {
            error "notch_depth: fine step too coarse, a neighbour of the minimum at $hz Hz lies [format %.3g $excess] dB above it, more than $resolution_db dB"
        }
    }
    return [dict create depth [expr {20.0 * log10($gain / $floor)}] hz $hz floor $floor gain $gain]
}

# RESPONSE ERROR

proc measure::ideal_magnitude {function f f0 q gain} {
    set x [expr {double($f) / $f0}]
    set re [expr {1.0 - $x * $x}]
    set im [expr {$x / $q}]
    set denominator [expr {hypot($re, $im)}]
    switch -- $function {
        lowpass  {return [expr {abs($gain) / $denominator}]}
        bandpass {return [expr {abs($gain) * $im / $denominator}]}
        notch    {return [expr {abs($gain) * abs($re) / $denominator}]}
        highpass {return [expr {abs($gain) * $x * $x / $denominator}]}
        default  {error "ideal_magnitude: unknown function \"$function\", expected lowpass, bandpass, notch or highpass"}
    }
}

# Worst deviation from the ideal over f0/10 to 10 f0, in percent of gain
proc measure::response_error {function freqs values f0 q gain} {
    SectionsError response_error $function $freqs $values [list [dict create f0 $f0 q $q gain $gain]]
}

# The same for second-order sections in cascade, each a dict of f0, q and
# gain: the ideal is the product of the sections' ideals, the reference gain
# the product of their gains, and the window runs from the lowest f0 over 10
# to ten times the highest
proc measure::cascade_error {function freqs values sections} {
    if {![llength $sections]} {
        error "cascade_error: no sections"
    }
    SectionsError cascade_error $function $freqs $values $sections
}

proc measure::SectionsError {caller function freqs values sections} {
    if {$function ni {lowpass bandpass notch highpass}} {
        error "$caller: unknown function \"$function\", expected lowpass, bandpass, notch or highpass"
    }
    CheckResponse $function $freqs $values
    set gain 1.0
    set low {}
    set high {}
    foreach section $sections {
        foreach name {f0 q gain} {
            set value {}
            if {[dict exists $section $name]} {
                set value [dict get $section $name]
            }
            if {![string is double -strict $value] || $value <= 0} {
                error "$caller: $name must be a positive number, got \"$value\""
            }
        }
        set gain [expr {$gain * [dict get $section gain]}]
        set f0 [dict get $section f0]
        if {$low eq "" || $f0 / 10.0 < $low} {
            set low [expr {$f0 / 10.0}]
        }
        if {$high eq "" || $f0 * 10.0 > $high} {
            set high [expr {$f0 * 10.0}]
        }
    }

    set slack 1e-9
    if {$low < [lindex $freqs 0] * (1.0 - $slack) || $high > [lindex $freqs end] * (1.0 + $slack)} {
        error "$caller: window $low to $high Hz runs beyond the sweep [lindex $freqs 0] to [lindex $freqs end] Hz"
    }

    set errors {}
    set window {}
    foreach f $freqs m [magnitudes $values] {
        if {$f < $low * (1.0 - $slack) || $f > $high * (1.0 + $slack)} {
            continue
        }
        set ideal 1.0
        foreach section $sections {
            set ideal [expr {$ideal * [ideal_magnitude $function $f [dict get $section f0] \
                [dict get $section q] [dict get $section gain]]}]
        }
        lappend errors [expr {abs($m - $ideal) / $gain * 100.0}]
        lappend window $f
    }
    if {[llength $errors] < 2} {
        error "$caller: [llength $errors] points between $low and $high Hz, at least 2 needed"
    }
    lassign [worst largest $errors] pct index
    return [dict create pct $pct hz [lindex $window $index]]
}

# WORST OF

# Returns the extreme value and its index, the first one on a tie
proc measure::worst {mode values} {
    variable number_pattern
    if {$mode ni {largest smallest}} {
        error "worst: mode must be largest or smallest, got \"$mode\""
    }
    if {![llength $values]} {
        error "worst: empty list"
    }
    set best {}
    set best_index -1
    set index 0
    foreach value $values {
        if {![regexp $number_pattern $value]} {
            error "worst: element $index \"$value\" is not a number"
        }
        if {$best_index < 0 || ($mode eq "largest" && $value > $best)
                || ($mode eq "smallest" && $value < $best)} {
            set best $value
            set best_index $index
        }
        incr index
    }
    return [list $best $best_index]
}

# HARMONIC DISTORTION

# Amplitudes of harmonics 1 to count over the last periods whole periods.
# The window start falls between samples in general, so the first partial
# step is interpolated and the Fourier integrals use the trapezoid rule,
# which keeps a pure tone below -100 dB for any step.
proc measure::harmonic_amplitudes {times values freq periods {count 9} {tolerance 1e-3}} {
    if {![string is double -strict $freq] || $freq <= 0} {
        error "thd: tone frequency must be a positive number, got \"$freq\""
    }
    if {![string is integer -strict $periods] || $periods < 2} {
        error "thd: period count must be an integer of at least 2, got \"$periods\""
    }
    if {![string is integer -strict $count] || $count < 2} {
        error "thd: harmonic count must be an integer of at least 2, got \"$count\""
    }
    set n [llength $times]
    if {$n != [llength $values]} {
        error "thd: $n times but [llength $values] values"
    }
    if {$n < 3} {
        error "thd: $n samples, at least 3 needed"
    }

    # Uniform step
    set start [lindex $times 0]
    set stop [lindex $times end]
    set step [expr {($stop - $start) / ($n - 1)}]
    if {$step <= 0} {
        error "thd: time does not increase"
    }
    set previous $start
    foreach t [lrange $times 1 end] {
        if {abs(($t - $previous) - $step) > $tolerance * $step} {
            error "thd: step is not uniform, [expr {$t - $previous}] s at $t s against a mean of $step s"
        }
        set previous $t
    }
    set nyquist [expr {0.5 / $step}]
    if {$count * $freq >= $nyquist} {
        error "thd: harmonic $count at [expr {$count * $freq}] Hz lies above the Nyquist frequency $nyquist Hz"
    }

    # Window of whole periods
    set span [expr {double($periods) / $freq}]
    set window_start [expr {$stop - $span}]
    if {$window_start < $start - $tolerance * $step} {
        error "thd: record holds [format %.3f [expr {($stop - $start) * $freq}]] periods of $freq Hz, fewer than $periods"
    }
    set first [expr {int(ceil(($window_start - $start) / $step - $tolerance))}]
    set first [expr {max($first, 0)}]
    set offsets {}
    set samples {}
    set t_first [lindex $times $first]
    if {$t_first - $window_start > $tolerance * $step} {
        set ta [lindex $times [expr {$first - 1}]]
        set xa [lindex $values [expr {$first - 1}]]
        set xb [lindex $values $first]
        lappend offsets 0.0
        lappend samples [expr {$xa + ($xb - $xa) * ($window_start - $ta) / $step}]
    }
    foreach t [lrange $times $first end] x [lrange $values $first end] {
        lappend offsets [expr {$t - $window_start}]
        lappend samples $x
    }

    # Trapezoid Fourier sums
    set pi [expr {acos(-1.0)}]
    set amplitudes {}
    for {set k 1} {$k <= $count} {incr k} {
        set w [expr {2.0 * $pi * $k * $freq}]
        set sum_cos 0.0
        set sum_sin 0.0
        set previous_t {}
        foreach t $offsets x $samples {
            set c [expr {$x * cos($w * $t)}]
            set s [expr {$x * sin($w * $t)}]
            if {$previous_t ne ""} {
                set h [expr {$t - $previous_t}]
                set sum_cos [expr {$sum_cos + 0.5 * $h * ($c + $previous_c)}]
                set sum_sin [expr {$sum_sin + 0.5 * $h * ($s + $previous_s)}]
            }
            set previous_t $t
            set previous_c $c
            set previous_s $s
        }
        lappend amplitudes [expr {2.0 / $span * hypot($sum_cos, $sum_sin)}]
    }
    return $amplitudes
}

proc measure::thd {times values freq periods {count 9} {tolerance 1e-3}} {
    set amplitudes [harmonic_amplitudes $times $values $freq $periods $count $tolerance]
    set fundamental [lindex $amplitudes 0]
    set power 0.0
    foreach a [lrange $amplitudes 1 end] {
        set power [expr {$power + $a * $a}]
    }
    if {$fundamental <= 0} {
        error "thd: no fundamental at $freq Hz"
    }
    if {$power <= 0} {
        error "thd: harmonics 2 to $count are exactly zero, THD is undefined"
    }
    return [expr {20.0 * log10(sqrt($power) / $fundamental)}]
}

package provide measure 1.0
