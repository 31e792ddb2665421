# antler_core layout

set out build/layout/antler_core.gds

# Define drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $name
}

proc port_label {text layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $text c $layer
    port make
}

# Paint a via with both pads
proc via {level x y {s 0.4} {sy ""}} {
    if {$sy eq ""} {set sy $s}
    set hx [expr {$s / 2.0}]
    set hy [expr {$sy / 2.0}]
    set lower [expr {$level == 5 ? "metal5" : "metal$level"}]
    set upper "metal[expr {$level + 1}]"
    set grow [expr {$level == 5 ? 0.5 : 0.1}]
    rect $lower [expr {$x - $hx - 0.1}] [expr {$y - $hy - 0.1}] [expr {$x + $hx + 0.1}] [expr {$y + $hy + 0.1}]
    rect $upper [expr {$x - $hx - $grow}] [expr {$y - $hy - $grow}] [expr {$x + $hx + $grow}] [expr {$y + $hy + $grow}]
    rect "via$level" [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

proc stack {x y from to {s 0.4}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y $s
    }
}

# Place and strap a MOS
# The cells come without Metal2 on their strips. Each strip gets Metal2 only
# in its own half, drains above the centre and sources below, which halves
# the drain-source wiring capacitance.
proc mos {cell name xc yc nf pitch w} {
    place $cell $name $xc $yc
    set half [expr {$w / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc + ($i - $nf / 2.0) * $pitch}]
        if {$i % 2 == 0} {
            set y1 [expr {$yc + 0.3}]
            set y2 [expr {$yc + $half - 0.4}]
        } else {
            set y1 [expr {$yc - $half + 0.4}]
            set y2 [expr {$yc - 0.3}]
        }
        rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.06}] [expr {$x + 0.1}] [expr {$y2 - 0.06}]
        rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.06}] [expr {$x + 0.1}] [expr {$y2 - 0.06}]
    }
    set left [expr {$xc - $nf * $pitch / 2.0}]
    set right [expr {$xc + $nf * $pitch / 2.0}]
    rect metal3 [expr {$left - 0.16}] [expr {$yc + 0.3}] [expr {$right + 0.16}] [expr {$yc + $half - 0.4}]
    if {$nf > 1} {
        rect metal3 [expr {$left + $pitch - 0.16}] [expr {$yc - $half + 0.4}] [expr {$right - $pitch + 0.16}] [expr {$yc - 0.3}]
    } else {
        rect metal3 [expr {$right - 0.16}] [expr {$yc - $half + 0.4}] [expr {$right + 0.16}] [expr {$yc - 0.3}]
    }
    rect via2 [expr {$left + 0.1}] [expr {$yc + $half + 0.12}] [expr {$right - 0.1}] [expr {$yc + $half + 0.32}]
    rect metal3 $left [expr {$yc + $half + 0.075}] $right [expr {$yc + $half + 0.365}]
}

# Find a guard ring's outer edge
proc ring_left {xc nf pitch} { expr {$xc - $nf * $pitch / 2.0 - 0.59} }
proc ring_right {xc nf pitch} { expr {$xc + $nf * $pitch / 2.0 + 0.59} }

# Place a segment on its body bottom
proc segment {cell name x yb l {kind rsil}} {
    set yc [expr {$yb + $l / 2.0}]
    place $cell $name $x $yc
    set off [expr {$kind eq "rsil" ? 0.19 : 0.24}]
    return [list [expr {$yb - $off}] [expr {$yb + $l + $off}]]
}

# Short a dummy with Metal1
proc dummy_cover {x yb l w} {
    set hw [expr {$w / 2.0 - 0.02}]
    rect metal1 [expr {$x - $hw}] [expr {$yb - 0.345}] [expr {$x + $hw}] [expr {$yb + $l + 0.345}]
}

# Drop a top plate to Metal4
proc island {x0 y0} {
    rect metal5 [expr {$x0 - 1.1}] [expr {$y0 - 2.4}] [expr {$x0 + 1.1}] [expr {$y0 + 2.4}]
    via 5 $x0 [expr {$y0 + 1.2}] 2.0
    via 4 $x0 [expr {$y0 - 1.5}] 1.0
}

# Generate the device cells

