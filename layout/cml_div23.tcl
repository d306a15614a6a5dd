# ============================================================================
# cml_div23.tcl  Magic layout of the CML divide-by-2/3 stage
# ============================================================================

# ---------------------------------------------------------------- sizes
# Device sizes of xschem/cml_div23.sch (um). Coordinates below follow them.
set l_tail      0.3     ;# every tail unit, M1, M2, M9, M20, MA0..MD0
set w_tail      2.0
set m_main      14      ;# M2, M9
set m_clock     14      ;# M20
set m_mod_ac    8       ;# MA0, MC0
set m_mod_bd    8       ;# MB0, MD0
set l_switch    0.13

set w_main_clock  4.0   ;# M3 M4 M10 M11, two gates each
set w_main_data   6.0   ;# M5 M6 M12 M13
set w_main_cross  4.0   ;# M7 M8 M14 M15
set w_mod_clock   2.0   ;# MA1 MA2 ...
set w_mod_data    3.0   ;# MA3 MA4 ...
set w_mod_cross   2.0   ;# MA5 MA6 ...
set w_buf_pair    4.0   ;# M21 M22, two gates each
set w_hold_wide   8.0   ;# MH1 MH2
set w_hold_series 2.0   ;# MH3 MH4
set w_nand_p      2.0   ;# M25 M26
set w_nand_n      2.0   ;# M27 M28
set w_inv_n       1.5   ;# M29
set w_inv_p       3.0   ;# M30

set r_width     1.0
set r_a_p       5.2     ;# R1 (ap)
set r_a_n       5.0     ;# R2 (an)
set r_b         7.0     ;# R3 R4
set r_buf       8.0     ;# R5 R6
set r_ac        8.5     ;# RA1 RA2 RC1 RC2
set r_bd        12.0    ;# RB1 RB2 RD1 RD2

# ---------------------------------------------------------------- setup
set out_dir build/layout
file mkdir $out_dir
drc off
crashbackups stop
snap internal
units microns
cellname rename (UNNAMED) cml_div23
load cml_div23 -silent
box values 0 0 0 0

# ---------------------------------------------------------------- drawing
proc on_grid {value} {format %.3f $value}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1,$x2)}]] [on_grid [expr {min($y1,$y2)}]] \
               [on_grid [expr {max($x1,$x2)}]] [on_grid [expr {max($y1,$y2)}]]
    paint $layer
}

proc pad {layer x y half_x half_y} {
    rect $layer [expr {$x-$half_x}] [expr {$y-$half_y}] [expr {$x+$half_x}] [expr {$y+$half_y}]
}

# Via cuts are drawn 0.2 um square, so the metal around them is 0.2 um across
# one way and 0.3 um the other (0.05 um end cap).
proc via1 {x y {m1 v}} {
    pad via1 $x $y 0.1 0.1
    if {$m1 eq "v"} {
        pad m1 $x $y 0.105 0.15
    } else {
        pad m1 $x $y 0.155 0.105
    }
    pad m2 $x $y 0.15 0.1
}

proc via2 {x y} {
    pad via2 $x $y 0.1 0.1
    pad m2   $x $y 0.15 0.1
    pad m3   $x $y 0.1 0.15
}

proc via3 {x y} {
    pad via3 $x $y 0.1 0.1
    pad m3   $x $y 0.1 0.15
    pad m4   $x $y 0.1 0.15
}

proc via4 {x y} {
    pad via4 $x $y 0.1 0.1
    pad m4   $x $y 0.1 0.15
    pad m5   $x $y 0.15 0.1
}

proc vline {layer x y1 y2} {
    rect $layer [expr {$x-0.1}] [expr {min($y1,$y2)-0.15}] [expr {$x+0.1}] [expr {max($y1,$y2)+0.15}]
}

proc hline {layer y x1 x2} {
    rect $layer [expr {min($x1,$x2)-0.15}] [expr {$y-0.1}] [expr {max($x1,$x2)+0.15}] [expr {$y+0.1}]
}

# Metal2 tracks: every point hooked or passed is collected, and each track
# is painted once from its first to its last point.
proc pass {key x} {
    global track
    set key [lreplace $key end end [on_grid [lindex $key end]]]
    lappend track($key) $x
}

proc paint_tracks {} {
    global track
    foreach key [array names track] {
        set y [lindex $key end]
        set xs [lsort -real $track($key)]
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        # Metal2 minimum area: at least 0.8 um of track
        set short [expr {0.5 - ($x2 - $x1)}]
        if {$short > 0} {
            set x1 [expr {$x1 - $short/2}]
            set x2 [expr {$x2 + $short/2}]
        }
        hline m2 $y $x1 $x2
    }
}

