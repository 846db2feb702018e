# ============================================================================
# cf_bank.tcl   Feedback capacitor bank layout
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cf_bank.tcl

# Generated cells go in a folder of their own, with the GDS beside it.
set out_dir [file normalize build/layout/cf_bank]
file mkdir $out_dir
cd $out_dir

drc off
load cf_bank -force
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 with Metal1 and Metal2 ends long enough for the endcap and area rules
proc via1_pad {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# via stacks
set metals {m1 m2 m3 m4 m5 m6}
set cuts   {via1 via2 via3 via4 via5}
set cut_size {0.26 0.26 0.26 0.26 0.9}

proc stack {x y low high} {
    global metals cuts cut_size
    for {set level $low} {$level < $high} {incr level} {
        set lower [lindex $metals [expr {$level - 1}]]
        set upper [lindex $metals $level]
        set size  [lindex $cut_size [expr {$level - 1}]]
        set plate [expr {$size + 0.3}]
        if {$level >= 5} {set plate 2.0}
        square $lower $x $y $plate
        square $upper $x $y $plate
        square [lindex $cuts [expr {$level - 1}]] $x $y $size
    }
}

proc port_label {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    select area label
    port make
    select clear
}

# Place a kit generator cell with its own origin at (x, y).
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    set placed [getcell $def child 0 0 parent [grid $x]um [grid $y]um]
    select cell $placed
    identify $name
    select clear
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The switch row lies below the array, and out runs along its far edge.
set unit      12.86
set plate     7.03
set top_half  6.23
set pitch     17.06
set ax        0.0
set yd        0.0
set ay        [expr {$yd + 19.03}]

proc ux {column} {global ax pitch; return [expr {$ax + $column * $pitch}]}
proc uy {row}    {global ay pitch; return [expr {$ay + $row * $pitch}]}

set channel_a [expr {$ax + 1.5 * $pitch}]
set channel_b [expr {$ax + 2.5 * $pitch}]

# Heights above and below the device row
set y_sum   [expr {$yd + 8.0}]
set y_ntap  [expr {$yd + 3.5}]
set y_pbar  [expr {$yd + 2.9}]
set y_ptap  [expr {$yd - 3.9}]
set y_out   [expr {$yd - 10.5}]
set control_names {s0 s0b s1 s1b s2 s2b}
set index 0
foreach control $control_names {
    set y_ctl($control) [expr {$yd - 5.0 - 0.8 * $index}]
    incr index
}

# Guard ring bounds
set ring_left   [expr {[ux 0] - $plate - 4.0}]
set ring_right  [expr {[ux 4] + $plate + 4.0}]
set ring_bottom [expr {$y_out - 2.0}]
set ring_top    [expr {[uy 4] + $plate + 4.0}]
set pin_left    [expr {$ring_left - 1.5}]

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Group of each unit, bottom row first; d marks a dummy.
set groups {
    {d 2 2 2 d}
    {2 2 1 2 2}
    {2 1 0 1 2}
    {2 2 1 2 2}
    {d 2 2 2 d}
}

proc group_at {row column} {
    global groups
    return [lindex [lindex $groups $row] $column]
}

for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        place xc_${row}_${column} cap_cmim [ux $column] [uy $row] \
            w $unit l $unit nx 1 ny 1 doports 0
    }
}

# p2 bottom plates joined on Metal5
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        if {[group_at $row $column] ne "2"} continue
        if {$column < 4 && [group_at $row [expr {$column + 1}]] eq "2"} {
            hwire m5 [expr {[ux $column] + $plate - 0.5}] [expr {[ux [expr {$column + 1}]] - $plate + 0.5}] [uy $row] 2.0
        }
        if {$row < 4 && [group_at [expr {$row + 1}] $column] eq "2"} {
            vwire m5 [ux $column] [expr {[uy $row] + $plate - 0.5}] [expr {[uy [expr {$row + 1}]] - $plate + 0.5}] 2.0
        }
    }
}

