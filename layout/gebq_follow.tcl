# SIZES
# device        kind            w     l     nf   (w is the total width of one drawn unit)
array set size {
    pair        {pfet_01v8      32    0.18  8}
    MREF        {nfet_01v8      20    4     1}
    MTN         {nfet_01v8      144   4     9}
    MTD         {pfet_01v8_lvt  96    4     6}
    MTAIL       {pfet_01v8_lvt  30    4     3}
    MB          {pfet_01v8_lvt  96    4     6}
    NB          {nfet_01v8      48    4     3}
    MTF         {pfet_01v8_lvt  21.6  4     3}
    NF          {nfet_01v8      96    4     6}
    mirror      {nfet_01v8_lvt  24    2     3}
    load        {pfet_01v8_lvt  24    2     3}
    follower    {nfet_01v8_lvt  240   1     24}
    sink        {nfet_01v8      12    20    1}
    settle      {nfet_01v8      1.26  1     1}
    pseudo      {pfet_01v8      1.68  0.15  4}
    SWL         {nfet_01v8      0.42  1     1}
    SWH         {nfet_01v8_lvt  0.42  1     1}
    INP         {pfet_01v8      0.42  1     1}
    INN         {nfet_01v8      0.42  1     1}
    MP          {pfet_01v8_lvt  96    2     12}
    MN          {nfet_01v8      384   4     16}
}
set pair_blocks 3       ;# centroid blocks of 20 units, six units of M1A to a block
set pseudo_units 3      ;# QxxA and QxxB in parallel units
set coupling_side 30    ;# C1x and C2x units
set miller_side 50      ;# CC
set miller_units 3
set rz_segments 4       ;# RZ1 to RZ3 in series, 162 um in all with its three bends
set rz_length 40.22
set rb_segments 20      ;# RB1 to RB3 in series, 1200 um in all
set rb_length 60

# PLACEMENT RULES
set device_gap 1.5      ;# clears n-well to n-well spacing between separate wells
set track_pitch 0.8
set spine_pitch 0.9

# PORTS
# The port spines lie outside the others, the first of this list at the edge,
# so that a wire from outside meets each port without crossing another net.
# Y, channel 1's 50 Mohm output, runs outermost with an empty slot on its
# inner side, away from the supplies and from drive. X and XS stay apart for
# the cascade to join them. port_end names the end where the port's label
# sits (low and high the spine's own, foot and top the follower's edges).
set ports {Y {} XS X VSS IREF SETTLE RNG VDD}
array set port_end {Y low XS high X low VSS top IREF top SETTLE top RNG top VDD foot}

# GEOMETRY HELPERS
proc iu {v} { return [expr {int(round($v * 200.0))}] }

# Drawn shapes sit on the 10 nm grid: Magic fits no cut into a minimum via
# box off it, and half-grid steps leave slivers.
proc grid {v} { return [expr {round($v * 100.0) / 100.0}] }

proc rect {layer x1 y1 x2 y2} {
    lassign [lmap v [list $x1 $y1 $x2 $y2] {grid $v}] x1 y1 x2 y2
    box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] \
        [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
    paint $layer
}

