# antler_core layout

set out build/layout/antler_core.gds

# Branch currents
# Largest DC current of each branch in mA over tt, slow and fast at the
# supply and temperature ends, both ranges, from the schematic chain run
# in the design notes. All peak at fast and -40 C, R_D at 1.08 V and the
# others at 1.32 V. The fixed R_i1 leg peaks in the low range. Stage 1's
# branches were measured again once the alpha sinks were raised.
array set current {
    m1       18.7
    fixed    13.5
    switched 11.1
    bleed    12.1
    rd       6.65
    m2       20.0
    buffer  0.1
}

# Current limits
# SG13G2 Process Specification, section 2.15: 11 years at 105 C, in mA per
# um of width or per cut. Every path carries at most half of its limit,
# because the specification runs to 125 C, where the same life allows about
# half the current (Black's equation, 0.9 eV and a current exponent of 2).
# TopMetal2 and TopVia2 have no figure there; they take TopMetal1's and
# TopVia1's, which their larger thickness and cut only make safer.
array set limit {
    metal1 1.0  metal2 2.0  metal3 2.0  metal4 2.0  metal5 2.0  metal6 15.0  metal7 15.0
    via1 0.4  via2 0.4  via3 0.4  via4 0.4  via5 1.4  via6 1.4
}
set derate 0.5

# Extraction figures
# Magic's extraction tech: ohm per square, ohm per cut
array set sheet {metal1 0.110 metal2 0.088 metal3 0.088 metal4 0.088 metal5 0.088 metal6 0.018 metal7 0.011}
array set cut_ohm {via1 9.0 via2 9.0 via3 9.0 via4 9.0 via5 2.2 via6 1.1}

# Wiring budgets in ohm
# Source to VSS holds Gm within about 2%; each R_F leg within 1%, and R_F2
# keeps the 1.5 ohm of its earlier 150 ohm, 0.83% of today's 180 ohm. In the
# high range the fixed R_i1 leg (6.0 ohm) is in parallel with the switched
# leg and its switch (4.3 ohm), so wiring in one leg alone reaches M1's
# source scaled by the square of the other leg's share.
set fixed_share [expr {pow(4.3 / 10.3, 2)}]
set switched_share [expr {pow(6.0 / 10.3, 2)}]
array set budget {
    m1_low    0.25
    m1_high   0.25
    m2_source 0.25
    rf1_fixed 1.23
    rf1_switched 1.9
    rf2 1.5
}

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

# Paint a single-cut via with both pads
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

# Count cuts as Magic's GDS output places them
# Via1 to Via4 take 0.19 um cuts at 0.22 um, or at 0.29 um where a
# 1.42 um square fits; TopVia1 takes 0.42 um cuts at 0.42 um and TopVia2
# 0.9 um cuts at 1.06 um.
proc cut_count {level x1 y1 x2 y2} {
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    if {$level == 6} {
        set border 0.5; set size 0.9; set space 1.06
    } elseif {$level == 5} {
        set border 0.1; set size 0.42; set space 0.42
    } else {
        set border 0.005; set size 0.19
        set space [expr {$w >= 1.42 && $h >= 1.42 ? 0.29 : 0.22}]
    }
    set pitch [expr {$size + $space}]
    set nx [expr {int(floor(($w - 2 * $border + $space) / $pitch + 1e-9))}]
    set ny [expr {int(floor(($h - 2 * $border + $space) / $pitch + 1e-9))}]
    expr {max($nx, 0) * max($ny, 0)}
}

# Record a sized element for the current table
set em_rows {}
proc em_check {name layer size unit branch amps} {
    global limit derate em_rows
    set capacity [expr {$size * $limit($layer) * $derate}]
    lappend em_rows [list $name $layer $size $unit $branch $amps [expr {$size * $limit($layer)}]]
    if {$amps > $capacity} {
        error "antler_core: $name carries $amps mA on $size $unit of $layer, above half its limit ($capacity mA)"
    }
}

# Paint a via array with its pads and size it by its current
proc cuts {name level x1 y1 x2 y2 {branch ""}} {
    global current
    set lower "metal$level"
    set upper "metal[expr {$level + 1}]"
    set grow [expr {$level == 5 ? 0.42 : 0.06}]
    rect $lower [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect $upper [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect "via$level" $x1 $y1 $x2 $y2
    set n [cut_count $level $x1 $y1 $x2 $y2]
    if {$n < 1} {
        error "antler_core: $name has no room for a cut"
    }
    if {$branch ne ""} {
        em_check $name "via$level" $n cuts $branch $current($branch)
    }
    return $n
}

# Paint a strap and size its width by its current
# dir is the direction of the current, x or y. A strap drawn on several
# layers at once shares its current between them.
proc strap {name layers x1 y1 x2 y2 dir {branch ""}} {
    global current limit
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
    if {$branch ne ""} {
        set width [expr {$dir eq "x" ? $y2 - $y1 : $x2 - $x1}]
        set first [lindex $layers 0]
        set share [expr {$current($branch) * $limit($first) / [tcl::mathop::+ {*}[lmap layer $layers {set limit($layer)}]]}]
        em_check $name $first $width um $branch $share
    }
}

# Sum a wiring budget
# Each term is the resistance of one element divided by the number of
# equal elements in parallel on the path.
set terms [dict create]
proc term {path label ohms {parallel 1}} {
    global terms
    dict lappend terms $path [list $label [expr {double($ohms) / $parallel}]]
}
# Resistor ends are kept apart from wiring: the cell's own Via1 row at each
# head, with the cuts drawn beside it in parallel
set ends [dict create]
proc end_term {path label ohms {parallel 1}} {
    global ends
    dict lappend ends $path [list $label [expr {double($ohms) / $parallel}]]
}
proc squares {layer length width} {
    global sheet
    expr {$sheet($layer) * double($length) / $width}
}
proc cut_resistance {level n} {
    global cut_ohm
    expr {$cut_ohm(via$level) / double($n)}
}

# Place and strap a MOS
# The cells come without Metal2 on their strips. Even strips get Metal2 from
# split_high to the top and odd strips from the bottom to split_low, which
# keeps drain and source Metal2 apart. The gain devices give their source the
# larger share (split at +2.0 and +2.6 um), the switches and the bleed split
# at the centre. A side marked full takes Metal2 and Via1 along the whole
# strip, with Via2 still only in its own share.
proc mos {cell name xc yc nf pitch w {split_low -0.3} {split_high 0.3} {full_low 0} {full_high 0}} {
    place $cell $name $xc $yc
    set half [expr {$w / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc + ($i - $nf / 2.0) * $pitch}]
        if {$i % 2 == 0} {
            set y1 [expr {$yc + $split_high}]
            set y2 [expr {$yc + $half - 0.4}]
            set full $full_high
        } else {
            set y1 [expr {$yc - $half + 0.4}]
            set y2 [expr {$yc + $split_low}]
            set full $full_low
        }
        if {$full} {
            set m1 [expr {$yc - $half + 0.4}]
            set m2 [expr {$yc + $half - 0.4}]
        } else {
            set m1 $y1
            set m2 $y2
        }
        rect metal2 [expr {$x - 0.1}] $m1 [expr {$x + 0.1}] $m2
        rect via1 [expr {$x - 0.1}] [expr {$m1 + 0.06}] [expr {$x + 0.1}] [expr {$m2 - 0.06}]
        rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.06}] [expr {$x + 0.1}] [expr {$y2 - 0.06}]
    }
    set left [expr {$xc - $nf * $pitch / 2.0}]
    set right [expr {$xc + $nf * $pitch / 2.0}]
    rect metal3 [expr {$left - 0.16}] [expr {$yc + $split_high}] [expr {$right + 0.16}] [expr {$yc + $half - 0.4}]
    rect metal3 [expr {$left + $pitch - 0.16}] [expr {$yc - $half + 0.4}] [expr {$right - $pitch + 0.16}] [expr {$yc + $split_low}]
    rect via2 [expr {$left + 0.1}] [expr {$yc + $half + 0.12}] [expr {$right - 0.1}] [expr {$yc + $half + 0.32}]
    rect metal3 $left [expr {$yc + $half + 0.075}] $right [expr {$yc + $half + 0.365}]
}

# Count a MOS strap's cuts on one strip
proc strip_cuts {y1 y2} {
    cut_count 1 -0.1 [expr {$y1 + 0.06}] 0.1 [expr {$y2 - 0.06}]
}

# Find a guard ring's outer edge
proc ring_left {xc nf pitch} { expr {$xc - $nf * $pitch / 2.0 - 0.59} }
proc ring_right {xc nf pitch} { expr {$xc + $nf * $pitch / 2.0 + 0.59} }