puts "antler_core: generating devices"
set nmos_m1 [magic::gencell_makecell sg13g2::sg13_lv_nmos w 10 l 0.13 nf 36 guard 1 conn_gates 1 viasrc 0 viadrn 0]
set nmos_m2 [magic::gencell_makecell sg13g2::sg13_lv_nmos w 10 l 0.13 nf 48 guard 1 conn_gates 1 viasrc 0 viadrn 0]
set nmos_sf [magic::gencell_makecell sg13g2::sg13_lv_nmos w 10 l 0.13 nf 10 guard 1 conn_gates 1 viasrc 0 viadrn 0]
set nmos_si [magic::gencell_makecell sg13g2::sg13_lv_nmos w 10 l 0.13 nf 40 guard 1 conn_gates 1 viasrc 0 viadrn 0]
set nmos_sh [magic::gencell_makecell sg13g2::sg13_lv_nmos w 10 l 0.13 nf 60 guard 1 conn_gates 1 viasrc 0 viadrn 0]
set pmos_mb [magic::gencell_makecell sg13g2::sg13_lv_pmos w 10 l 0.26 nf 60 guard 1 conn_gates 1 viasrc 0 viadrn 0]
set pmos_inv [magic::gencell_makecell sg13g2::sg13_lv_pmos w 4 l 0.13 nf 1 guard 1 conn_gates 1]
set nmos_inv [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 1 guard 1 conn_gates 1]

set rsil_rd [magic::gencell_makecell sg13g2::rsil w 5 l 92.3 bar 0 guard 0]
set rsil_rb [magic::gencell_makecell sg13g2::rsil w 20 l 30 bar 0 guard 0]
set rsil_rf1 [magic::gencell_makecell sg13g2::rsil w 1 l 34.5 bar 0 guard 0]
set rfr_length 51
set rsil_rfr [magic::gencell_makecell sg13g2::rsil w 1 l $rfr_length bar 0 guard 0]
set rsil_rf2 [magic::gencell_makecell sg13g2::rsil w 1 l 41.6 bar 0 guard 0]
set rsil_ri1 [magic::gencell_makecell sg13g2::rsil w 4 l 15.9 bar 0 guard 0]
set rsil_rir [magic::gencell_makecell sg13g2::rsil w 4 l 5.26 bar 0 guard 0]
set rsil_ri2 [magic::gencell_makecell sg13g2::rsil w 4 l 7.3 bar 0 guard 0]
set rppd_rf [magic::gencell_makecell sg13g2::rppd w 0.5 l 38 bar 0 guard 0]
set rppd_rg1 [magic::gencell_makecell sg13g2::rppd w 1 l 5.6 bar 0 guard 0]
set rppd_rg2 [magic::gencell_makecell sg13g2::rppd w 1 l 19 bar 0 guard 0]

set cap_unit [magic::gencell_makecell sg13g2::cap_cmim w 30 l 30]
set cap_source [magic::gencell_makecell sg13g2::cap_cmim w 27 l 30]
set cap_output [magic::gencell_makecell sg13g2::cap_cmim w 29.4 l 30]

cellname create antler_core
load antler_core

# Set out the floorplan
# The devices sit in a spine from x 0 to 100 um. Cap arrays frame it,
# 4 columns on the left and 9 on the right, at a 32.4 um pitch.

set pitch 32.4
set left_x0 -21.6
set right_x0 121.6
proc row_y {r} { expr {16.2 + 32.4 * $r} }

# Map the cap groups
array set group {
    A {unit IN2 D1}
    B {unit FB D1}
    C {unit FBD D1}
    D {unit FBG RFIN}
    E {source SRC1 VSS}
    F {unit SRC1 PK}
    G {unit SRC2 VSS}
    H {output FB2 RFOUT}
}
set right_rows {
    EEEFFF...
    EEEFFFF..
    DDDDDDFFF
    DDDDDFFFF
    DDDDD.FF.
    ......FF.
    FFFFFFFAA
    AAAAAAAAA
    AAAAAAAAA
    AAAAAAAAA
    AAAAAAAAA
    AAAAAAAAA
    AAAAAAAAA
    AAAGGGGGG
    GGGGGGGGG
    GHHHHHHHH
    HHHHHHH..
}
set left_rows {
    BBBB
    BBBB
    BBBB
    BBBB
    BBBB
    BBBB
    BBBB
    BBCC
    CCCC
    CCCC
    CCCC
    CCCC
    CCCC
    CCCC
    CC..
}

# Place the cap arrays

