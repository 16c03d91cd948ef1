# Block-bench results of a conveyor with known parameters, in the wrdata form
# that the block benches write

namespace eval synth {
    variable known {
        alpha 0.995 alpha_band 1.004 alpha_corner 2.0 x_ugf 4000.0 x_zero 7000.0 x_pm_deg 60.0
        x_resistance 1e5 x_inductance 800.0 offset -0.002 x_low 0.02 x_high 0.57
        x_source_limit 1.8e-9 x_sink_limit 1.4e-9 beta 1.003 z_current 5e-12
        z_conductance 2e-10 z_capacitance 7e-12 z_series_resistance 2e7
        z_low 0.03 z_high 0.56 y_current -3e-13 y_conductance 3e-11
        y_capacitance 5e-13 y_series_resistance 3e8 xs_conductance 3.4e-11
        xs_capacitance 5.6e-13 xs_series_resistance 2.7e8 iref_resistance 3.5e7
        supply_current 6.2e-8
    }
    variable supply 0.6
    variable r1 5.17e7
    variable c1 2e-11
}

proc synth::clamp {value low high} {
    return [expr {min(max($value, $low), $high)}]
}

# Complex helpers on {re im} pairs
proc synth::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc synth::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc synth::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc synth::write {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.8e $value]
        }
        puts $channel " [join $fields {  }]"
    }
    close $channel
}

proc synth::frequencies {first last per_decade} {
    set result {}
    set count [expr {int(round(log10($last / $first) * $per_decade))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend result [expr {$first * 10 ** (double($i) / $per_decade)}]
    }
    return $result
}

proc synth::sweep {points} {
    variable supply
    set result {}
    for {set i 0} {$i <= $points} {incr i} {
        lappend result [expr {$supply * $i / $points}]
    }
    return $result
}

# A conductance beside a series RC
proc synth::branch {w conductance resistance capacitance} {
    set y [cdiv {1 0} [list $resistance [expr {-1.0 / ($w * $capacitance)}]]]
    return [list [expr {$conductance + [lindex $y 0]}] [lindex $y 1]]
}

# Writes the eight result files into folder. X follows the target behind its
# impedance into R1, C1 and XS, and beta is read with Z held while X moves.
proc synth::blocks {folder} {
    variable known
    variable supply
    variable r1
    variable c1
    dict with known {}
    set pi [expr {acos(-1.0)}]
    set mid [expr {$supply / 2.0}]
    file mkdir $folder

    # AC
    set follow {}
    set xdrive {}
    set zdrive {}
    set loop {}
    # two poles, scaled so that |T| is exactly 1 at x_ugf
    set second [expr {$x_ugf / tan((90.0 - $x_pm_deg) * $pi / 180.0)}]
    set scale [expr {$x_ugf * sqrt(1 + ($x_ugf / $second) ** 2)}]
    set alpha_low $alpha
    foreach f [frequencies 1e-3 1e6 20] {
        set w [expr {2 * $pi * $f}]
        set shelf [cdiv [list 0 [expr {$f / $alpha_corner}]] [list 1 [expr {$f / $alpha_corner}]]]
        set gain [list [expr {$alpha_low + ($alpha_band - $alpha_low) * [lindex $shelf 0]}] \
                       [expr {($alpha_band - $alpha_low) * [lindex $shelf 1]}]]
        set gain [cdiv [cmul $gain [list 1 [expr {$f / $x_zero}]]] [list 1 [expr {$f / $x_ugf}]]]
        set y [branch $w $y_conductance $y_series_resistance $y_capacitance]
        set xs [branch $w $xs_conductance $xs_series_resistance $xs_capacitance]
        set load [cadd [cdiv {1 0} [list $r1 [expr {-1.0 / ($w * $c1)}]]] $xs]
        set impedance [list $x_resistance [expr {$w * $x_inductance}]]
        set vx [cdiv $gain [cadd {1 0} [cmul $impedance $load]]]
        lappend follow [concat $f $vx $y $xs [cmul $vx $load]]
        set z [branch $w $z_conductance $z_series_resistance $z_capacitance]
        lappend xdrive [concat $f $impedance [cadd [list $beta 0] [cmul {-1 0} [cmul $z $impedance]]]]
        lappend zdrive [concat $f $z]
        if {$f >= 1.0} {
            set t [cdiv [list $scale 0] [cmul [list 0 $f] [list 1 [expr {$f / $second}]]]]
            lappend loop [concat $f $t]
        }
    }
    write [file join $folder follow.txt] \
        {frequency alpha alpha y_admittance y_admittance xs_admittance xs_admittance x_current x_current} $follow
    write [file join $folder xdrive.txt] {frequency x_impedance x_impedance beta beta} $xdrive
    write [file join $folder zdrive.txt] {frequency z_admittance z_admittance} $zdrive
    write [file join $folder loop.txt] {frequency loop_gain loop_gain} $loop

    # TRANSFER
    set rows {}
    foreach vy [sweep 60] {
        set vx [clamp [expr {$mid + $offset + $alpha * ($vy - $mid)}] $x_low $x_high]
        set iy [expr {$y_current + $y_conductance * ($vy - $mid)}]
        set iz [expr {$z_current + $z_conductance * $offset}]
        lappend rows [list $vy $vy $vx $iy 0.0 $iz [expr {$supply_current + 1e-8}] \
                          [expr {$iref_resistance * 1e-8}]]
    }
    write [file join $folder transfer.txt] \
        {v-sweep v(y) v(x) y_current x_current z_current supply_current v(iref)} $rows

    # CURRENT LIMITS
    set rows {}
    set vx_mid [expr {$mid + $offset}]
    foreach load [sweep 24] {
        set current [clamp [expr {($vx_mid - $load) / $r1}] -$x_sink_limit $x_source_limit]
        lappend rows [list $load [expr {$load + $current * $r1}] $current]
    }
    write [file join $folder xload.txt] {v-sweep v(x) x_current} $rows

    # Z SWING
    foreach {name ix} {zswing_low.txt 1e-9 zswing_high.txt -1e-9} {
        set rows {}
        foreach vz [sweep 24] {
            set window [expr {$vz >= $z_low && $vz <= $z_high ? 1.0 : 0.0}]
            lappend rows [list $vz $ix [expr {$beta * $ix * $window + $z_current}]]
        }
        write [file join $folder $name] {v-sweep x_current z_current} $rows
    }
}
