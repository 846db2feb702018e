# ============================================================================
# ota.tcl   Integrator amplifier layout from the kit's generators
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota.tcl

set root [pwd]

# The folder is emptied first, so no cell of an earlier run is loaded again.
file delete -force build/layout/ota
file mkdir build/layout/ota
cd build/layout/ota
drc off
snap internal

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc snap {value} { expr {round($value * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc pad {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# Via2 lands on the generator's own Metal2, which already gives the end cover.
proc via2 {x y} { pad via2 $x $y 0.1; pad m3 $x $y 0.2 }
proc via3 {x y} { pad via3 $x $y 0.1; pad m3 $x $y 0.2; pad m4 $x $y 0.2 }
proc via4 {x y} { pad via4 $x $y 0.1; pad m4 $x $y 0.15; pad m5 $x $y 0.3 }

proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $half}]
}

# Every Metal4 run is kept, so that two nets on one column stop the build.
set verticals {}
proc vwire {net x y1 y2} {
    global verticals
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    foreach run $verticals {
        lassign $run other ox olow ohigh
        if {$other ne $net && abs($ox - $x) < 0.52 && $low < $ohigh + 0.52 && $high > $olow - 0.52} {
            error "Metal4 of $net at x = $x meets $other"
        }
    }
    lappend verticals [list $net $x $low $high]
    rect m4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

proc extent {cell layer} {
    load $cell
    select top cell
    if {$layer eq ""} {
        set result [box values]
    } else {
        select area $layer
        set result [select bbox]
    }
    load ota
    return $result
}

# ----------------------------------------------------------------------------
# Channels and tracks
# ----------------------------------------------------------------------------
# A channel above each row holds one Metal3 track for each net named in it.
# Rows reach their channel with Metal4, and the spine on the left joins channels.
array set track {}
array set attach {}

proc channel {index bottom nets} {
    global track
    set y [expr {$bottom + 1.2}]
    foreach net $nets {
        set track($index,$net) $y
        set y [expr {$y + 0.8}]
    }
    return [expr {$y + 0.7}]
}

proc reach {index net x} {
    global attach
    lappend attach($index,$net) $x
}

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
# Each device has its own guard ring, and the bottom sides of the rings in a row
# are joined on Metal1 into the row's rail. Gates are contacted at the top only,
# and the ring stands 1 um off the core, which keeps its pSD clear of the gates.
# Source and drain vias cover 80% of the finger, so that the Metal2 pad under a
# single gate via clears them.
array set device {}

proc mos {name type width length fingers x base} {
    global device
    set params [list w $width l $length nf $fingers guard 1 botc 0 set_y_to_guard 1.0 \
        viasrc 80 viadrn 80 doports 0]
    if {$fingers > 1} { lappend params conn_gates 1 }
    set cell [magic::gencell_makecell sg13g2::sg13_hv_$type {*}$params]
    set tap [expr {$type eq "nmos" ? "hvpsc" : "hvnsc"}]
    set ring [extent $cell $tap]
    set outline [extent $cell ""]
    set contact [extent $cell pc]
    set origin_x [expr {$x - [lindex $outline 0]}]
    set origin_y [expr {$base - [lindex $ring 1] - 0.08}]
    place $cell $origin_x $origin_y
    set gate [expr {$origin_y + ([lindex $contact 1] + [lindex $contact 3]) / 2.0}]
    set device($name) [dict create x $origin_x y [expr {$gate - $width / 2.0 - 0.22}] gate $gate \
        w $width l $length nf $fingers base $base \
        left [expr {$origin_x + [lindex $outline 0]}] right [expr {$origin_x + [lindex $outline 2]}] \
        top [expr {$origin_y + [lindex $outline 3]}] pitch [expr {$length + 0.38}]]
    return [expr {$origin_x + [lindex $outline 2]}]
}

# Terminal d, s or g of a device up to its track in the channel above the row.
proc pin {name terminal net index} {
    global device track
    set d $device($name)
    set x [dict get $d x]
    set y [dict get $d y]
    set width [dict get $d w]
    set length [dict get $d l]
    set fingers [dict get $d nf]
    set pitch [dict get $d pitch]
    if {$terminal eq "g"} {
        set column $x
        set level [dict get $d gate]
        if {$fingers == 1} {
            set half [expr {max(0.225, ($length - 0.22) / 2.0)}]
            rect m2 [expr {$x - $half}] [expr {$level - 0.225}] [expr {$x + $half}] [expr {$level + 0.225}]
            via2 $x $level
        } else {
            set contact [expr {$x + ($fingers % 2 == 0 ? $pitch / 2.0 : 0.0)}]
            via2 $contact $level
            hwire m3 $contact $x $level 0.4
        }
    } else {
        set offset [expr {$terminal eq "d" ? 0 : 1}]
        set column [expr {$x + ($terminal eq "d" ? -0.8 : 0.8)}]
        set level [expr {$y + ($terminal eq "d" ? 0.25 : -0.25) * $width}]
        set strips {}
        for {set k $offset} {$k <= $fingers} {incr k 2} {
            lappend strips [expr {$x + ($k - $fingers / 2.0) * $pitch}]
        }
        foreach strip $strips { via2 $strip $level }
        set low [expr {min([tcl::mathfunc::min {*}$strips], $column)}]
        set high [expr {max([tcl::mathfunc::max {*}$strips], $column)}]
        hwire m3 $low $high $level 0.4
    }
    via3 $column $level
    set target $track($index,$net)
    reach $index $net $column
    vwire $net $column $level $target
    via3 $column $target
}

# Metal1 rail along the bottom sides of the guard rings of one row, taken up to
# Metal3 west of the row.
proc rail {names net} {
    global device west
    set first [lindex $names 0]
    set base [dict get $device($first) base]
    set high -1e9
    foreach name $names { set high [expr {max($high, [dict get $device($name) right])}] }
    set stack [expr {$west - 1.5}]
    rect m1 [expr {$stack - 0.2}] [expr {$base - 0.15}] [expr {$high - 0.5}] [expr {$base + 0.15}]
    pad m1 $stack $base 0.2
    pad via1 $stack $base 0.1
    pad m2 $stack $base 0.2
    via2 $stack $base
    return [list $net $base $stack $stack]
}

proc row_top {names} {
    global device
    set top -1e9
    foreach name $names { set top [expr {max($top, [dict get $device($name) top])}] }
    return $top
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
load ota
set spine_nets {inn inp ibp ibn rst rstb avdd avss tail out follow v1 vbcn vbcp mirror
                foldl foldr sinkl sinkr sref sbp srep sfs}
array set spine {}
set x 0.0
foreach net $spine_nets {
    set spine($net) $x
    set x [expr {$x + 0.8}]
}
set west [expr {$x + 3.0}]
set rails {}

# ----------------------------------------------------------------------------
# Row 0: rppd resistors
# ----------------------------------------------------------------------------
# Series pieces stand side by side, joined on Metal2 at alternate ends, so the
# free end of an even chain is at the bottom next to the avss piece.
set tie 0.0
set foot 1.8
set x $west
set resistor_pins {}
set resistor_top 0.0
foreach {net width length pieces} {
    sinkl 8  32    2
    sinkr 8  32    2
    sref  2  32    2
    sbp   2  32    2
    srep  2  33.75 4
    sfs   10 32    2
} {
    set cell [magic::gencell_makecell sg13g2::rppd w $width l $length bar 0 guard 0 doports 0]
    set y [expr {$foot + $length / 2.0 + 0.24}]
    set ends {}
    for {set piece 0} {$piece < $pieces} {incr piece} {
        set center [expr {$x + $width / 2.0}]
        place $cell $center $y
        lappend ends $center
        set x [expr {$x + $width + 1.5}]
    }
    set top [expr {$y + $length / 2.0 + 0.24}]
    set resistor_top [expr {max($resistor_top, $top)}]
    set half [expr {$width / 2.0 - 0.07}]
    for {set piece 0} {$piece < $pieces - 1} {incr piece} {
        set level [expr {$piece % 2 == 0 ? $top : $foot}]
        set from [lindex $ends $piece]
        set to [lindex $ends [expr {$piece + 1}]]
        rect m2 [expr {$from - $half}] [expr {$level - 0.15}] [expr {$to + $half}] [expr {$level + 0.15}]
    }
    set ground [lindex $ends 0]
    via2 $ground $foot
    rect m3 [expr {$ground - 0.15}] $tie [expr {$ground + 0.15}] $foot
    lappend resistor_pins $net [lindex $ends end]
}
set east0 $x

# Substrate tie under the resistors
box [snap [expr {$west - 1.0}]]um -0.08um [snap [expr {$east0 - 1.0}]]um 0.08um
sg13g2::hvsubconn_draw
for {set tap [expr {$west}]} {$tap < $east0 - 2.0} {set tap [expr {$tap + 3.0}]} {
    pad via1 $tap 0 0.1
    rect m1 [expr {$tap - 0.2}] -0.13 [expr {$tap + 0.2}] 0.13
    pad m2 $tap 0 0.2
    via2 $tap 0
}
hwire m3 [expr {$west - 1.0}] [expr {$east0 - 1.0}] $tie 0.4
lappend rails [list avss $tie [expr {$west - 1.0}] [expr {$east0 - 1.0}]]

set bottom [channel 0 [expr {$resistor_top + 0.5}] {sinkl sinkr sref sbp srep sfs}]
foreach {net x} $resistor_pins {
    via2 $x $foot
    via3 $x $foot
    vwire $net $x $foot $track(0,$net)
    via3 $x $track(0,$net)
    reach 0 $net $x
}

# ----------------------------------------------------------------------------
# Row 1: NMOS sinks on ibn
# ----------------------------------------------------------------------------
set base [expr {$bottom + 1.0}]
set x $west
set x [expr {[mos XNsl  nmos 8  1   10 $x $base] + 0.6}]
set x [expr {[mos XNsr  nmos 8  1   10 $x $base] + 0.6}]
set x [expr {[mos XNref nmos 10 1   2  $x $base] + 0.6}]
set x [expr {[mos XNbp  nmos 10 1   2  $x $base] + 0.6}]
set x [expr {[mos XNfs  nmos 10 1   10 $x $base] + 0.6}]
set row1 {XNsl XNsr XNref XNbp XNfs}
set bottom [channel 1 [row_top $row1] {ibn foldl foldr sinkl sinkr sref sbp vbcp follow sfs}]
pin XNsl  d foldl  1
pin XNsl  g ibn    1
pin XNsl  s sinkl  1
pin XNsr  d foldr  1
pin XNsr  g ibn    1
pin XNsr  s sinkr  1
pin XNref d ibn    1
pin XNref g ibn    1
pin XNref s sref   1
pin XNbp  d vbcp   1
pin XNbp  g ibn    1
pin XNbp  s sbp    1
pin XNfs  d follow 1
pin XNfs  g ibn    1
pin XNfs  s sfs    1
lappend rails [rail $row1 avss]
set east1 $x

# ----------------------------------------------------------------------------
# Row 2: NMOS cascodes, bias replicas, second stage and follower
# ----------------------------------------------------------------------------
set base [expr {$bottom + 1.0}]
set x $west
set x [expr {[mos XNbn  nmos 10 0.5  4  $x $base] + 0.6}]
set x [expr {[mos XNbt  nmos 10 1    1  $x $base] + 0.6}]
set x [expr {[mos XNcl  nmos 10 0.5  4  $x $base] + 0.6}]
set x [expr {[mos XNcr  nmos 10 0.5  4  $x $base] + 0.6}]
set x [expr {[mos XN2   nmos 15 0.8  16 $x $base] + 0.6}]
set x [expr {[mos XNf   nmos 10 0.5  6  $x $base] + 0.6}]
set x [expr {[mos XNsw  nmos 20 0.45 1  $x $base] + 0.6}]
set x [expr {[mos XNdum nmos 10 0.45 1  $x $base] + 0.6}]
set row2 {XNbn XNbt XNcl XNcr XN2 XNf XNsw XNdum}
set bottom [channel 2 [row_top $row2] {vbcn nstack srep mirror foldl foldr v1 out avdd avss follow plate rst rstb}]
pin XNbn  d vbcn   2
pin XNbn  g vbcn   2
pin XNbn  s nstack 2
pin XNbt  d nstack 2
pin XNbt  g vbcn   2
pin XNbt  s srep   2
pin XNcl  d mirror 2
pin XNcl  g vbcn   2
pin XNcl  s foldl  2
pin XNcr  d v1     2
pin XNcr  g vbcn   2
pin XNcr  s foldr  2
pin XN2   d out    2
pin XN2   g v1     2
pin XN2   s avss   2
pin XNf   d avdd   2
pin XNf   g out    2
pin XNf   s follow 2
pin XNsw  d plate  2
pin XNsw  g rst    2
pin XNsw  s follow 2
pin XNdum d plate  2
pin XNdum g rstb   2
pin XNdum s plate  2
lappend rails [rail $row2 avss]
set east2 $x

# ----------------------------------------------------------------------------
# Row 3: PMOS mirrors, cascodes and load
# ----------------------------------------------------------------------------
set base [expr {$bottom + 1.5}]
set x $west
set x [mos XPref  pmos 10 1   1  $x $base]
set x [mos XPbn   pmos 10 1   1  $x $base]
set x [mos XPtail pmos 12 1   4  $x $base]
set x [mos XPbp   pmos 10 0.5 1  $x $base]
set x [mos XPbt   pmos 3  2.5 1  $x $base]
set x [mos XPcl   pmos 10 0.5 1  $x $base]
set x [mos XPcr   pmos 10 0.5 1  $x $base]
set x [mos XPtl   pmos 5  2   1  $x $base]
set x [mos XPtr   pmos 5  2   1  $x $base]
set x [mos XPload pmos 10 1   17 $x $base]
set row3 {XPref XPbn XPtail XPbp XPbt XPcl XPcr XPtl XPtr XPload}
set bottom [channel 3 [row_top $row3] {ibp vbcn tail vbcp pstack mirror topl topr v1 out avdd}]
pin XPref  d ibp    3
pin XPref  g ibp    3
pin XPref  s avdd   3
pin XPbn   d vbcn   3
pin XPbn   g ibp    3
pin XPbn   s avdd   3
pin XPtail d tail   3
pin XPtail g ibp    3
pin XPtail s avdd   3
pin XPbp   d vbcp   3
pin XPbp   g vbcp   3
pin XPbp   s pstack 3
pin XPbt   d pstack 3
pin XPbt   g vbcp   3
pin XPbt   s avdd   3
pin XPcl   d mirror 3
pin XPcl   g vbcp   3
pin XPcl   s topl   3
pin XPcr   d v1     3
pin XPcr   g vbcp   3
pin XPcr   s topr   3
pin XPtl   d topl   3
pin XPtl   g mirror 3
pin XPtl   s avdd   3
pin XPtr   d topr   3
pin XPtr   g mirror 3
pin XPtr   s avdd   3
pin XPload d out    3
pin XPload g ibp    3
pin XPload s avdd   3
lappend rails [rail $row3 avdd]
set east3 $x

# ----------------------------------------------------------------------------
# Rows 4 and 5: input quad in its own tail well
# ----------------------------------------------------------------------------
# Halves sit A B over B A. A shorted dummy closes each row at both ends.
set base [expr {$bottom + 2.5}]
set x $west
set x [mos XDa1   pmos 10 0.5 1 $x $base]
set x [mos XPinnb pmos 10 0.5 8 $x $base]
set x [mos XPinpb pmos 10 0.5 8 $x $base]
set x [mos XDa2   pmos 10 0.5 1 $x $base]
set row4 {XDa1 XPinnb XPinpb XDa2}
set bottom [channel 4 [row_top $row4] {tail inn inp foldl foldr}]
foreach dummy {XDa1 XDa2} {
    foreach terminal {d s g} { pin $dummy $terminal tail 4 }
}
pin XPinnb d foldl 4
pin XPinnb g inn   4
pin XPinnb s tail  4
pin XPinpb d foldr 4
pin XPinpb g inp   4
pin XPinpb s tail  4
lappend rails [rail $row4 tail]

set base [expr {$bottom + 1.5}]
set x $west
set x [mos XDb1   pmos 10 0.5 1 $x $base]
set x [mos XPinpa pmos 10 0.5 8 $x $base]
set x [mos XPinna pmos 10 0.5 8 $x $base]
set x [mos XDb2   pmos 10 0.5 1 $x $base]
set row5 {XDb1 XPinpa XPinna XDb2}
set bottom [channel 5 [row_top $row5] {tail inn inp foldl foldr}]
foreach dummy {XDb1 XDb2} {
    foreach terminal {d s g} { pin $dummy $terminal tail 5 }
}
pin XPinpa d foldr 5
pin XPinpa g inp   5
pin XPinpa s tail  5
pin XPinna d foldl 5
pin XPinna g inn   5
pin XPinna s tail  5
lappend rails [rail $row5 tail]

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# Crst is two 50 um by 100 um halves side by side, because one MIM may not
# exceed 5625 um2. Both plates of the halves are joined, so they merge into one
# 100 um square. TopMetal1 fills the seam, which is narrower than its spacing.
set east [expr {max($east0, $east1, $east2, $east3) + 14.0}]
set reset_cell [magic::gencell_makecell sg13g2::cap_cmim w 50 l 100 doports 0]
set reset_outline [extent $reset_cell m5]
set reset_half [expr {[lindex $reset_outline 2]}]
set reset_y [expr {[lindex $reset_outline 3] + 0.5}]
place $reset_cell [expr {$east + $reset_half}] $reset_y
place $reset_cell [expr {$east + 3 * $reset_half}] $reset_y
set reset_top [expr {2 * $reset_y}]
set seam [expr {$east + 2 * $reset_half}]
rect m6 [expr {$seam - 1.0}] [expr {$reset_y - 49.8}] [expr {$seam + 1.0}] [expr {$reset_y + 49.8}]

set comp_cell [magic::gencell_makecell sg13g2::cap_cmim w 45.5 l 45.5 doports 0]
set comp_outline [extent $comp_cell m5]
set comp_half [lindex $comp_outline 2]
set comp_x [expr {$east + $comp_half}]
set comp_y [expr {$reset_top + 3.0 + $comp_half}]
place $comp_cell $comp_x $comp_y

# v1 top plates joined on TopMetal1 along the west side
rect m6 [expr {$east + 1.0}] [expr {$reset_y}] [expr {$east + 5.0}] [expr {$comp_y}]

# Plate stubs to the tracks, outside the MIM by more than the via spacing
proc bottom_plate {net index x_edge} {
    global track attach
    set y $track($index,$net)
    set stub [expr {$x_edge - 2.5}]
    rect m5 [expr {$stub - 0.4}] [expr {$y - 0.6}] [expr {$x_edge + 0.5}] [expr {$y + 0.6}]
    via4 $stub $y
    via3 $stub $y
    reach $index $net $stub
}
bottom_plate plate 2 $east

# v1 through TopVia1 onto a Metal5 island west of the plates
set y $track(3,v1)
set stub [expr {$east - 4.0}]
rect m6 [expr {$stub - 1.0}] [expr {$y - 1.0}] [expr {$east + 5.0}] [expr {$y + 1.0}]
pad via5 $stub $y 0.31
pad m5 $stub $y 0.6
via4 $stub $y
via3 $stub $y
reach 3 v1 $stub

# follow climbs to the Cc bottom plate on its own column
set column [expr {$east - 7.0}]
set y [expr {$comp_y - $comp_half + 3.0}]
rect m5 [expr {$column - 0.4}] [expr {$y - 0.6}] [expr {$east + 0.5}] [expr {$y + 0.6}]
via4 $column $y
vwire follow $column $track(2,follow) $y
via3 $column $track(2,follow)
reach 2 follow $column

# ----------------------------------------------------------------------------
# Tracks and spine
# ----------------------------------------------------------------------------
array set spine_span {}
foreach key [array names attach] {
    lassign [split $key ,] index net
    set y $track($key)
    set xs $attach($key)
    if {[info exists spine($net)]} {
        lappend xs $spine($net)
        via3 $spine($net) $y
        lappend spine_span($net) $y
    }
    hwire m3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
}
foreach entry $rails {
    lassign $entry net y low high
    hwire m3 $spine($net) $low $y 0.4
    via3 $spine($net) $y
    lappend spine_span($net) $y
}
foreach net [array names spine_span] {
    set ys $spine_span($net)
    vwire $net $spine($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
foreach net {inp inn out rst rstb ibn ibp avdd avss} {
    set y [tcl::mathfunc::max {*}$spine_span($net)]
    set x $spine($net)
    box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $net c m4
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
puts "ota extent [box values]"
gds write $root/build/layout/ota.gds

# Magic leaves EXTBlock out of its GDS, so each rppd gets one over its pSD.
# A GDS without EXTBlock would extract no resistor, so a failure here deletes
# the GDS and the build stops at its check for the file.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
if {[catch {exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
psd, extblock = layout.layer(14, 0), layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).bbox())
layout.write(sys.argv[1])
} $root/build/layout/ota.gds} message]} {
    puts stderr "EXTBlock step failed: $message"
    file delete $root/build/layout/ota.gds
    quit -noprompt
}
quit -noprompt
