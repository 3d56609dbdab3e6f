# sizes of one drawn part: finger width, length, fingers
# every finger is the schematic's: even devices are two equal parts, one-finger devices one part,
# the nine-finger sinks nine parts a side and the sink cascodes three
set top_source     {20.5 2 8}
set top_cascode    {20 0.26 4}
set booster        {20 1 1}
set booster_load   {15 4 1}
set booster_mirror {0.42 10 1}
set follower       {25 0.35 20}
set cascode        {25 0.26 70}
set sink_cascode   {8 1 3}
set sink           {8 20 1}
set shift_source   {10 2 2}
set output         {10 0.5 5}
set bias_diode     {20 2 4}
set bias_feed      {20 2 1}
set booster_ref    {3 1 1}
set bias_sink      {8 20 1}
set cascode_bias   {3.1 20 1}
set force_switch   {10 0.15 5}
set sense_switch   {10 0.15 10}

# resistor and capacitor units
set rfb_length     42.64
set shift_length   49.6
set degen_length   11.6
set cap_side       22
set booster_cap    12

# spacing: between cell boxes, channel tracks, spines
set gap 1.6
set pitch 0.8
set spine_pitch 1.0
set inner_spine 96.0

set pending {}
set serial 0
set channels 0
set ycur 0

# p and n nets of the two halves
set mirror_pairs {xp xn kp kn ap an sp sn ssp ssn cp cn dp dn bp bn gp gn slp sln
                  SENSE REF IOP ION lp1 ln1 lp2 ln2 lp3 ln3 lp4 ln4}
foreach {p n} $mirror_pairs {
    set side($p) P
    set side($n) N
    set partner($p) $n
    set partner($n) $p
}
set ports {VDD VSS SENSE REF IOP ION G40 G40B IB}

load gm_fb

# drawing
proc snapped {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snapped [expr {min($x1, $x2)}]]um [snapped [expr {min($y1, $y2)}]]um \
        [snapped [expr {max($x1, $x2)}]]um [snapped [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {level x y} {
    lassign [dict get {1 {m1 m2 via1 0.13 0.19} 2 {m2 m3 via2 0.14 0.2} 3 {m3 m4 via3 0.16 0.22}} $level] \
        lower upper cut half metal
    rect $lower [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$y + $metal}]
    rect $upper [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$y + $metal}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a via of many cuts: Magic fills the cut area with an array
proc wide_via {level x y halfx halfy} {
    lassign [dict get {1 {m1 m2 via1} 2 {m2 m3 via2}} $level] lower upper cut
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $halfx - 0.1}] [expr {$y - $halfy - 0.1}] [expr {$x + $halfx + 0.1}] [expr {$y + $halfy + 0.1}]
    }
    rect $cut [expr {$x - $halfx}] [expr {$y - $halfy}] [expr {$x + $halfx}] [expr {$y + $halfy}]
}

proc strap {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
}

