source [file join [file dirname [file normalize [info script]]] .. post measure.tcl]

namespace eval fit {
    namespace export slope limit complex_at unity_gain parameters card

    # In-band and near-DC points of the fit: between the two ranges' centres,
    # and above the gates' corner. Range L is read at a quarter of the band,
    # near its own f0.
    variable band_hz 100.0
    variable band_l_hz 25.0
    variable low_hz 0.1
    variable reference_current 10e-9

    # The fallbacks that the last fit took, each {quantity reason}
    variable fallbacks {}

    # Parameters that both ranges share, because RNG moves only the OTA's
    # tail and not the buffers' limits or the reference; every other
    # parameter has a range-L twin named with the suffix _l
    variable shared {x_source_limit x_sink_limit z_low z_high iref_resistance}
}

# A quantity taken by its default or by a second method, because the first
# could not be used on these results
proc fit::Fallback {quantity reason} {
    variable fallbacks
    lappend fallbacks [list $quantity $reason]
}

# SWEEPS

# Least-squares slope of ys against xs over the points within span of x
proc fit::slope {xs ys x span} {
    measure::CheckSweep slope $xs $ys 3
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach xi $xs yi $ys {
        if {abs($xi - $x) <= $span} {
            incr n
            set sx [expr {$sx + $xi}]
            set sy [expr {$sy + $yi}]
            set sxx [expr {$sxx + $xi * $xi}]
            set sxy [expr {$sxy + $xi * $yi}]
        }
    }
    if {$n < 3} {
        error "slope: $n points within $span of $x, at least 3 needed"
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    return [expr {($n * $sxy - $sx * $sy) / $denominator}]
}

# Where the incremental gain of ys over xs first falls under half its value
# at start, walking from start towards the low or high end. It returns the
# x of that point, interpolated, or the sweep's end when the gain holds
# there, which is then the limit and is noted as a fallback for quantity.
proc fit::limit {xs ys start direction {quantity limit}} {
    measure::CheckSweep limit $xs $ys 3
    if {$direction ni {low high}} {
        error "limit: direction must be low or high, got \"$direction\""
    }
    set count [llength $xs]
    set centre -1
    for {set i 0} {$i < $count - 1} {incr i} {
        if {[lindex $xs $i] <= $start && $start <= [lindex $xs [expr {$i + 1}]]} {
            set centre $i
            break
        }
    }
    if {$centre < 0} {
        error "limit: start $start lies outside the sweep"
    }
    set gains {}
    set middles {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set dx [expr {[lindex $xs [expr {$i + 1}]] - [lindex $xs $i]}]
        lappend gains [expr {([lindex $ys [expr {$i + 1}]] - [lindex $ys $i]) / $dx}]
        lappend middles [expr {([lindex $xs [expr {$i + 1}]] + [lindex $xs $i]) / 2.0}]
    }
    set reference [lindex $gains $centre]
    if {$reference == 0} {
        error "limit: no gain at the start $start"
    }
    set half [expr {$reference / 2.0}]
    set step [expr {$direction eq "high" ? 1 : -1}]
    set previous $centre
    for {set i [expr {$centre + $step}]} {$i >= 0 && $i < $count - 1} {incr i $step} {
        set gain [lindex $gains $i]
        if {$gain / $reference < 0.5} {
            set g0 [lindex $gains $previous]
            set m0 [lindex $middles $previous]
            set m1 [lindex $middles $i]
            return [expr {$m0 + ($m1 - $m0) * ($g0 - $half) / ($g0 - $gain)}]
        }
        set previous $i
    }
    set end [expr {$direction eq "high" ? [lindex $xs end] : [lindex $xs 0]}]
    Fallback $quantity "the gain holds over half its value at [format %.4g $start] out to the sweep's $direction end, so that end ([format %.4g $end]) is taken as the limit"
    return $end
}

# FREQUENCY RESPONSES

# Complex value at f, interpolated against log f
proc fit::complex_at {freqs values f} {
    if {$f <= 0} {
        error "complex_at: frequency must be positive, got $f"
    }
    set logs {}
    set reals {}
    set imags {}
    foreach freq $freqs value $values {
        if {[llength $value] != 2} {
            error "complex_at: \"$value\" is not a complex pair"
        }
        if {$freq <= 0} {
            error "complex_at: sweep frequency $freq is not positive"
        }
        lappend logs [expr {log10($freq)}]
        lassign $value re im
        lappend reals $re
        lappend imags $im
    }
    set x [expr {log10($f)}]
    return [list [measure::interpolate $logs $reals $x] [measure::interpolate $logs $imags $x]]
}

# Unity-gain frequency of a loop gain (the last fall of |T| through 1, on
# log axes) and its phase margin, with 180 degrees of the negative feedback
# taken out as the loop bench does
proc fit::unity_gain {freqs values} {
    measure::CheckResponse unity_gain $freqs $values
    set mags [measure::magnitudes $values]
    set phases [measure::phases $values]
    set found -1
    for {set i [expr {[llength $mags] - 2}]} {$i >= 0} {incr i -1} {
        if {[lindex $mags $i] >= 1.0 && [lindex $mags [expr {$i + 1}]] < 1.0} {
            set found $i
            break
        }
    }
    if {$found < 0} {
        error "unity_gain: |T| never falls through 1 in the sweep"
    }
    set j [expr {$found + 1}]
    set l0 [expr {log10([lindex $mags $found])}]
    set l1 [expr {log10([lindex $mags $j])}]
    set share [expr {$l0 / ($l0 - $l1)}]
    set f0 [expr {log10([lindex $freqs $found])}]
    set f1 [expr {log10([lindex $freqs $j])}]
    set ugf [expr {10 ** ($f0 + $share * ($f1 - $f0))}]
    set p0 [lindex $phases $found]
    set p1 [lindex $phases $j]
    set margin [expr {180.0 + $p0 + $share * ($p1 - $p0)}]
    while {$margin > 180.0} {set margin [expr {$margin - 360.0}]}
    while {$margin <= -180.0} {set margin [expr {$margin + 360.0}]}
    return [list $ugf $margin]
}

# PARAMETERS

proc fit::Magnitude {pair} {
    lassign $pair re im
    return [expr {hypot($re, $im)}]
}

proc fit::Product {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

# The in-band point given, or the default
proc fit::Band {band} {
    variable band_hz
    if {$band eq ""} {
        return $band_hz
    }
    if {![string is double -strict $band] || $band <= 0} {
        error "parameters: the in-band point must be a positive frequency, got \"$band\""
    }
    return $band
}

# An admittance as a conductance near DC in parallel with a series RC that
# meets it at the band: {conductance resistance capacitance}
proc fit::SeriesBranch {terminal freqs admittances {band {}}} {
    set band_hz [Band $band]
    variable low_hz
    set omega [expr {2 * acos(-1.0) * $band_hz}]
    set g0 [lindex [complex_at $freqs $admittances $low_hz] 0]
    if {$g0 < 0} {
        error "parameters: $terminal conductance near DC is negative ($g0)"
    }
    lassign [complex_at $freqs $admittances $band_hz] g b
    set g [expr {$g - $g0}]
    if {$b <= 0} {
        error "parameters: $terminal admittance at $band_hz Hz is not capacitive ($g, $b)"
    }

    # No conductance beyond the DC one leaves a plain capacitance, which
    # the branch carries behind 1 ohm
    if {$g <= 0} {
        Fallback [string tolower $terminal]_series_resistance \
            "the conductance at $band_hz Hz is no more than the one near DC (by [format %.3g $g] S), so the branch is a plain capacitance behind 1 ohm"
        return [list $g0 1.0 [expr {$b / $omega}]]
    }
    set magnitude [expr {$g * $g + $b * $b}]
    set r [expr {$g / $magnitude}]
    set x [expr {-$b / $magnitude}]
    return [list $g0 $r [expr {-1.0 / ($omega * $x)}]]
}

proc fit::Column {data name} {
    if {![dict exists $data $name]} {
        error "no vector \"$name\" in the block bench's results"
    }
    return [dict get $data $name]
}

# The shelf's corner is where alpha first passes half way from its near-DC
# value to its in-band value, between low_hz and band_hz. Where it never
# does, the corner goes to low_hz and not to the band, because the model's
# shelf starts from the DC transfer's alpha, and a corner at the band would
# lift the gates' shelf below low_hz up to the band.
proc fit::ShelfCorner {freqs alphas alpha_low alpha_band {band {}}} {
    set band_hz [Band $band]
    variable low_hz
    if {$alpha_band == $alpha_low} {
        Fallback alpha_corner "alpha has no shelf, [format %.6g $alpha_low] both near DC and in band, so the corner is put at the band, $band_hz Hz"
        return $band_hz
    }
    set previous_f {}
    set previous_share {}
    foreach f $freqs value $alphas {
        if {$f < $low_hz || $f > $band_hz} {
            continue
        }
        set share [expr {([Magnitude $value] - $alpha_low) / ($alpha_band - $alpha_low)}]
        if {$share >= 0.5} {
            if {$previous_f eq ""} {
                Fallback alpha_corner "alpha is already past half its shelf at $f Hz, the first point from $low_hz Hz, so the corner is put there"
                return $f
            }
            set t [expr {(0.5 - $previous_share) / ($share - $previous_share)}]
            return [expr {10 ** (log10($previous_f) + $t * (log10($f) - log10($previous_f)))}]
        }
        set previous_f $f
        set previous_share $share
    }
    Fallback alpha_corner "alpha does not pass half its shelf from $low_hz to $band_hz Hz, so the corner is put at $low_hz Hz and the model holds the band's value over the window"
    return $low_hz
}

# The fit's parameters, its report figures and the fallbacks it took. data
# holds the block benches' results as read_wrdata gives them, under the keys
# follow, xdrive, zdrive, loop (AC) and transfer, xload, zlow, zhigh (DC).
# The small-signal parameters are read at band, by default band_hz.
proc fit::parameters {data supply {band {}}} {
    set band_hz [Band $band]
    variable low_hz
    variable reference_current
    variable fallbacks
    set fallbacks {}
    set pi [expr {acos(-1.0)}]
    set omega [expr {2 * $pi * $band_hz}]
    set mid [expr {$supply / 2.0}]
    foreach key {follow xdrive zdrive loop transfer xload zlow zhigh} {
        if {![dict exists $data $key]} {
            error "parameters: no \"$key\" result"
        }
    }
    set p [dict create]

    # X LOOP
    set loop [dict get $data loop]
    lassign [unity_gain [Column $loop frequency] [Column $loop loop_gain]] ugf margin
    dict set p x_ugf $ugf
    set report [dict create x_pm_deg $margin]

    # X IMPEDANCE
    set xdrive [dict get $data xdrive]
    set x_freqs [Column $xdrive frequency]
    set impedances [Column $xdrive x_impedance]
    set impedance [complex_at $x_freqs $impedances $band_hz]
    lassign $impedance r x
    if {$r <= 0 || $x < 0} {
        error "parameters: X impedance at $band_hz Hz is not a resistance with a rising part ($r, $x)"
    }
    dict set p x_resistance $r
    dict set p x_inductance [expr {$x / $omega}]

    # Z ADMITTANCE, TO X
    # Its conductance is taken near DC; the rest at the band is a capacitance
    # behind a series resistance (the Miller branch).
    set zdrive [dict get $data zdrive]
    set z_freqs [Column $zdrive frequency]
    set z_admittances [Column $zdrive z_admittance]
    lassign [SeriesBranch Z $z_freqs $z_admittances $band_hz] gz rs cz
    dict set p z_conductance $gz
    dict set p z_series_resistance $rs
    dict set p z_capacitance $cz

    # BETA
    # The bench holds Z while X moves, so the Z admittance draws Yz Zx of the
    # X current against it, which is put back here.
    set measured [complex_at $x_freqs [Column $xdrive beta] $band_hz]
    set share [Product [complex_at $z_freqs $z_admittances $band_hz] $impedance]
    set beta [expr {[lindex $measured 0] + [lindex $share 0]}]
    dict set p beta $beta

    # ALPHA
    # alpha belongs to the loop's target, which X follows behind its own
    # impedance: the target is X plus the drop of the X current across it.
    set follow [dict get $data follow]
    set freqs [Column $follow frequency]
    set alphas {}
    foreach f $freqs value [Column $follow alpha] current [Column $follow x_current] {
        lassign [Product [complex_at $x_freqs $impedances $f] $current] drop_re drop_im
        lassign $value re im
        lappend alphas [list [expr {$re + $drop_re}] [expr {$im + $drop_im}]]
    }
    set alpha_low [Magnitude [complex_at $freqs $alphas $low_hz]]
    set alpha_band [expr {[Magnitude [complex_at $freqs $alphas $band_hz]]
                          * sqrt(1 + ($band_hz / $ugf) ** 2)}]
    dict set p alpha_band $alpha_band

    set corner [ShelfCorner $freqs $alphas $alpha_low $alpha_band $band_hz]
    dict set p alpha_corner $corner

    # The zero takes back the share of the loop pole's lag at the band that
    # the gates' feed-forward cancels, after the shelf's own phase.
    lassign [complex_at $freqs $alphas $band_hz] re im
    set lag [expr {-atan2($im, $re)}]
    set shelf_lead [expr {atan($band_hz * $alpha_band / ($corner * $alpha_low)) - atan($band_hz / $corner)}]
    set lead [expr {atan($band_hz / $ugf) - $lag - $shelf_lead}]
    if {$lead > 0} {
        dict set p x_zero [expr {$band_hz / tan($lead)}]
    } else {
        Fallback x_zero "alpha lags at $band_hz Hz by at least the loop pole's own lag after the shelf's phase (lead [format %.3g $lead] rad), so the zero is put out of band at 1e12 Hz"
        dict set p x_zero 1e12
    }

    # Y AND XS ADMITTANCES
    # As at Z, a conductance near DC and a series RC at the band
    foreach {terminal name} {Y y XS xs} {
        lassign [SeriesBranch $terminal $freqs [Column $follow ${name}_admittance] $band_hz] g r c
        dict set p ${name}_conductance $g
        dict set p ${name}_series_resistance $r
        dict set p ${name}_capacitance $c
    }

    # TRANSFER AT DC
    set transfer [dict get $data transfer]
    set ys [Column $transfer v(y)]
    set xvs [Column $transfer v(x)]
    set vx_mid [measure::interpolate $ys $xvs $mid]
    set alpha [slope $ys $xvs $mid [expr {0.02 * $supply}]]
    dict set p alpha $alpha
    dict set p offset [expr {$vx_mid - $mid}]
    set knee_low [limit $ys $xvs $mid low x_low]
    set knee_high [limit $ys $xvs $mid high x_high]
    dict set p x_low [expr {$vx_mid + $alpha * ($knee_low - $mid)}]
    dict set p x_high [expr {$vx_mid + $alpha * ($knee_high - $mid)}]
    dict set p y_current [measure::interpolate $ys [Column $transfer y_current] $mid]
    dict set p supply_current [expr {[measure::interpolate $ys [Column $transfer supply_current] $mid]
                                     - $reference_current}]
    dict set p iref_resistance [expr {[measure::interpolate $ys [Column $transfer v(iref)] $mid]
                                      / $reference_current}]
    set iz [measure::interpolate $ys [Column $transfer z_current] $mid]
    set ix [measure::interpolate $ys [Column $transfer x_current] $mid]
    dict set p z_current [expr {$iz + $gz * ($mid - $vx_mid) - $beta * $ix}]
    if {[dict get $p supply_current] <= 0 || [dict get $p iref_resistance] <= 0} {
        error "parameters: supply current or reference voltage is not positive"
    }

    # CURRENT LIMITS
    # The sweep must drive X out of its current range at both ends, which
    # shows as X leaving its own level by more than 5 % of the supply.
    set xload [dict get $data xload]
    set loads [Column $xload v-sweep]
    set levels [Column $xload v(x)]
    set currents [Column $xload x_current]
    foreach end {0 end} {
        if {abs([lindex $levels $end] - $vx_mid) < 0.05 * $supply} {
            error "parameters: X still holds its level at a load of [lindex $loads $end] V, so no current limit was reached"
        }
    }
    set source [lindex [measure::worst largest $currents] 0]
    set sink [expr {-[lindex [measure::worst smallest $currents] 0]}]
    if {$source <= 0 || $sink <= 0} {
        error "parameters: current limits not of both signs ($source, $sink)"
    }
    dict set p x_source_limit $source
    dict set p x_sink_limit $sink

    # Z SWING
    set low [dict get $data zlow]
    set high [dict get $data zhigh]
    set vz [Column $low v-sweep]
    if {$vz ne [Column $high v-sweep]} {
        error "parameters: the two Z sweeps differ in their points"
    }
    set gains {}
    foreach i1 [Column $low x_current] i2 [Column $high x_current] \
            z1 [Column $low z_current] z2 [Column $high z_current] {
        if {$i1 == $i2} {
            error "parameters: the two Z sweeps have the same X current"
        }
        lappend gains [expr {($z1 - $z2) / ($i1 - $i2)}]
    }
    # Integrate the incremental beta so that limit can walk it like a transfer
    set cumulative [list 0.0]
    set total 0.0
    for {set i 1} {$i < [llength $vz]} {incr i} {
        set step [expr {[lindex $vz $i] - [lindex $vz [expr {$i - 1}]]}]
        set total [expr {$total + $step * ([lindex $gains $i] + [lindex $gains [expr {$i - 1}]]) / 2.0}]
        lappend cumulative $total
    }
    dict set p z_low [limit $vz $cumulative $vx_mid low z_low]
    dict set p z_high [limit $vz $cumulative $vx_mid high z_high]

    dict set report beta_dc [measure::interpolate $vz $gains $vx_mid]
    dict set report alpha_low $alpha_low
    return [list $p $report $fallbacks]
}

# BLOCK RESULTS

# The files that the block benches write: their scale, vectors, whether
# they are complex, and their first point, last point and count. The X load
# and Z sweeps come from limits, which is folder unless given.
proc fit::read_blocks {folder supply {limits {}}} {
    if {$limits eq ""} {
        set limits $folder
    }
    set results [list \
        follow   [list follow.txt frequency {alpha y_admittance xs_admittance x_current} 1 1e-3 1e6 181] \
        xdrive   [list xdrive.txt frequency {x_impedance beta} 1 1e-3 1e6 181] \
        zdrive   [list zdrive.txt frequency {z_admittance} 1 1e-3 1e6 181] \
        loop     [list loop.txt frequency {loop_gain} 1 1 1e6 121] \
        transfer [list transfer.txt v-sweep \
                      {v(y) v(x) y_current x_current z_current supply_current v(iref)} 0 0 $supply 61] \
        xload    [list xload.txt v-sweep {v(x) x_current} 0 0 $supply 25] \
        zlow     [list zswing_low.txt v-sweep {x_current z_current} 0 0 $supply 25] \
        zhigh    [list zswing_high.txt v-sweep {x_current z_current} 0 0 $supply 25]]
    set data [dict create]
    dict for {key spec} $results {
        lassign $spec file scale vectors complex first last rows
        set from [expr {$key in {xload zlow zhigh} ? $limits : $folder}]
        dict set data $key [measure::read_wrdata [file join $from $file] $scale $vectors \
                                -complex $complex -first $first -last $last -min-rows $rows]
    }
    return $data
}

# RANGES

# One card's parameters from each range's fit: range H's whole, and range L's
# own values of every parameter that the ranges do not share
proc fit::ranges {range_h range_l} {
    variable shared
    foreach name $shared {
        if {![dict exists $range_h $name]} {
            error "ranges: no shared $name in range H's fit"
        }
    }
    set merged $range_h
    dict for {name value} $range_h {
        if {$name in $shared} {
            continue
        }
        if {![dict exists $range_l $name]} {
            error "ranges: no $name in range L's fit"
        }
        dict set merged ${name}_l [dict get $range_l $name]
    }
    return $merged
}

# AGREEMENT

# Each quantity of the model against the core in each range, in percent,
# and the worst with its key. Each view is a dict of range to a dict of
# quantity to value; a key is the range alone when one quantity is compared,
# else QUANTITY_RANGE. caller names the procedure in the errors.
proc fit::compare {caller core model quantities} {
    if {[dict size $core] == 0 || [lsort [dict keys $core]] ne [lsort [dict keys $model]]} {
        error "$caller: the views name different ranges ([dict keys $core]; [dict keys $model])"
    }
    set errors [dict create]
    dict for {range figures} $core {
        foreach quantity $quantities {
            set values {}
            foreach view [list $figures [dict get $model $range]] {
                if {[catch {dict get $view $quantity} value]} {
                    error "$caller: no $quantity in range $range"
                }
                if {![regexp $measure::number_pattern $value] || $value <= 0} {
                    error "$caller: $quantity \"$value\" in range $range is not a positive number"
                }
                lappend values $value
            }
            lassign $values reference other
            set key [expr {[llength $quantities] == 1 ? $range : "${quantity}_$range"}]
            dict set errors $key [expr {100.0 * abs($other / $reference - 1.0)}]
        }
    }
    lassign [measure::worst largest [dict values $errors]] worst index
    return [list $worst [lindex [dict keys $errors] $index] $errors]
}

# band-pass f0 of the model against the core; each view is a dict of range
# to f0
proc fit::f0_errors {core model} {
    set views {}
    foreach view [list $core $model] {
        lappend views [dict map {range f0} $view {dict create f0 $f0}]
    }
    fit::compare f0_errors {*}$views f0
}

# high-pass f0, Q and gain of the model against the core
proc fit::response_errors {core model} {
    fit::compare response_errors $core $model {f0 q gain}
}

# band-pass Q and notch depth of the model against the core
proc fit::shape_errors {core model} {
    fit::compare shape_errors $core $model {q notch_depth}
}

# MODEL CARD

proc fit::card {name parameters} {
    set line ".model $name gebq_ccii_va"
    set lines {}
    dict for {key value} $parameters {
        if {![string is double -strict $value]} {
            error "card: $key is \"$value\", not a number"
        }
        append line [format " %s=%.6g" $key $value]
        if {[string length $line] > 72} {
            lappend lines $line
            set line "+"
        }
    }
    if {$line ne "+"} {
        lappend lines $line
    }
    return [join $lines \n]
}
