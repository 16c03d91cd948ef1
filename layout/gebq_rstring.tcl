# STRING SIZE
set units 135
set unit_width 0.35
set unit_length 50

# The generator draws its nx units at a pitch of the head width plus the
# 0.48 um poly resistor spacing, inside a guard ring of 0.17 um li that lies
# 0.48 um beyond the heads' li. Each head is 2.08 um of poly beyond the body,
# with its m1 from 0.055 um inside the body's end to 2.05 um beyond it.
set pitch [expr {$unit_width + 0.48}]
set head_m1 {-0.055 2.05}
set strap_band {0.5 1.5}

# GEOMETRY HELPERS
proc iu {v} { return [expr {int(round($v * 200.0))}] }
proc grid {v} { return [expr {round($v * 100.0) / 100.0}] }

proc rect {layer x1 y1 x2 y2} {
    lassign [lmap v [list $x1 $y1 $x2 $y2] {grid $v}] x1 y1 x2 y2
    box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] \
        [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
    paint $layer
}

proc port {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
}

# LAYOUT
cellname rename (UNNAMED) gebq_rstring
load gebq_rstring
units internal
snap internal
select top cell

# One generated row of separate units, the outer two drawn as the dummies,
# because the generator's dummy key draws nothing for this device. The row is
# not a snake (snake 1), which extracts as one long device and would put the
# kit model's area capacitance of the whole string at its two ends.
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 string \
    w $unit_width l $unit_length nx [expr {$units + 2}] snake 0 guard 1 vias 1 full_metal 1
select cell string
lassign [lmap v [select bbox] {expr {$v / 200.0}}] x1 y1 x2 y2
select clear
set cx [expr {($x1 + $x2) / 2.0}]
set cy [expr {($y1 + $y2) / 2.0}]

# unit 0 and unit units+1 are the dummies
proc unit_x {k} {
    global cx pitch units
    return [expr {$cx + ($k - ($units + 1) / 2.0) * $pitch}]
}

# y span of a band measured outward from the body's end, top (1) or bottom (-1)
proc head_y {side band} {
    global cy unit_length
    set end [expr {$cy + $side * $unit_length / 2.0}]
    lassign $band near far
    return [list [expr {$end + $side * $near}] [expr {$end + $side * $far}]]
}

# SERIES STRAPS
# Unit k joins unit k+1 at the top for odd k and at the bottom for even k, so
# A is unit 1's foot and B the free end of the last unit, its head for an odd
# count.
for {set k 1} {$k < $units} {incr k} {
    set side [expr {$k % 2 ? 1 : -1}]
    lassign [head_y $side $strap_band] ya yb
    rect m1 [expr {[unit_x $k] - 0.125}] $ya [expr {[unit_x [expr {$k + 1}]] + 0.125}] $yb
}

# DUMMIES
# Both heads of each dummy go to the guard ring on li, so that the dummy is
# shorted and LVS drops it.
set ring_gap 0.655
set ring_outer [expr {[unit_x 0] - $ring_gap - 0.17}]
foreach k [list 0 [expr {$units + 1}]] direction {-1 1} {
    set x [unit_x $k]
    set ring [expr {$x + $direction * ($ring_gap + 0.085)}]
    foreach side {1 -1} {
        lassign [head_y $side $strap_band] ya yb
        rect li $x $ya $ring $yb
    }
}

# PORT LABELS
# VSS sits on an li tab outside the ring's left side with its own m1, because
# the ring carries li only.
lassign [head_y -1 $head_m1] ya yb
port A metal1 [expr {[unit_x 1] - 0.125}] $ya [expr {[unit_x 1] + 0.125}] $yb
lassign [head_y [expr {$units % 2 ? 1 : -1}] $head_m1] ya yb
port B metal1 [expr {[unit_x $units] - 0.125}] $ya [expr {[unit_x $units] + 0.125}] $yb

set tab [expr {$ring_outer - 0.6}]
rect li $tab [expr {$cy - 0.4}] [expr {$ring_outer + 0.17}] [expr {$cy + 0.4}]
rect mcon [expr {$tab + 0.1}] [expr {$cy - 0.095}] [expr {$tab + 0.29}] [expr {$cy + 0.095}]
port VSS metal1 [expr {$tab + 0.05}] [expr {$cy - 0.2}] [expr {$tab + 0.34}] [expr {$cy + 0.2}]

# OUTPUT
file mkdir build/layout
cd build/layout
writeall force
gds write gebq_rstring.gds
quit -noprompt