proc tag {net layer x y} {
    box [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    label $net center $layer
    set index [lsearch $::ports $net]
    if {$index >= 0 && ![info exists ::ported($net)]} {
        port make [expr {$index + 1}]
        set ::ported($net) 1
    }
}

proc terminal {net x y {layer m2}} {
    lappend ::pending [list $net $x $y $layer]
}

# part frame: offsets are measured from the cell's left edge as generated; a flipped part
# (every part right of the centre line) takes them from its right edge
proc frame {x1 x2 y flip} { lassign [list $x1 $x2 $y $flip] ::fx1 ::fx2 ::fy ::flip }
proc px {offset} { expr {$::flip ? $::fx2 - $offset : $::fx1 + $offset} }
proc prect {layer o1 y1 o2 y2} { rect $layer [px $o1] $y1 [px $o2] $y2 }
proc pstrap {o1 o2 y} { strap [px $o1] [px $o2] $y }

# placement from the cell's own boxes
# a cell is generated away from the layout, measured, then moved, so that its bounding box and
# not a width formula sets the spacing
proc generate {name device args} {
    incr ::serial
    box [expr {4000 + $::serial * 400}]um 4000um [expr {4000 + $::serial * 400}]um 4000um
    magic::gencell sky130::$device $name {*}$args
    select clear
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    lassign [instance list abutment $name] ax1 ay1 ax2 ay2
    select clear
    # width, height, left and bottom margins of the box round the abutment box, abutment width
    return [lmap value [list [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] [expr {$ax1 - $bx1}] \
                            [expr {$ay1 - $by1}] [expr {$ax2 - $ax1}] [expr {$ay2 - $ay1}]] \
                {expr {$value / 200.0}}]
}

# move a cell so that its abutment box starts at x y
proc put {name x y flip} {
    select cell $name
    if {$flip} { sideways }
    lassign [box values] bx1 by1
    lassign [instance list abutment $name] ax1 ay1
    move to [snapped [expr {$x - ($ax1 - $bx1) / 200.0}]]um [snapped [expr {$y - ($ay1 - $by1) / 200.0}]]um
    lassign [instance list abutment $name] ax1 ay1 ax2 ay2
    select clear
    return [list [expr {$ax1 / 200.0}] [expr {$ay1 / 200.0}] [expr {$ax2 / 200.0}] [expr {$ay2 / 200.0}]]
}

# mos parts
# the generator puts fingers at l + 0.29 um, the first column 0.57 um inside the ring and the gate
# contacts about 0.64 um above the diffusion
# with dummies, the outer finger at each end has its gate and both sides on one net, the part's
# source (its well) or, after an odd finger count, the drain at the right end, so the matched
# fingers see the same poly and diffusion on both sides
proc mos {type size d g s b dummies} {
    lassign $size w l nf
    set p [expr {$l + 0.29}]
    set drawn [expr {$nf + 2 * $dummies}]
    set y $::fy
    set width [expr {$::fx2 - $::fx1}]
    # a one-finger part is narrower than its four terminal columns, so its straps reach further
    set reach [expr {max($width, 3.4)}]
    set top [expr {$y + $w + ($type eq "pfet" ? 1.31 : 1.26)}]
    set gy [expr {$top + 0.72}]
    set sy [expr {$y - 0.9}]
    set dy [expr {$y - 1.6}]
    set by [expr {$b eq $s ? $sy : $y - 2.3}]

    # gate
    set first [expr {0.735 + $dummies * $p}]
    prect m1 $first [expr {$y + $w + 0.635}] [expr {0.695 + ($drawn - 1 - $dummies) * $p + $l}] [expr {$y + $w + 0.91}]
    prect m1 $first [expr {$y + $w + 0.7}] [expr {$first + 0.38}] $gy
    via 1 [px [expr {$first + 0.19}]] $gy
    pstrap -0.4 $reach $gy
    terminal $g [px 0.6] $gy

    # source and drain columns
    for {set k 0} {$k <= $drawn} {incr k} {
        set cx [expr {0.57 + $k * $p}]
        set source [expr {$dummies ? $k == 0 || ($k == $drawn ? ($k - 1) % 2 : $k % 2) : $k % 2 == 0}]
        set level [expr {$source ? $sy : $dy}]
        prect m1 [expr {$cx - 0.115}] [expr {$y + 0.5}] [expr {$cx + 0.115}] $level
        via 1 [px $cx] $level
    }
    if {$dummies} {
        set centre [expr {0.57 + $drawn * $p / 2.0}]
        prect m1 0.455 [expr {$y + $w + 0.415}] 0.8 [expr {$y + $w + 0.91}]
        prect m1 [expr {2 * $centre - 0.8}] [expr {$y + $w + 0.415}] [expr {2 * $centre - 0.455}] [expr {$y + $w + 0.91}]
    }
    pstrap -0.4 $reach $sy
    pstrap -0.4 $reach $dy
    terminal $s [px 1.4] $sy
    if {$d ne ""} { terminal $d [px 2.2] $dy }

    # body through the ring's metal side
    prect m1 -0.115 [expr {$y + 0.1}] 0.115 $by
    via 1 [px 0] $by
    if {$b ne $s} {
        pstrap -0.4 $reach $by
        terminal $b [px 3.0] $by
    }
    return [list [px [expr {$width - 0.75}]] $dy]
}

# range switch: at l = 0.15 um the generator puts the gate contacts of alternate fingers above and
# below the diffusion, so source and drain leave on metal2 bars across the fingers, and the two
# gate bars meet outside the part's right side
proc switch_mos {size g s} {
    lassign $size w l nf
    set p 0.48
    set y $::fy
    set width [expr {$::fx2 - $::fx1}]
    set gy [expr {$y + $w + 1.66 + 0.72}]
    set sy [expr {$y + 0.3 * $w}]
    set dy [expr {$y + 0.7 * $w}]

    # gate
    set side [expr {$width + 0.35}]
    prect m1 0.665 [expr {$y + 0.395}] [expr {$side + 0.3}] [expr {$y + 0.625}]
    prect m1 1.145 [expr {$y + $w + 1.035}] [expr {$side + 0.3}] [expr {$y + $w + 1.265}]
    prect m1 $side [expr {$y + 0.395}] [expr {$side + 0.3}] [expr {$y + $w + 1.265}]
    prect m1 1.145 [expr {$y + $w + 1.035}] 1.525 $gy
    via 1 [px 1.335] $gy
    pstrap -0.4 $width $gy
    terminal $g [px 0.6] $gy

    # source and drain bars
    for {set k 0} {$k <= $nf} {incr k} {
        via 1 [px [expr {0.57 + $k * $p}]] [expr {$k % 2 ? $dy : $sy}]
    }
    pstrap -0.4 $width $sy
    pstrap 0.3 $width $dy
    via 1 [px 0] $sy
    terminal $s [px 1.4] $sy
    return [list [px [expr {$width - 0.75}]] $dy]
}

# a row of parts {name type size drain gate source body ?dummies?} centred on x = 0, abutment
# boxes aligned at the bottom; parts right of the centre are flipped, so the row is a mirror image
proc row {parts} {
    set boxes {}
    set total [expr {-$::gap}]
    set above 0
    foreach part $parts {
        lassign $part name type sizename
        lassign [set ::$sizename] w l nf
        set dummies [expr {[llength $part] > 7 ? [lindex $part 7] : 0}]
        set cell [generate $name sky130_fd_pr__${type}_01v8 w $w l $l nf [expr {$nf + 2 * $dummies}] botc 0 viagl 100]
        lappend boxes $cell
        lassign $cell bw bh left bottom aw ah
        set total [expr {$total + $bw + $::gap}]
        set above [expr {max($above, $bh - $bottom, $ah + 1.0)}]
    }
    set y [expr {$::ycur - $above}]
    set x [expr {-$total / 2.0}]
    foreach part $parts cell $boxes {
        lassign $part name type sizename d g s b
        set dummies [expr {[llength $part] > 7 ? [lindex $part 7] : 0}]
        lassign $cell bw bh left bottom aw ah
        set flip [expr {$x + $bw / 2.0 > 0.01}]
        set margin [expr {$flip ? $bw - $left - $aw : $left}]
        lassign [put $name [expr {$x + $margin}] $y $flip] ax1 ay1 ax2 ay2
        frame $ax1 $ax2 $ay1 $flip
        mos $type [set ::$sizename] $d $g $s $b $dummies
        set x [expr {$x + $bw + $::gap}]
    }
    set ::half [expr {$total / 2.0}]
    if {$::half > $::inner_spine - 2.0} { error "row [lindex $parts 0 0] reaches the spines" }
    return $y
}

# a row's channel below its straps, then room for the next row
proc below {y} {
    set ::ycur [expr {[channel [expr {$y - 2.9}] -1] - 1.2}]
}

# channel tracks
# a p net's track spans its own terminals and the mirror image of its n partner's, and the
# n track is the mirror image of that, so both see the same lengths and neighbours; pairs nest
# about the channel's middle (p2 p1 n1 n2), and a pair that stays on its own halves shares one
# track height
proc extent {net} {
    set xs {}
    foreach t $::pending {
        if {[lindex $t 0] eq $net} { lappend xs [lindex $t 1] }
    }
    if {[info exists ::spines($net)]} { lappend xs {*}$::spines($net) }
    if {$net in $::ports} {
        lappend xs [expr {[info exists ::side($net)] && $::side($net) eq "N" ? $::edge : -$::edge}]
    }
    return $xs
}

proc channel {y step} {
    set nets {}
    foreach t $::pending {
        set net [lindex $t 0]
        if {$net ni $nets} { lappend nets $net }
    }

    set outer {}
    set middle {}
    set done {}
    foreach net $nets {
        if {$net in $done} continue
        if {[info exists ::side($net)]} {
            set p [expr {$::side($net) eq "P" ? $net : $::partner($net)}]
            set n $::partner($p)
            lappend done $p $n
            set xs [extent $p]
            foreach x [extent $n] { lappend xs [expr {-$x}] }
            set lo [tcl::mathfunc::min {*}$xs]
            set hi [tcl::mathfunc::max {*}$xs]
            set span($p) [list $lo $hi]
            set span($n) [list [expr {-$hi}] [expr {-$lo}]]
            lappend [expr {$hi < -1.0 ? "middle" : "outer"}] [list $p $n]
        } else {
            lappend done $net
            set xs [extent $net]
            set reach [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]
            set span($net) [list [expr {-$reach}] $reach]
            lappend middle [list $net]
        }
    }
    # the rest is read the same from both ends: slots whose nets all have spines are repeated
    # on both sides of the pairs, and the spines join the copies; others go to the ends
    set joined {}
    set single {}
    foreach slot $middle {
        set spined 1
        foreach net $slot { if {![info exists ::spines($net)]} { set spined 0 } }
        if {$spined} { lappend joined $slot } else { lappend single $slot }
    }
    set centre {}
    if {[llength $outer] == 0 && [llength $joined] > 0} {
        set centre [list [lindex $joined end]]
        set joined [lrange $joined 0 end-1]
    }
    set split [expr {([llength $single] + 1) / 2}]

    # drops reach the far half's tracks across the near half's, so the halves take turns
    # from channel to channel
    set near 0
    set far 1
    if {[incr ::channels] % 2} {
        set near 1
        set far 0
    }
    set slots [lrange $single 0 [expr {$split - 1}]]
    lappend slots {*}$joined
    foreach pair [lreverse $outer] { lappend slots [list [lindex $pair $near]] }
    lappend slots {*}$centre
    foreach pair $outer { lappend slots [list [lindex $pair $far]] }
    lappend slots {*}[lreverse $joined] {*}[lrange $single $split end]

    # drops land on a net's first track; the spines join its copies
    set i 0
    foreach slot $slots {
        foreach net $slot {
            set height [expr {$y + $step * (0.22 + $i * $::pitch)}]
            if {![info exists ty($net)]} { set ty($net) $height }
            if {![info exists span($net)]} continue
            lassign $span($net) x1 x2
            strap [expr {$x1 - 0.3}] [expr {$x2 + 0.3}] $height
            lappend ::tracks($net) [list $height [expr {$x1 - 0.3}] [expr {$x2 + 0.3}]]
        }
        incr i
    }
    foreach t $::pending {
        lassign $t net x yt layer
        if {[info exists ty($net)]} {
            rect m3 [expr {$x - 0.2}] $yt [expr {$x + 0.2}] $ty($net)
            if {$layer eq "m2"} { via 2 $x $yt }
            via 2 $x $ty($net)
        }
    }
    foreach net [array names ty] {
        if {![info exists span($net)]} continue
        lassign $span($net) x1 x2
        if {$net in $::ports && ![info exists ::spines($net)]} {
            set x [expr {[info exists ::side($net)] && $::side($net) eq "N" ? $x2 : $x1}]
            tag $net m2 $x $ty($net)
        } elseif {![info exists ::tagged($net)]} {
            tag $net m2 [expr {($x1 + $x2) / 2.0}] $ty($net)
            set ::tagged($net) 1
        }
    }
    set ::pending {}
    return [expr {$y + $step * ([llength $slots] * $::pitch + 0.2)}]
}

# vertical metal4 joining one net's tracks
proc spine {net sx} {
    set ys {}
    foreach track $::tracks($net) {
        lassign $track ty x1 x2
        via 2 $sx $ty
        via 3 $sx $ty
        rect m3 [expr {$sx - 0.3}] [expr {$ty - 0.3}] [expr {$sx + 0.3}] [expr {$ty + 0.3}]
        lappend ys $ty
    }
    rect m4 [expr {$sx - 0.22}] [expr {[tcl::mathfunc::min {*}$ys] - 0.22}] \
        [expr {$sx + 0.22}] [expr {[tcl::mathfunc::max {*}$ys] + 0.22}]

    # the label goes between two vias, or Magic moves it onto the via
    set ys [lsort -real $ys]
    set label [lindex $ys 0]
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        if {$high - $low > 1.0} { set label [expr {($low + $high) / 2.0}]; break }
    }
    tag $net m4 $sx $label
}