proc via1 {x y {horizontal 0}} {
    set x [grid $x]
    set y [grid $y]
    if {$horizontal} {set hx 0.16; set hy 0.13} else {set hx 0.13; set hy 0.16}
    rect m1 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    rect m2 [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect m2 [expr {$x-0.15}] [expr {$y-0.2}] [expr {$x+0.15}] [expr {$y+0.2}]
    rect m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# Lift an m1 point to m3 just above it and leave a pin there.
proc lift {net x y} {
    set x [grid $x]
    set y [grid $y]
    via1 $x $y
    rect m2 [expr {$x-0.15}] $y [expr {$x+0.15}] [expr {$y+0.45}]
    via2 $x [expr {$y+0.45}]
    pin $net $x [expr {$y+0.45}]
}

# PINS, CHANNELS AND SPINES
# Every row sends its pins up to a channel of m2 tracks above it, one track a
# net. Nets found in more than one channel, and the ports, also get an m3
# spine left of the rows that joins their tracks, the ports' outermost.
set pins {}
set channels {}

proc pin {net x y} {
    global pins
    set x [grid $x]
    set y [grid $y]
    lappend pins [list $net $x $y]
}

proc bbox_um {name} {
    select cell $name
    set b [select bbox]
    select clear
    return [lmap v $b {expr {$v / 200.0}}]
}

proc place {generator name args} {
    global cursor_x row_y row_top device_gap
    box values [iu $cursor_x] [iu $row_y] [iu $cursor_x] [iu $row_y]
    magic::gencell sky130::$generator $name {*}$args
    set b [bbox_um $name]
    set dx [iu [expr {$cursor_x - [lindex $b 0]}]]
    set dy [iu [expr {$row_y - [lindex $b 1]}]]
    if {$dx != 0 || $dy != 0} {
        select cell $name
        if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
        if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
        select clear
        set b [bbox_um $name]
    }
    set cursor_x [expr {[lindex $b 2] + $device_gap}]
    set row_top [expr {max($row_top, [lindex $b 3])}]
    return $b
}

proc start_row {} {
    global cursor_x row_y row_top next_y
    set cursor_x 0.0
    set row_y $next_y
    set row_top $next_y
}

proc end_row {} {
    global pins channels row_top next_y track_pitch
    set nets {}
    foreach p $pins {
        set net [lindex $p 0]
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    # Y, channel 1's output, takes the lowest track with two empty ones above
    # it, and VDD the highest but the controls', to keep Y's coupling to the
    # pair's drains, the tail and the supply low.
    if {"Y" in $nets} {
        set rest [lsearch -all -inline -not -exact $nets Y]
        if {"VDD" in $rest} {
            set rest [concat [lsearch -all -inline -not -exact $rest VDD] VDD]
        }
        set nets [concat Y {{}} {{}} $rest]
    }
    # SETTLE and RNG swing 1.8 V, so each track sits three empty tracks away
    # from the others, which it would otherwise step by 10 mV.
    foreach control {SETTLE RNG} {
        if {$control in $nets} {
            set nets [lsearch -all -inline -not -exact $nets $control]
            lappend nets {} {} {} $control
        }
    }
    set base [expr {$row_top + 1.2}]
    lappend channels [list $base $nets $pins]
    set pins {}
    set next_y [expr {$base + [llength $nets] * $track_pitch + 1.2}]
}

proc draw_channels {} {
    global channels ports port_end spine_pitch track_pitch spine_x port_at
    set count [dict create]
    foreach ch $channels {
        foreach net [lindex $ch 1] {
            if {$net ne ""} {dict incr count $net}
        }
    }
    set spines {}
    dict for {net n} $count {
        if {$n > 1 && $net ni $ports} {lappend spines $net}
    }
    # An empty slot and then bias_n, which holds still, part the ports'
    # spines from the others.
    if {"bias_n" ni $spines} {
        error "bias_n has no spine to part the ports from the other nets"
    }
    set spines [concat [lsearch -all -inline -not -exact [lsort $spines] bias_n] bias_n {{}} [lreverse $ports]]
    set k 0
    foreach net $spines {
        set spine_x($net) [expr {-2.0 - $k * $spine_pitch}]
        incr k
    }
    array set low {}
    array set high {}
    foreach ch $channels {
        lassign $ch base nets pins
        set t 0
        foreach net $nets {
            set y [expr {$base + $t * $track_pitch}]
            incr t
            if {$net eq ""} continue
            set xs {}
            foreach p $pins {
                lassign $p n x py
                if {$n ne $net} continue
                lappend xs $x
                rect m3 [expr {$x-0.15}] $py [expr {$x+0.15}] $y
                via2 $x $y
            }
            if {[info exists spine_x($net)]} {
                lappend xs $spine_x($net)
                via2 $spine_x($net) $y
                if {![info exists low($net)]} {set low($net) $y}
                set high($net) $y
            }
            set xs [lsort -real $xs]
            rect m2 [expr {[lindex $xs 0]-0.2}] [expr {$y-0.2}] \
                [expr {[lindex $xs end]+0.2}] [expr {$y+0.2}]

            # Parts B and C are alike, so LVS alone cannot tell their nets
            # apart; labels keep the schematic's names for the benches' probes.
            if {$net in {GLB GLC GRB GRC DBL DBR DCL DCR}} {
                set lx [lindex $xs 0]
                box values [iu [expr {$lx-0.2}]] [iu [expr {$y-0.2}]] [iu [expr {$lx+0.2}]] [iu [expr {$y+0.2}]]
                label [string tolower xota_$net] c metal2
            }
        }
    }
    # the core's top edge is the last channel's last track
    lassign [lindex $channels end] base nets
    set top [expr {$base + ([llength $nets] - 1) * $track_pitch + 0.2}]
    foreach net $spines {
        if {$net eq ""} continue
        set x $spine_x($net)
        set y1 [expr {$low($net)-0.2}]
        set y2 [expr {max($high($net), $low($net) + 1.0)+0.2}]
        if {[info exists port_end($net)]} {
            switch $port_end($net) {
                foot {set y1 0.0}
                top {set y2 $top}
            }
            set port_at($net) [expr {$port_end($net) in {low foot} ? $y1 : $y2 - 0.4}]
        }
        rect m3 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
    }
}

# DEVICES
# A MOS unit: drains on the even diffusion strips and sources on the odd ones,
# tied by m2 straps; the gate rows of every finger tied in m1; the guard ring
# (the body) taken from its right side.
proc mos {name kind w l nf d g s b} {
    set wf [expr {double($w) / $nf}]
    set bb [place sky130_fd_pr__$kind $name w $wf l $l nf $nf viagr 100]
    lassign $bb x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set ring_x [expr {$x2 - 0.265}]
    set dx [expr {max($l, 0.19) + 0.29}]
    set gpc [expr {[string match p* $kind] ? 0.32 : 0.275}]
    set top [expr {$cy + $wf / 2.0 + $gpc}]
    set bottom [expr {$cy - $wf / 2.0 - $gpc}]
    for {set i 0} {$i <= $nf} {incr i} {
        set strip($i) [expr {$cx + ($i - $nf / 2.0) * $dx}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set finger($k) [expr {$cx + ($k - ($nf - 1) / 2.0) * $dx}]
    }

    # source and drain
    if {$nf == 1} {
        lift $d $strip(0) $cy
        lift $s $strip(1) $cy
    } else {
        set yd [expr {$cy + $wf / 4.0}]
        set ys [expr {$cy - $wf / 4.0}]
        for {set i 0} {$i <= $nf} {incr i} {
            if {$i % 2 == 0} {via1 $strip($i) $yd} else {via1 $strip($i) $ys}
        }
        rect m2 [expr {$strip(0)-0.13}] [expr {$yd-0.2}] [expr {$strip($nf)+0.13}] [expr {$yd+0.2}]
        rect m2 [expr {$strip(0)-0.13}] [expr {$ys-0.2}] [expr {$strip($nf)+0.13}] [expr {$ys+0.2}]
        if {$nf == 2} {
            set d_at [expr {$cx - $dx / 4.0}]
            set s_at [expr {$cx + $dx / 4.0}]
        } else {
            set d_at $strip(1)
            set s_at $strip([expr {2 * (($nf - 1) / 2)}])
        }
        via2 $d_at $yd
        pin $d $d_at $yd
        via2 $s_at $ys
        pin $s $s_at $ys
    }

    # gate
    set xg [grid $finger([expr {$nf / 2}])]
    set top [grid $top]
    set bottom [grid $bottom]
    if {$l >= 0.26} {
        if {$nf > 1} {
            rect m1 [expr {$finger(0)-0.15}] [expr {$top-0.115}] \
                [expr {$finger([expr {$nf-1}])+0.15}] [expr {$top+0.115}]
        }
    } else {
        # short gates have their poly contacts alternately below and above
        set first_top 1
        set last_top [expr {$nf % 2 ? $nf - 2 : $nf - 1}]
        set last_bottom [expr {$nf % 2 ? $nf - 1 : $nf - 2}]
        rect m1 [expr {$finger($first_top)-0.15}] [expr {$top-0.115}] \
            [expr {$finger($last_top)+0.15}] [expr {$top+0.115}]
        rect m1 [expr {$finger(0)-0.15}] [expr {$bottom-0.115}] \
            [expr {$finger($last_bottom)+0.15}] [expr {$bottom+0.115}]
        via1 $xg $bottom 1
        rect m2 [expr {$xg-0.15}] $bottom [expr {$xg+0.15}] [expr {$bottom+0.45}]
        via2 $xg [expr {$bottom+0.45}]
        pin $g $xg [expr {$bottom+0.45}]
    }
    via1 $xg $top 1
    rect m2 [expr {$xg-0.15}] $top [expr {$xg+0.15}] [expr {$top+0.45}]
    via2 $xg [expr {$top+0.45}]
    pin $g $xg [expr {$top+0.45}]

    # body, taken out beside the unit to clear the source and drain pins
    set yb [grid $cy]
    set xb [grid [expr {$ring_x + 0.45}]]
    via1 $ring_x $yb
    rect m2 [expr {$ring_x-0.13}] [expr {$yb-0.16}] $xb [expr {$yb+0.16}]
    via2 $xb $yb
    pin $b $xb $yb
}

proc sized {key name d g s b} {
    global size
    lassign $size($key) kind w l nf
    mos $name $kind $w $l $nf $d $g $s $b
}

# The pseudo-resistor pair QxxA and QxxB as one four-finger unit in one well.
# Strips from the left: A drain, M, B drain, M, A drain; gates, M strips and
# ring are tied in m1, and M leaves from the ring's right side to join the
# units of one gate in parallel.
proc pseudo {name drain_a drain_b middle} {
    global size
    lassign $size(pseudo) kind w l nf
    set wf [expr {double($w) / $nf}]
    set bb [place sky130_fd_pr__$kind $name w $wf l $l nf $nf viagr 100]
    lassign $bb x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set dx [expr {$l + 0.29}]
    set top [expr {$cy + $wf / 2.0 + 0.32}]
    set bottom [expr {$cy - $wf / 2.0 - 0.32}]
    set ring_x [expr {$x2 - 0.265}]
    rect m1 [expr {$cx-1.5*$dx-0.15}] [expr {$top-0.115}] [expr {$ring_x+0.115}] [expr {$top+0.115}]
    rect m1 [expr {$cx-1.5*$dx-0.15}] [expr {$bottom-0.115}] [expr {$cx+$dx+0.115}] [expr {$bottom+0.115}]
    foreach i {-1 1} {
        set x [expr {$cx + $i * $dx}]
        rect m1 [expr {$x-0.115}] $bottom [expr {$x+0.115}] $top
    }
    lift $drain_a [expr {$cx - 2 * $dx}] $cy
    lift $drain_b $cx $cy
    lift $drain_a [expr {$cx + 2 * $dx}] $cy
    set xb [grid [expr {$ring_x + 0.45}]]
    set yb [grid $cy]
    via1 $ring_x $yb
    rect m2 [expr {$ring_x-0.13}] [expr {$yb-0.16}] $xb [expr {$yb+0.16}]
    via2 $xb $yb
    pin $middle $xb $yb
}

# MIM units side by side: the bottom plate leaves on m3, the top plate on an
# m4 tongue and a via3 above the unit's left corner. Each unit takes the
# generator's narrowest top-plate contact, 0.32 um along its left edge (ccov
# clamps there for every side here), because Magic counts an m4 top plate over
# the m3 bottom plate as overlap capacitance, about 4.5 % of the unit with the
# full contact, which the capm shields in silicon.
proc mim {name side units top_net bottom_net} {
    global row_top
    set bb [place sky130_fd_pr__cap_mim_m3_1 $name w $side l $side nx $units \
        wmax $side lmax $side ccov +0.5]
    lassign $bb x1 y1 x2 y2
    set pitch [expr {$side + 3.06}]
    for {set k 0} {$k < $units} {incr k} {
        set left [expr {$x1 + $k * $pitch}]
        pin $bottom_net [expr {$left + 1.6}] [expr {$y2 - 0.3}]
        set xt [expr {$left + 0.56}]
        rect m4 [expr {$xt-0.2}] [expr {$y2-1.0}] [expr {$xt+0.2}] [expr {$y2+2.4}]
        via3 $xt [expr {$y2+2.1}]
        pin $top_net $xt [expr {$y2+2.1}]
    }
    set row_top [expr {max($row_top, $y2 + 2.4)}]
}

# A snake of xhigh poly with both ends at its foot.
proc snake {name segments length a b} {
    set bb [place sky130_fd_pr__res_xhigh_po_0p35 $name l $length nx $segments snake 1]
    lassign $bb x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set half [expr {($segments - 1) / 2.0 * 0.83}]
    set y [expr {$y1 + 1.91}]
    # the snake's end contacts come without li to m1 contacts
    foreach x [list [expr {$cx - $half}] [expr {$cx + $half}]] {
        rect m1 [expr {$x-0.125}] [expr {$y-1.05}] [expr {$x+0.125}] [expr {$y+1.05}]
        rect mcon [expr {$x-0.095}] [expr {$y-0.99}] [expr {$x+0.095}] [expr {$y+0.99}]
    }
    lift $a [expr {$cx - $half}] $y
    lift $b [expr {$cx + $half}] $y
}

# FOLLOWER BUFFER
# gebq_fbuf: the push device, the pull stack, CC and RZ in one row.
proc follower_buffer {in out vbn} {
    global miller_side miller_units rz_segments rz_length
    start_row
    sized MP MP $out $in VDD VDD
    sized MN MN $out $vbn fbuf_PN1 VSS
    sized MN MN2 fbuf_PN1 $vbn fbuf_PN2 VSS
    sized MN MN3 fbuf_PN2 $vbn VSS VSS
    mim CC $miller_side $miller_units $in fbuf_MC
    snake RZ $rz_segments $rz_length fbuf_MC $out
    end_row
}

# LAYOUT
cellname rename (UNNAMED) gebq_follow
load gebq_follow
units internal
snap internal
select top cell
set next_y 0.0

# split input pair, common centroid: Y and X units in YXXY order, each block
# mirrored about its own centre and the blocks side by side, and a dummy at
# each end
set block {1A 2A 2B 1B 1A 2A 2C 1C 1A 2A 2A 1A 1C 2C 2A 1A 1B 2B 2A 1A}
set order [lrepeat $pair_blocks {*}$block]
start_row
lassign $size(pair) kind w l nf
mos pair_dummy_left $kind $w $l $nf VDD VDD VDD VDD
set unit 0
foreach part $order {
    incr unit
    set side [string index $part 0]
    set letter [string index $part 1]
    if {$side == 1} {
        mos pair_${unit}_M1$letter $kind $w $l $nf D${letter}L GL$letter tail Y
    } else {
        mos pair_${unit}_M2$letter $kind $w $l $nf D${letter}R GR$letter tail XS
    }
}
mos pair_dummy_right $kind $w $l $nf VDD VDD VDD VDD
end_row

# coupling capacitors, Y side then X side
start_row
mim C1A $coupling_side 9 GLA Y
mim C1B $coupling_side 3 GLB Y
mim C1C $coupling_side 3 GLC Y
end_row
start_row
mim C2A $coupling_side 9 GRA XS
mim C2B $coupling_side 3 GRB XS
mim C2C $coupling_side 3 GRC XS
end_row

# OTA mirrors and loads, and the bias
start_row
sized mirror N3L DAL DAL VSS VSS
sized mirror N3R DAR DAR VSS VSS
sized mirror N7L DBL DBL VSS VSS
sized mirror N7R DBR DBR VSS VSS
sized mirror N11L DCL DCL VSS VSS
sized mirror N11R DCR DCR VSS VSS
sized mirror N9L DAR DBL VSS VSS
sized mirror N9R DAL DBR VSS VSS
sized mirror N13L DAR DCL VSS VSS
sized mirror N13R DAL DCR VSS VSS
sized mirror N5L PD DAL VSS VSS
sized mirror N5R drive DAR VSS VSS
sized load P15 PD PD VDD VDD
sized load P16 drive PD VDD VDD
sized MREF MREF IREF IREF VSS VSS
sized MTN MTN bias_m IREF VSS VSS
sized MTD MTD bias_m bias_m VDD VDD
sized MB MB bias_n bias_m bias_sb VDD
sized NB NB bias_n bias_n bias_nb1 VSS
sized NB NB2 bias_nb1 bias_n bias_nb2 VSS
sized NB NB3 bias_nb2 bias_n VSS VSS

# the tail's fold from the Widlar
sized NF NF bias_p bias_n bias_nf1 VSS
sized NF NF2 bias_nf1 bias_n bias_nf2 VSS
sized NF NF3 bias_nf2 bias_n VSS VSS
sized MTF MTF bias_p bias_p VDD VDD
end_row

# Widlar resistor and the tail
start_row
snake RB $rb_segments $rb_length VDD bias_sb

# MTAIL's four fingers, MT1 alone in range L, and the range switch with
# RNG's complement at rail level
sized MTAIL MT2 tail bias_tg VDD VDD
sized MTAIL MT1 tail bias_p VDD VDD
sized MTAIL MT3 tail bias_tg VDD VDD
sized MTAIL MT4 tail bias_tg VDD VDD
sized SWL SWL VDD RNG bias_tg VSS
sized SWH SWH bias_tg bias_rngb bias_p VSS
sized INP INP bias_rngb RNG VDD VDD
sized INN INN bias_rngb RNG VSS VSS
end_row

# input followers, their sinks, the settle switches and the pseudo-resistors
start_row
sized follower FY VDD Y RY VSS
sized follower FX VDD XS RX VSS
sized sink SY1 RY IREF SY VSS
sized sink SY2 SY IREF VSS VSS
sized sink SX1 RX IREF SX VSS
sized sink SX2 SX IREF VSS VSS
foreach letter {A B C} {
    sized settle P1$letter GL$letter SETTLE RY VSS
    for {set k 1} {$k <= $pseudo_units} {incr k} {
        pseudo QL${letter}_$k GL$letter RY ML$letter
    }
}
foreach letter {A B C} {
    sized settle P2$letter GR$letter SETTLE RX VSS
    for {set k 1} {$k <= $pseudo_units} {incr k} {
        pseudo QR${letter}_$k GR$letter RX MR$letter
    }
}
end_row

follower_buffer drive X bias_n

draw_channels

# PORT LABELS
foreach net $ports {
    if {$net eq ""} continue
    set x $spine_x($net)
    box values [iu [expr {$x-0.2}]] [iu $port_at($net)] [iu [expr {$x+0.2}]] [iu [expr {$port_at($net)+0.4}]]
    label $net c metal3
}

# OUTPUT
file mkdir build/layout
cd build/layout
writeall force
gds write gebq_follow.gds
quit -noprompt
