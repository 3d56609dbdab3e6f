# sizes are in um, coordinates inside the procs in internal units of 5 nm

# device sizes: finger width, length, fingers per part
set m1_w 25;      set m1_l 0.35;  set m1_nf 20       ;# xm1p, xm1n in two parts each
set m1c_w 25;     set m1c_l 0.35; set m1c_nf 20      ;# xm1cp, xm1cn in two parts each
set dummy_nf 2                                       ;# edge dummies of the m1 and m1c rows
set top_w 20.5;   set top_l 2;    set top_nf 8       ;# xtp1 in two parts
set tcas_w 20;    set tcas_l 1;   set tcas_nf 8      ;# xtp2 in two parts
set boost_w 20;   set boost_l 1                      ;# xtp3
set bload_w 10;   set bload_l 4                      ;# xtp4
set bmirror_w 1;  set bmirror_l 20                   ;# xtp5, xtp6
set sink_w 4;     set sink_l 20;  set sink_nf 3      ;# xsp in three parts
set scas_w 4;     set scas_l 1;   set scas_nf 3      ;# xscp in three parts
set m2_w 10;      set m2_l 0.5;   set m2_nf 5        ;# xm2p in two parts
set shift_w 20;   set shift_l 2;  set shift_nf 4     ;# xlp
set shift_r 41.28                                    ;# xrdp, xrlp1..7, res_high_po_0p35
set force_w 10;   set force_nf 5                     ;# xfp40, xfp20
set sense_w 10;   set sense_nf 10                    ;# xkp40, xkp20
set switch_l 0.15                                    ;# every range switch
set rfb_r 42.64                                      ;# one r_fb unit, res_high_po_2p85
set mim_w 22;     set mim_l 22                       ;# xclp, xcdp1, xcdp2
set b0_w 20;      set b0_l 2;     set b0_nf 4        ;# xb0
set b1_w 20;      set b1_l 2                         ;# xb1
set b2_w 4;       set b2_l 20                        ;# xb2
set b3_w 3;       set b3_l 1                         ;# xb3
set b4_w 4;       set b4_l 20                        ;# xb4
set rb_r 49.52                                       ;# xrb1, xrb2

# spacing
set row_gap 5
set pitch 160      ;# stub columns, 0.8 um
set track_pitch 200

# nets on the bus, top to bottom
set nets {VDD IB xp xn kp kn ap an vx vnc vn gp gn slp sln IOP ION G40 G40B sp sn ep en tp tn
          ssp ssn SENSE REF cp cn dp dn bp bn VSS}
set ports {VDD VSS SENSE REF IOP ION G40 G40B IB}

proc internal {x} { expr {int(round($x * 200))} }

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { square metal2 $x $y 50; square via1 $x $y 26 }
proc via2 {x y} { square metal2 $x $y 50; square metal3 $x $y 46; square via2 $x $y 28 }
proc via3 {x y} { square metal3 $x $y 46; square metal4 $x $y 60; square via3 $x $y 32 }

# placement

# one row of devices centred on x = 0; an item is {name device key value ...} or {- width}
proc row {y align items {gap 4}} {
    global serial
    set widths {}
    set height 0
    foreach item $items {
        lassign $item name device
        if {$name eq "-"} { lappend widths [internal $device]; continue }
        # a fresh spot each time, since an equal device cannot be placed on its twin
        incr serial
        box values [expr {$serial * 200000}] -2000000 [expr {$serial * 200000}] -2000000
        magic::gencell sky130::$device $name {*}[lrange $item 2 end]
        select clear
        lassign [instance list abutment $name] x1 y1 x2 y2
        lappend widths [expr {$x2 - $x1}]
        set height [expr {max($height, $y2 - $y1)}]
    }
    set x [expr {-([tcl::mathop::+ {*}$widths] + [internal $gap] * ([llength $items] - 1)) / 2}]
    if {$align eq "top"} { set y [expr {$y - $height}] }
    foreach item $items width $widths {
        set name [lindex $item 0]
        if {$name ne "-"} {
            select cell $name
            lassign [box values] bx1 by1
            lassign [instance list abutment $name] ax1 ay1
            move to [expr {$bx1 + $x - $ax1}] [expr {$by1 + $y - $ay1}]
            select clear
        }
        set x [expr {$x + $width + [internal $gap]}]
    }
    return [list $y [expr {$y + $height}]]
}