# substrate ring: tap, contacts, local interconnect and metal1 on a centre line
proc ring {x1 y1 x2 y2} {
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        foreach layer {psubdiff li m1} grow {0.085 0.085 0.115} {
            rect $layer [expr {$ax - $grow}] [expr {$ay - $grow}] [expr {$bx + $grow}] [expr {$by + $grow}]
        }
        # contacts stop 0.4 um short of the corners
        lassign [expr {$ay == $by ? {0.4 -0.085} : {-0.085 0.4}}] ix iy
        foreach layer {psubdiffcont viali} {
            rect $layer [expr {$ax + $ix}] [expr {$ay + $iy}] [expr {$bx - $ix}] [expr {$by - $iy}]
        }
    }
}

# resistor arrays: units numbered from 0 at the left, the end units are dummies on the ring
# the generator's units are l + 5.29 um tall, its pads 0.6 to 2.7 um in from either end
proc res_array {name type length units x top} {
    lassign [dict get {0p35 {0.83 0.74} 2p85 {3.33 1.99}} $type] p padx
    set h [expr {$length + 5.29}]
    set y [expr {$top - $h}]
    generate $name sky130_fd_pr__res_high_po_$type l $length nx $units viagl 100 viagr 100
    put $name $x $y 0
    set right [expr {$x + $units * $p + 0.65}]
    foreach end {bottom top} level [list [expr {$y + 1.0}] [expr {$top - 1.0}]] {
        rect m1 $x [expr {$level - 0.2}] [expr {$x + $padx}] [expr {$level + 0.2}]
        rect m1 [expr {$right - ($p - $padx) - 0.65}] [expr {$level - 0.2}] $right [expr {$level + 0.2}]
    }
    foreach side [list $x $right] { rise $side $top 0.1 VSS }
    return [list $x $y $top $p $padx]
}