# Top plates joined on TopMetal1
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set left  [group_at $row $column]
        set right [group_at $row [expr {$column + 1}]]
        if {$left ne "d" && $right ne "d"} {
            hwire m6 [expr {[ux $column] + $top_half - 0.5}] [expr {[ux [expr {$column + 1}]] - $top_half + 0.5}] [uy $row] 2.0
        }
    }
}
for {set row 0} {$row < 4} {incr row} {
    vwire m6 [ux 2] [expr {[uy $row] + $top_half - 0.5}] [expr {[uy [expr {$row + 1}]] - $top_half + 0.5}] 2.0
}

# p1 units to Metal3 in channel A
proc tab {column row side y_offset} {
    global plate
    set x_edge [expr {[ux $column] + $side * $plate}]
    set x_end  [expr {$x_edge + $side * 1.2}]
    set y      [expr {[uy $row] + $y_offset}]
    hwire m5 [expr {$x_edge - $side * 0.5}] $x_end $y 1.0
    return $y
}

foreach {column row side} {1 2 1  2 1 -1  2 3 -1} {
    set y [tab $column $row $side 0.0]
    rect m5 [expr {$channel_a - $side * 0.8}] [expr {$y - 0.5}] $channel_a [expr {$y + 0.5}]
    stack $channel_a $y 3 5
}
set array_bottom [expr {[uy 0] - $plate}]
vwire m3 $channel_a [uy 3] [expr {$array_bottom - 1.0}] 0.4

# The fourth p1 unit reaches channel A through the gap below it.
set x_bridge [expr {[ux 3] - 4.0}]
set y_bridge [expr {[uy 1] + $pitch / 2.0}]
vwire m5 $x_bridge [expr {[uy 2] - $plate + 0.5}] $y_bridge 1.0
stack $x_bridge $y_bridge 3 5
hwire m3 $channel_a $x_bridge $y_bridge 0.4

# p0 unit to Metal4 down channel B
set y [tab 2 2 1 -4.0]
rect m5 [expr {$channel_b - 0.8}] [expr {$y - 0.5}] $channel_b [expr {$y + 0.5}]
stack $channel_b $y 4 5
set y_p0_jog [expr {$array_bottom - 2.0}]
set x_p0 [expr {$ax + 41.0}]
vwire m4 $channel_b $y $y_p0_jog 0.4
hwire m4 $x_p0 $channel_b $y_p0_jog 0.4
vwire m4 $x_p0 $y_p0_jog $y_pbar 0.4

# Dummies tied to the guard ring, both plates
foreach {row column side} {0 0 -1  0 4 1  4 0 -1  4 4 1} {
    set x_ring [expr {$side < 0 ? $ring_left + 0.5 : $ring_right - 0.5}]
    set y [uy $row]
    hwire m5 [expr {[ux $column] + $side * ($plate - 0.5)}] $x_ring $y 2.0
    set x_via [expr {[ux $column] + $side * ($plate + 1.6)}]
    hwire m6 [expr {[ux $column] + $side * ($top_half - 0.5)}] [expr {$x_via + $side * 1.0}] $y 2.0
    stack $x_via $y 5 6
    stack $x_ring $y 1 5
}

# ----------------------------------------------------------------------------
# Array escapes
# ----------------------------------------------------------------------------
# sum from the top plates
set x_sum_escape [ux 1]
set y_sum_via [expr {$array_bottom - 2.0}]
vwire m6 $x_sum_escape [expr {[uy 0] - $top_half + 0.5}] [expr {$y_sum_via - 1.0}] 2.0
stack $x_sum_escape $y_sum_via 4 6
vwire m4 $x_sum_escape $y_sum_via $y_sum 0.4
stack $x_sum_escape $y_sum 3 4

# p2 from its lower row
set x_p2 [ux 3]
set y_p2_via [expr {$array_bottom - 1.5}]
vwire m5 $x_p2 [expr {$array_bottom + 0.5}] [expr {$y_p2_via - 0.5}] 1.0
stack $x_p2 $y_p2_via 4 5
vwire m4 $x_p2 $y_p2_via $y_pbar 0.4