# Place a segment on its body bottom
proc segment {cell name x yb l {kind rsil}} {
    set yc [expr {$yb + $l / 2.0}]
    place $cell $name $x $yc
}

# Short a dummy with Metal1
proc dummy_cover {x yb l w} {
    set hw [expr {$w / 2.0 - 0.02}]
    rect metal1 [expr {$x - $hw}] [expr {$yb - 0.345}] [expr {$x + $hw}] [expr {$yb + $l + 0.345}]
}

# Add cuts beside an rsil head
# The cell joins its head to Metal2 through one row of Via1 cuts (9 ohm each
# in the extraction). Metal1 and Via1 drawn beside the head, 0.29 um clear of
# the cell's own cuts, put more cuts in parallel. side is +1 above a top
# head and -1 below a bottom head; the head's body end is at y_end.
proc head_cuts {name x1 x2 y_end side depth} {
    set m1_inner [expr {$y_end + $side * 0.095}]
    set cut_inner [expr {$y_end + $side * (0.295 + 0.295)}]
    set m1_outer [expr {$y_end + $side * (0.59 + $depth + 0.06)}]
    set cut_outer [expr {$y_end + $side * (0.59 + $depth)}]
    rect metal1 $x1 [expr {min($m1_inner, $m1_outer)}] $x2 [expr {max($m1_inner, $m1_outer)}]
    set cx1 [expr {$x1 + 0.06}]
    set cx2 [expr {$x2 - 0.06}]
    set cy1 [expr {min($cut_inner, $cut_outer)}]
    set cy2 [expr {max($cut_inner, $cut_outer)}]
    rect metal2 $cx1 $cy1 $cx2 $cy2
    rect via1 $cx1 $cy1 $cx2 $cy2
    cut_count 1 $cx1 $cy1 $cx2 $cy2
}

# Place an antenna tie beside a gate
# The tie is an off NMOS whose drain diffusion protects the gate net. Its
# gate and source are joined to its own ring and reach VSS through the
# substrate only, because a metal path to VSS would put the whole VSS net
# on the tie's small gate and break Ant.e and Ant.f.
proc antenna_tie {cell name x y} {
    place $cell $name $x $y

    # join gate and source to the ring
    rect metal1 [expr {$x - 0.08}] [expr {$y + 0.54}] [expr {$x + 0.08}] [expr {$y + 0.75}]
    rect metal1 [expr {$x - 0.08}] [expr {$y - 0.75}] [expr {$x + 0.08}] [expr {$y - 0.54}]
    rect metal1 [expr {$x + 0.125}] [expr {$y - 0.17}] [expr {$x + 0.845}] [expr {$y + 0.17}]

    # raise the drain to the gate net's Metal3
    # The cell's 0.26 um drain strip is widened to 0.3 um for the Metal1
    # minimum area (M1.d).
    rect metal1 [expr {$x - 0.405}] [expr {$y - 0.17}] [expr {$x - 0.105}] [expr {$y + 0.17}]
    rect metal2 [expr {$x - 0.405}] [expr {$y - 0.25}] [expr {$x - 0.105}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.405}] [expr {$y - 0.25}] [expr {$x - 0.105}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.355}] [expr {$y - 0.1}] [expr {$x - 0.155}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.355}] [expr {$y - 0.1}] [expr {$x - 0.155}] [expr {$y + 0.1}]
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
set nmos_sh [magic::gencell_makecell sg13g2::sg13_lv_nmos w 20 l 0.13 nf 60 guard 1 conn_gates 1 viasrc 0 viadrn 0]
set pmos_mb [magic::gencell_makecell sg13g2::sg13_lv_pmos w 10 l 0.26 nf 60 guard 1 conn_gates 1 viasrc 0 viadrn 0]
set pmos_inv [magic::gencell_makecell sg13g2::sg13_lv_pmos w 4 l 0.13 nf 1 guard 1 conn_gates 1]
set nmos_inv [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 1 guard 1 conn_gates 1]

set rsil_rd [magic::gencell_makecell sg13g2::rsil w 5 l 92.3 bar 0 guard 0]
set rsil_rb [magic::gencell_makecell sg13g2::rsil w 20 l 30 bar 0 guard 0]
set rsil_rf1 [magic::gencell_makecell sg13g2::rsil w 1 l 34.5 bar 0 guard 0]
set rfr_length 51
set rsil_rfr [magic::gencell_makecell sg13g2::rsil w 1 l $rfr_length bar 0 guard 0]
set rf2_length 50
set rsil_rf2 [magic::gencell_makecell sg13g2::rsil w 1 l $rf2_length bar 0 guard 0]
set rsil_ri1 [magic::gencell_makecell sg13g2::rsil w 4 l 15.9 bar 0 guard 0]
set rsil_rir [magic::gencell_makecell sg13g2::rsil w 4 l 5.26 bar 0 guard 0]
set rsil_ri2 [magic::gencell_makecell sg13g2::rsil w 4 l 7.3 bar 0 guard 0]
set rppd_rf [magic::gencell_makecell sg13g2::rppd w 0.5 l 38 bar 0 guard 0]
set rppd_rg1 [magic::gencell_makecell sg13g2::rppd w 1 l 5.6 bar 0 guard 0]
set rppd_rg2 [magic::gencell_makecell sg13g2::rppd w 1 l 19 bar 0 guard 0]

# The tie is the narrowest NMOS whose drain diffusion exceeds 0.16 um2
set nmos_tie [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.48 l 0.13 nf 1 guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]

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
    EEEEEE...
    EEEEEEF..
    DDDDDDFFF
    DDDDDFFFF
    DDDDD.FFF
    ......FFF
    FFFFFFFF.
    AAAAAAA..
    AAAAAAA..
    AAAAAAA..
    AAAAAAA.G
    AAAAAAA.G
    AAAAGGGGG
    AAAGGGGGG
    GGGGGGGGG
    GHHHHHHHH
    HHHHHH...
}
# C_FD sits beside the top of the switched R_F1 leg and C_F1 below it,
# so that each reaches the spine through its nearest unit.
set left_rows {
    ....
    BBBB
    BBBB
    BBBB
    BBBB
    CCBB
    CCBB
    CCBB
    CCBB
    CCCC
    CCCC
    CCCC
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

# Count MIM for the whole block
# The bias will be drawn in this cell and the kit's MIM.gR is a drc rule
# there, so its schematic caps count now. A unit is 30 um by 30 um.
array set unit_area {unit 900.0 source 810.0 output 882.0}
set core_area 0.0
dict for {g n} $counter {
    set core_area [expr {$core_area + $n * $unit_area([lindex $group($g) 0])}]
}
set bias_area 0.0
foreach path {replica_bias servo_ref servo_in servo_out ota5 decap} {
    set path circuits/$path.sp
    if {![file exists $path]} {
        error "antler_core: $path is missing, so the whole block's MIM can't be counted"
    }
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*X\S+\s.*\scap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $line -> w l]} {
            set bias_area [expr {$bias_area + $w * $l}]
        } elseif {[regexp {cap_cmim} $line] && ![regexp {^\s*\*} $line]} {
            error "antler_core: can't read the MIM size in $path: $line"
        }
    }
    close $handle
}
set mim_units [expr {($core_area + $bias_area) / 900.0}]
puts [format "antler_core: MIM for the whole block %.1f units (core %.1f, bias %.1f), budget 174" \
    $mim_units [expr {$core_area / 900.0}] [expr {$bias_area / 900.0}]]
if {$mim_units > 174.0} {
    error "antler_core: the whole block holds [format %.1f $mim_units] MIM units, above its budget of 174"
}