proc unit_x {array unit} {
    lassign $array x y top p padx
    return [expr {$x + $unit * $p + $padx}]
}

proc unit_level {array end lane} {
    lassign $array x y top
    set offset [expr {$lane eq "m1" ? 0.9 : 1.8}]
    return [expr {$end eq "top" ? $top - $offset : $y + $offset}]
}

# join two units at one end: neighbours on metal1, farther units on metal2
proc link {array end a b {net ""}} {
    set xa [unit_x $array $a]
    set xb [unit_x $array $b]
    if {abs($b - $a) == 1} {
        set level [unit_level $array $end m1]
        rect m1 $xa [expr {$level - 0.2}] $xb [expr {$level + 0.2}]
        set layer m1
    } else {
        set level [unit_level $array $end m2]
        via 1 $xa $level
        via 1 $xb $level
        strap $xa $xb $level
        set layer m2
    }
    if {$net ne ""} { tag $net $layer [expr {($xa + $xb) / 2.0}] $level }
}

# a metal1 lead from depth below an array's top edge up to a terminal above it
proc rise {x top depth net} {
    rect m1 [expr {$x - 0.115}] [expr {$top - $depth}] [expr {$x + 0.115}] [expr {$top + 0.7}]
    via 1 $x [expr {$top + 0.7}]
    rect m2 [expr {$x - 0.19}] [expr {$top + 0.7}] [expr {$x + 0.19}] [expr {$top + 1.3}]
    terminal $net $x [expr {$top + 1.3}]
}

