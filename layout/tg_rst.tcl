# ============================================================================
# tg_rst.tcl   Integrator reset switch layout
# ============================================================================
# Run from the project root with the kit's magicrc. Writes build/layout.

set out_dir build/layout
file mkdir $out_dir

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# A cut of 0.2 um with 0.05 um of both metals all round.
proc via {cut x y {w 0.2} {h 0.2}} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $cut]
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    foreach metal $metals {
        rect $metal [expr {$x - $hw - 0.05}] [expr {$y - $hh - 0.05}] \
            [expr {$x + $hw + 0.05}] [expr {$y + $hh + 0.05}]
    }
    rect $cut [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc hwire {layer x0 x1 y width} {
    set hw [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $hw}] $x1 [expr {$y + $hw}]
}

proc vwire {layer x y0 y1 width} {
    set hw [expr {$width / 2.0}]
    rect $layer [expr {$x - $hw}] $y0 [expr {$x + $hw}] $y1
}

proc place {name cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
    select clear
}

proc pin {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Widths are given per finger. Each device has its own guard ring. The
# source and drain vias of the multi-finger devices cover 90% of the
# contacts, because at full height their Metal2 ends 0.15 um from the gate
# strip.
set common {guard 1 doports 0}
set short  {conn_gates 1 viasrc 90 viadrn 90}
set nmos44 [magic::gencell_makecell sg13g2::sg13_hv_nmos w 11  l 0.45 nf 4 {*}$short {*}$common]
set nmos33 [magic::gencell_makecell sg13g2::sg13_hv_nmos w 11  l 0.45 nf 3 {*}$short {*}$common]
set nmos2  [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2   l 0.45 nf 1 {*}$common]
set pmos1  [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1   l 0.4  nf 1 {*}$common]
set pmos4  [magic::gencell_makecell sg13g2::sg13_hv_pmos w 4   l 0.4  nf 1 {*}$common]

load tg_rst

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# NMOS guard rings stand on y = 0 and PMOS rings hang from ptop. The sum
# devices are on the left, the out devices on the right, and the clamp
# between them.
set ptop 21.0

set x_nsd   1.905
set x_ns    7.33
set x_nc   11.925
set x_no   16.52
set y_nsd   6.24
set y_ns    6.24
set y_nc    1.74
set y_no    6.24

set x_ps    8.03
set x_po   16.52
set y_ps   [expr {$ptop - 1.24}]
set y_po   [expr {$ptop - 2.74}]

place xnsd $nmos33 $x_nsd $y_nsd
place xns  $nmos44 $x_ns  $y_ns
place xnc  $nmos2  $x_nc  $y_nc
place xno  $nmos44 $x_no  $y_no
place xps  $pmos1  $x_ps  $y_ps
place xpo  $pmos4  $x_po  $y_po

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
set left      -1.0
set right     20.33
set strap      0.5
set y_mid_n    1.5
set y_sum_n    4.75
set y_out_n    4.75
set y_enb     13.45
set y_en      14.45
set y_p       [expr {$ptop - 1.49}]
set x_sum_up   4.41
set x_mid_up  13.60
set x_out_up  19.63
set x_vcm     12.79

# ----------------------------------------------------------------------------
# Supply rails
# ----------------------------------------------------------------------------
# The avss rail reaches the NMOS rings through narrow stubs. Merged with a
# ring it would be wide Metal1 next to the bottom gate strips, which then
# need 0.22 um.
rect m1 -0.5 -0.8 $right -0.2
foreach {x half} [list $x_nsd 1.905 $x_ns 2.32 $x_nc 1.075 $x_no 2.32] {
    foreach side {-1 1} {
        set x_stub [expr {$x + $side * ($half - 0.4)}]
        vwire m1 $x_stub -0.3 0.15 0.2
    }
}
rect m1 -0.5 [expr {$ptop - 0.23}] $right [expr {$ptop + 0.6}]

# ----------------------------------------------------------------------------
# Spare gate contacts
# ----------------------------------------------------------------------------
# The contacts away from the buses are lengthened outwards to the Metal2
# minimum area.
vwire m2 $x_nc [expr {$y_nc - 1.0 - 0.22 - 0.55}] [expr {$y_nc - 1.0 - 0.22}] 0.23
foreach {x y half} [list $x_ps $y_ps 0.5 $x_po $y_po 2.0] {
    vwire m2 $x [expr {$y + $half + 0.22}] [expr {$y + $half + 0.22 + 0.55}] 0.26
}

# ----------------------------------------------------------------------------
# sum
# ----------------------------------------------------------------------------
# sum takes the two inner diffusions of XNS, the smaller part of its
# junction, every diffusion of XNSD and one of XPS.
hwire m3 $left [expr {$x_ns + 0.83 + 0.15}] $y_sum_n $strap
foreach x [list [expr {$x_nsd - 1.245}] [expr {$x_nsd - 0.415}] \
        [expr {$x_nsd + 0.415}] [expr {$x_nsd + 1.245}] \
        [expr {$x_ns - 0.83}] [expr {$x_ns + 0.83}]] {
    via via2 $x $y_sum_n 0.2 0.3
}
# The vias on XPS sit 0.2 um above the strap's axis, clear of its gate pad.
hwire m3 [expr {$x_sum_up - 0.25}] [expr {$x_ps - 0.39 + 0.15}] $y_p $strap
via via2 [expr {$x_ps - 0.39}] [expr {$y_p + 0.2}] 0.2 0.3
vwire m4 $x_sum_up [expr {$y_sum_n - 0.25}] [expr {$y_p + 0.25}] 0.3
via via3 $x_sum_up $y_sum_n
via via3 $x_sum_up $y_p

# ----------------------------------------------------------------------------
# mid
# ----------------------------------------------------------------------------
hwire m3 [expr {$x_ns - 1.66 - 0.15}] [expr {$x_no + 1.66 + 0.15}] $y_mid_n $strap
foreach x [list [expr {$x_ns - 1.66}] $x_ns [expr {$x_ns + 1.66}] \
        [expr {$x_nc - 0.415}] \
        [expr {$x_no - 1.66}] $x_no [expr {$x_no + 1.66}]] {
    via via2 $x $y_mid_n 0.2 0.3
}
hwire m3 [expr {$x_ps + 0.39 - 0.15}] [expr {$x_po - 0.39 + 0.15}] $y_p $strap
via via2 [expr {$x_ps + 0.39}] [expr {$y_p + 0.2}] 0.2 0.3
via via2 [expr {$x_po - 0.39}] $y_p 0.2 0.3
vwire m4 $x_mid_up [expr {$y_mid_n - 0.25}] [expr {$y_p + 0.25}] 0.3
via via3 $x_mid_up $y_mid_n
via via3 $x_mid_up $y_p

# ----------------------------------------------------------------------------
# out
# ----------------------------------------------------------------------------
hwire m3 [expr {$x_no - 0.83 - 0.15}] $right $y_out_n $strap
foreach x [list [expr {$x_no - 0.83}] [expr {$x_no + 0.83}]] {
    via via2 $x $y_out_n 0.2 0.3
}
hwire m3 [expr {$x_po + 0.39 - 0.15}] [expr {$x_out_up + 0.25}] $y_p $strap
via via2 [expr {$x_po + 0.39}] $y_p 0.2 0.3
vwire m4 $x_out_up [expr {$y_out_n - 0.25}] [expr {$y_p + 0.25}] 0.3
via via3 $x_out_up $y_out_n
via via3 $x_out_up $y_p

# ----------------------------------------------------------------------------
# vcm
# ----------------------------------------------------------------------------
set y_vcm 2.35
hwire m3 [expr {$x_nc + 0.415 - 0.15}] [expr {$x_vcm + 0.25}] $y_vcm 0.4
via via2 [expr {$x_nc + 0.415}] $y_vcm
via via3 $x_vcm $y_vcm
vwire m4 $x_vcm -1.4 [expr {$y_vcm + 0.2}] 0.3

# ----------------------------------------------------------------------------
# Gate buses
# ----------------------------------------------------------------------------
hwire m3 -0.5 $right $y_enb $strap
hwire m3 -0.5 $right $y_en  $strap

# Each stub starts on a gate via, half a finger width plus 0.22 um from the
# device centre, so it leaves no Metal2 notch beside the via's pad.
foreach {x y_gate y_bus} [list \
        [expr {$x_nsd - 0.83}]  [expr {$y_nsd + 5.5 + 0.22}] $y_enb \
        [expr {$x_ns - 1.245}]  [expr {$y_ns + 5.5 + 0.22}]  $y_en \
        $x_nc                   [expr {$y_nc + 1.0 + 0.22}]  $y_enb \
        [expr {$x_no - 1.245}]  [expr {$y_no + 5.5 + 0.22}]  $y_en] {
    vwire m2 $x $y_gate [expr {$y_bus + 0.15}] 0.23
    via via2 $x $y_bus
}

foreach {x y_gate y_bus} [list \
        $x_ps  [expr {$y_ps - 0.5 - 0.22}]   $y_enb \
        $x_po  [expr {$y_po - 2.0 - 0.22}]   $y_enb] {
    vwire m2 $x [expr {$y_bus - 0.15}] $y_gate 0.26
    via via2 $x $y_bus
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
pin sum  m3 $left [expr {$y_sum_n - 0.25}] [expr {$left + 0.5}] [expr {$y_sum_n + 0.25}] 1
pin out  m3 [expr {$right - 0.5}] [expr {$y_out_n - 0.25}] $right [expr {$y_out_n + 0.25}] 2
pin vcm  m4 [expr {$x_vcm - 0.15}] -1.4 [expr {$x_vcm + 0.15}] -0.9 3
pin en   m3 -0.5 [expr {$y_en - 0.25}] 0.0 [expr {$y_en + 0.25}] 4
pin enb  m3 -0.5 [expr {$y_enb - 0.25}] 0.0 [expr {$y_enb + 0.25}] 5
pin avdd m1 -0.5 $ptop 0.0 [expr {$ptop + 0.6}] 6
pin avss m1 -0.5 -0.8 0.0 -0.2 7

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
cd $out_dir
writeall force
gds write tg_rst.gds
quit -noprompt