# Metal3 jump between two Metal2 tracks at x
proc jump {x key1 key2} {
    set y1 [lindex $key1 end]
    set y2 [lindex $key2 end]
    vline m3 $x $y1 $y2
    via2 $x $y1
    via2 $x $y2
    pass $key1 $x
    pass $key2 $x
}

# Metal2 track to Metal4: via2, 0.45 um of Metal3, via3. Returns the Metal4 y.
proc tower {x key dir} {
    set y [lindex $key end]
    set y4 [expr {$y + 0.45*$dir}]
    pass $key $x
    via2 $x $y
    vline m3 $x $y $y4
    via3 $x $y4
    return $y4
}

# Metal4 lane from y1 to y2
proc lane {x y1 y2} {
    vline m4 $x $y1 $y2
}

# Metal5 run between two lanes
proc link {y x1 x2} {
    via4 $x1 $y
    via4 $x2 $y
    hline m5 $y $x1 $x2
}

# ---------------------------------------------------------------- devices
# MOS from the kit's generator. x is the centre of the first source/drain
# strip, y the lower edge of the diffusion; gates are contacted on top
# (nmos) or below (pmos). Strip and gate centres are recorded. The
# generator places a cell by its corner, which lies 0.15 um left of the
# first strip's centre for nmos and 0.31 um further out, at the nwell, for
# pmos. Its strips are l + 0.38 um apart.
proc fet {name type x y w l nf {common 0}} {
    global strip_x gate_x gate_y outward joined
    set joined($name) $common
    set pitch [expr {$l + 0.38}]
    if {$type eq "n"} {
        set x0 [expr {$x - 0.15}]
        set y0 [expr {$y - 0.18}]
        set top 1
        set outward($name) 1
        set gate_y($name) [expr {$y + $w + 0.22}]
    } else {
        set x0 [expr {$x - 0.46}]
        set y0 [expr {$y - 0.37}]
        set top 0
        set outward($name) -1
        set gate_y($name) [expr {$y - 0.22}]
    }
    box values [on_grid $x0] [on_grid $y0] [on_grid $x0] [on_grid $y0]
    magic::gencell sg13g2::sg13_lv_${type}mos $name w $w l $l nf $nf m 1 \
        guard 0 topc $top botc [expr {1 - $top}] conn_gates $common \
        viasrc 0 viadrn 0 viagate 0 full_metal 1 doports 0
    for {set k 0} {$k <= $nf} {incr k} {
        set strip_x($name,$k) [expr {$x + $k*$pitch}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set gate_x($name,$k) [expr {$x + ($k + 0.5)*$pitch}]
    }
}

# rppd from the kit's generator, upright, lower left corner at (x, y).
# Returns the centre x, the lower and the upper contact y.
proc res {name x y l} {
    global r_width
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    magic::gencell sg13g2::rppd $name w $r_width l $l m 1 nx 1 snake 0 \
        bar 0 guard 0 vias 0 doports 0
    set x_centre [expr {$x + $r_width/2.0}]
    return [list $x_centre [expr {$y + 0.15}] [expr {$y + $l + 0.71}]]
}

# Lower contact of a load up to Metal3, with a Metal2 pad of minimum area
proc res_tap {x y} {
    via1 $x $y h
    rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    via2 $x $y
}

# Strip k of a device onto a track
proc hook {dev k key} {
    global strip_x
    set x $strip_x($dev,$k)
    via1 $x [lindex $key end] v
    pass $key $x
}

# Gate k onto the track at its contact (level 0) or 0.5 um further out (1).
# A level 0 pad of a lone gate is lengthened away from the diffusion to
# the Metal1 area.
proc gate {dev k key level} {
    global gate_x gate_y outward joined
    set x $gate_x($dev,$k)
    set y0 $gate_y($dev)
    set y [lindex $key end]
    if {$level == 0} {
        via1 $x $y h
        if {!$joined($dev)} {
            rect m1 [expr {$x-0.155}] $y [expr {$x+0.155}] [expr {$y + 0.25*$outward($dev)}]
        }
    } else {
        rect m1 [expr {$x-0.13}] $y0 [expr {$x+0.13}] $y
        via1 $x $y v
    }
    pass $key $x
}

# Metal1 from strip k to a rail
proc strap {dev k y1 y2} {
    global strip_x
    set x $strip_x($dev,$k)
    rect m1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
}

# Metal1 rails, with a substrate tap under ground rails
proc ground_rail {x1 x2 y} {
    rect m1 $x1 $y $x2 [expr {$y + 0.6}]
    rect psubdiff [expr {$x1+0.1}] [expr {$y+0.1}] [expr {$x2-0.1}] [expr {$y+0.5}]
    rect psubdiffcont [expr {$x1+0.2}] [expr {$y+0.2}] [expr {$x2-0.2}] [expr {$y+0.4}]
}

proc supply_rail {x1 x2 y} {
    rect m1 $x1 $y $x2 [expr {$y + 0.6}]
}

# ---------------------------------------------------------------- tail arrays
# One diffusion of l=0.3 fingers with a common ibias gate. nets holds the net
# of every strip: vss strips drop to the rail, the others go to their track.
proc tail {tag x oy nets rows} {
    global w_tail l_tail strip_x gate_y
    set nf [expr {[llength $nets] - 1}]
    set dev ${tag}_tail
    set y [expr {$oy + 1.0}]
    fet $dev n $x $y $w_tail $l_tail $nf 1
    set k 0
    foreach net $nets {
        if {$net eq "vss"} {
            strap $dev $k [expr {$oy + 0.3}] [expr {$y + 0.3}]
        } elseif {$net ne "ibias"} {
            hook $dev $k [list $tag $net [expr {$y + [dict get $rows $net]}]]
        }
        incr k
    }
    for {set k 0} {$k < $nf} {incr k 2} {
        gate $dev $k [list $tag ibias $gate_y($dev)] 0
    }
    return $gate_y($dev)
}

# ---------------------------------------------------------------- CML latch
# Data row tracks above the diffusion edge: the common source runs between
# the two outputs, to keep their coupling small
set row_yn 0.5
set row_s  1.0
set row_yp 1.5

# Clock pair, data pair and cross pair of one latch, each pair one
# diffusion: ABBA with two gates a device, AB with one. The cross pair's
# outer strips are the other output's, so both outputs carry the same
# drain area. Widths are device widths; the generator takes the width of
# one finger. The loads stand beside the column on the side given (-1 left,
# 1 right). Clock gate levels are chosen so that one clock phase keeps one
# level over the whole tile.
proc latch {tag ox oy nf w_clock w_data w_cross nets clock_levels side r_load_p r_load_n load_bottom rail tail_key} {
    global strip_x gate_x gate_y row_yn row_s row_yp
    dict with nets {}
    set w_clock [expr {$w_clock*2.0/$nf}]
    set w_data  [expr {$w_data*2.0/$nf}]
    set w_cross [expr {$w_cross*2.0/$nf}]
    set span    [expr {$nf*0.51 + 0.3}]
    set x_cross [expr {$ox + $span + 0.5}]
    set y_clock [expr {$oy + 4.0}]
    set y_data  [expr {$y_clock + $w_clock + 1.5}]
    set clock_pair ${tag}_ck
    set data_pair  ${tag}_dp
    set cross_pair ${tag}_xp
    fet $clock_pair n [expr {$ox + 0.15}] $y_clock $w_clock 0.13 $nf
    fet $data_pair n [expr {$ox + 0.15}] $y_data $w_data 0.13 $nf
    fet $cross_pair n [expr {$x_cross + 0.15}] $y_data $w_cross 0.13 $nf

    if {$nf == 4} {
        set clock_strips [list $s1 $t $s2 $t $s1]
        set data_strips [list $yn $s1 $yp $s1 $yn]
        set cross_strips [list $yp $s2 $yn $s2 $yp]
        set groups {0 1 1 0}
    } else {
        set clock_strips [list $s1 $t $s2]
        set data_strips [list $yn $s1 $yp]
        set cross_strips [list $yp $s2 $yn]
        set groups {0 1}
    }

    # source and drain tracks
    set row [dict create $t 0.5 $s1 0.95 $s2 1.4]
    set k 0
    foreach net $clock_strips {
        hook $clock_pair $k [list $tag $net [expr {$y_clock + [dict get $row $net]}]]
        incr k
    }
    set row [dict create $yn $row_yn $yp $row_yp $s1 $row_s $s2 $row_s]
    foreach dev [list $data_pair $cross_pair] strips [list $data_strips $cross_strips] {
        set k 0
        foreach net $strips {
            set key [list $tag $net [expr {$y_data + [dict get $row $net]}]]
            if {$net eq $s2} {set key [list $tag s2row $net [lindex $key end]]}
            hook $dev $k $key
            incr k
        }
    }

    # gates
    set clock_gates [list $ck1 $ck2]
    set data_gates [list $d1 $d2]
    set cross_gates [list $yn $yp]
    set k 0
    foreach g $groups {
        set level [lindex $clock_levels $g]
        set net [lindex $clock_gates $g]
        gate $clock_pair $k [list clock $oy $net [expr {$gate_y($clock_pair) + 0.5*$level}]] $level
        gate $data_pair $k [list $tag data [lindex $data_gates $g] [expr {$gate_y($data_pair) + 0.5*$g}]] $g
        gate $cross_pair $k [list $tag cross [lindex $cross_gates $g] [expr {$gate_y($cross_pair) + 0.5*$g}]] $g
        incr k
    }

    # tail, s1 and s2 jumps
    jump $strip_x($clock_pair,1) $tail_key [list $tag $t [expr {$y_clock + 0.5}]]
    jump $strip_x($clock_pair,0) [list $tag $s1 [expr {$y_clock + 0.95}]] [list $tag $s1 [expr {$y_data + $row_s}]]
    jump $strip_x($cross_pair,1) [list $tag $s2 [expr {$y_clock + 1.4}]] [list $tag s2row $s2 [expr {$y_data + $row_s}]]

    # cross gates to the outputs
    set x_gate_p [expr {$x_cross + $span + 0.3}]
    set x_gate_n [expr {$x_gate_p + 0.5}]
    jump $x_gate_p [list $tag $yp [expr {$y_data + $row_yp}]] [list $tag cross $yp [expr {$gate_y($cross_pair) + 0.5}]]
    jump $x_gate_n [list $tag $yn [expr {$y_data + $row_yn}]] [list $tag cross $yn $gate_y($cross_pair)]

    # loads, the yp one next to the column
    if {$side > 0} {
        set x_load [expr {$x_gate_n + 0.6}]
    } else {
        set x_load [expr {$ox - 1.6}]
    }
    set rp [res ${tag}_rp $x_load $load_bottom $r_load_p]
    set rn [res ${tag}_rn [expr {$x_load + 1.8*$side}] $load_bottom $r_load_n]
    foreach r [list $rp $rn] net [list $yp $yn] dy [list $row_yp $row_yn] {
        lassign $r x ylow yhigh
        vline m3 $x $ylow [expr {$y_data + $dy}]
        res_tap $x $ylow
        via2 $x [expr {$y_data + $dy}]
        pass [list $tag $net [expr {$y_data + $dy}]] $x
        rect m1 [expr {$x - 0.48}] [expr {$yhigh - 0.1}] [expr {$x + 0.48}] [expr {$rail + 0.3}]
    }
}

# Lower edge of a tile's supply rail: above its rows and its loads
proc rail_y {oy w_clock w_data w_cross load_bottom r_load} {
    expr {max($oy + 4.0 + $w_clock + 1.5 + max($w_data, $w_cross) + 1.2, $load_bottom + $r_load + 1.11)}
}

# ---------------------------------------------------------------- floorplan
# Left column: clock buffer with the hold devices, main latches a and b
# above it; the nand and inverter beside the clock buffer. Right column:
# modulus latches B and D, A and C above them. x_right is the right column.
set x_right  22.0
set x_end    [expr {$x_right + 16.0}]
set oy_bd    0.0
set rail_cb  [expr {max(5.3 + $w_hold_wide, 2.11 + $r_buf)}]
set oy_main  [expr {$rail_cb + 1.1}]
set rail_main [rail_y $oy_main [expr {$w_main_clock/2}] [expr {$w_main_data/2}] [expr {$w_main_cross/2}] \
    [expr {$oy_main + 3.6}] $r_b]
# Loads of the modulus latches start above the tail row, which runs under them
set load_bottom_bd 3.6
set rail_bd  [rail_y $oy_bd $w_mod_clock $w_mod_data $w_mod_cross $load_bottom_bd $r_bd]
set oy_ac    [expr {$rail_bd + 1.1}]
set rail_ac  [rail_y $oy_ac $w_mod_clock $w_mod_data $w_mod_cross [expr {$oy_ac + $load_bottom_bd}] $r_ac]

# ---------------------------------------------------------------- clock buffer
# Tail M20 and reference M1 share one diffusion; M1 is the last finger.
set nets {}
for {set k 0} {$k <= $m_clock + 1} {incr k} {
    if {$k % 2 == 0} {
        lappend nets vss
    } elseif {$k == $m_clock + 1} {
        lappend nets ibias
    } else {
        lappend nets cb_t
    }
}
set gate_y_buffer [tail cb 4.05 0.0 $nets {cb_t 0.55}]
set last_strip [expr {$m_clock + 1}]
strap cb_tail $last_strip 2.8 [expr {$gate_y_buffer + 0.08}]
rect m1 $gate_x(cb_tail,[expr {$last_strip - 1}]) 2.8 [expr {$strip_x(cb_tail,$last_strip) + 0.13}] [expr {$gate_y_buffer + 0.08}]

# clock pair M21 M22 (ABBA), series hold MH3 MH4, wide hold MH1 MH2
fet cb_k  n 4.05 4.0 [expr {$w_buf_pair/2}] $l_switch 4
fet cb_hs n 6.99 4.0 $w_hold_series $l_switch 2
fet cb_hw n 8.91 4.0 $w_hold_wide $l_switch 2
foreach k {0 1 2 3 4} net {ckgp cb_t cb_x cb_t ckgp} {
    hook cb_k $k [list cb $net [dict get {cb_t 4.5 cb_x 4.95 ckgp 5.4} $net]]
}
hook cb_hs 0 {cb ckgp 5.4}
hook cb_hs 2 {cb cb_t 4.5}
hook cb_hw 0 {cb cb_x 4.95}
set y_ckgn [expr {$gate_y(cb_k) + 1.08}]
hook cb_hw 1 [list cb ckgn $y_ckgn]
hook cb_hw 2 {cb cb_x 4.95}
foreach k {0 1 2 3} net {ckn ckp ckp ckn} level {0 1 1 0} {
    gate cb_k $k [list cb $net [expr {$gate_y(cb_k) + 0.5*$level}]] $level
}
gate cb_hs 0 [list cb q1p $gate_y(cb_hs)] 0
gate cb_hs 1 [list cb q3n [expr {$gate_y(cb_hs) + 0.5}]] 1
gate cb_hw 0 [list cb q1n $gate_y(cb_hw)] 0
gate cb_hw 1 [list cb q3p [expr {$gate_y(cb_hw) + 0.5}]] 1
jump $strip_x(cb_k,1) {cb cb_t 1.55} {cb cb_t 4.5}

# loads R5 (ckgp) and R6 (ckgn)
foreach name {cb_r5 cb_r6} x_load {2.1 0.3} key [list {cb ckgp 5.4} [list cb ckgn $y_ckgn]] {
    lassign [res $name $x_load 1.0 $r_buf] x ylow yhigh
    vline m3 $x $ylow [lindex $key end]
    res_tap $x $ylow
    via2 $x [lindex $key end]
    pass $key $x
    rect m1 [expr {$x - 0.48}] [expr {$yhigh - 0.1}] [expr {$x + 0.48}] [expr {$rail_cb + 0.3}]
}

# ---------------------------------------------------------------- nand and inverter
fet cm_n2 n 15.6 1.0 $w_nand_n $l_switch 2
fet cm_n1 n 17.4 1.0 $w_inv_n $l_switch 1
# pmos hang 1 um below the supply rail
set y_p2 [expr {$rail_cb - 1.0 - $w_nand_p}]
set y_p1 [expr {$rail_cb - 1.0 - $w_inv_p}]
fet cm_p2 p 15.75 $y_p2 $w_nand_p $l_switch 2
fet cm_p1 p 17.55 $y_p1 $w_inv_p $l_switch 1
hook cm_n2 0 {cm d1b 1.55}
strap cm_n2 2 0.3 1.3
gate cm_n2 0 [list cm modin $gate_y(cm_n2)] 0
gate cm_n2 1 [list cm p [expr {$gate_y(cm_n2) + 0.5}]] 1
strap cm_n1 0 0.3 1.3
hook cm_n1 1 {cm d1 2.0}
gate cm_n1 0 [list cm d1bn $gate_y(cm_n1)] 0
strap cm_p2 0 [expr {$rail_cb - 1.3}] $rail_cb
strap cm_p2 2 [expr {$rail_cb - 1.3}] $rail_cb
hook cm_p2 1 [list cm d1b [expr {$rail_cb - 2.45}]]
gate cm_p2 0 [list cm pmodin $gate_y(cm_p2)] 0
gate cm_p2 1 [list cm pp [expr {$gate_y(cm_p2) - 0.5}]] 1
strap cm_p1 0 [expr {$rail_cb - 1.3}] $rail_cb
hook cm_p1 1 [list cm d1p [expr {$rail_cb - 2.0}]]
gate cm_p1 0 [list cm d1bp $gate_y(cm_p1)] 0
rect nwell 15.0 [expr {min($y_p1, $y_p2) - 0.8}] 18.45 [expr {$rail_cb + 0.65}]
rect nsubdiff 15.3 [expr {$rail_cb - 0.6}] 18.15 [expr {$rail_cb - 0.1}]
rect nsubdiffcont 15.4 [expr {$rail_cb - 0.5}] 18.05 [expr {$rail_cb - 0.2}]
rect m1 15.3 [expr {$rail_cb - 0.6}] 18.15 $rail_cb

jump 18.6 [list cm modin $gate_y(cm_n2)] [list cm pmodin $gate_y(cm_p2)]
jump 19.1 [list cm p [expr {$gate_y(cm_n2) + 0.5}]] [list cm pp [expr {$gate_y(cm_p2) - 0.5}]]

# ---------------------------------------------------------------- main latches
set nets {}
for {set k 0} {$k <= 2*$m_main} {incr k} {
    lappend nets [expr {$k % 2 == 0 ? "vss" : ($k % 4 == 1 ? "a_t" : "b_t")}]
}
set gate_y_main [tail main 0.45 $oy_main $nets {a_t 0.55 b_t 1.0}]
latch a 3.7 $oy_main 4 $w_main_clock $w_main_data $w_main_cross \
    {t a_t s1 a_s1 s2 a_s2 yn an yp ap ck1 ckgn ck2 ckgp d1 outn d2 outp} {0 1} -1 \
    $r_a_p $r_a_n [expr {$oy_main + 3.6}] $rail_main [list main a_t [expr {$oy_main + 1.55}]]
latch b 10.3 $oy_main 4 $w_main_clock $w_main_data $w_main_cross \
    {t b_t s1 b_s1 s2 b_s2 yn outn yp outp ck1 ckgp ck2 ckgn d1 ap d2 an} {1 0} 1 \
    $r_b $r_b [expr {$oy_main + 3.6}] $rail_main [list main b_t [expr {$oy_main + 2.0}]]

# ---------------------------------------------------------------- modulus latches
set nets {}
for {set k 0} {$k <= 2*$m_mod_bd} {incr k} {
    lappend nets [expr {$k % 2 == 0 ? "vss" : ($k % 4 == 1 ? "lb_t" : "ld_t")}]
}
tail bd [expr {$x_right + 3.85}] $oy_bd $nets {lb_t 0.55 ld_t 1.0}
latch B [expr {$x_right + 3.7}] $oy_bd 2 $w_mod_clock $w_mod_data $w_mod_cross \
    {t lb_t s1 lb_s1 s2 lb_s2 yn q1n yp q1p ck1 ckn ck2 ckp d1 qap d2 qan} {1 0} -1 \
    $r_bd $r_bd $load_bottom_bd $rail_bd [list bd lb_t 1.55]
latch D [expr {$x_right + 8.3}] $oy_bd 2 $w_mod_clock $w_mod_data $w_mod_cross \
    {t ld_t s1 ld_s1 s2 ld_s2 yn q3n yp q3p ck1 ckn ck2 ckp d1 q2p d2 q2n} {1 0} 1 \
    $r_bd $r_bd $load_bottom_bd $rail_bd [list bd ld_t 2.0]

# MA0 and MC0: the end strips are drains
set nets {}
for {set k 0} {$k <= 2*$m_mod_ac} {incr k} {
    lappend nets [expr {$k % 2 == 1 ? "vss" : ($k % 4 == 0 ? "la_t" : "lc_t")}]
}
tail ac [expr {$x_right + 3.85}] $oy_ac $nets {la_t 0.55 lc_t 1.0}
latch A [expr {$x_right + 3.7}] $oy_ac 2 $w_mod_clock $w_mod_data $w_mod_cross \
    {t la_t s1 la_s1 s2 la_s2 yn qan yp qap ck1 ckp ck2 ckn d1 d1 d2 d1b} {0 1} -1 \
    $r_ac $r_ac [expr {$oy_ac + $load_bottom_bd}] $rail_ac [list ac la_t [expr {$oy_ac + 1.55}]]
latch C [expr {$x_right + 8.3}] $oy_ac 2 $w_mod_clock $w_mod_data $w_mod_cross \
    {t lc_t s1 lc_s1 s2 lc_s2 yn q2n yp q2p ck1 ckp ck2 ckn d1 q1p d2 q1n} {0 1} 1 \
    $r_ac $r_ac [expr {$oy_ac + $load_bottom_bd}] $rail_ac [list ac lc_t [expr {$oy_ac + 2.0}]]

# ---------------------------------------------------------------- tile rows
set data_y_main         [expr {$oy_main + 5.5 + $w_main_clock/2}]
set data_gate_y_main    [expr {$data_y_main + $w_main_data/2 + 0.22}]
set clock_gate_y_main   [expr {$oy_main + 4.22 + $w_main_clock/2}]
set data_y_bd           [expr {$oy_bd + 5.5 + $w_mod_clock}]
set data_gate_y_bd      [expr {$data_y_bd + $w_mod_data + 0.22}]
set clock_gate_y_bd     [expr {$oy_bd + 4.22 + $w_mod_clock}]
set data_y_ac           [expr {$oy_ac + 5.5 + $w_mod_clock}]
set data_gate_y_ac      [expr {$data_y_ac + $w_mod_data + 0.22}]
set clock_gate_y_ac     [expr {$oy_ac + 4.22 + $w_mod_clock}]

# ---------------------------------------------------------------- nand to latch A
# d1 and d1b rise on Metal3 in the gap between the columns
proc riser {x keys} {
    set ys {}
    foreach key $keys {
        lappend ys [lindex $key end]
        via2 $x [lindex $key end]
        pass $key $x
    }
    set ys [lsort -real $ys]
    vline m3 $x [lindex $ys 0] [lindex $ys end]
}
riser 19.6 [list {cm d1b 1.55} [list cm d1bn $gate_y(cm_n1)] [list cm d1bp $gate_y(cm_p1)] \
    [list cm d1b [expr {$rail_cb - 2.45}]] \
    [list A data d1b [expr {$data_gate_y_ac + 0.5}]]]
riser 20.1 [list {cm d1 2.0} [list cm d1p [expr {$rail_cb - 2.0}]] [list A data d1 $data_gate_y_ac]]

# ---------------------------------------------------------------- bias
set y1 [tower 14.0 [list cb ibias $gate_y_buffer] 1]
set y2 [tower 14.0 [list main ibias $gate_y_main] -1]
lane 14.0 $y1 $y2
# In the right column the bias lane runs between the ckp and ckn lanes.
set y1 [tower [expr {$x_right + 7.3}] [list bd ibias $gate_y_buffer] 1]
set y2 [tower [expr {$x_right + 7.3}] [list ac ibias [expr {$oy_ac + 3.22}]] -1]
lane [expr {$x_right + 7.3}] $y1 $y2
link 4.5 14.0 [expr {$x_right + 7.3}]

# ---------------------------------------------------------------- gated clock to the main latches
# 1 um apart, to keep their coupling small
foreach net {ckgn ckgp} x {7.7 8.9} y [list $y_ckgn 5.4] level {0 1} {
    set y1 [tower $x [list cb $net $y] 1]
    set y2 [tower $x [list clock $oy_main $net [expr {$clock_gate_y_main + 0.5*$level}]] -1]
    lane $x $y1 $y2
}

# ---------------------------------------------------------------- input clock
# The pair runs side by side, 1 um apart with the bias lane between them
# up the right column on Metal4, and 2 um apart across on Metal5.
set y_ckp 11.3
set y_ckn 9.3
foreach net {ckp ckn} x_buffer {2.4 3.5} buffer_level {1 0} x {6.8 7.8} level {0 1} y5 [list $y_ckp $y_ckn] {
    set y_buffer [expr {$gate_y(cb_k) + 0.5*$buffer_level}]
    set x [expr {$x_right + $x}]
    set y1 [tower $x [list clock $oy_bd $net [expr {$clock_gate_y_bd + 0.5*$level}]] 1]
    set y2 [tower $x [list clock $oy_ac $net [expr {$clock_gate_y_ac + 0.5*$level}]] -1]
    lane $x $y1 $y2
    set y3 [tower $x_buffer [list cb $net $y_buffer] 1]
    lane $x_buffer $y3 $y5
    link $y5 $x_buffer $x
}

# ---------------------------------------------------------------- modulus chain
# qa: A to B, q2: C to D, each down its own column
foreach net {qap qan} x {5.4 4.9} dy [list $row_yp $row_yn] level {0 1} {
    set x [expr {$x_right + $x}]
    set y1 [tower $x [list A $net [expr {$data_y_ac + $dy}]] -1]
    set y2 [tower $x [list B data $net [expr {$data_gate_y_bd + 0.5*$level}]] 1]
    lane $x $y1 $y2
}
foreach net {q2p q2n} x {10.0 9.5} dy [list $row_yp $row_yn] level {0 1} {
    set x [expr {$x_right + $x}]
    set y1 [tower $x [list C $net [expr {$data_y_ac + $dy}]] -1]
    set y2 [tower $x [list D data $net [expr {$data_gate_y_bd + 0.5*$level}]] 1]
    lane $x $y1 $y2
}

# q1: B to C and to the hold devices MH1 MH3
set x_q1p [expr {$x_right + 3.2}]
set x_q1n [expr {$x_right + 1.5}]
set y1 [tower $x_q1p [list B q1p [expr {$data_y_bd + $row_yp}]] -1]
set y2 [tower [expr {$x_right + 8.2}] [list C data q1p $data_gate_y_ac] 1]
set y5 [expr {$data_gate_y_ac + 1.17}]
set y6 [expr {$gate_y(cb_hs) + 1.08}]
lane [expr {$x_right + 8.2}] $y2 $y5
lane $x_q1p $y6 $y5
link $y5 $x_q1p [expr {$x_right + 8.2}]
set y3 [tower 6.5 [list cb q1p $gate_y(cb_hs)] 1]
lane 6.5 $y3 $y6
link $y6 6.5 $x_q1p

set y1 [tower $x_q1n [list B q1n [expr {$data_y_bd + $row_yn}]] 1]
set y2 [tower [expr {$x_right + 7.7}] [list C data q1n [expr {$data_gate_y_ac + 0.5}]] 1]
set y5 [expr {$data_gate_y_ac + 2.17}]
set y6 [expr {$gate_y(cb_hw) + 1.08}]
lane [expr {$x_right + 7.7}] $y2 $y5
lane $x_q1n $y1 $y5
link $y5 $x_q1n [expr {$x_right + 7.7}]
set y3 [tower 10.4 [list cb q1n $gate_y(cb_hw)] 1]
lane 10.4 $y3 $y6
link $y6 10.4 $x_q1n

# q3: D to the hold devices MH2 MH4
set x [expr {$x_right + 9.5}]
set y1 [tower $x [list D q3n [expr {$data_y_bd + $row_yn}]] -1]
lane $x $y1 5.6
set y3 [tower 6.0 [list cb q3n [expr {$gate_y(cb_hs) + 0.5}]] -1]
lane 6.0 $y3 5.6
link 5.6 6.0 $x
set x [expr {$x_right + 12.8}]
set y1 [tower $x [list D q3p [expr {$data_y_bd + $row_yp}]] 1]
set y6 [expr {$gate_y(cb_hw) + 2.08}]
lane $x $y1 $y6
set y3 [tower 10.9 [list cb q3p [expr {$gate_y(cb_hw) + 0.5}]] 1]
lane 10.9 $y3 $y6
link $y6 10.9 $x

# ---------------------------------------------------------------- main latch cross wiring
# an, ap from a to the data gates of b; outn, outp from b to a. The two
# wires of a pair are kept well apart.
foreach net {outn outp an ap} xfrom {12.6 11.6 6.4 5.4} from {b b a a} dy [list $row_yn $row_yp $row_yn $row_yp] \
        xto {4.6 3.6 13.3 12.2} to {a a b b} level {0 1 1 0} dy5 {2.15 3.9 1.4 3.3} {
    set y5 [expr {$data_y_main + $dy5}]
    set y1 [tower $xfrom [list $from $net [expr {$data_y_main + $dy}]] 1]
    set y2 [tower $xto [list $to data $net [expr {$data_gate_y_main + 0.5*$level}]] -1]
    lane $xfrom $y1 $y5
    lane $xto $y5 $y2
    link $y5 $xfrom $xto
}

paint_tracks

# ---------------------------------------------------------------- supply
ground_rail 0.0 $x_end 0.0
ground_rail 0.0 21.8 $oy_main
ground_rail 21.2 $x_end $oy_ac
supply_rail 0.0 21.0 $rail_cb
supply_rail 0.0 21.0 $rail_main
supply_rail 20.5 $x_end $rail_bd
supply_rail 20.5 $x_end $rail_ac

# Metal3 straps join the rails of the two columns
proc rail_via {x y} {
    rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rect via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
foreach y [list $rail_cb $rail_main $rail_bd $rail_ac] {
    rail_via 20.8 [expr {$y + 0.3}]
}
rect m3 20.6 [expr {$rail_cb + 0.05}] 21.0 [expr {$rail_ac + 0.55}]
foreach y [list 0.0 $oy_main $oy_ac] {
    rail_via 21.5 [expr {$y + 0.3}]
}
rect m3 21.3 0.05 21.7 [expr {$oy_ac + 0.55}]

# ---------------------------------------------------------------- ports
proc pin {name layer x y} {
    box values [on_grid [expr {$x-0.05}]] [on_grid [expr {$y-0.05}]] [on_grid [expr {$x+0.05}]] [on_grid [expr {$y+0.05}]]
    label $name c $layer
    port make
}
pin ckp   m5 5.0 $y_ckp
pin ckn   m5 11.0 $y_ckn
pin modin m2 16.0 $gate_y(cm_n2)
pin p     m2 16.8 [expr {$gate_y(cm_p2) - 0.5}]
pin outp  m2 14.5 [expr {$data_y_main + $row_yp}]
pin outn  m2 17.5 [expr {$data_y_main + $row_yn}]
pin ibias m2 10.0 $gate_y_buffer
pin vdd   m1 5.0 [expr {$rail_cb + 0.3}]
pin vss   m1 5.0 0.3

# ---------------------------------------------------------------- output
select top cell
puts "cml_div23 bbox (um): [box values]"
gds write $out_dir/cml_div23.gds
quit -noprompt