proc exit_top {array unit net} { rise [unit_x $array $unit] [lindex $array 2] 1.0 $net }

# a bottom end leaves on metal2 past the end of the array and rises on metal3 at column,
# clear of any top exit in the unit's own column
proc exit_bottom {array unit net lane column} {
    set ux [unit_x $array $unit]
    set level [unit_level $array bottom $lane]
    via 1 $ux $level
    strap $ux $column $level
    terminal $net $column $level
}

# mim capacitor: top plate and bottom plate leave downwards
# the top plate's via to metal3 sits 2 um below the cap, outside the plate spacing rules
proc cap {name x y flip top bottom {side 0}} {
    if {!$side} {set side $::cap_side}
    lassign [generate $name sky130_fd_pr__cap_mim_m3_1 w $side l $side] bw bh left bottom_margin aw
    lassign [put $name [expr {$flip ? $x + $bw - $left - $aw : $x + $left}] $y $flip] ax1 ay1 ax2
    frame $ax1 $ax2 $ay1 $flip
    set tx [px 2.2]
    rect m4 [expr {$tx - 0.22}] [expr {$y - 2.2}] [expr {$tx + 0.22}] [expr {$y + 1.0}]
    via 3 $tx [expr {$y - 2.0}]
    rect m3 [expr {$tx - 0.2}] [expr {$y - 2.6}] [expr {$tx + 0.2}] [expr {$y - 2.0}]
    terminal $top $tx [expr {$y - 2.6}] m3
    set bx [px [expr {$side - 2.0}]]
    rect m3 [expr {$bx - 0.2}] [expr {$y - 2.6}] [expr {$bx + 0.2}] [expr {$y + 1.0}]
    terminal $bottom $bx [expr {$y - 2.6}] m3
    return $bw
}

