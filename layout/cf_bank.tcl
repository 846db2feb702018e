# ============================================================================
# cf_bank.tcl   Feedback capacitor bank layout
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cf_bank.tcl

# Generated cells go in a folder of their own, with the GDS beside it. The
# folder is emptied first, so no cell of an earlier run is loaded again.
set out_dir [file normalize build/layout/cf_bank]
file delete -force $out_dir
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
# The switch row lies below the array, and sum runs along its far edge.
# Collection bars for p0, p1 and p2 and the out track lie between them.
# The range ratios hold only if every unit sees the same wiring, so each unit
# is ringed by a grounded shield at one distance, has an out arm on each side
# and one tab to its track, and no track faces out or another group.
set unit      12.86
set plate     7.03
set top_half  6.23
set pitch     19.06   ;# 5 um between plates: shield 2.2 um, 1.4 um each side
set gap       [expr {$pitch - 2.0 * $plate}]
set shield_in 1.4     ;# plate to shield, wide-metal spacing beside a tab
set tab_out   0.43    ;# via4 centre beyond the plate: 0.9 um from the MiM cap
set tab_dy    -4.0    ;# tabs sit clear of the out arm on the unit's axis
set ax        0.0
set yd        0.0
set ay        29.03

proc ux {column} {global ax pitch; return [expr {$ax + $column * $pitch}]}
proc uy {row}    {global ay pitch; return [expr {$ay + $row * $pitch}]}

# Heights above and below the device row
set y_out   [expr {$yd + 8.0}]
set y_ntap  [expr {$yd + 3.5}]
set y_pbar  [expr {$yd + 2.9}]
set y_ptap  [expr {$yd - 3.9}]
set y_sum   [expr {$yd - 10.5}]
set y_bar(p0) [expr {$yd + 11.0}]
set y_bar(p1) [expr {$yd + 13.0}]
set y_bar(p2) [expr {$yd + 15.0}]
set y_bar_shields [list [expr {$yd + 10.0}] [expr {$yd + 12.0}] [expr {$yd + 14.0}] [expr {$yd + 16.0}]]
set y_roof_bottom [expr {$yd + 16.6}]
set control_names {s0 s0b s1 s1b s2 s2b}
set index 0
foreach control $control_names {
    set y_ctl($control) [expr {$yd - 5.0 - 0.8 * $index}]
    incr index
}

# Outer edges of the shield grid and the guard ring
set grid_left   [expr {[ux 0] - $plate - $gap}]
set grid_right  [expr {[ux 4] + $plate + $gap}]
set grid_bottom [expr {[uy 0] - $plate - $gap}]
set grid_top    [expr {[uy 4] + $plate + $gap}]
set ring_left   [expr {$grid_left - 1.5}]
set ring_right  [expr {$grid_right + 1.5}]
set ring_bottom [expr {$y_sum - 2.0}]
set ring_top    [expr {$grid_top + 1.5}]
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

# Shield grid on Metal5 in every gap, the outer ones included
for {set k -1} {$k < 5} {incr k} {
    set x1 [expr {[ux $k] + $plate + $shield_in}]
    set x2 [expr {[ux [expr {$k + 1}]] - $plate - $shield_in}]
    rect m5 $x1 [expr {$grid_bottom + $shield_in}] $x2 [expr {$grid_top - $shield_in}]
    set y1 [expr {[uy $k] + $plate + $shield_in}]
    set y2 [expr {[uy [expr {$k + 1}]] - $plate - $shield_in}]
    rect m5 [expr {$grid_left + $shield_in}] $y1 [expr {$grid_right - $shield_in}] $y2
}

# Out arms on TopMetal1: every unit has four, reaching the middle of each gap,
# so neighbours join and a unit beside a dummy or the edge ends in a stub.
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        if {[group_at $row $column] eq "d"} continue
        set x [ux $column]
        set y [uy $row]
        set reach [expr {$pitch / 2.0}]
        hwire m6 [expr {$x + $top_half - 0.5}] [expr {$x + $reach}] $y 2.0
        hwire m6 [expr {$x - $reach}] [expr {$x - $top_half + 0.5}] $y 2.0
        vwire m6 $x [expr {$y + $top_half - 0.5}] [expr {$y + $reach}] 2.0
        vwire m6 $x [expr {$y - $reach}] [expr {$y - $top_half + 0.5}] 2.0
    }
}