# shapes of a placed device by layer, read from its generated cell
proc shapes {name} {
    set cell [instance list celldef $name]
    writeall force $cell
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set layer ""
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend result $layer [list $x1 $y1 $x2 $y2]
        }
        regexp {^string FIXED_BBOX (\S+) (\S+)} $line -> fx fy
    }
    set abut [instance list abutment $name]
    set dx [expr {[lindex $abut 0] - $fx}]
    set dy [expr {[lindex $abut 1] - $fy}]
    set moved [dict create abut $abut]
    dict for {layer rects} $result {
        foreach r $rects {
            lassign $r x1 y1 x2 y2
            dict lappend moved $layer [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    return $moved
}

proc layer {shapes args} {
    set result {}
    foreach name $args {
        if {[dict exists $shapes $name]} { lappend result {*}[dict get $shapes $name] }
    }
    return $result
}

# pins: each becomes a via stack and a metal3 stub to its net's metal4 track
set requests {}
proc pin {net kind x1 x2 y {anchor 0}} {
    global requests
    lappend requests [list $net $kind $x1 $x2 $y $anchor]
}

# bottom and top of a tap ring
proc ring {shapes} {
    set rings [layer $shapes nsubdiffcont psubdiffcont]
    set bottom [lindex [lsort -integer -index 1 $rings] 0]
    set top [lindex [lsort -integer -index 3 $rings] end]
    list [expr {([lindex $bottom 1] + [lindex $bottom 3]) / 2}] [expr {([lindex $top 1] + [lindex $top 3]) / 2}]
}

# body strip under the tap ring
proc body {shapes net {reach 1.2}} {
    lassign [dict get $shapes abut] ax1 ay1 ax2 ay2
    set y [lindex [ring $shapes] 0]
    set reach [internal $reach]
    rect metal1 [expr {$ax1 + 60}] $y [expr {$ax2 - 60}] [expr {$y - 190}]
    rect metal1 [expr {$ax1 - $reach}] [expr {$y - 90}] [expr {$ax2 + $reach}] [expr {$y - 190}]
    if {$net ne ""} { pin $net m1 [expr {$ax1 - $reach + 60}] [expr {$ax2 + $reach - 60}] [expr {$y - 140}] }
    return [expr {$y - 140}]
}

# a mos part: metal2 bars over source and drain stripes, metal1 bars over the gate contacts
proc mos {name s d g b} {
    set shapes [shapes $name]
    lassign [dict get $shapes abut] ax1 ay1 ax2 ay2
    set stripes [lsort -integer -index 0 [layer $shapes pdiffc ndiffc]]
    set y1 [lindex [lindex $stripes 0] 1]
    set y2 [lindex [lindex $stripes 0] 3]
    set yc [expr {($y1 + $y2) / 2}]
    set split [expr {[llength $stripes] == 2 && $y2 - $y1 < 600}]
    set xs [lmap r $stripes {expr {([lindex $r 0] + [lindex $r 2]) / 2}}]

    # source on even stripes below, drain on odd stripes above
    if {$split} {
        set mid [expr {([lindex $xs 0] + [lindex $xs 1]) / 2}]
        set bars [list $s $yc [expr {$ax1 - 240}] [expr {$mid - 60}] $d $yc [expr {$mid + 60}] [expr {$ax2 + 240}]]
    } else {
        set quarter [expr {($y2 - $y1) / 4}]
        set bars [list $s [expr {$yc - $quarter}] [expr {$ax1 - 240}] [expr {$ax2 + 240}] \
                       $d [expr {$yc + $quarter}] [expr {$ax1 - 240}] [expr {$ax2 + 240}]]
    }
    set index 0
    foreach {net y bx1 bx2} $bars {
        rect metal2 $bx1 [expr {$y - 50}] $bx2 [expr {$y + 50}]
        for {set k $index} {$k < [llength $xs]} {incr k 2} {
            set x [lindex $xs $k]
            rect metal1 [expr {$x - 32}] [expr {$y - 40}] [expr {$x + 32}] [expr {$y + 40}]
            via1 $x $y
        }
        if {$index == 0 || $net ne $s} { pin $net m2 [expr {$bx1 + 60}] [expr {$bx2 - 60}] $y }
        incr index
    }

    # gate contacts above and below the stripes
    set above {}
    set below {}
    foreach r [layer $shapes polycont] {
        if {[lindex $r 1] > $yc} { lappend above $r } else { lappend below $r }
    }
    if {[llength $below]} {
        set low [expr {[tcl::mathfunc::max {*}[lmap r $below {lindex $r 3}]] + 6}]
        rect metal1 [expr {$ax1 - 200}] $low [expr {$ax2 + 200}] [expr {$low - 66}]
    }
    if {[llength $above]} {
        set y [expr {[tcl::mathfunc::min {*}[lmap r $above {lindex $r 1}]] - 6}]
        set top $y
        rect metal1 [expr {$ax1 - 200}] $y [expr {$ax2 + 200}] [expr {$y + 66}]
        if {$g ne $s || $d ne $s} { pin $g m1 $ax1 $ax2 [expr {$y + 33}] }
        # short fingers have contacts on both sides, joined right of the part
        if {[llength $below]} { rect metal1 [expr {$ax2 + 100}] [expr {$low - 66}] [expr {$ax2 + 180}] [expr {$y + 66}] }
    } else {
        pin $g m1 $ax1 $ax2 [expr {$low - 33}]
    }

    # body: tied to the source beside the part when they share a net; a dummy ties all four there
    if {$b eq $s} {
        set y [body $shapes ""]
        set x [expr {$ax1 - 120}]
        via1 $x $y
        set dummy [expr {$d eq $s && $g eq $s}]
        rect metal2 [expr {$x - 30}] $y [expr {$x + 30}] [lindex $bars [expr {$dummy ? 5 : 1}]]
        if {$dummy} { rect metal1 [expr {$ax2 + 100}] [expr {$y - 50}] [expr {$ax2 + 180}] [expr {$top + 66}] }
    } else {
        body $shapes $b
    }
}

# resistor units: {x top_y bottom_y} left to right, contacts at both ends
proc units {shapes} {
    set ends [layer $shapes xpolycontact]
    set result {}
    foreach r [lsort -integer -index 0 $ends] {
        lassign $r x1 y1 x2 y2
        dict lappend result [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
    }
    set list {}
    dict for {x ys} $result { lappend list [list $x [tcl::mathfunc::max {*}$ys] [tcl::mathfunc::min {*}$ys]] }
    return $list
}

proc label_at {net layer x y} {
    box values $x $y $x $y
    label $net c $layer
}

proc unit_end {unit side} { expr {$side eq "top" ? [lindex $unit 1] : [lindex $unit 2]} }

# metal1 between neighbouring unit ends
proc join_ends {unit other side} {
    set y [unit_end $unit $side]
    rect metal1 [expr {[lindex $unit 0] - 35}] [expr {$y - 100}] [expr {[lindex $other 0] + 35}] [expr {$y + 100}]
    list [lindex $unit 0] $y
}

# metal2 jumper over the units between two ends
proc jump_ends {unit other side} {
    set y [expr {[unit_end $unit $side] + 150}]
    foreach x [list [lindex $unit 0] [lindex $other 0]] {
        rect metal1 [expr {$x - 32}] [expr {$y - 50}] [expr {$x + 32}] [expr {$y + 50}]
        via1 $x $y
    }
    rect metal2 [lindex $unit 0] [expr {$y - 50}] [lindex $other 0] [expr {$y + 50}]
    list [lindex $unit 0] $y
}

# a dummy unit has both ends on the tap ring
proc dummy_unit {shapes unit} {
    lassign [ring $shapes] bottom top
    set x [lindex $unit 0]
    rect metal1 [expr {$x - 25}] [lindex $unit 1] [expr {$x + 25}] $top
    rect metal1 [expr {$x - 25}] [lindex $unit 2] [expr {$x + 25}] $bottom
}

proc unit_pin {net unit side halfwidth} {
    set x [lindex $unit 0]
    set y [expr {[unit_end $unit $side] - 150}]
    rect metal1 [expr {$x - 32}] [expr {$y - 50}] [expr {$x + 32}] [expr {$y + 50}]
    pin $net m1 [expr {$x - $halfwidth}] [expr {$x + $halfwidth}] $y
}

# series chain through units in the given order, entering the first at its bottom end
proc chain {units order first joints last {halfwidth 0}} {
    unit_pin $first [lindex $units [lindex $order 0]] bottom $halfwidth
    foreach a [lrange $order 0 end-1] b [lrange $order 1 end] net $joints {
        set side [expr {[lsearch $order $a] % 2 ? "bottom" : "top"}]
        set unit [lindex $units [expr {min($a, $b)}]]
        set other [lindex $units [expr {max($a, $b)}]]
        if {abs($b - $a) == 1} { set point [join_ends $unit $other $side] } else { set point [jump_ends $unit $other $side] }
        label_at $net metal1 {*}$point
    }
    set side [expr {[llength $order] % 2 ? "top" : "bottom"}]
    unit_pin $last [lindex $units [lindex $order end]] $side $halfwidth
}

# mim: top plate brought down on metal4, bottom plate on metal3; both pins sit 2 um below
# the plate, since other metal3 must keep 1.34 um from the mim and 1.2 um from its plate
proc mim {name top bottom} {
    set shapes [shapes $name]
    lassign [lindex [layer $shapes mimcapcontact] 0] cx1 cy1 cx2 cy2
    set plate [layer $shapes metal3]
    set py1 [tcl::mathfunc::min {*}[lmap r $plate {lindex $r 1}]]
    set px2 [tcl::mathfunc::max {*}[lmap r $plate {lindex $r 2}]]
    set y [expr {$py1 - 400}]
    pin $top m4 [expr {$cx1 + 200}] [expr {($cx1 + $cx2) / 2}] $y [expr {$cy1 + 100}]
    pin $bottom m3 [expr {($cx1 + $cx2) / 2 + 200}] [expr {$px2 - 300}] $y [expr {$py1 + 100}]
}

# layout

load gm_fb
units internal
snap internal
set serial 0
drc off

set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8
set mos_keys {topc 1 botc 0 viagb 100}
proc pmos {name w l nf} { global pfet mos_keys; list $name $pfet w $w l $l nf $nf {*}$mos_keys }
proc nmos {name w l nf} { global nfet mos_keys; list $name $nfet w $w l $l nf $nf {*}$mos_keys }

set bus_top [internal 20]
set bus_bottom [expr {$bus_top - [llength $nets] * $track_pitch}]
set y [expr {$bus_top + [internal $row_gap]}]

# switches between the halves of m2, p side left and n side right, mirrored
lassign [row $y bottom [list \
    [nmos m2p_a $m2_w $m2_l $m2_nf] [nmos m2n_a $m2_w $m2_l $m2_nf] \
    [pmos kp40 $sense_w $switch_l $sense_nf] [pmos fp40 $force_w $switch_l $force_nf] \
    [pmos fp20 $force_w $switch_l $force_nf] [pmos kp20 $sense_w $switch_l $sense_nf] \
    [pmos kn20 $sense_w $switch_l $sense_nf] [pmos fn20 $force_w $switch_l $force_nf] \
    [pmos fn40 $force_w $switch_l $force_nf] [pmos kn40 $sense_w $switch_l $sense_nf] \
    [nmos m2n_b $m2_w $m2_l $m2_nf] [nmos m2p_b $m2_w $m2_l $m2_nf]] 7] - y
set y [expr {$y + [internal $row_gap]}]

# top sources abba inside, their cascodes abba outside
lassign [row $y bottom [list \
    [pmos tcasp_a $tcas_w $tcas_l $tcas_nf] [pmos tcasn_a $tcas_w $tcas_l $tcas_nf] \
    [pmos topp_a $top_w $top_l $top_nf] [pmos topn_a $top_w $top_l $top_nf] \
    [pmos topn_b $top_w $top_l $top_nf] [pmos topp_b $top_w $top_l $top_nf] \
    [pmos tcasn_b $tcas_w $tcas_l $tcas_nf] [pmos tcasp_b $tcas_w $tcas_l $tcas_nf]]] - y
set y [expr {$y + [internal $row_gap]}]

# boosters mirrored about the local bias
lassign [row $y bottom [list \
    [nmos tp6 $bmirror_w $bmirror_l 1] [nmos tp5 $bmirror_w $bmirror_l 1] \
    [pmos tp4 $bload_w $bload_l 1] [pmos tp3 $boost_w $boost_l 1] \
    [nmos b2 $b2_w $b2_l 1] [pmos b0 $b0_w $b0_l $b0_nf] [pmos b1 $b1_w $b1_l 1] \
    [list rb sky130_fd_pr__res_high_po_0p35 l $rb_r nx 2 viagb 100 viagt 100] \
    [pmos b3 $b3_w $b3_l 1] [nmos b4 $b4_w $b4_l 1] \
    [pmos tn3 $boost_w $boost_l 1] [pmos tn4 $bload_w $bload_l 1] \
    [nmos tn5 $bmirror_w $bmirror_l 1] [nmos tn6 $bmirror_w $bmirror_l 1]] 6] - y
set y [expr {$y + [internal $row_gap]}]

# level shift units interleaved abba, a dummy unit at each end, sources mirrored, plates outside
set mim_keys [list w $mim_w l $mim_l]
set shift_keys [list l $shift_r nx 18 viagb 100 viagt 100]
row $y bottom [list \
    [list cdp1 sky130_fd_pr__cap_mim_m3_1 {*}$mim_keys] [list clp sky130_fd_pr__cap_mim_m3_1 {*}$mim_keys] \
    [list cdp2 sky130_fd_pr__cap_mim_m3_1 {*}$mim_keys] {- 6} [pmos lp $shift_w $shift_l $shift_nf] {- 6} \
    [list shift sky130_fd_pr__res_high_po_0p35 {*}$shift_keys] \
    {- 6} [pmos ln $shift_w $shift_l $shift_nf] {- 6} [list cdn2 sky130_fd_pr__cap_mim_m3_1 {*}$mim_keys] \
    [list cln sky130_fd_pr__cap_mim_m3_1 {*}$mim_keys] [list cdn1 sky130_fd_pr__cap_mim_m3_1 {*}$mim_keys]]

# m1 and m1c: abba of own wells, a dummy at each end
set y [expr {$bus_bottom - [internal $row_gap]}]
lassign [row $y top [list \
    [pmos m1dl $m1_w $m1_l $dummy_nf] [pmos m1p_a $m1_w $m1_l $m1_nf] [pmos m1n_a $m1_w $m1_l $m1_nf] \
    [pmos m1n_b $m1_w $m1_l $m1_nf] [pmos m1p_b $m1_w $m1_l $m1_nf] [pmos m1dr $m1_w $m1_l $dummy_nf]]] y
set y [expr {$y - [internal $row_gap]}]
lassign [row $y top [list \
    [pmos m1cdl $m1c_w $m1c_l $dummy_nf] [pmos m1cp_a $m1c_w $m1c_l $m1c_nf] [pmos m1cn_a $m1c_w $m1c_l $m1c_nf] \
    [pmos m1cn_b $m1c_w $m1c_l $m1c_nf] [pmos m1cp_b $m1c_w $m1c_l $m1c_nf] [pmos m1cdr $m1c_w $m1c_l $dummy_nf]]] y
set y [expr {$y - [internal $row_gap]}]

# d sinks and their cascodes in checkerboards of two rows
lassign [row $y top [list \
    [nmos sinkp_a $sink_w $sink_l $sink_nf] [nmos sinkn_a $sink_w $sink_l $sink_nf] [nmos sinkp_b $sink_w $sink_l $sink_nf]]] y
set y [expr {$y - [internal $row_gap]}]
lassign [row $y top [list \
    [nmos sinkn_b $sink_w $sink_l $sink_nf] [nmos sinkp_c $sink_w $sink_l $sink_nf] [nmos sinkn_c $sink_w $sink_l $sink_nf]]] y
set y [expr {$y - [internal $row_gap]}]
lassign [row $y top [list \
    [nmos scasp_a $scas_w $scas_l $scas_nf] {- 10} [nmos scasn_a $scas_w $scas_l $scas_nf] {- 10} \
    [nmos scasp_b $scas_w $scas_l $scas_nf]]] y
set y [expr {$y - [internal $row_gap]}]
lassign [row $y top [list \
    [nmos scasn_b $scas_w $scas_l $scas_nf] {- 10} [nmos scasp_c $scas_w $scas_l $scas_nf] {- 10} \
    [nmos scasn_c $scas_w $scas_l $scas_nf]]] y
set y [expr {$y - [internal $row_gap]}]

# r_fb: 100 units in one row with a dummy at each end; the ten units between the taps sit in the middle
row $y top [list [list rfb sky130_fd_pr__res_high_po_2p85 l $rfb_r nx 102 viagb 100 viagt 100]]

# wiring of the parts
foreach {name s d g b} {
    m2p_a IOP sp gp VSS   m2p_b IOP sp gp VSS   m2n_a ION sn gn VSS   m2n_b ION sn gn VSS
    fp40 sp ep G40B sp    fp20 sp tp G40 sp     kp40 ssp ep G40B ssp  kp20 ssp tp G40 ssp
    fn40 sn en G40B sn    fn20 sn tn G40 sn     kn40 ssn en G40B ssn  kn20 ssn tn G40 ssn
    topp_a VDD xp IB VDD  topp_b VDD xp IB VDD  topn_a VDD xn IB VDD  topn_b VDD xn IB VDD
    tcasp_a xp sp kp VDD  tcasp_b xp sp kp VDD  tcasn_a xn sn kn VDD  tcasn_b xn sn kn VDD
    tp3 xp ap vx VDD      tp4 VDD kp IB VDD     tp5 VSS ap ap VSS     tp6 VSS kp ap VSS
    tn3 xn an vx VDD      tn4 VDD kn IB VDD     tn5 VSS an an VSS     tn6 VSS kn an VSS
    b0 VDD IB IB VDD      b1 VDD vnc IB VDD     b2 VSS vn vn VSS      b3 VDD vx vx VDD
    b4 VSS vx vn VSS      lp slp gp IB VDD      ln sln gn IB VDD
    m1p_a ssp cp SENSE ssp  m1p_b ssp cp SENSE ssp  m1n_a ssn cn REF ssn  m1n_b ssn cn REF ssn
    m1cp_a cp dp VSS cp   m1cp_b cp dp VSS cp   m1cn_a cn dn VSS cn   m1cn_b cn dn VSS cn
    m1dl VDD VDD VDD VDD  m1dr VDD VDD VDD VDD  m1cdl VDD VDD VDD VDD m1cdr VDD VDD VDD VDD
    sinkp_a VSS bp vn VSS sinkp_b VSS bp vn VSS sinkp_c VSS bp vn VSS
    sinkn_a VSS bn vn VSS sinkn_b VSS bn vn VSS sinkn_c VSS bn vn VSS
    scasp_a bp dp vnc VSS scasp_b bp dp vnc VSS scasp_c bp dp vnc VSS
    scasn_a bn dn vnc VSS scasn_b bn dn vnc VSS scasn_c bn dn vnc VSS
} {
    mos $name $s $d $g $b
}

foreach {name top bottom} {cdp1 dp VSS  cdp2 dp VSS  clp gp dp  cdn1 dn VSS  cdn2 dn VSS  cln gn dn} {
    mim $name $top $bottom
}

# bias divider: vnc in, vnm at the joint, vn out
set shapes [shapes rb]
set units [units $shapes]
body $shapes VSS
chain $units {0 1} vnc vnm vn

# level shift: units 1..16 as p n n p ..., the degeneration pair on 1 and 2, dummies at 0 and 17
set shapes [shapes shift]
set units [units $shapes]
body $shapes VSS 6
dummy_unit $shapes [lindex $units 0]
dummy_unit $shapes [lindex $units end]
chain $units {4 5 8 9 12 13 16} gp {lp1 lp2 lp3 lp4 lp5 lp6} dp
chain $units {3 6 7 10 11 14 15} gn {ln1 ln2 ln3 ln4 ln5 ln6} dn
unit_pin slp [lindex $units 1] top 0
unit_pin sln [lindex $units 2] top 0

# the slp and sln stubs hold the columns of units 1 and 2, so their joined vdd ends leave on
# metal2 to a column left of the array
lassign [join_ends [lindex $units 1] [lindex $units 2] bottom] x y
set y [expr {$y - 150}]
rect metal1 [expr {$x - 32}] [expr {$y - 50}] [expr {$x + 32}] [expr {$y + 50}]
via1 $x $y
set left [lindex [dict get $shapes abut] 0]
rect metal2 $left [expr {$y - 50}] $x [expr {$y + 50}]
pin VDD m2 [expr {$left + 60}] [expr {$x - $pitch}] $y

# r_fb: ep at unit 1, tp after unit 45, tn after unit 55, en after unit 100
set shapes [shapes rfb]
set units [units $shapes]
body $shapes VSS
dummy_unit $shapes [lindex $units 0]
dummy_unit $shapes [lindex $units end]
for {set k 1} {$k < 100} {incr k} {
    set point [join_ends [lindex $units $k] [lindex $units [expr {$k + 1}]] [expr {$k % 2 ? "top" : "bottom"}]]
    set net [expr {$k < 45 ? "r$k" : $k == 45 ? "tp" : $k < 55 ? "r[expr {$k - 1}]" : $k == 55 ? "tn" : "r[expr {$k - 2}]"}]
    label_at $net metal1 {*}$point
}
foreach {net k side} {ep 1 bottom tp 45 top tn 55 top en 100 bottom} {
    set unit [lindex $units $k]
    set x [expr {[lindex $unit 0] + ($side eq "top" ? 333 : 0)}]
    pin $net m1 [expr {$x - 200}] [expr {$x + 200}] [unit_end $unit $side]
}

# bus tracks
set track_y [dict create]
foreach net $nets {
    dict set track_y $net [expr {$bus_top - $track_pitch / 2 - [lsearch $nets $net] * $track_pitch}]
}

# stub columns, narrowest ranges first; two stubs may share a column where they do not meet in y
set taken {}
proc free {x low high} {
    global taken pitch
    foreach column $taken {
        lassign $column cx clow chigh
        if {abs($cx - $x) < $pitch && $low < $chigh + 60 && $clow < $high + 60} { return 0 }
    }
    return 1
}
proc by_range {a b} { expr {([lindex $a 3] - [lindex $a 2]) - ([lindex $b 3] - [lindex $b 2])} }

set columns [dict create]
set failed {}
foreach request [lsort -command by_range $requests] {
    lassign $request net kind x1 x2 y anchor
    set ty [dict get $track_y $net]
    set low [expr {min($y, $ty) - 60}]
    set high [expr {max($y, $ty) + 60}]
    if {$kind eq "m3"} { set high [expr {max($high, $anchor)}] }
    set centre [expr {($x1 + $x2) / 2}]
    set found ""
    for {set step 0} {$step <= $x2 - $centre + 10 && $found eq ""} {incr step 10} {
        foreach x [list [expr {$centre - $step}] [expr {$centre + $step}]] {
            if {$x >= $x1 && $x <= $x2 && [free $x $low $high]} { set found $x; break }
        }
    }
    if {$found eq ""} { lappend failed "$net $x1..$x2 at $y"; continue }
    set x $found
    lappend taken [list $x $low $high]
    dict lappend columns $net $x

    switch $kind {
        m1 { via1 $x $y; via2 $x $y }
        m2 { via2 $x $y }
        m3 { rect metal3 [expr {$x - 40}] $anchor [expr {$x + 40}] $y }
        m4 { rect metal4 [expr {$x - 60}] $anchor [expr {$x + 60}] $y; via3 $x $y }
    }
    rect metal3 [expr {$x - 40}] $y [expr {$x + 40}] $ty
    via3 $x $ty
}

# tracks and labels; ports in the schematic's order
dict for {net xs} $columns {
    set ty [dict get $track_y $net]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 100}]
    rect metal4 $left [expr {$ty - 60}] [expr {[tcl::mathfunc::max {*}$xs] + 100}] [expr {$ty + 60}]
    label_at $net metal4 [expr {$left + 40}] $ty
    set index [lsearch $ports $net]
    if {$index >= 0} { port make [expr {$index + 1}] }
}
if {[llength $failed]} { error "no column for [llength $failed] of [llength $requests] pins: [join $failed {, }]" }

gds write gm_fb.gds
quit -noprompt
