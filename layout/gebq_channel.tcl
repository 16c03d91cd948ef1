# FLOOR PLAN
# The two banks are stacked on the left with their switches toward the pins,
# the core stands right of them with its port spines facing the gap, and the
# two strings sit side by side under the core. All sizes are in um from the
# macro's lower left corner.
set width 594.4
set height 600.4
set bank_x 15.0
set bank1_y 14.0
set bank2_y 307.2
set core_left 341.2
set core_y 79.0
set string_y 14.0
set string_gap 5.0
set string_width 115.255

# the VDD ring on m5 outermost, the VSS ring on m4 inside it
set ring 2.0
set vss_ring [expr {$ring + 1.0}]

# NAMED TRACKS
# vertical: A on m4 and X on m3 in the gap between banks and core, RNG on m2
# in the left channel on a router column; horizontal: A on m5 between the banks, X on m3 under
# the core, OUT and V2 on m3 along the bottom
set a_track 335.7
set x_track 338.7
set rng_track 8.97
set channel_y 303.7
set x_under 73.2
set vdd_under 76.1
set out_y 11.22
set v2_y 6.46

# GEOMETRY HELPERS
proc iu {v} { return [expr {int(round($v * 200.0))}] }
proc grid {v} { return [expr {round($v * 100.0) / 100.0}] }

proc rect {layer x1 y1 x2 y2} {
    lassign [lmap v [list $x1 $y1 $x2 $y2] {grid $v}] x1 y1 x2 y2
    box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] \
        [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
    paint $layer
}

# a straight wire of the given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1-$h}] $y1 [expr {$x1+$h}] $y2
    } else {
        rect $layer $x1 [expr {$y1-$h}] $x2 [expr {$y1+$h}]
    }
}

# Each via is centred on the 0.01 um grid that every rectangle is rounded to,
# because a cut rounded off centre comes out too small for Magic to stream.
proc cut {x y cut half lower lower_half upper upper_half} {
    set x [grid $x]
    set y [grid $y]
    rect $lower [expr {$x-$lower_half}] [expr {$y-$lower_half}] [expr {$x+$lower_half}] [expr {$y+$lower_half}]
    rect $upper [expr {$x-$upper_half}] [expr {$y-$upper_half}] [expr {$x+$upper_half}] [expr {$y+$upper_half}]
    rect $cut [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}
proc via1 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect m2 [expr {$x-0.15}] [expr {$y-0.2}] [expr {$x+0.15}] [expr {$y+0.2}]
    rect m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# via3's m3 is 0.5 um square, so that a stack with no m3 wire meets m3's area rule
proc via3 {x y} { cut $x $y via3 0.16 m3 0.25 m4 0.2 }
proc via4 {x y} { cut $x $y via4 0.59 m4 0.59 m5 0.8 }

# from a leaf's m1 port up to the named metal
proc stack {x y top} {
    via1 $x $y
    if {$top eq "m2"} return
    via2 $x $y
    if {$top eq "m3"} return
    via3 $x $y
}

# centre of a leaf's port label, in um
proc port_at {instance net} {
    findlabel $instance/$net
    lassign [box values] x1 y1 x2 y2
    return [list [grid [expr {($x1 + $x2) / 400.0}]] [grid [expr {($y1 + $y2) / 400.0}]]]
}

# a pin of at least 1 um a side at the macro's edge, centred on the router's
# track (m3 rows at 0.34 + 0.68 k um, m2 columns at 0.23 + 0.46 k um)
proc track {offset pitch v} {
    return [expr {$offset + round(($v - $offset) / $pitch) * $pitch}]
}
proc pin {net layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make $index
}

# LEAVES
# the leaves' scripts write their cells into build/layout
cd build/layout
cellname rename (UNNAMED) gebq_channel
load gebq_channel
units internal
snap internal
select top cell

proc leaf {cell instance orientation x y} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    set placed [getcell $cell $orientation]
    select cell $placed
    identify $instance
    select clear
}
leaf gebq_cbank xc1 h $bank_x $bank1_y
leaf gebq_cbank xc2 h $bank_x $bank2_y
leaf gebq_ccii xccii 0 $core_left $core_y
leaf gebq_rstring xr2 h $core_left $string_y
leaf gebq_rstring xr1 v [expr {$core_left + $string_width + $string_gap}] $string_y

# core spines' x, from the core's port labels
foreach net {Z Y XS X VSS IREF SETTLE RNG VDD} {
    set spine_x($net) [lindex [port_at xccii $net] 0]
}