# Grounded Metal4 under every gap, 1 um under the plates on each side: it
# roofs the tracks, which run in the vertical gaps down to the collection
# bars, and it closes the path under the shield from one plate to the next.
for {set k -1} {$k < 5} {incr k} {
    set x1 [expr {[ux $k] + $plate - 1.0}]
    set x2 [expr {[ux [expr {$k + 1}]] - $plate + 1.0}]
    rect m4 $x1 $y_roof_bottom $x2 $grid_top
    set y1 [expr {[uy $k] + $plate - 1.0}]
    set y2 [expr {[uy [expr {$k + 1}]] - $plate + 1.0}]
    rect m4 $grid_left $y1 $grid_right $y2
}

# Tabs: column row side group line. A side tab (l or r) carries its via
# stack 0.43 um beyond the plate edge and lands on the track at line; the
# bottom tab of the lowest p2 unit in the middle column drops straight down.
# Each track carries one group, from its highest tab down to its bar.
set tabs [list \
    0 1 l p2 {} 0 2 l p2 {} 0 3 l p2 {} \
    4 1 r p2 {} 4 2 r p2 {} 4 3 r p2 {} \
    1 0 l p2 {} 1 1 l p2 {} 1 3 l p2 {} 1 4 l p2 {} \
    3 0 r p2 {} 3 1 r p2 {} 3 3 r p2 {} 3 4 r p2 {} \
    1 2 r p1 {} 3 2 l p1 {} 2 1 r p1 {} 2 3 r p1 {} \
    2 2 l p0 {} \
    2 4 l p2 [expr {[ux 1] + $pitch / 2.0}] \
    2 0 b p2 {} ]

foreach {column row side group line} $tabs {
    if {$side eq "b"} {
        set xt [expr {[ux $column] + 3.0}]
        set yt [expr {[uy $row] - $plate - $tab_out}]
        rect m5 [expr {$xt - 0.4}] [expr {[uy $row] - $plate + 0.5}] [expr {$xt + 0.4}] [expr {$yt - 0.28}]
    } else {
        set sign [expr {$side eq "r" ? 1 : -1}]
        set xt [expr {[ux $column] + $sign * ($plate + $tab_out)}]
        set yt [expr {[uy $row] + $tab_dy}]
        rect m5 [expr {[ux $column] + $sign * ($plate - 0.5)}] [expr {$yt - 0.4}] [expr {$xt + $sign * 0.28}] [expr {$yt + 0.4}]
    }
    if {$line eq ""} {set line $xt}
    set key [format %.3f $line]
    if {![info exists track_top($key)]} {
        set track_top($key) $yt
        set track_group($key) $group
    } else {
        set track_top($key) [expr {max($track_top($key), $yt)}]
    }
    set tab_stack($xt,$yt) [list $line $group]
}

# Holes in the roofs around each tab's via stack
foreach name [array names tab_stack] {
    lassign [split $name ,] xt yt
    box values [grid [expr {$xt - 0.6}]]um [grid [expr {$yt - 0.6}]]um [grid [expr {$xt + 0.6}]]um [grid [expr {$yt + 0.6}]]um
    erase m4
}

# Roofs tied to the shield grid at each crossing of the gaps
for {set k -1} {$k < 5} {incr k} {
    for {set r -1} {$r < 5} {incr r} {
        stack [expr {[ux $k] + $pitch / 2.0}] [expr {[uy $r] + $pitch / 2.0}] 4 5
    }
}