# p1 down channel A
set y_p1_via [expr {$array_bottom - 1.0}]
stack $channel_a $y_p1_via 3 4
vwire m4 $channel_a $y_p1_via $y_pbar 0.4

set escape(p0) $x_p0
set escape(p1) $channel_a
set escape(p2) $x_p2

# ----------------------------------------------------------------------------
# Switch row
# ----------------------------------------------------------------------------
# Each group has its own column: bypass, series NMOS, series PMOS in a well.
# name device finger_width fingers length x gate group bypass
set switches {
    xn1b  nmos  2  1  0.45  13.0  s1b  p1  1
    xn1s  nmos  4  2  0.45  17.0  s1   p1  0
    xp1s  pmos  2  1  0.40  21.5  s1b  p1  0
    xn0b  nmos  2  1  0.45  29.0  s0b  p0  1
    xn0s  nmos  2  1  0.45  32.5  s0   p0  0
    xp0s  pmos  1  1  0.40  39.0  s0b  p0  0
    xn2b  nmos  2  1  0.45  45.0  s2b  p2  1
    xn2s  nmos  5  6  0.45  50.0  s2   p2  0
    xp2s  pmos  4  2  0.40  56.0  s2b  p2  0
}

foreach group {p0 p1 p2} {
    set bar_left($group)  $escape($group)
    set bar_right($group) $escape($group)
}
set out_left  1e9
set sum_right -1e9
set well_left  1e9
set well_right -1e9

foreach {name type finger fingers length xc gate group bypass} $switches {
    set x [expr {$ax + $xc}]
    place $name sg13_hv_$type $x [expr {$yd - 0.095}] \
        w $finger l $length nf $fingers m 1 diffcov 20 \
        viasrc 0 viadrn 0 viagate 0 guard 0 topc 0 botc 1 doports 0

    set stripe_pitch [expr {$length + 0.38}]
    set contact [expr {max(0.17, 0.2 * ($finger - 0.14))}]
    set contact_top    [expr {$yd + $contact / 2.0}]
    set contact_bottom [expr {$yd - $contact / 2.0}]
    set y_pad [expr {$yd - $finger / 2.0 - 0.22}]
    set first_gate [expr {$x - ($fingers - 1) * $stripe_pitch / 2.0}]
    set last_gate  [expr {$x + ($fingers - 1) * $stripe_pitch / 2.0}]

    # source and drain stripes
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set xs [expr {$x + ($stripe - $fingers / 2.0) * $stripe_pitch}]
        if {$bypass} {
            set net [expr {$stripe == 0 ? "sum" : $group}]
        } else {
            set net [expr {$stripe % 2 == 0 ? $group : "out"}]
        }
        if {$net eq "out"} {
            set y_via [expr {$contact_bottom + 0.18}]
            via1_pad $xs $y_via
            vwire m2 $xs $y_via $y_out 0.26
            set out_left  [expr {min($out_left, $xs)}]
        } elseif {$net eq "sum"} {
            # The sum riser steps away from the pK riser beside it.
            set xr [expr {$xs - 1.0}]
            set y_via [expr {$contact_top - 0.18}]
            rect m1 [expr {$xr - 0.13}] [expr {$y_via - 0.18}] $xs [expr {$y_via + 0.18}]
            via1_pad $xr $y_via
            vwire m2 $xr $y_via $y_sum 0.26
            stack $xr $y_sum 2 3
            set sum_right [expr {max($sum_right, $xr)}]
        } else {
            set y_via [expr {$contact_top - 0.18}]
            via1_pad $xs $y_via
            vwire m2 $xs $y_via $y_pbar 0.26
            set bar_left($net)  [expr {min($bar_left($net), $xs)}]
            set bar_right($net) [expr {max($bar_right($net), $xs)}]
        }
    }

    # gate bar and its drop to the control track
    set x_drop [expr {$first_gate - 1.2}]
    hwire m1 $x_drop [expr {$last_gate + 0.205}] $y_pad 0.16
    via1_pad $x_drop $y_pad
    vwire m2 $x_drop $y_pad $y_ctl($gate) 0.26
    stack $x_drop $y_ctl($gate) 2 3

    # A Metal1 strip on each series gate, tied to it, runs up past the
    # contacts, so out and pK do not face each other across the gate.
    if {!$bypass} {
        for {set finger_index 0} {$finger_index < $fingers} {incr finger_index} {
            set xg [expr {$first_gate + $finger_index * $stripe_pitch}]
            vwire m1 $xg $y_pad [expr {$contact_top + 0.25}] 0.16
        }
    }

    # well and tap
    if {$type eq "pmos"} {
        set half [expr {$fingers * $stripe_pitch / 2.0 + 0.17}]
        rect nwell [expr {$x - $half - 1.2}] [expr {$yd - 2.8}] [expr {$x + $half + 1.2}] [expr {$y_ntap + 1.0}]
        hwire hvnsd [expr {$x - $half - 0.5}] [expr {$x + $half + 0.5}] $y_ntap 0.6
        hwire hvnsc [expr {$x - $half - 0.3}] [expr {$x + $half + 0.3}] $y_ntap 0.3
        set well_left  [expr {min($well_left, $x - $half - 0.5)}]
        set well_right [expr {max($well_right, $x + $half + 0.5)}]
    }
}