# A meets Y and Z, and X meets XS and X, at the port labels that the core's
# script leaves at the ends of their spines, where no other spine of the core
# lies outside theirs
foreach net {Y Z XS X} {
    set join($net) [lindex [port_at xccii $net] 1]
}
select cell xccii
set core_top [expr {[lindex [select bbox] 3] / 200.0}]
select clear

# SUPPLY RINGS
proc ring_at {layer inset w h band} {
    rect $layer $inset $inset [expr {$w-$inset}] [expr {$inset+$band}]
    rect $layer $inset [expr {$h-$inset-$band}] [expr {$w-$inset}] [expr {$h-$inset}]
    rect $layer $inset $inset [expr {$inset+$band}] [expr {$h-$inset}]
    rect $layer [expr {$w-$inset-$band}] $inset [expr {$w-$inset}] [expr {$h-$inset}]
}
ring_at m5 0 $width $height $ring
ring_at m4 $vss_ring $width $height $ring
set vdd_mid [expr {$ring / 2.0}]
set vss_mid [expr {$vss_ring + $ring / 2.0}]

# NODE A
# C2's top plate, then the gap's vertical past Y and Z down to R2's far end
lassign [port_at xc2 TOP] top_x top_y
wire m5 1.6 $top_x $bank2_y $top_x [expr {$channel_y - 0.8}]
wire m5 1.6 [expr {$top_x - 0.8}] $channel_y [expr {$a_track + 0.8}] $channel_y
via4 $a_track $channel_y
lassign [port_at xr2 B] b_x b_y
stack $b_x $b_y m4
wire m4 0.4 [expr {$a_track - 0.2}] $b_y [expr {$b_x + 0.2}] $b_y
wire m4 0.4 $a_track [expr {$b_y - 0.2}] $a_track [expr {max($join(Y), $join(Z)) + 0.2}]
foreach net {Y Z} {
    set y $join($net)
    wire m4 0.4 [expr {$a_track - 0.2}] $y [expr {$spine_x($net) + 0.2}] $y
    via3 $spine_x($net) $y
}
box values [iu [expr {$a_track-0.1}]] [iu 200] [iu [expr {$a_track+0.1}]] [iu 200.2]
label a c metal4

# X
# XS and X joined at the core's edge, then under the core to R1's head
foreach net {XS X} {
    set y $join($net)
    wire m3 0.4 [expr {$x_track - 0.2}] $y [expr {$spine_x($net) + 0.2}] $y
}
wire m3 0.4 $x_track [expr {$x_under - 0.2}] $x_track [expr {max($join(XS), $join(X)) + 0.2}]
lassign [port_at xr1 A] head_x head_y
stack $head_x $head_y m3
wire m3 0.4 [expr {$x_track - 0.2}] $x_under [expr {$head_x + 0.2}] $x_under
wire m3 0.4 $head_x $head_y $head_x [expr {$x_under + 0.2}]
box values [iu [expr {$x_track-0.1}]] [iu 200] [iu [expr {$x_track+0.1}]] [iu 200.2]
label x c metal3

# OUT
# R1's far end and C1's top plate on one track along the bottom
lassign [port_at xr1 B] b_x b_y
stack $b_x $b_y m3
wire m3 0.4 $b_x $b_y $b_x [expr {$out_y - 0.2}]
wire m3 0.4 0 $out_y [expr {$b_x + 0.2}] $out_y
lassign [port_at xc1 TOP] top_x top_y
wire m5 1.6 $top_x $bank1_y $top_x [expr {$out_y - 0.8}]
via4 $top_x $out_y
via3 $top_x $out_y
pin OUT m3 0 [expr {$out_y - 0.55}] 2.0 [expr {$out_y + 0.55}] 4

# V2
lassign [port_at xr2 A] a_x a_y
stack $a_x $a_y m2
wire m2 0.3 $a_x $a_y $a_x [expr {$v2_y - 0.2}]
via2 $a_x $v2_y
wire m3 0.4 0 $v2_y $a_x $v2_y
pin V2 m3 0 [expr {$v2_y - 0.55}] 2.0 [expr {$v2_y + 0.55}] 2