# Tab via stacks, jogs and tracks
set jogs {}
foreach name [array names tab_stack] {
    lassign [split $name ,] xt yt
    lassign $tab_stack($name) line group
    stack $xt $yt 3 5
    if {abs($line - $xt) > 0.001} {
        hwire m3 $xt $line $yt 0.4
        lappend jogs $yt $xt $line
    }
}
foreach key [array names track_top] {
    set group $track_group($key)
    vwire m3 $key [expr {$track_top($key) + 0.2}] [expr {$y_bar($group) - 0.3}] 0.4
    stack $key $y_bar($group) 1 3
}

# Grounded Metal3 lines on both sides of every track, shared where two tracks
# lie 2.07 um apart, so no track faces the underside of another group's plate
# past the roof's edge. Each runs from the foot of the roofs to 1 um above the
# higher of its tracks, stops short of a jog that crosses it, and is tied to
# the roof at its foot and at each row crossing.
set shield_x {}
foreach key [array names track_top] {
    foreach side {-1 1} {
        set xs [format %.3f [expr {$key + $side * 1.035}]]
        if {![info exists shield_top($xs)]} {
            lappend shield_x $xs
            set shield_top($xs) -1e9
        }
        set shield_top($xs) [expr {max($shield_top($xs), $track_top($key) + 1.0)}]
    }
}
foreach xs $shield_x {
    set top $shield_top($xs)
    foreach {y_jog x_a x_b} $jogs {
        if {$xs > min($x_a, $x_b) && $xs < max($x_a, $x_b) && $y_jog < $top + 0.7} {
            set top [expr {min($top, $y_jog - 0.7)}]
        }
    }
    vwire m3 $xs [expr {$y_roof_bottom + 0.3}] $top 0.3
    stack $xs [expr {$y_roof_bottom + 0.5}] 3 4
    for {set r -1} {$r < 5} {incr r} {
        set yc [expr {[uy $r] + $pitch / 2.0}]
        if {$yc < $top - 0.5} {stack $xs $yc 3 4}
    }
}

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
# out: from the lower stub of unit (1, 0) along the bottom gap, over the
# shield, to a riser left of the tracks, down to the out track on Metal1.
set x_out_riser [expr {$ax + 3.0}]
set y_out_arm   [expr {[uy 0] - $pitch / 2.0}]
hwire m6 [expr {$x_out_riser - 1.0}] [expr {[ux 1] + 1.0}] $y_out_arm 2.0
vwire m6 $x_out_riser $y_out $y_out_arm 2.0
stack $x_out_riser $y_out 1 6

# Collection bars on Metal1, with grounded Metal1 and Metal2 lines between
# them and below them, tied to the ring at both ends. Where a track or drop
# passes over a bar that is not its own, a grounded Metal2 patch joins the
# lines on either side and lies between them.
set escape(p0) [expr {$ax + 35.0}]
set escape(p1) [expr {$ax + 19.5}]
set escape(p2) [expr {$ax + 54.0}]
foreach group {p0 p1 p2} {
    set left  $escape($group)
    set right $escape($group)
    foreach key [array names track_group] {
        if {$track_group($key) ne $group} continue
        set left  [expr {min($left, $key)}]
        set right [expr {max($right, $key)}]
    }
    set bar_span($group) [list [expr {$left - 0.3}] [expr {$right + 0.3}]]
    hwire m1 {*}$bar_span($group) $y_bar($group) 0.4
    # drop to the group's bar in the switch row
    stack $escape($group) $y_bar($group) 1 3
    vwire m3 $escape($group) $y_pbar $y_bar($group) 0.4
}
proc patch_crossings {x group y_low} {
    global bar_span y_bar
    foreach other {p0 p1 p2} {
        if {$other eq $group} continue
        lassign $bar_span($other) x1 x2
        if {$x > $x1 - 1.5 && $x < $x2 + 1.5 && $y_bar($other) > $y_low} {
            rect m2 [expr {$x - 1.2}] [expr {$y_bar($other) - 1.0}] [expr {$x + 1.2}] [expr {$y_bar($other) + 1.0}]
        }
    }
}
foreach key [array names track_top] {
    patch_crossings $key $track_group($key) $y_bar($track_group($key))
}
foreach group {p0 p1 p2} {
    patch_crossings $escape($group) $group $y_pbar
}
foreach y $y_bar_shields {
    hwire m1 [expr {$ring_left + 0.5}] [expr {$ring_right - 0.5}] $y 0.3
    hwire m2 [expr {$ring_left + 0.5}] [expr {$ring_right - 0.5}] $y 0.3
    stack [expr {$ring_left + 0.5}] $y 1 2
    stack [expr {$ring_right - 0.5}] $y 1 2
}