# kelvin lead: from a switch's drain strap down on metal3 to the lead level above r_fb, along it
# on metal2 and down onto one resistor pad, with cuts of its own at every level
proc lead {from to pad_y half} {
    lassign $from x y
    wide_via 2 $x $y 0.35 0.2
    rect m3 [expr {$x - 0.5}] $y [expr {$x + 0.5}] $::lead_y
    wide_via 2 $x $::lead_y 0.4 0.4
    rect m2 $x [expr {$::lead_y - 0.5}] $to [expr {$::lead_y + 0.5}]
    rect m2 [expr {$to - $half}] $::lead_y [expr {$to + $half}] $pad_y
    wide_via 1 $to $pad_y [expr {$half - 0.1}] 0.35
}

# r_fb decides the block's width: 100 units and a dummy at each end
set rfb_units 102
set rfb_width [expr {$rfb_units * 3.33 + 0.65}]
set edge [expr {$rfb_width / 2.0 + 1.7}]

# spines: nets of both halves on both sides, p nets on the left and n nets on the right;
# supplies and bias at the block's edge
set index 0
foreach net {vnc vn vx xp kp ap sp ssp cp dp bp gp slp SENSE} {
    set x [expr {$inner_spine + $index * $spine_pitch}]
    if {[info exists side($net)]} {
        set spines($net) [list [expr {-$x}]]
        set spines($partner($net)) [list $x]
    } else {
        set spines($net) [list [expr {-$x}] $x]
    }
    incr index
}
foreach net {VDD VSS IB} offset {0 1 2} {
    set x [expr {$edge + $offset * $spine_pitch}]
    set spines($net) [list [expr {-$x}] $x]
}

# top sources abba about the bias diode
below [row {
    {XB7 pfet bias_feed vnc IB VDD VDD}
    {XB1 pfet bias_feed vn IB VDD VDD}
    {XTP1a pfet top_source xp IB VDD VDD}
    {XTN1a pfet top_source xn IB VDD VDD}
    {XB0 pfet bias_diode IB IB VDD VDD}
    {XTN1b pfet top_source xn IB VDD VDD}
    {XTP1b pfet top_source xp IB VDD VDD}
    {XB3 pfet booster_ref vx vx VDD VDD}
}]

# top cascodes abba, boosters mirrored about the centre
below [row {
    {XTP4 pfet booster_load kp IB VDD VDD}
    {XTP3 pfet booster ap vx xp VDD}
    {XTP2a pfet top_cascode sp kp xp VDD}
    {XTN2a pfet top_cascode sn kn xn VDD}
    {XTN2b pfet top_cascode sn kn xn VDD}
    {XTP2b pfet top_cascode sp kp xp VDD}
    {XTN3 pfet booster an vx xn VDD}
    {XTN4 pfet booster_load kn IB VDD VDD}
}]

# followers and their cascodes: each part in its own well, abba, a dummy finger at each end
# of every part; a substrate ring round both rows
set ring_top [expr {$ycur - 0.2}]
set ycur [expr {$ring_top - 1.0}]
set y [row {
    {XM1Pa pfet follower cp SENSE ssp ssp 1}
    {XM1Na pfet follower cn REF ssn ssn 1}
    {XM1Nb pfet follower cn REF ssn ssn 1}
    {XM1Pb pfet follower cp SENSE ssp ssp 1}
}]
set ring_x $half
below $y
set y [row {
    {XM1CPa pfet cascode dp SENSE cp cp 1}
    {XM1CNa pfet cascode dn REF cn cn 1}
    {XM1CNb pfet cascode dn REF cn cn 1}
    {XM1CPb pfet cascode dp SENSE cp cp 1}
}]
set ring_x [expr {max($ring_x, $half) + 1.8}]
set ring_bottom [expr {$y - 2.5}]
ring [expr {-$ring_x}] $ring_bottom $ring_x $ring_top
foreach x [list [expr {-$ring_x}] $ring_x] {
    via 1 $x $ring_bottom
    terminal VSS $x $ring_bottom
}
set ycur [expr {[channel [expr {$ring_bottom - 0.6}] -1] - 1.2}]