# Bridge neighbouring plates
# Bridges are 11.5 and 12 um wide, top plates above and right of the
# centre line, bottom plates below and left of it, so that a top and a
# bottom bridge of one pair never overlap. A top bridge ends 0.8 um inside
# the narrowest top plate (the 27 um units).
proc bridge {x1 y1 x2 y2 top bottom horizontal} {
    if {$horizontal} {
        if {$top} {rect metal6 $x1 [expr {$y1 + 1.0}] $x2 [expr {$y1 + 12.5}]}
        if {$bottom} {rect metal5 $x1 [expr {$y1 - 13.5}] $x2 [expr {$y1 - 1.5}]}
    } else {
        if {$top} {rect metal6 [expr {$x1 + 1.0}] $y1 [expr {$x1 + 12.5}] $y2}
        if {$bottom} {rect metal5 [expr {$x1 - 13.5}] $y1 [expr {$x1 - 1.5}] $y2}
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

# ---------------------------------------------------------------------
# Stage 1: the R_i row
# A is the fixed leg (SRC1), B the switched leg (ISW), D a dummy. Five
# segments a group cannot share a centroid in one row, so a centre dummy
# gives both groups the same one. Every foot is on VSS.
puts "antler_core: drawing stage-1 R_i row"
set yb 36
set top_fixed [expr {$yb + 15.9}]
set top_switched [expr {$yb + 5.26}]
set order {D A B B A A D B B A B A D}
set count [dict create]
set columns_a {}
set columns_b {}
for {set k 0} {$k < [llength $order]} {incr k} {
    set g [lindex $order $k]
    set x [expr {20 + 5 * $k}]
    dict incr count $g
    switch $g {
        A {
            segment $rsil_ri1 XS1_XRI[dict get $count A] $x $yb 15.9
            lappend columns_a $x
        }
        B {
            segment $rsil_rir XRN_XRI[dict get $count B] $x $yb 5.26
            lappend columns_b $x
        }
        D {
            segment $rsil_rir RI1_DUMMY[dict get $count D] $x $yb 5.26
            dummy_cover $x $yb 5.26 4
        }
    }
}

# Ground the feet
# One plate from Metal1 to TopMetal1 under the whole row, labelled VSS
set foot_cuts [head_cuts foot1 17.8 82.2 $yb -1 4.0]
rect metal2 17.8 30.6 82.2 [expr {$yb - 0.055}]
set n2 [cuts vss1_via2 2 17.9 30.7 82.1 35.8 m1]
set n3 [cuts vss1_via3 3 17.9 30.7 82.1 35.8 m1]
set n4 [cuts vss1_via4 4 17.9 30.7 82.1 35.8 m1]
rect metal5 17.8 30.6 82.2 35.9
set n5 [cuts vss1_topvia1 5 18.3 30.7 81.7 35.4 m1]
rect metal5 84.0 8.0 108.5 29.0
cuts vss1_cap_topvia1 5 84.5 8.5 99.5 28.5
strap vss1_plate metal6 2.0 8.0 100.0 36.3 y m1
set ri1_feet [expr {[llength $columns_a] * 9}]
end_term m1_common "R_i1 feet, Via1 beside the cells' own, five thirteenths of the row" [cut_resistance 1 [expr {$foot_cuts * 5.0 / 13 + 45}]]
term m1_common "R_i1 feet, Via2 to Via4 under the row" [expr {[cut_resistance 2 $n2] + [cut_resistance 3 $n3] + [cut_resistance 4 $n4]}] 
term m1_common "R_i1 feet, TopVia1 to the VSS plate" [cut_resistance 5 $n5]
term m1_common "R_i1 feet, Metal1 spreading to a 4 um foot" [expr {[squares metal1 2.0 4.0] / 2}] 5


# Join the fixed heads
# Metal1 and Metal2 across the whole row above the fixed heads (the switched
# and dummy heads end 10.6 um lower), then Metal3 and Metal4 in two pieces
# beside the switched lane, and Via4 up to the SRC1 plate on Metal5.
set head_cuts_a [head_cuts src1_heads 17.8 82.2 $top_fixed 1 4.2]
rect metal2 17.8 [expr {$top_fixed + 0.055}] 82.2 57.0
set src1_v2 0
set src1_v3 0
set src1_v4 0
foreach {x1 x2} {17.8 47.0 63.0 82.2} {
    rect metal3 $x1 [expr {$top_fixed + 0.055}] $x2 57.0
    incr src1_v2 [cuts src1_via2 2 [expr {$x1 + 0.1}] 52.1 [expr {$x2 - 0.1}] 56.9 fixed]
    incr src1_v3 [cuts src1_via3 3 [expr {$x1 + 0.1}] 52.1 [expr {$x2 - 0.1}] 56.9 fixed]
    incr src1_v4 [cuts src1_via4 4 [expr {$x1 + 0.1}] 52.1 [expr {$x2 - 0.1}] 56.9 fixed]
}
end_term m1_fixed "R_i1 heads, Via1 beside the cells' own, five thirteenths of the row" [cut_resistance 1 [expr {$head_cuts_a * 5.0 / 13 + 45}]]
term m1_fixed "R_i1 heads, Metal1 spreading from a 4 um head" [expr {[squares metal1 2.0 4.0] / 2}] 5
term m1_fixed "R_i1 heads, Via2 to Via4 up to the SRC1 plate" [expr {[cut_resistance 2 $src1_v2] + [cut_resistance 3 $src1_v3] + [cut_resistance 4 $src1_v4]}]

# Join the switched heads
# Metal1 and Metal2 over each pair of switched heads, Metal3 and Metal4
# across the row, then the ISW lane up to the switch on both layers.
set isw_v1 0
set isw_v2 0
foreach {x1 x2} {28.02 36.98 53.02 61.98 68.02 71.98} {
    incr isw_v1 [head_cuts isw_heads $x1 $x2 $top_switched 1 8.0]
    rect metal2 $x1 [expr {$top_switched + 0.055}] $x2 50.5
    incr isw_v2 [cuts isw_via2 2 [expr {$x1 + 0.1}] 41.5 [expr {$x2 - 0.1}] 50.3 switched]
}
strap isw_bar {metal3 metal4} 28.0 41.4 72.0 50.5 x switched
set isw_v3 [cuts isw_via3 3 28.1 41.5 71.9 50.4 switched]
strap isw_lane {metal3 metal4} 47.6 41.4 62.4 59.4 y switched
rect metal4 47.6 59.4 62.4 63.7
end_term m1_switched "R_i1 switched heads, Via1 beside the cells' own" [cut_resistance 1 [expr {$isw_v1 + 45}]]
term m1_switched "R_i1 switched heads, Via2 and Via3" [expr {[cut_resistance 2 $isw_v2] + [cut_resistance 3 $isw_v3]}]
# The ISW bar feeds two heads 12.6 and 17.6 um left of the lane, one 7.6 um
# right of it and two under it; each run counts with its current share squared.
term m1_switched "ISW bar, Metal3 and Metal4 along the row" [expr {(0.16 * 12.6 + 0.04 * 5.0 + 0.04 * 7.6) * [squares metal3 1 9.1] / 2}]
term m1_switched "ISW lane, Metal3 and Metal4 (15.5 um by 14.8 um)" [expr {[squares metal3 15.5 14.8] / 2}]

# Draw the range switch XSI
# Its lower bar (ISW) meets the lane, its upper bar (SRC1) rises to Metal5.
puts "antler_core: drawing switches and M1"
mos $nmos_si XRN_XSI 50 64 40 0.51 10 -0.3 0.3 1 1
rect metal4 40.15 59.4 62.4 63.7
set xsi_v3 [cuts xsi_isw_via3 3 40.25 59.5 59.75 63.6 switched]
set xsi_full [strip_cuts 59.4 68.6]
set xsi_strips [strip_cuts 59.4 63.7]
em_check xsi_strips via2 [expr {20 * $xsi_strips}] cuts switched $current(switched)
term m1_switched "XSI straps, Via1 along the strip and Via2 (20 strips)" [expr {[cut_resistance 1 $xsi_full] + [cut_resistance 2 $xsi_strips]}] 20
term m1_switched "XSI to the ISW lane, Via3" [cut_resistance 3 $xsi_v3]
rect metal4 39.64 64.3 60.36 68.6
set xsi_src_v3 [cuts xsi_src1_via3 3 39.74 64.4 60.26 68.5 switched]
set xsi_src_v4 [cuts xsi_src1_via4 4 39.74 64.4 60.26 68.5 switched]
term m1_switched "XSI straps on the SRC1 side, Via1 along the strip and Via2 (21 strips)" [expr {[cut_resistance 1 $xsi_full] + [cut_resistance 2 $xsi_strips]}] 21
term m1_switched "XSI to the SRC1 plate, Via3 and Via4" [expr {[cut_resistance 3 $xsi_src_v3] + [cut_resistance 4 $xsi_src_v4]}]

# Draw M1
mos $nmos_m1 XS1_XM1 50 80 36 0.51 10 2.0 2.6
set m1_strips [strip_cuts 75.4 82.0]
em_check m1_source_strips via2 [expr {18 * $m1_strips}] cuts m1 $current(m1)
rect metal4 41.17 75.4 58.83 82.0
set m1_v3 [cuts m1_source_via3 3 41.27 75.5 58.73 81.9 m1]
set m1_v4 [cuts m1_source_via4 4 41.27 75.5 58.73 81.9 m1]
term m1_common "M1 straps, Via1 and Via2 (18 source strips)" [expr {2 * [cut_resistance 1 $m1_strips]}] 18
term m1_common "M1 source bar to the SRC1 plate, Via3 and Via4" [expr {[cut_resistance 3 $m1_v3] + [cut_resistance 4 $m1_v4]}]

# Spread SRC1 on Metal5
# From M1's source down to the head pieces, 20 um over a 64 um plate
strap src1_plate metal5 17.8 52.04 82.2 82.0 y m1
term m1_fixed "SRC1 plate, Metal5 from XSI to the R_i1 heads" [squares metal5 20 64.4]
set src1_tv [cuts src1_topvia1 5 66.0 52.1 81.7 62.6]
strap src1_bridge metal6 65.58 51.68 110.0 63.02 x

# Raise the M1 drain
set drain_strips [strip_cuts 82.6 84.6]
em_check m1_drain_strips via1 [expr {19 * $drain_strips}] cuts m1 $current(m1)
rect metal4 40.66 82.6 59.34 84.7
cuts m1_drain_via3 3 40.76 82.7 59.24 84.5 m1
cuts m1_drain_via4 4 40.76 82.7 59.24 84.5 m1
rect metal5 40.66 82.6 59.34 84.8
cuts m1_drain_topvia1 5 41.0 82.7 59.0 84.58 m1

# Run D1 up the left of the spine
# TopMetal1 over M1's drain, where SRC1 below and RFIN above leave 2.7 um
# and the current needs TopMetal1, then Metal4 and Metal5 up to the bleed.
# The trunk keeps off RFIN, whose coupling to D1 the stage gain multiplies,
# and off TopMetal1, so that the VSS mesh above adds little to D1.
strap d1_drain metal6 19.6 82.28 59.42 85.0 x m1
set d1_tv_low [cuts d1_trunk_topvia1 5 20.1 82.7 32.4 84.58 m1]
rect metal5 20.0 82.6 32.5 86.0
rect metal4 20.0 82.6 32.5 86.0
strap d1_lane {metal5 metal4} 20.0 82.6 29.5 168.0 y m1
set d1_v4_low [cuts d1_lane_via4 4 20.1 82.7 32.4 84.5 m1]
set d1_v4_high [cuts d1_lane_via4 4 20.1 160.1 29.4 167.9 m1]
set d1_tv_high [cuts d1_lane_topvia1 5 20.1 164.5 32.4 167.9 m1]
strap d1_landing metal6 19.68 164.0 35.0 170.02 y m1

# Join D1 to the left array
# The C_F1 and C_FD bottom plates take D1 from the lane on Metal5.
rect metal5 -6.5 126.0 20.0 133.0
strap d1_bleed metal6 30.96 165.08 71.0 170.02 x bleed
term d1 "D1, TopMetal1 from M1's drain to the trunk (20 um by 2.7 um)" [squares metal6 20 2.72]
term d1 "D1 trunk, TopVia1 and Via4 at both ends" [expr {[cut_resistance 5 $d1_tv_low] + [cut_resistance 5 $d1_tv_high] + [cut_resistance 4 $d1_v4_low] / 2 + [cut_resistance 4 $d1_v4_high] / 2}]
term d1 "D1 trunk, Metal4 and Metal5 (83 um by 9.5 um)" [expr {[squares metal5 83 9.5] / 2}]

# Tie the M1 and XSI rings to the dummy at x 20
rect metal1 14.0 78.0 [ring_left 50 36 0.51] 79.0
rect metal1 14.0 64.0 [ring_left 50 40 0.51] 65.0
rect metal1 14.0 39.5 14.8 79.0
rect metal1 14.0 39.5 18.4 40.5

# ---------------------------------------------------------------------
# RFIN and the gate feed
# RFIN runs on Metal3 from M1's gate bar to the fixed R_F1 feet, and on
# Metal4 and Metal5 to the C_FG plates.
rect metal3 45.0 85.075 55.0 94.0
strap rfin_bar {metal4 metal5} 51.0 86.0 106.5 93.6 x
cuts rfin_via3 3 51.1 86.1 54.9 93.5
cuts rfin_via4 4 51.1 86.1 54.9 93.5
set rfin_v3 [cuts rfin_cap_via3 3 98.0 86.1 106.0 93.5]
set rfin_v4 [cuts rfin_cap_via4 4 98.0 86.1 106.0 93.5]
port_label RFIN metal5 51.5 88.0 54.5 92.0
term rf1_switched "RFIN bar, Metal4 and Metal5 to C_FG (56 um by 7.6 um)" [expr {[squares metal4 56 7.6] / 2}]
term rf1_switched "RFIN bar, Via3 and Via4 at the C_FG plates" [expr {[cut_resistance 3 $rfin_v3] + [cut_resistance 4 $rfin_v4]}]

segment $rppd_rg1 XS1_XRG 40 89.2 5.6 rppd
rect metal2 39.57 88.775 45.6 89.145
rect via2 45.2 88.86 45.5 89.06
rect metal2 39.57 94.855 40.43 96.0
via 2 40.0 95.6 0.2
rect metal3 39.6 95.3 40.4 96.2
port_label VG1 metal3 39.6 95.4 40.4 96.2

# Protect M1's gate
# The C_FG plates and the RFIN bar hold 360 times M1's gate area in metal.
antenna_tie $nmos_tie XS1_XTIE 47.5 87.8

# ---------------------------------------------------------------------
# Stage-1 R_F row
# A is the fixed leg (RFIN to FB), B the switched leg (FSW to FBD). The
# switched segments take the outer places, so that the right one meets XSF
# on Metal3 and only the left one crosses the fixed feet, on Metal4.
puts "antler_core: drawing stage-1 R_F row"
set yb 100
set order {D B A A B D}
set count [dict create]
for {set k 0} {$k < 6} {incr k} {
    set g [lindex $order $k]
    set x [expr {44 + 2.4 * $k}]
    dict incr count $g
    switch $g {
        A {
            segment $rsil_rf1 XS1_XRF[dict get $count A] $x $yb 34.5
        }
        B {
            segment $rsil_rfr XRN_XRF[dict get $count B] $x $yb $rfr_length
        }
        D {
            segment $rsil_rf1 RF1_DUMMY[dict get $count D] $x $yb 34.5
            dummy_cover $x $yb 34.5 1
            rect metal1 [expr {$x - 0.4}] 85.6 [expr {$x + 0.4}] 99.8
        }
    }
}

# Join the fixed feet to RFIN
set n [head_cuts rf1_feet 48.0 52.0 $yb -1 4.0]
rect metal2 48.0 94.3 52.0 [expr {$yb - 0.055}]
rect metal3 48.0 93.9 52.0 [expr {$yb - 0.055}]
set m [cuts rf1_feet_via2 2 48.1 94.4 51.9 99.85]
end_term rf1_fixed "R_F1 feet, Via1 beside the cells' own" [cut_resistance 1 [expr {$n + 4}]]
term rf1_fixed "R_F1 feet, Via2" [cut_resistance 2 $m]
term rf1_fixed "RFIN, Metal3 from the gate bar (12 um by 7 um)" [squares metal3 12 7]

# Join the switched feet to XSF
# The right foot runs on Metal3 and Metal4 into XSF's lower bar, the left
# one on Metal4 alone. In the high range FSW reaches D1 through the off
# leg, so its coupling to RFIN acts as gate-drain capacitance and XSF keeps
# its straps in halves, and FSW keeps 1.5 um clear of RFIN.
mos $nmos_sf XRN_XSF 68 100 10 0.51 10
set feet_b {}
foreach x {46.4 53.6} {
    set n [head_cuts rfr_feet [expr {$x - 0.8}] [expr {$x + 0.8}] $yb -1 3.5]
    rect metal2 [expr {$x - 0.8}] 95.5 [expr {$x + 0.8}] [expr {$yb - 0.055}]
    set m [cuts rfr_feet_via2 2 [expr {$x - 0.7}] 95.6 [expr {$x + 0.7}] 99.85]
}
rect metal3 45.6 95.5 47.2 99.945
set left_v3 [cuts fsw_left_via3 3 45.7 95.6 47.1 99.6]
rect metal3 52.8 95.5 70.2 99.945
set right_v3 [cuts fsw_via3 3 52.9 95.6 65.6 99.6]
rect metal4 45.6 95.5 70.2 99.7
set left_branch [expr {[cut_resistance 2 $m] + [cut_resistance 3 $left_v3] + [squares metal4 21 4.2]}]
set right_branch [expr {[cut_resistance 2 $m] + [squares metal3 14 4.4] / 2}]
end_term rf1_switched "R_F1 switched feet, Via1 beside the cells' own" [cut_resistance 1 [expr {$n + 2}]] 2
term rf1_switched "FSW, Via2 and Metal3 from the right foot in parallel with Via2, Via3 and Metal4 from the left one" [expr {$left_branch * $right_branch / ($left_branch + $right_branch)}]
set xsf_half [strip_cuts 95.4 99.7]
term rf1_switched "XSF straps, Via1 and Via2 (5 strips)" [expr {2 * [cut_resistance 1 $xsf_half]}] 5
term rf1_switched "XSF straps on the FBG side (6 strips)" [expr {2 * [cut_resistance 1 $xsf_half]}] 6

# Raise FBG to the C_FG plates
# Metal4 and Metal5 cover XSF's gate bar too, for more TopVia1 room.
rect metal4 65.29 100.3 70.71 108.0
set fbg_v3 [cuts fbg_via3 3 65.39 100.4 70.61 104.5]
set fbg_v4 [cuts fbg_via4 4 65.39 100.4 70.61 107.9]
rect metal5 65.29 100.3 70.71 108.0
set fbg_tv [cuts fbg_topvia1 5 66.2 100.4 70.6 107.9]
rect metal6 65.7 99.98 108.5 112.0
term rf1_switched "FBG, Via3 to TopVia1 at XSF" [expr {[cut_resistance 3 $fbg_v3] + [cut_resistance 4 $fbg_v4] + [cut_resistance 5 $fbg_tv]}]
term rf1_switched "FBG, TopMetal1 to C_FG (38 um by 12 um)" [squares metal6 38 12]

# Tie the XSF ring to M1's ring
rect metal1 64.86 85.51 65.16 94.39
rect metal1 59.6 85.51 65.16 85.67

# Join the fixed tops to FB and C_F1
set top_rf [expr {$yb + 34.5}]
set n [head_cuts rf1_tops 48.0 52.0 $top_rf 1 3.6]
rect metal2 48.0 [expr {$top_rf + 0.055}] 52.0 139.0
set m [cuts rf1_tops_via2 2 48.1 134.7 51.9 138.9]
rect metal3 45.5 [expr {$top_rf + 0.055}] 54.5 139.0
set fb_v3 [cuts fb_via3 3 45.6 134.7 54.4 138.9]
set fb_v4 [cuts fb_via4 4 45.6 134.7 54.4 138.9]
rect metal5 45.5 134.6 54.5 139.0
set fb_tv [cuts fb_topvia1 5 45.6 134.7 54.4 138.9]
rect metal6 -8.0 134.28 54.92 139.32
end_term rf1_fixed "R_F1 tops, Via1 beside the cells' own" [cut_resistance 1 [expr {$n + 4}]]
term rf1_fixed "R_F1 tops, Via2" [cut_resistance 2 $m]
term rf1_fixed "FB, Via3 to TopVia1" [expr {[cut_resistance 3 $fb_v3] + [cut_resistance 4 $fb_v4] + [cut_resistance 5 $fb_tv]}]
term rf1_fixed "FB, TopMetal1 to the C_F1 plates (55 um by 5 um)" [squares metal6 55 5]

# Join the switched tops to FBD and C_FD
# Above the fixed tops the row is free, so the stack spans the whole row.
set top_rfr [expr {$yb + $rfr_length}]
set n [head_cuts rfr_tops 45.6 54.4 $top_rfr 1 3.6]
rect metal2 45.6 [expr {$top_rfr + 0.055}] 54.4 156.0
set m [cuts rfr_tops_via2 2 45.7 151.2 54.3 155.9]
rect metal3 43.5 [expr {$top_rfr + 0.055}] 56.5 156.0
set fbd_v3 [cuts fbd_via3 3 43.6 151.2 56.4 155.9]
set fbd_v4 [cuts fbd_via4 4 43.6 151.2 56.4 155.9]
rect metal5 43.5 151.1 56.5 156.0
set fbd_tv [cuts fbd_topvia1 5 43.6 151.2 56.4 155.9]
rect metal6 43.18 150.78 56.82 156.32
rect metal6 -5.1 150.78 56.82 162.0
rect metal6 -5.1 156.32 -1.0 170.0
rect metal6 -8.0 164.0 -1.0 170.0
end_term rf1_switched "R_F1 switched tops, Via1 beside the cells' own" [cut_resistance 1 [expr {$n + 4}]] 
term rf1_switched "R_F1 switched tops, Via2 to TopVia1" [expr {[cut_resistance 2 $m] + [cut_resistance 3 $fbd_v3] + [cut_resistance 4 $fbd_v4] + [cut_resistance 5 $fbd_tv]}]
term rf1_switched "FBD, TopMetal1 to the C_FD plates (60 um by 11.2 um)" [squares metal6 60 11.2]

# Draw XRFG and XRFB
# rppd of about 23 kohm; their wiring needs no sizing
segment $rppd_rf XS1_XRFB 26 111 38 rppd
segment $rppd_rf XS1_XRFG 101.5 111 38 rppd
rect metal2 25.82 148.9 26.18 151.5
via 2 26 151.25 0.2
rect metal3 25.8 151.05 48.0 151.45
rect metal2 25.82 110.4 26.18 110.9
via 2 26 110.75 0.2
rect metal3 2.0 110.55 26.2 110.95
via 3 2.5 110.75
rect metal2 101.32 110.4 101.68 110.9
stack 101.5 110.75 2 5
via 5 101.5 110.75 0.8
rect metal2 101.32 148.9 101.68 149.6
via 2 101.5 149.3 0.2
rect metal3 101.1 149.1 101.9 199.0
via 3 101.5 198.5

# ---------------------------------------------------------------------
# Bleed, R_B and R_D
# The bleed's lower bar is D1 and its upper bar the source node BS, which
# rises on Metal4 to R_B's foot.
puts "antler_core: drawing bleed and drain load"
mos $pmos_mb XS1_XMB 50 170 60 0.64 10
set bleed_strips [strip_cuts 165.4 169.7]
em_check bleed_drain_strips via1 [expr {30 * $bleed_strips}] cuts bleed $current(bleed)
em_check bleed_source_strips via1 [expr {31 * $bleed_strips}] cuts bleed $current(bleed)
rect metal4 31.28 165.4 68.72 169.7
cuts bleed_d1_via3 3 31.38 165.5 68.62 169.6 bleed
cuts bleed_d1_via4 4 31.38 165.5 68.62 169.6 bleed
rect metal5 31.28 165.4 68.72 169.7
cuts bleed_d1_topvia1 5 31.38 165.5 68.62 169.6 bleed
rect metal6 30.96 165.08 69.04 170.02
strap d1_to_rd metal6 27.1 165.08 35.0 186.1 y rd

strap bs_metal4 metal4 39.9 170.3 60.1 184.9 y bleed
rect metal4 30.64 170.3 69.36 174.6
cuts bs_via3 3 30.74 170.4 69.26 174.5 bleed
segment $rsil_rb XS1_XRB 50 185 30
head_cuts rb_foot 40.02 59.98 185 -1 2.3
rect metal2 40.02 181.4 59.98 184.945
cuts rb_foot_via2 2 40.1 181.5 59.9 184.85 bleed
rect metal3 40.02 181.4 59.98 184.9
cuts rb_foot_via3 3 40.1 181.5 59.9 184.8 bleed
head_cuts rb_top 40.02 59.98 215 1 2.3
rect metal2 40.02 215.055 59.98 218.9
cuts rb_top_via2 2 40.1 215.2 59.9 218.8 bleed
cuts rb_top_via3 3 40.1 215.2 59.9 218.8 bleed
cuts rb_top_via4 4 40.1 215.2 59.9 218.8 bleed
rect metal5 40.02 215.1 59.98 218.9
cuts rb_top_topvia1 5 40.12 215.2 59.88 218.8 bleed

segment $rsil_rd XS1_XRD 30 185.85 92.3
head_cuts rd_foot 27.52 32.48 185.85 -1 2.5
rect metal2 27.52 181.9 32.48 185.795
cuts rd_foot_via2 2 27.6 182.0 32.4 185.7 rd
cuts rd_foot_via3 3 27.6 182.0 32.4 185.65 rd
cuts rd_foot_via4 4 27.6 182.0 32.4 185.65 rd
rect metal5 27.52 181.9 32.48 185.75
cuts rd_foot_topvia1 5 27.62 182.0 32.38 185.65 rd
rect metal6 27.1 181.5 35.0 186.1
head_cuts rd_top 27.52 32.48 278.15 1 2.5
rect metal2 27.52 278.205 32.48 282.1
cuts rd_top_via2 2 27.6 278.3 32.4 282.0 rd
cuts rd_top_via3 3 27.6 278.3 32.4 282.0 rd
cuts rd_top_via4 4 27.6 278.3 32.4 282.0 rd
rect metal5 27.52 278.2 32.48 282.1
cuts rd_top_topvia1 5 27.62 278.3 32.38 282.0 rd

# Supply plate
strap vdd_plate metal6 24.0 204.0 38.0 282.5 y m1
strap vdd_branch metal6 38.0 212.8 62.0 226.0 x bleed
port_label VDD metal6 26 240 36 250

# Tie the bleed's well ring to VDD
# The bleed's drain junction sits on D1, so its well needs a low-resistance
# return: Metal1 and Metal2 along the ring's top side and a Metal1 and
# Metal2 lane up to the supply plate with cuts at every layer.
# Short stubs keep the bar 0.57 um from the gate's Metal1 bar (M1.e).
for {set x 30.5} {$x < 69.5} {set x [expr {$x + 3.0}]} {
    rect metal1 $x 175.51 [expr {$x + 0.8}] 175.95
}
rect metal1 30.21 175.9 69.79 176.6
rect metal2 30.21 175.9 69.79 176.6
rect via1 30.4 176.0 69.6 176.5
rect metal1 33.2 175.9 39.4 212.5
rect metal2 33.2 175.9 39.4 212.5
cuts well_via1 1 33.3 177.0 39.3 181.0
foreach level {2 3 4} {
    cuts well_via$level $level 33.3 205.0 37.5 212.4
}
cuts well_topvia1 5 33.4 205.1 37.4 212.3

# Bring VB out
rect metal3 24.0 175.075 31.0 175.6
port_label VB metal3 24.0 175.075 25.0 175.6

# ---------------------------------------------------------------------
# Peaking switch XSH
# Beside the peaking unit nearest the spine. Its upper bar (PK) runs into
# that unit's bottom plate on Metal5, its lower bar goes to a VSS plate of
# its own on TopMetal1. In the low range it is off and its drain-source
# capacitance only loads the floating PK node, so both sides take Via1
# along the whole strip.
mos $nmos_sh XRN_XSH 84 200 60 0.51 20 -0.3 0.3 1 1
rect metal4 68.54 200.3 99.46 209.6
set pk_v3 [cuts pk_via3 3 68.64 200.4 99.36 209.5]
set pk_v4 [cuts pk_via4 4 68.64 200.4 99.36 209.5]
rect metal5 68.54 200.3 107.0 210.0

# Feed the peaking plates from below
# Row 5 of the right array is empty up to column 5, so a Metal5 strap there
# reaches six peaking units at once, and a branch down the empty slot of
# row 4 reaches the units beside it and below it. Both stay under 30 um
# for the slit rule and 1.6 um or more clear of the C_FG plates.
rect metal5 99.6 166.0 107.0 210.0
rect metal5 106.0 166.0 301.0 195.5
rect metal5 268.5 128.4 297.5 166.0
rect metal4 69.05 190.4 102.4 199.7
set sh_v3 [cuts xsh_vss_via3 3 69.15 190.5 98.85 199.6]
set sh_v4 [cuts xsh_vss_via4 4 69.15 190.5 98.85 199.6]
rect metal5 69.05 190.4 98.95 199.7
set sh_tv [cuts xsh_vss_topvia1 5 73.2 190.5 98.85 199.6]
rect metal6 72.78 190.08 99.9 200.02
set sh_strips [strip_cuts 190.4 199.7]
set sh_full [strip_cuts 190.4 209.6]
term peaking "XSH straps, Via1 along the strip and Via2, both sides (30 strips)" [expr {2 * ([cut_resistance 1 $sh_full] + [cut_resistance 2 $sh_strips])}] 30
term peaking "XSH bars, Via3 and Via4 on both sides" [expr {[cut_resistance 3 $pk_v3] + [cut_resistance 4 $pk_v4] + [cut_resistance 3 $sh_v3] + [cut_resistance 4 $sh_v4] + [cut_resistance 5 $sh_tv]}]
term peaking "PK, Metal5 to the peaking plates (15 um by 9.7 um)" [squares metal5 15 9.7]

# Tie the XSH ring to its VSS bar
rect metal1 [ring_right 84 60 0.51] 196.5 102.0 198.5
stack 101.5 197.5 1 3

# Join D1 to C_C
# TopMetal1 from the bleed up between the supply plate and XSH, then across
# above XSH into the C_C unit beside the spine
strap d1_cc metal6 63.64 165.08 71.0 250.0 y
strap d1_cc_run metal6 63.64 240.0 105.16 250.0 x
set cc_tv [cuts d1_cc_topvia1 5 96.5 240.5 104.7 249.5]
rect metal5 96.0 240.0 107.0 250.0
term d1_cc "D1 to C_C, TopMetal1 from the bleed (75 um by 7.4 um)" [squares metal6 75 7.36]
term d1_cc "D1 to C_C, TopMetal1 across (40 um by 10 um)" [squares metal6 40 10]
term d1_cc "D1 to C_C, TopVia1 into the unit" [cut_resistance 5 $cc_tv]

# ---------------------------------------------------------------------
# Range buffer
# RANGE high selects the high range. The buffer sits at the left of the
# spine and sends RANGEB and RANGEH down lanes at x 4.9 and 7.2.
puts "antler_core: drawing range buffer"
set bx -19
set by 186
foreach {index xc} {1 30 2 40} {
    set xc [expr {$xc + $bx}]
    place $pmos_inv XINP$index $xc [expr {16 + $by}]
    place $nmos_inv XINN$index $xc [expr {8 + $by}]
    rect metal2 [expr {$xc - 0.15}] [expr {9.075 + $by}] [expr {$xc + 0.15}] [expr {13.925 + $by}]
    set xd [expr {$xc - 0.255}]
    set xs [expr {$xc + 0.255}]
    rect via2 [expr {$xd - 0.1}] [expr {14.6 + $by}] [expr {$xd + 0.1}] [expr {17.4 + $by}]
    rect via2 [expr {$xd - 0.1}] [expr {7.4 + $by}] [expr {$xd + 0.1}] [expr {8.6 + $by}]
    rect metal3 [expr {$xd - 0.1}] [expr {7.3 + $by}] [expr {$xd + 0.1}] [expr {17.5 + $by}]
    rect via2 [expr {$xs - 0.1}] [expr {16.4 + $by}] [expr {$xs + 0.1}] [expr {17.6 + $by}]
    rect metal3 [expr {$xs - 0.1}] [expr {16.3 + $by}] [expr {$xs + 0.1}] [expr {21.5 + $by}]
    rect via2 [expr {$xs - 0.1}] [expr {7.4 + $by}] [expr {$xs + 0.1}] [expr {8.6 + $by}]
    rect metal3 [expr {$xs - 0.1}] [expr {2.5 + $by}] [expr {$xs + 0.1}] [expr {8.7 + $by}]
    rect metal2 [expr {$xc - 0.6}] [expr {6.635 + $by}] [expr {$xc + 0.6}] [expr {6.925 + $by}]
    rect metal2 [expr {$xc - 0.6}] [expr {18.075 + $by}] [expr {$xc + 0.6}] [expr {18.365 + $by}]
    rect metal1 [expr {$xc - 0.3}] [expr {2.5 + $by}] [expr {$xc + 0.3}] [expr {6.45 + $by}]
    stack $xc [expr {3.0 + $by}] 1 3
    rect metal1 [expr {$xc - 0.3}] [expr {18.55 + $by}] [expr {$xc + 0.3}] [expr {21.5 + $by}]
    stack $xc [expr {21.0 + $by}] 1 3
}
# Join the buffer's rails
rect metal3 2.0 [expr {2.5 + $by}] [expr {41 + $bx}] [expr {3.5 + $by}]
via 3 2.5 [expr {3.0 + $by}]
rect metal3 [expr {30 + $bx - 1.0}] [expr {20.5 + $by}] 26.5 [expr {21.5 + $by}]
stack 25.5 [expr {21.0 + $by}] 3 5 0.6
via 5 25.5 [expr {21.0 + $by}] 0.8
rect metal6 24.0 204.0 27.0 212.8
# Route RANGEB
rect metal3 4.5 [expr {11.5 + $by}] [expr {35.2 + $bx}] [expr {12.0 + $by}]
rect metal2 [expr {34.8 + $bx}] [expr {11.5 + $by}] [expr {40.15 + $bx}] [expr {11.8 + $by}]
via 2 [expr {35 + $bx}] [expr {11.65 + $by}] 0.2
via 3 4.9 [expr {11.75 + $by}]
rect metal4 4.5 105.0 5.3 [expr {12.0 + $by}]
via 3 4.9 105.35
rect metal3 4.5 105.075 65.45 105.6
# Route RANGEH
via 3 [expr {39.745 + $bx}] [expr {15.2 + $by}] 0.2
rect metal4 6.8 [expr {14.9 + $by}] [expr {39.85 + $bx}] [expr {15.5 + $by}]
rect metal4 6.8 69.0 7.6 [expr {15.5 + $by}]
via 3 7.2 69.35
rect metal3 6.8 69.075 39.8 69.6
rect metal4 20.0 [expr {14.9 + $by}] 67.5 [expr {15.5 + $by}]
via 3 67.1 [expr {15.2 + $by}]
rect metal3 66.7 [expr {14.8 + $by}] 67.5 210.6
rect metal3 66.7 210.075 68.8 210.6
port_label RANGE metal2 [expr {29.85 + $bx}] [expr {9.1 + $by}] [expr {30.15 + $bx}] [expr {11.3 + $by}]
# Run the VSS lane up from the plate
rect metal4 2.0 30.0 3.0 [expr {3.5 + $by}]
stack 2.5 30.5 4 5 0.6
via 5 2.5 30.5 0.8

# ---------------------------------------------------------------------
# Stage 2
puts "antler_core: drawing stage 2"
set yb 460.5
set top_ri2 [expr {$yb + 7.3}]
set order {D A A A A A A D}
set count [dict create]
for {set k 0} {$k < 8} {incr k} {
    set g [lindex $order $k]
    set x [expr {42.5 + 5 * $k}]
    dict incr count $g
    if {$g eq "A"} {
        segment $rsil_ri2 XS2_XRI[dict get $count A] $x $yb 7.3
    } else {
        segment $rsil_ri2 RI2_DUMMY[dict get $count D] $x $yb 7.3
        dummy_cover $x $yb 7.3 4
    }
}

# Ground the feet
set foot2_cuts [head_cuts foot2 40.3 79.7 $yb -1 4.3]
rect metal2 40.3 455.0 79.7 [expr {$yb - 0.055}]
set v2 [cuts vss2_via2 2 40.4 455.1 79.6 460.3 m2]
set v3 [cuts vss2_via3 3 40.4 455.1 78.3 460.3 m2]
rect metal4 40.3 455.0 78.4 460.4
set v4 [cuts vss2_via4 4 40.4 455.1 76.4 460.3 m2]
rect metal5 40.3 455.0 76.5 460.4
set v5 [cuts vss2_topvia1 5 40.4 455.1 76.3 460.3 m2]
strap vss2_plate metal6 20.0 438.0 76.8 460.72 y m2
# Ground the C_S2 plates
# A TopMetal1 bridge over the IN2 lane joins them to the VSS2 plate.
rect metal6 60.0 453.7 105.0 465.9
cuts vss2_g_topvia1 5 95.1 454.2 104.6 465.4
rect metal5 94.9 454.2 106.5 465.5
end_term m2_source "R_i2 feet, Via1 beside the cells' own (9 cuts a foot)" [cut_resistance 1 [expr {$foot2_cuts * 6.0 / 8 + 54}]]
term m2_source "R_i2 feet, Via2 to TopVia1 under the row" [expr {[cut_resistance 2 $v2] + [cut_resistance 3 $v3] + [cut_resistance 4 $v4] + [cut_resistance 5 $v5]}]
term m2_source "R_i2 feet, Metal1 spreading under a 4 um foot" [expr {[squares metal1 2.0 4.0] / 2}] 6

# Join the heads to M2's source
set head2_cuts [head_cuts src2_heads 45.5 74.5 $top_ri2 1 4.7]
rect metal2 45.5 [expr {$top_ri2 + 0.055}] 74.5 474.0
set h2 [cuts src2_via2 2 45.6 468.0 74.4 473.85 m2]
rect metal3 45.5 [expr {$top_ri2 + 0.055}] 74.5 482.0
strap src2_plate metal4 45.5 467.855 74.5 482.0 y m2
set h3 [cuts src2_via3 3 45.6 467.95 74.4 481.9 m2]
set h4 [cuts src2_via4 4 45.6 467.95 74.4 481.9 m2]
rect metal5 45.5 467.855 74.5 482.0
end_term m2_source "R_i2 heads, Via1 beside the cells' own" [cut_resistance 1 [expr {$head2_cuts + 54}]]
term m2_source "R_i2 heads, Metal1 spreading from a 4 um head" [expr {[squares metal1 2.0 4.0] / 2}] 6
term m2_source "R_i2 heads, Via2 under the Metal3 to Metal5 plate" [cut_resistance 2 $h2]
term m2_source "SRC2 plate, Metal3 to Metal5 from the heads to M2 (11 um by 29 um)" [expr {[squares metal3 11 29] / 3}]

# Draw M2
mos $nmos_m2 XS2_XM2 60 480 48 0.51 10 2.0 2.6
set m2_strips [strip_cuts 475.4 482.0]
em_check m2_source_strips via2 [expr {24 * $m2_strips}] cuts m2 $current(m2)
term m2_source "M2 straps, Via1 and Via2 (24 source strips)" [expr {2 * [cut_resistance 1 $m2_strips]}] 24

# Join SRC2 to the source plates of C_S2
set src2_tv [cuts src2_topvia1 5 66.0 468.0 74.4 480.18]
rect metal6 65.58 467.58 108.5 480.6

# Raise the M2 drain to RFOUT
set drain2_strips [strip_cuts 482.6 484.6]
em_check m2_drain_strips via1 [expr {25 * $drain2_strips}] cuts m2 $current(m2)
rect metal4 47.6 482.6 72.4 484.7
cuts m2_drain_via3 3 47.7 482.7 72.3 484.5 m2
cuts m2_drain_via4 4 47.7 482.7 72.3 484.5 m2
rect metal5 47.6 482.6 72.4 484.8
cuts m2_drain_topvia1 5 47.7 482.7 72.3 484.7 m2
strap m2_drain_piece metal6 47.18 482.28 72.82 485.12 x m2
strap rfout_arm metal6 66.0 482.28 72.82 516.0 y m2
strap rfout_run metal6 66.0 510.0 104.5 516.0 x m2
strap rfout_drop metal6 96.0 510.0 104.5 527.6 y m2
cuts rfout_topvia1 5 96.5 519.6 104.0 527.1 m2
rect metal5 96.0 519.1 106.6 527.6
port_label RFOUT metal6 60.0 482.5 66.0 485.0

# Tie the M2 ring to the dummy at x 42.5
rect metal1 42.1 474.23 [expr {[ring_left 60 48 0.51] + 0.1}] 474.6
rect metal1 42.1 467.9 42.9 474.6

# Bring IN2 from the C_C plates
rect metal6 78.58 444.0 108.5 452.0
set in2_tv [cuts in2_topvia1 5 85.4 444.5 92.9 451.5]
rect metal5 85.0 444.0 93.0 489.0
rect metal4 85.0 444.0 93.0 489.0
set in2_v4a [cuts in2_via4 4 85.1 444.1 92.9 451.9]
set in2_v4b [cuts in2_via4 4 85.1 482.1 92.9 488.9]
set in2_v3b [cuts in2_via3 3 85.1 485.2 92.9 488.9]
rect metal3 55.0 485.075 93.0 489.0
term in2 "IN2, TopVia1 from the C_C plates" [cut_resistance 5 $in2_tv]
term in2 "IN2 lane, Metal4 and Metal5 (38 um by 8 um)" [expr {[squares metal4 38 8] / 2}]
term in2 "IN2 over the gate bar, Metal3 (20 um by 3.9 um)" [squares metal3 20 3.9]

# Protect M2's gate
# The C_C top plates hold 900 times M2's gate area in metal.
antenna_tie $nmos_tie XS2_XTIE 68.0 487.8

# Stage-2 R_F row
set yb 500
set order {D A A D}
set count [dict create]
set rf2_a {}
for {set k 0} {$k < 4} {incr k} {
    set g [lindex $order $k]
    set x [expr {56.4 + 2.4 * $k}]
    dict incr count $g
    if {$g eq "A"} {
        segment $rsil_rf2 XS2_XRF[dict get $count A] $x $yb $rf2_length
        lappend rf2_a $x
    } else {
        segment $rsil_rf2 RF2_DUMMY[dict get $count D] $x $yb $rf2_length
        dummy_cover $x $yb $rf2_length 1
        rect metal1 [expr {$x - 0.4}] 485.6 [expr {$x + 0.4}] 499.8
    }
}
rect metal3 55.0 485.075 65.0 501.0
foreach x $rf2_a {
    set n [head_cuts rf2_feet [expr {$x - 0.8}] [expr {$x + 0.8}] $yb -1 2.5]
    rect metal2 [expr {$x - 0.8}] 496.8 [expr {$x + 0.8}] [expr {$yb - 0.055}]
    set m [cuts rf2_feet_via2 2 [expr {$x - 0.7}] 496.9 [expr {$x + 0.7}] 499.85]
}
end_term rf2 "R_F2 feet, Via1 beside the cells' own" [cut_resistance 1 [expr {$n + 2}]] 2
term rf2 "R_F2 feet, Via2" [cut_resistance 2 $m] 2
term rf2 "IN2, Metal3 from the gate bar (15 um by 10 um)" [squares metal3 15 10]
set top_rf2 [expr {$yb + $rf2_length}]
foreach x $rf2_a {
    set n [head_cuts rf2_tops [expr {$x - 0.8}] [expr {$x + 0.8}] $top_rf2 1 3.6]
    rect metal2 [expr {$x - 0.8}] [expr {$top_rf2 + 0.055}] [expr {$x + 0.8}] [expr {$top_rf2 + 4.4}]
    set m [cuts rf2_tops_via2 2 [expr {$x - 0.7}] [expr {$top_rf2 + 0.2}] [expr {$x + 0.7}] [expr {$top_rf2 + 4.3}]]
}
set fb2_low [expr {$top_rf2 + 0.1}]
set fb2_high [expr {$top_rf2 + 4.4}]
rect metal3 55.0 [expr {$top_rf2 + 0.055}] 65.0 $fb2_high
set fb2_v3 [cuts fb2_via3 3 55.1 [expr {$fb2_low + 0.1}] 64.9 [expr {$fb2_high - 0.1}]]
set fb2_v4 [cuts fb2_via4 4 55.1 [expr {$fb2_low + 0.1}] 64.9 [expr {$fb2_high - 0.1}]]
rect metal5 55.0 $fb2_low 65.0 $fb2_high
set fb2_tv [cuts fb2_topvia1 5 55.1 [expr {$fb2_low + 0.1}] 64.9 [expr {$fb2_high - 0.1}]]
rect metal6 54.68 [expr {$fb2_low - 0.37}] 110.0 [expr {$fb2_high + 0.42}]
rect metal6 78.0 541.33 110.0 [expr {$fb2_low - 0.37}]
end_term rf2 "R_F2 tops, Via1 beside the cells' own" [cut_resistance 1 [expr {$n + 2}]] 2
term rf2 "R_F2 tops, Via2 to TopVia1" [expr {[cut_resistance 2 $m] / 2 + [cut_resistance 3 $fb2_v3] + [cut_resistance 4 $fb2_v4] + [cut_resistance 5 $fb2_tv]}]
term rf2 "FB2, TopMetal1 to the C_F2 plates (46 um by 5 um)" [squares metal6 46 5]
term rf2 "FB2, TopMetal1 step from the R_F2 tops down to the C_F2 plates (32 um wide)" [squares metal6 [expr {$fb2_low - 0.37 - 541.33}] 32]
term rf2 "RFOUT, TopMetal1 from M2's drain to the C_F2 plates (90 um by 6 um)" [squares metal6 90 6]

# Draw the gate feed R_G2
segment $rppd_rg2 XS2_XRG 50 503 19 rppd
rect metal2 49.57 500.0 50.43 502.945
via 2 50.0 500.35 0.2
rect metal3 49.6 500.0 55.0 500.7
rect metal2 49.57 522.055 50.43 523.5
via 2 50.0 523.15 0.2
rect metal3 49.6 522.8 50.4 524.0
port_label VG2 metal3 49.6 523.2 50.4 524.0

# ---------------------------------------------------------------------
# VSS mesh
# The two stages and the peaking switch return on TopMetal1 plates of their
# own, joined by a TopMetal2 mesh over the spine that carries the one VSS
# label. The mesh keeps off D1, RFIN, FBG and IN2, whose load to ground sets
# the bandwidth: between y 80 and 252 it narrows to a column at the left,
# with a 10 um bridge over D1 to XSH's plate. Strips stay under 29 um for
# the 30 um slit rule, with cross-bars every 40 um.
puts "antler_core: drawing VSS mesh"
proc mesh_strips {y1 y2 columns} {
    foreach {x1 x2} $columns {
        rect metal7 $x1 $y1 $x2 $y2
    }
    for {set y $y1} {$y < $y2 - 8.0} {set y [expr {$y + 40.0}]} {
        foreach {x1 x2} [lrange $columns 1 end-1] {
            rect metal7 $x1 $y $x2 [expr {$y + 8.0}]
        }
    }
}
mesh_strips 8.0 80.0 {1.0 30.0 35.0 64.0 69.0 98.0}
rect metal7 1.0 80.0 18.5 87.5
mesh_strips 87.5 165.0 {1.0 30.0 34.0 38.0}
rect metal7 1.0 165.0 25.5 252.0
rect metal7 88.0 189.6 98.0 252.0
mesh_strips 252.0 438.0 {1.0 30.0 35.0 64.0 69.0 98.0}
mesh_strips 438.0 461.0 {1.0 30.0 35.0 64.0 69.0 76.8}
# Check the narrowest mesh section, which carries stage 2's return
em_check vss_mesh_column metal7 17.5 um m2 $current(m2)
set label_y 50.0
port_label VSS metal7 40.0 [expr {$label_y - 2}] 59.0 [expr {$label_y + 2}]
set mesh_width 87.0
set vss1_tv2 0
foreach {x1 x2} {2.05 29.95 35.05 63.95 69.05 97.95} {
    incr vss1_tv2 [cuts vss1_topvia2 6 $x1 8.05 $x2 36.25 m1]
}
set sh_tv2 [cuts xsh_vss_topvia2 6 88.1 190.1 97.9 199.97]
set vss2_tv2 0
foreach {x1 x2} {20.05 29.95 35.05 63.95 69.05 76.75} {
    incr vss2_tv2 [cuts vss2_topvia2 6 $x1 438.05 $x2 460.67 m2]
}
term m1_common "VSS1 plate, TopVia2 to the mesh" [cut_resistance 6 $vss1_tv2]
term m1_common "VSS mesh, TopMetal2 from stage 1 to the label (28 um by 87 um)" [squares metal7 [expr {$label_y - 22}] $mesh_width]
term m2_source "VSS2 plate, TopVia2 to the mesh" [cut_resistance 6 $vss2_tv2]
term m2_source "VSS mesh, TopMetal2 from stage 2 down the narrow column to the label" [expr {[squares metal7 197 87] + [squares metal7 87 24.5] + [squares metal7 77.5 33] + [squares metal7 7.5 17.5] + [squares metal7 30 87]}]
term peaking "VSS3 plate, TopVia2 to the mesh" [cut_resistance 6 $sh_tv2]
term peaking "VSS mesh, TopMetal2 from XSH over the bridge and down the column" [expr {[squares metal7 55 10] + [squares metal7 87 24.5] + [squares metal7 77.5 33] + [squares metal7 37 60]}]

# ---------------------------------------------------------------------
# Number the ports
set index 1
foreach name {VDD VSS RFIN RFOUT VG1 VG2 VB RANGE} {
    port $name index $index
    incr index
}

# Print the current table
puts "antler_core: current table at the largest-current corner (fast, -40 C, 1.32 V)"
puts [format "antler_core: %-24s %-7s %9s %-5s %-9s %8s %8s %7s" path layer size unit branch mA limit margin]
foreach row $em_rows {
    lassign $row name layer size unit branch amps cap
    puts [format "antler_core: %-24s %-7s %9.2f %-5s %-9s %8.2f %8.1f %7.1f" $name $layer $size $unit $branch $amps $cap [expr {$cap / $amps}]]
}

# Print the wiring budgets
proc path_total {path} {
    global terms
    set total 0.0
    foreach item [dict get $terms $path] {
        lassign $item label ohms
        puts [format "antler_core: %-12s %8.4f ohm  %s" $path $ohms $label]
        set total [expr {$total + $ohms}]
    }
    puts [format "antler_core: %-12s %8.4f ohm  sum" $path $total]
    return $total
}
proc hold {path total} {
    global budget
    puts [format "antler_core: %-12s %8.4f ohm  total, budget %.2f ohm" $path $total $budget($path)]
    if {$total > $budget($path)} {
        error "antler_core: $path wiring is [format %.3f $total] ohm, above its budget of $budget($path) ohm"
    }
}
foreach path [dict keys $ends] {
    foreach item [dict get $ends $path] {
        lassign $item label ohms
        puts [format "antler_core: %-12s %8.4f ohm  resistor end, %s" $path $ohms $label]
    }
}
set common [path_total m1_common]
set fixed [path_total m1_fixed]
set switched [path_total m1_switched]
hold m1_low [expr {$common + $fixed}]
hold m1_high [expr {$common + $fixed_share * $fixed + $switched_share * $switched}]
foreach path {m2_source rf1_fixed rf1_switched rf2} {
    hold $path [path_total $path]
}
path_total peaking
path_total d1
path_total d1_cc
path_total in2

puts "antler_core: writing $out"
file mkdir [file dirname $out]
select top cell
puts "antler_core: bounding box [box values]"
gds write $out
quit -noprompt