# ----------------------------------------------------------------------------
# Switch row
# ----------------------------------------------------------------------------
# Each group has its own column: bypass NMOS, series NMOS, bypass PMOS in a
# well.
# name device finger_width fingers length x gate group bypass
set switches {
    xn1b  nmos  2    1  0.45  13.0  s1b  p1  1
    xn1s  nmos  4    2  0.45  17.0  s1   p1  0
    xp1b  pmos  1    1  0.40  21.5  s1   p1  1
    xn0b  nmos  2    1  0.45  29.0  s0b  p0  1
    xn0s  nmos  2    1  0.45  32.5  s0   p0  0
    xp0b  pmos  1    1  0.40  39.0  s0   p0  1
    xn2b  nmos  2    1  0.45  45.0  s2b  p2  1
    xn2s  nmos  5    6  0.45  50.0  s2   p2  0
    xp2b  pmos  1    1  0.40  56.0  s2   p2  1
}

foreach group {p0 p1 p2} {
    set bar_left($group)  $escape($group)
    set bar_right($group) $escape($group)
}
set sum_left  1e9
set out_right -1e9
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
        if {$bypass && $type eq "pmos"} {
            set net [expr {$stripe == $fingers ? "out" : $group}]
        } elseif {$bypass} {
            set net [expr {$stripe == 0 ? "out" : $group}]
        } else {
            set net [expr {$stripe % 2 == 0 ? $group : "sum"}]
        }
        if {$net eq "sum"} {
            set y_via [expr {$contact_bottom + 0.18}]
            via1_pad $xs $y_via
            vwire m2 $xs $y_via $y_sum 0.26
            set sum_left  [expr {min($sum_left, $xs)}]
        } elseif {$net eq "out"} {
            # The out riser steps away from the pK riser beside it, outwards
            # from the group's bar: left of an NMOS, right of a PMOS.
            set step [expr {$type eq "pmos" ? 1.0 : -1.0}]
            set xr [expr {$xs + $step}]
            set y_via [expr {$contact_top - 0.18}]
            rect m1 [expr {min($xr, $xs) - 0.13}] [expr {$y_via - 0.18}] [expr {max($xr, $xs) + 0.13}] [expr {$y_via + 0.18}]
            via1_pad $xr $y_via
            vwire m2 $xr $y_via [expr {$y_out + 0.25}] 0.26
            via1_pad $xr $y_out
            set out_right [expr {max($out_right, $xr)}]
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
    # contacts, so sum and pK do not face each other across the gate.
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
    stack $escape($group) $y_pbar 2 3
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
set x_out_pin [expr {$ring_left + 1.5}]
hwire m1 $x_out_pin [expr {$out_right + 0.2}] $y_out 0.4
# Drops of p0 and p1 pass over the out track under a grounded patch joined to
# the lowest Metal2 line.
foreach group {p0 p1 p2} {
    if {$escape($group) < $out_right + 1.5} {
        rect m2 [expr {$escape($group) - 1.2}] [expr {$y_out - 1.0}] [expr {$escape($group) + 1.2}] [lindex $y_bar_shields 0]
    }
}
foreach control $control_names {
    hwire m3 $pin_left [expr {$ax + 57.0}] $y_ctl($control) 0.4
}
set sum_end [expr {$ring_right + 1.5}]
hwire m2 [expr {$sum_left - 0.5}] $sum_end $y_sum 0.6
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
port_label sum  m2 [expr {$sum_end - 0.2}] $y_sum
port_label out  m1 [expr {$x_out_pin + 0.2}] $y_out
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