# d path: level-shift sources abba outside, sink cascodes three parts a side, mirrored about
# their gate diode at the centre, which puts XSCP's centroid left of the centre and XSCN's as
# far right
below [row {
    {XLPa pfet shift_source gp IB slp VDD}
    {XLNa pfet shift_source gn IB sln VDD}
    {XSCP1 nfet sink_cascode dp vnc bp VSS}
    {XSCN1 nfet sink_cascode dn vnc bn VSS}
    {XSCN2 nfet sink_cascode dn vnc bn VSS}
    {XBC nfet cascode_bias vnc vnc VSS VSS}
    {XSCP2 nfet sink_cascode dp vnc bp VSS}
    {XSCP3 nfet sink_cascode dp vnc bp VSS}
    {XSCN3 nfet sink_cascode dn vnc bn VSS}
    {XLNb pfet shift_source gn IB sln VDD}
    {XLPb pfet shift_source gp IB slp VDD}
}]

# d sinks: nine one-finger parts a side, three of each in every row, every row mirrored
set count(P) 0
set count(N) 0
foreach pattern {{P N N P P N} {N P P N N P} {P N N P P N}} {
    set parts {}
    foreach half $pattern {
        incr count($half)
        lappend parts [list XS$half$count($half) nfet sink b[string tolower $half] vn VSS VSS]
    }
    below [row $parts]
}

# output devices abba between the booster mirrors and bias sinks
below [row {
    {XB2 nfet bias_sink vn vn VSS VSS}
    {XTP6 nfet booster_mirror kp ap VSS VSS}
    {XTP5 nfet booster_mirror ap ap VSS VSS}
    {XM2Pa nfet output sp gp IOP VSS}
    {XM2Na nfet output sn gn ION VSS}
    {XM2Nb nfet output sn gn ION VSS}
    {XM2Pb nfet output sp gp IOP VSS}
    {XTN5 nfet booster_mirror an an VSS VSS}
    {XTN6 nfet booster_mirror kn an VSS VSS}
    {XB4 nfet bias_sink vx vn VSS VSS}
}]

# level shift and its degeneration with the capacitors beside them, tracks above the arrays
set top [expr {$ycur - 14 * $pitch - 1.9}]

# level shift: the p chain on units 2 3 6 7 10, the n chain on the others; the chains'
# centroids lie 1/5 of a unit (0.17 um) apart
set shift_width [expr {12 * 0.83 + 0.65}]
set shift_left [expr {-$shift_width / 2.0}]
set shift_right [expr {$shift_left + $shift_width}]
set shift [res_array RL 0p35 $shift_length 12 $shift_left $top]
exit_top $shift 1 gn
exit_top $shift 2 gp
exit_bottom $shift 10 dp m1 [expr {$shift_right + 0.8}]
exit_bottom $shift 9 dn m2 [expr {$shift_right + 1.6}]
foreach group {2 6} {
    set k [expr {$group / 2}]
    link $shift bottom $group [expr {$group + 1}] lp$k
    link $shift top [expr {$group + 1}] [expr {$group + 4}] lp[expr {$k + 1}]
    link $shift bottom [expr {$group - 1}] [expr {$group + 2}] ln$k
    link $shift top [expr {$group + 2}] [expr {$group + 3}] ln[expr {$k + 1}]
}

# degeneration left of the level shift
set degen_right [expr {$shift_left - 4.0}]
set degen [res_array RD 0p35 $degen_length 4 [expr {$degen_right - 4 * 0.83 - 0.65}] $top]
exit_top $degen 1 VDD
exit_top $degen 2 VDD
exit_bottom $degen 2 slp m1 [expr {$degen_right + 0.8}]
exit_bottom $degen 1 sln m2 [expr {$degen_right + 1.6}]

if {[channel [expr {$top + 1.7}] 1] > $ycur} {
    error "resistor tracks run into the row above"
}
set array_bottom [expr {$top - max($shift_length, $degen_length) - 5.29}]

# capacitors, p side on the left and mirrored, 8.8 um clear of the level shift; their tracks run
# below them and only VSS crosses the arrays, between their end lanes
set cap_box [expr {$cap_side + 1.86}]
set inner [expr {$shift_right + 8.8 + $gap}]
set y [expr {$top - $cap_side - 1.4}]
set x [expr {-$inner - 3 * $cap_box - 2 * $gap}]
foreach {name plate base} {XCDP2 dp VSS XCDP1 dp VSS XCLP gp dp XCLN gn dn XCDN1 dn VSS XCDN2 dn VSS} {
    if {$name eq "XCLN"} { set x $inner }
    set bw [cap $name $x $y [expr {$x > 0}] $plate $base]
    set x [expr {$x + $bw + $gap}]
}
if {$x - $gap > $inner_spine - 2.0} { error "capacitors reach the spines" }
set cap_right [expr {$x - $gap}]
set y [expr {[channel [expr {$y - 3.2}] -1] - 1.2 - $booster_cap - 1.4}]