puts "antler_core: placing cap arrays"
set counter [dict create]
foreach side {left right} {
    set rows [set ${side}_rows]
    set x0 [set ${side}_x0]
    set step [expr {$side eq "left" ? -$pitch : $pitch}]
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set line [lindex $rows $r]
        for {set c 0} {$c < [string length $line]} {incr c} {
            set g [string index $line $c]
            if {$g eq "."} continue
            dict incr counter $g
            set kind [lindex $group($g) 0]
            set cell [set cap_$kind]
            set x [expr {$x0 + $c * $step}]
            set y [row_y $r]
            place $cell "C${g}[dict get $counter $g]" $x $y
            set slot($side,$r,$c) $g
            set slot_x($side,$c) $x
        }
    }
}

# Bridge neighbouring plates
proc bridge {x1 y1 x2 y2 top bottom horizontal} {
    if {$horizontal} {
        if {$top} {rect metal6 $x1 [expr {$y1 + 6}] $x2 [expr {$y1 + 12}]}
        if {$bottom} {rect metal5 $x1 [expr {$y1 - 12}] $x2 [expr {$y1 - 6}]}
    } else {
        if {$top} {rect metal6 [expr {$x1 + 6}] $y1 [expr {$x1 + 12}] $y2}
        if {$bottom} {rect metal5 [expr {$x1 - 12}] $y1 [expr {$x1 - 6}] $y2}
    }
}

foreach key [array names slot] {
    lassign [split $key ,] side r c
    set g $slot($key)
    lassign $group($g) kind top bottom
    set x $slot_x($side,$c)
    set y [row_y $r]
    foreach {nr nc horizontal} [list $r [expr {$c + 1}] 1 [expr {$r + 1}] $c 0] {
        if {![info exists slot($side,$nr,$nc)]} continue
        lassign $group($slot($side,$nr,$nc)) nkind ntop nbottom
        set same_top [expr {$top eq $ntop}]
        set same_bottom [expr {$bottom eq $nbottom}]
        if {!$same_top && !$same_bottom} continue
        if {$horizontal} {
            set x2 $slot_x($side,$nc)
            bridge [expr {min($x, $x2)}] $y [expr {max($x, $x2)}] $y $same_top $same_bottom 1
        } else {
            bridge $x $y $x [row_y $nr] $same_top $same_bottom 0
        }
    }
}

# Cross D1 to the right array
# Every left bottom plate is on D1 and the bridges join them, so each D1
# exit lands on the nearest left plate.
rect metal5 -6.5 272.5 106.5 277.5

# Run the supply lanes
rect metal4 12 20 14.5 279
rect metal4 16 2 18 500

# Draw the range buffer
puts "antler_core: drawing range buffer"
foreach {index xc} {1 30 2 40} {
    place $pmos_inv XINP$index $xc 16
    place $nmos_inv XINN$index $xc 8
    rect metal2 [expr {$xc - 0.15}] 9.075 [expr {$xc + 0.15}] 13.925
    set xd [expr {$xc - 0.255}]
    set xs [expr {$xc + 0.255}]
    rect via2 [expr {$xd - 0.1}] 14.6 [expr {$xd + 0.1}] 17.4
    rect via2 [expr {$xd - 0.1}] 7.4 [expr {$xd + 0.1}] 8.6
    rect metal3 [expr {$xd - 0.1}] 7.3 [expr {$xd + 0.1}] 17.5
    rect via2 [expr {$xs - 0.1}] 16.4 [expr {$xs + 0.1}] 17.6
    rect metal3 [expr {$xs - 0.1}] 16.3 [expr {$xs + 0.1}] 21.5
    rect via2 [expr {$xs - 0.1}] 7.4 [expr {$xs + 0.1}] 8.6
    rect metal3 [expr {$xs - 0.1}] 2.5 [expr {$xs + 0.1}] 8.7
    rect metal2 [expr {$xc - 0.6}] 6.635 [expr {$xc + 0.6}] 6.925
    rect metal2 [expr {$xc - 0.6}] 18.075 [expr {$xc + 0.6}] 18.365
    rect metal1 [expr {$xc - 0.3}] 2.5 [expr {$xc + 0.3}] 6.45
    stack $xc 3.0 1 3
    rect metal1 [expr {$xc - 0.3}] 18.55 [expr {$xc + 0.3}] 21.5
    stack $xc 21.0 1 3
}
rect metal3 16.5 2.5 41 3.5
via 3 17 3.0
rect metal3 12.5 20.5 41 21.5
via 3 13.25 21.0
# Route RANGEB
rect metal3 19.6 11.5 35.2 12.0
rect metal2 34.8 11.5 40.15 11.8
via 2 35 11.65 0.2
via 3 20 11.75
rect metal4 19.6 11.5 20.4 123.6
# Route RANGEH
via 3 39.745 15.2 0.2
rect metal4 21.6 14.9 39.85 15.5
rect metal4 21.6 14.9 22.4 233.6
port_label RANGE metal2 29.85 9.1 30.15 11.3