# BANK LEADS
# BOT to its input pin, RNG to the left channel, VDD and VSS to their rings
set rng_low {}
foreach bank {xc1 xc2} input {V1 V3} index {1 3} {
    lassign [port_at $bank BOT] x y
    set pin_y [track 0.34 0.68 $y]
    wire m3 0.4 0 $y $x $y
    pin $input m3 0 [expr {$pin_y - 0.55}] 2.0 [expr {$pin_y + 0.55}] $index

    # RNG's long m2 run meets each bank's switch gates through an m3 jumper,
    # so that it is not joined to them while m2 is etched (antenna ratio)
    lassign [port_at $bank RNG] x y
    set jumper_x [expr {$x - 3.0}]
    wire m2 0.3 $jumper_x $y $x $y
    via2 $jumper_x $y
    wire m3 0.4 $rng_track $y $jumper_x $y
    via2 $rng_track $y
    lappend rng_low $y

    lassign [port_at $bank VSS] x y
    wire m3 0.4 $vss_mid $y $x $y
    via3 $vss_mid $y

    lassign [port_at $bank VDD] x y
    set lead_x [expr {$x - 2.4}]
    wire m1 0.3 $lead_x $y $x $y
    stack $lead_x $y m3
    wire m3 0.4 $vdd_mid $y $lead_x $y
    via3 $vdd_mid $y
    via4 $vdd_mid $y
}

# RNG, SETTLE AND IREF
set rng_x $rng_track
wire m2 0.3 $rng_x [tcl::mathfunc::min {*}$rng_low] $rng_x $height
pin RNG m2 [expr {$rng_x - 0.55}] [expr {$height - 2.0}] [expr {$rng_x + 0.55}] $height 5

# The core's RNG leaves its spine on m2 just above the core, under SETTLE's
# and IREF's m3 steps, and runs under the VSS ring's top side to the column,
# so that it passes no bank's plates.
set rng_join [expr {$core_top + 1.5}]
set rng_top [expr {$height - $vss_ring - $ring / 2.0}]
wire m3 0.4 $spine_x(RNG) [expr {$core_top - 0.4}] $spine_x(RNG) [expr {$rng_join + 0.2}]
via2 $spine_x(RNG) $rng_join
wire m2 0.3 $spine_x(RNG) $rng_join $spine_x(RNG) [expr {$rng_top + 0.15}]
wire m2 0.3 $rng_x $rng_top [expr {$spine_x(RNG) + 0.15}] $rng_top

# SETTLE and IREF leave the core's top edge, step apart to their pins' columns
# and rise on m2 across both rings
set step_y [expr {$core_top + 10.0}]
foreach net {SETTLE IREF} pin_x {372.0 362.0} index {6 7} {
    set x [track 0.23 0.46 $pin_x]
    wire m3 0.4 $spine_x($net) [expr {$core_top - 0.4}] $spine_x($net) [expr {$step_y + 0.2}]
    wire m3 0.4 [expr {$spine_x($net) - 0.2}] $step_y [expr {$x + 0.2}] $step_y
    set rise_y [expr {$height - 2 * $ring - 4.0}]
    wire m3 0.4 $x $step_y $x [expr {$rise_y + 0.2}]
    via2 $x $rise_y
    wire m2 0.3 $x $rise_y $x $height
    pin $net m2 [expr {$x - 0.55}] [expr {$height - 2.0}] [expr {$x + 0.55}] $height $index
    set step_y [expr {$step_y + 10.0}]
}

# CORE AND STRING SUPPLIES
# the core's VSS rises to the ring's top side, its VDD drops from the spine's
# foot under the core to the ring's right side
set vss_top [expr {$height - $vss_ring - $ring / 2.0}]
wire m3 0.4 $spine_x(VSS) [expr {$core_top - 0.4}] $spine_x(VSS) $vss_top
via3 $spine_x(VSS) $vss_top
wire m3 0.6 $spine_x(VDD) $vdd_under $spine_x(VDD) [expr {$core_y + 0.4}]
set vdd_right [expr {$width - $vdd_mid}]
wire m3 0.6 [expr {$spine_x(VDD) - 0.3}] $vdd_under $vdd_right $vdd_under
via3 $vdd_right $vdd_under
via4 $vdd_right $vdd_under

# both strings' substrate taps face the gap between them
set drop_x [expr {$core_left + $string_width + $string_gap / 2.0}]
foreach string {xr2 xr1} {
    lassign [port_at $string VSS] x y
    wire m1 0.4 $x $y $drop_x $y
    via1 $drop_x $y
    lappend tap_y $y
}
wire m2 0.3 $drop_x $vss_mid $drop_x [tcl::mathfunc::max {*}$tap_y]
via2 $drop_x $vss_mid
via3 $drop_x $vss_mid

# SUPPLY PINS
pin VDD m5 100.0 0 110.0 $ring 8
pin VSS m4 120.0 0 122.0 [expr {$vss_ring + $ring}] 9

# OUTPUT
save gebq_channel
gds write gebq_channel.gds
quit -noprompt