# the boosters' small capacitors below the outer ends of that row, mirrored
set small_box [expr {$booster_cap + 1.86}]
cap XCKP [expr {-$cap_right}] $y 0 kp VDD $booster_cap
cap XCKN [expr {$cap_right - $small_box}] $y 1 kn VDD $booster_cap
if {[channel [expr {$y - 3.2}] -1] < $array_bottom + 2.5} { error "capacitor tracks run into the arrays' end lanes" }
set ycur [expr {$array_bottom - 1.2}]

# range switches above their r_fb terminals, mirrored: the force switch of each terminal lies
# on the outer side of its sense switch at ep and en and on the inner side at the taps, so
# no two leads cross
set rfb_left [expr {-$rfb_width / 2.0}]
proc rfb_x {unit} { expr {$::rfb_left + $unit * 3.33 + 1.99} }
set switches {
    XFP40 force_switch G40B sp 0     XKP40 sense_switch G40B ssp 3
    XKP20 sense_switch G40 ssp 43    XFP20 force_switch G40 sp 48
    XFN20 force_switch G40 sn 53     XKN20 sense_switch G40 ssn 58
    XKN40 sense_switch G40B ssn 98   XFN40 force_switch G40B sn 101
}
set above 0
foreach {name size gate source unit} $switches {
    lassign [set $size] w l nf
    set cells($name) [generate $name sky130_fd_pr__pfet_01v8 w $w l $l nf $nf botc 0 viagl 100]
    lassign $cells($name) bw bh left bottom aw ah
    set above [expr {max($above, $bh - $bottom, $ah + 1.0)}]
}
set y [expr {$ycur - $above}]
foreach {name size gate source unit} $switches {
    lassign $cells($name) bw bh left bottom aw ah
    set flip [expr {$unit > 50}]
    lassign [put $name [snapped [expr {[rfb_x $unit] - $aw / 2.0}]] $y $flip] ax1 ay1 ax2 ay2
    frame $ax1 $ax2 $ay1 $flip
    set drain($name) [switch_mos [set $size] $gate $source]
}

# r_fb: 100 units in one row with a dummy at each end, the ten units between the taps at its
# centre and the two arms mirrored
set channel_y [expr {$y - 2.9}]
set rfb_top [expr {$channel_y - 7 * $pitch - 0.2 - 2.2}]
set lead_y [expr {$rfb_top + 1.4}]
set rfb [res_array RFB 2p85 $rfb_length $rfb_units $rfb_left $rfb_top]
for {set k 1} {$k < 100} {incr k} {
    set net [expr {$k < 45 ? "r$k" : $k == 45 ? "tp" : $k < 55 ? "r[expr {$k - 1}]" : $k == 55 ? "tn" : "r[expr {$k - 2}]"}]
    link $rfb [expr {$k % 2 ? "top" : "bottom"}] $k [expr {$k + 1}] $net
}
if {[channel $channel_y -1] < $lead_y + 0.8} {
    error "switch tracks run into the kelvin leads"
}

# kelvin leads: the force lead lands on the pad of the unit that carries the signal current,
# the sense lead on its own pad or its neighbour's, so only the follower's constant current
# flows between the two landings
set bottom_pad [expr {[lindex $rfb 1] + 1.65}]
set top_pad [expr {$rfb_top - 1.65}]
lead $drain(XFP40) [expr {[rfb_x 1] - 0.7}] $bottom_pad 0.3
lead $drain(XKP40) [expr {[rfb_x 1] + 0.7}] $bottom_pad 0.3
lead $drain(XKP20) [rfb_x 45] $top_pad 0.45
lead $drain(XFP20) [rfb_x 46] $top_pad 0.45
lead $drain(XFN20) [rfb_x 55] $top_pad 0.45
lead $drain(XKN20) [rfb_x 56] $top_pad 0.45
lead $drain(XKN40) [expr {[rfb_x 100] - 0.7}] $bottom_pad 0.3
lead $drain(XFN40) [expr {[rfb_x 100] + 0.7}] $bottom_pad 0.3
tag ep m2 [expr {[rfb_x 1] - 0.7}] $lead_y
tag en m2 [expr {[rfb_x 100] + 0.7}] $lead_y

# spines
foreach net [lsort [array names spines]] {
    if {![info exists tracks($net)]} continue
    foreach x $spines($net) { spine $net $x }
}

gds write gm_fb.gds
quit -noprompt