# Draw the stage-1 R_i row
# A is the fixed leg (SRC1), B the switched leg (ISW), D a dummy. Five
# segments a group cannot share a centroid in one row, so a centre dummy
# gives both groups the same one.
puts "antler_core: drawing stage-1 R_i row"
set yb 36
set order {D A B B A A D B B A B A D}
set count [dict create]
for {set k 0} {$k < [llength $order]} {incr k} {
    set g [lindex $order $k]
    set x [expr {20 + 5 * $k}]
    dict incr count $g
    switch $g {
        A {
            segment $rsil_ri1 XS1_XRI[dict get $count A] $x $yb 15.9
            rect via2 [expr {$x - 1.7}] 52.0 [expr {$x + 1.7}] 52.2
        }
        B {
            segment $rsil_rir XRN_XRI[dict get $count B] $x $yb 5.26
            rect via2 [expr {$x - 1.7}] 41.36 [expr {$x + 1.7}] 41.56
        }
        D {
            segment $rsil_rir RI1_DUMMY[dict get $count D] $x $yb 5.26
            dummy_cover $x $yb 5.26 4
        }
    }
}
rect metal2 16.5 34.9 82 35.945
stack 17 35.4 2 4
rect metal3 28 41.3 72 42.3
rect metal3 23 51.9 88 53.0
via 3 86 52.45

# Draw the range switch XSI
puts "antler_core: drawing switches and M1"
mos $nmos_si XRN_XSI 50 62 40 0.51 10
via 3 50 58.5
rect metal4 49.6 41.3 50.4 61.7
via 3 50 41.8
rect metal3 60 62.3 88 66.6
via 3 86 64.45
rect metal3 21.6 67.075 40 67.6
via 3 22 67.3
rect metal1 16.5 61.5 [ring_left 50 40 0.51] 62.5
stack 17 62 1 4

# Draw M1
mos $nmos_m1 XS1_XM1 50 80 36 0.51 10
rect metal3 55 75.4 88 79.7
via 3 86 77.5
rect metal3 -4 80.3 41 84.6
stack -3 82.45 3 5
rect metal5 -6.5 80.8 -2.5 84.1
rect metal3 59 85.075 90.5 85.9
via 3 90 85.5
rect metal1 16.5 76.5 [ring_left 50 36 0.51] 77.5
stack 17 77 1 4
rect metal4 84 44 88 80

# Draw the gate feed R_G1
segment $rppd_rg1 XS1_XRG 80 [expr {88.2 - 2.8}] 5.6 rppd
rect metal2 79.57 84.9 80.43 85.9
via 2 80 85.5 0.3
rect metal2 79.57 90.9 80.43 92.3
via 2 80 91.9 0.3
rect metal3 79.6 91.6 80.4 93.0
port_label VG1 metal3 79.6 92.2 80.4 93.0

# Bring RFIN from the XCFG plates
rect metal4 89.5 81 90.5 99
rect metal5 89.4 81 106.5 84
via 4 90 82.5 0.6