# pK bars, one a group
foreach group {p0 p1 p2} {
    hwire m2 [expr {$bar_left($group) - 0.13}] [expr {$bar_right($group) + 0.13}] $y_pbar 0.26
    stack $escape($group) $y_pbar 2 4
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
hwire m3 $pin_left [expr {$sum_right + 0.2}] $y_sum 0.4
foreach control $control_names {
    hwire m3 $pin_left [expr {$ax + 57.0}] $y_ctl($control) 0.4
}
set out_end [expr {$ring_right + 1.5}]
hwire m2 [expr {$out_left - 0.5}] $out_end $y_out 0.6
hwire m1 $well_left $well_right $y_ntap 0.5

# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------
# guard ring
hwire hvpsd $ring_left $ring_right $ring_bottom 1.0
hwire hvpsd $ring_left $ring_right $ring_top 1.0
vwire hvpsd $ring_left $ring_bottom $ring_top 1.0
vwire hvpsd $ring_right $ring_bottom $ring_top 1.0
hwire hvpsc [expr {$ring_left + 0.5}] [expr {$ring_right - 0.5}] $ring_bottom 0.3
hwire hvpsc [expr {$ring_left + 0.5}] [expr {$ring_right - 0.5}] $ring_top 0.3
vwire hvpsc $ring_left [expr {$ring_bottom + 0.5}] [expr {$ring_top - 0.5}] 0.3
vwire hvpsc $ring_right [expr {$ring_bottom + 0.5}] [expr {$ring_top - 0.5}] 0.3
hwire m1 $ring_left $ring_right $ring_bottom 0.8
hwire m1 $ring_left $ring_right $ring_top 0.8
vwire m1 $ring_left $ring_bottom $ring_top 0.8
vwire m1 $ring_right $ring_bottom $ring_top 0.8

# strip under the switch row
hwire hvpsd $ring_left $ring_right $y_ptap 0.6
hwire hvpsc [expr {$ring_left + 0.5}] [expr {$ring_right - 0.5}] $y_ptap 0.3
hwire m1 $ring_left $ring_right $y_ptap 0.5

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
port_label sum  m3 [expr {$pin_left + 0.2}] $y_sum
port_label out  m2 [expr {$out_end - 0.2}] $y_out
foreach control $control_names {
    port_label $control m3 [expr {$pin_left + 0.2}] $y_ctl($control)
}
port_label avdd m1 [expr {$well_left + 0.3}] $y_ntap
port_label avss m1 [expr {$ring_left}] [expr {$ring_bottom + 2.0}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
cellname delete (UNNAMED)
select top cell
writeall force
gds write ../cf_bank.gds
quit -noprompt