# Draw the stage-1 R_F row
# A is the fixed leg (RFIN to FB), B the switched leg (FSW to FBD).
puts "antler_core: drawing stage-1 R_F row"
set yb 100
set order {D A B B A D}
set count [dict create]
for {set k 0} {$k < 6} {incr k} {
    set g [lindex $order $k]
    set x [expr {44 + 2.4 * $k}]
    dict incr count $g
    switch $g {
        A {
            segment $rsil_rf1 XS1_XRF[dict get $count A] $x $yb 34.5
            rect metal2 [expr {$x - 0.15}] 98.2 [expr {$x + 0.15}] 99.9
            rect via2 [expr {$x - 0.1}] 98.45 [expr {$x + 0.1}] 98.65
            rect via2 [expr {$x - 0.3}] 134.6 [expr {$x + 0.3}] 134.8
        }
        B {
            segment $rsil_rfr XRN_XRF[dict get $count B] $x $yb $rfr_length
            rect metal2 [expr {$x - 0.15}] 96.7 [expr {$x + 0.15}] 99.9
            rect via2 [expr {$x - 0.1}] 96.95 [expr {$x + 0.1}] 97.15
            set top [expr {$yb + $rfr_length}]
            rect via2 [expr {$x - 0.3}] [expr {$top + 0.1}] [expr {$x + 0.3}] [expr {$top + 0.3}]
            rect metal3 [expr {$x - 0.3}] $top [expr {$x + 0.3}] 151.5
        }
        D {
            segment $rsil_rf1 RF1_DUMMY[dict get $count D] $x $yb 34.5
            dummy_cover $x $yb 34.5 1
        }
    }
}
rect metal3 46 98.3 90.5 98.8
via 3 90 98.55
rect metal3 48.4 96.8 70.5 97.3
rect metal3 3 134.5 54 135.0
via 3 4 134.75
rect metal3 7 151.0 51.6 151.5
via 3 8 151.25

# Draw the low-range switch XSF
mos $nmos_sf XRN_XSF 70 118 10 0.51 10
via 3 70 115.5
rect metal4 69.6 96.8 70.4 117.7
via 3 70 97.05
rect metal3 72 118.3 98 122.6
via 3 97.25 120.45
rect metal3 19.6 123.075 68 123.6
via 3 20 123.3
rect metal1 16.5 117.5 [ring_left 70 10 0.51] 118.5
stack 17 118 1 4

# Draw XRFG and XRFB
segment $rppd_rf XS1_XRFB 26 111 38 rppd
segment $rppd_rf XS1_XRFG 80 111 38 rppd
foreach x {26 80} {
    rect metal2 [expr {$x - 0.18}] 110.4 [expr {$x + 0.18}] 110.9
    via 2 $x 110.75 0.2
}
rect metal3 16.5 110.5 80.4 111.0
stack 17 110.75 3 4
rect metal2 25.82 149.0 26.18 151.5
via 2 26 151.25 0.2
rect metal2 79.82 149.0 80.18 149.6
via 2 80 149.3 0.2
rect metal3 79.6 149.0 98 149.6
via 3 97.25 149.3

# Bring FBG from the XCFG plates
rect metal4 96.5 108.8 98 150
island 97.25 111.0
rect metal6 95.7 110.7 107.5 113.7

# Bring SRC1 from the XCS plates
island 86 46.5
rect metal6 84.5 46.2 109 49.2

# Ground the XCS plates
rect metal5 16.4 8 108 12
via 4 17 10 0.6

# Bring FB and FBD from the left
rect metal4 3 134.3 5 143.2
island 4 144.0
rect metal6 -8 143.7 5.5 146.7
rect metal4 7 151 9 305.2
island 8 306.0
rect metal6 -8 305.7 9.5 308.7

# Draw the bleed, XRB and R_D
puts "antler_core: drawing bleed and drain load"
mos $pmos_mb XS1_XMB 50 170 60 0.64 10
rect metal3 -4 170.3 31 174.6
stack -3 172.45 3 5
rect metal5 -6.5 170.8 -2.5 174.1
rect metal3 68 175.075 82 175.6
port_label VB metal3 81 175.075 82 175.6
rect metal1 12.5 165.5 [ring_left 50 60 0.64] 166.5
stack 13.25 166 1 4
via 3 41 167.5
rect metal4 40.6 167 41.4 185
segment $rsil_rb XS1_XRB 50 185 30
via 2 41 184.8 0.2
via 3 41 184.8
rect via2 40.2 215.1 59.8 215.3
rect metal3 12.5 215.0 60 215.6
via 3 13.25 215.3

segment $rsil_rd XS1_XRD 30 185.85 92.3
rect via2 27.7 185.55 32.3 185.75
rect metal3 -4 185.4 32.3 186.0
stack -3 185.7 3 5
rect metal5 -6.5 185.0 -2.5 186.4
rect via2 27.7 278.25 32.3 278.45
rect metal3 12.5 278.2 32.3 278.8
via 3 13.25 278.5
port_label VDD metal4 12 260 14.5 262

# Draw the peaking switch XSH
mos $nmos_sh XRN_XSH 62 228 60 0.51 10
rect metal3 16.5 223.4 48 227.7
via 3 17 225.5
rect metal3 76 228.3 95 232.6
via 3 93.5 230.5
rect metal3 21.6 233.075 48 233.6
via 3 22 233.3
rect metal1 16.5 227.5 [ring_left 62 60 0.51] 228.5
stack 17 228 1 4
rect metal4 92 208 95 232.6
rect metal5 92 208 106.5 212
via 4 93.5 210 0.6

# Draw the stage-2 R_i row
puts "antler_core: drawing stage 2"
set yb 440
set order {D A A A A A A D}
set count [dict create]
for {set k 0} {$k < 8} {incr k} {
    set g [lindex $order $k]
    set x [expr {42.5 + 5 * $k}]
    dict incr count $g
    if {$g eq "A"} {
        segment $rsil_ri2 XS2_XRI[dict get $count A] $x $yb 7.3
        rect via2 [expr {$x - 1.7}] 447.4 [expr {$x + 1.7}] 447.6
    } else {
        segment $rsil_ri2 RI2_DUMMY[dict get $count D] $x $yb 7.3
        dummy_cover $x $yb 7.3 4
    }
}
rect metal2 16.5 438.9 79.5 439.945
stack 17 439.4 2 4
rect metal3 45 447.3 92.5 448.3
via 3 91.5 447.8

# Draw M2
mos $nmos_m2 XS2_XM2 60 480 48 0.51 10
rect metal3 70 475.4 92.5 479.7
via 3 91.5 477.5
rect metal3 70 480.3 98 484.6
via 3 97 482.45
rect metal3 70 485.075 87.5 485.9
via 3 86.5 485.5
rect metal1 16.5 479.5 [ring_left 60 48 0.51] 480.5
stack 17 480 1 4

# Bring IN2, SRC2 and RFOUT in
rect metal4 85.5 432.3 87.5 486
island 86.5 434.5
rect metal6 85 434.2 107.5 437.2
rect metal4 90.5 447 92.5 478
island 91.5 466.5
rect metal6 90 466.2 107.5 469.2
rect metal5 16.4 495 106.5 499
via 4 17 497 0.6
rect metal4 96 481 98 528
rect metal5 96 522 106.8 527
via 4 97 524.5 0.6
port_label RFOUT metal4 96 505 98 507

# Draw the stage-2 R_F row
set yb 500
set order {D A A D}
set count [dict create]
for {set k 0} {$k < 4} {incr k} {
    set g [lindex $order $k]
    set x [expr {74.4 + 2.4 * $k}]
    dict incr count $g
    if {$g eq "A"} {
        segment $rsil_rf2 XS2_XRF[dict get $count A] $x $yb 41.6
    } else {
        segment $rsil_rf2 RF2_DUMMY[dict get $count D] $x $yb 41.6
        dummy_cover $x $yb 41.6 1
        rect metal1 [expr {$x - 0.4}] 485.4 [expr {$x + 0.4}] 499.8
    }
}
rect metal1 72.45 485.45 82 486.6
rect metal2 76.37 499.3 79.63 499.945
via 2 78 499.6 0.2
rect metal3 77.8 485.5 78.2 499.9
rect metal2 76.37 541.655 79.63 542.3
via 2 78 542.0 0.2
rect metal3 76.5 541.8 95.5 542.6
via 3 94.5 542.2
rect metal4 93.5 537.3 95.5 543
island 94.5 539.5
rect metal6 93 539.2 108 542.2

# Draw the gate feed R_G2
segment $rppd_rg2 XS2_XRG 70 502.5 19 rppd
rect metal2 69.57 499.2 70.43 502.5
via 2 70 499.55 0.2
rect metal3 69.6 499.2 78.2 499.9
rect metal2 69.57 521.5 70.43 523.0
via 2 70 522.6 0.2
rect metal3 69.6 522.3 70.4 524.0
port_label VG2 metal3 69.6 523.2 70.4 524.0

# Label the remaining ports
port_label VSS metal4 16 300 18 302
port_label RFIN metal4 89.5 91 90.5 92

# Number the ports
set index 1
foreach name {VDD VSS RFIN RFOUT VG1 VG2 VB RANGE} {
    port $name index $index
    incr index
}

puts "antler_core: writing $out"
file mkdir [file dirname $out]
select top cell
puts "antler_core: bounding box [box values]"
gds write $out
quit -noprompt
