# sizes of one drawn part: finger width, length, fingers
# every finger is the schematic's: the bias diode is one part, the other even devices two equal
# parts, one-finger devices one part, and the nine-finger sinks and sink cascodes nine and three
# parts a side
set top_source     {20.5 2 8}
set top_cascode    {20 0.26 4}
set booster        {20 1 1}
set booster_load   {10 4 1}
set booster_mirror {0.42 10 1}
set sink_cascode   {8 1 3}
set sink           {8 20 1}
set shift_source   {10 2 2}
set output         {10 0.5 5}
set bias_diode     {20 2 4}
set bias_feed      {20 2 1}
set booster_ref    {3 1 1}
set bias_sink      {8 20 1}
set cascode_bias   {3.1 20 1}

# followers and their cascodes: a dummy finger at each end inside the part's own well, so
# every active finger has a gate on either side at the same pitch
set follower       {25 0.35 22}
set follower_cascode {25 0.26 72}

# resistor and capacitor units
set r_in_length    42.64
set shift_length   49.6
set degeneration_length 11.6
set cap_side       22
set booster_cap    10

set ports {VDD VSS INP INN IOP ION IB}
set gap 2.2
set pitch 0.9
set pending {}
set held {}
set ycur 0
set xmax 0

load gm_in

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

# a via of many cuts over a rectangle, which magic fills with cuts at the rule pitch
proc via_bar {level x1 y1 x2 y2} {
    lassign [dict get {1 {m1 m2 via1} 2 {m2 m3 via2} 3 {m3 m4 via3}} $level] lower upper cut
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

proc strap {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
}

proc tag {net layer x y} {
    box [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    label $net center $layer
}

# held nets are wired by hand after the row; the rest drop into the channel below it
proc terminal {net x y {layer m2}} {
    if {$net in $::held} {
        lappend ::taps($net) [list $x $y]
    } else {
        lappend ::pending [list $net $x $y $layer]
    }
}

# cells: generated out of the way, measured, then moved by their bounding box
# magic refuses a second equal cell on the same spot, so each is generated on a spot of its own
set spawn 5000
proc generate {name device args} {
    box 0um [incr ::spawn 100]um 0um ${::spawn}um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set scale [cif scale out]
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}]]
}

# returns the abutment box, which the generator's offsets are measured from
proc move_to {name x y} {
    select cell $name
    move to [snapped $x]um [snapped $y]um
    set scale [cif scale out]
    set abutment {}
    foreach value [lrange [instance list abutment] 0 3] {
        lappend abutment [expr {$value * $scale}]
    }
    select clear
    return $abutment
}

# a part right of the centre is wired as the mirror image of its partner on the left
proc px {u} {
    lassign $::part x0 width mirror
    return [expr {$mirror ? $x0 + $width - $u : $x0 + $u}]
}

proc prect {layer u1 y1 u2 y2} {
    rect $layer [px $u1] $y1 [px $u2] $y2
}

# mos parts
# the generator puts fingers at l + 0.29 um, the first column 0.57 um inside the abutment box
# and the gate contacts 0.68 um above the diffusion; every offset below follows from that
proc mos {type size x y width mirror d g s b dummies} {
    lassign $size w l nf
    set ::part [list $x $width $mirror]
    set p [expr {$l + 0.29}]
    set top [expr {$y + $w + ($type eq "pfet" ? 1.31 : 1.26)}]
    set gy [expr {$top + 0.72}]
    set sy [expr {$y - 0.9}]
    set dy [expr {$y - 1.6}]
    set by [expr {$b eq $s ? $sy : $y - 2.3}]
    set first $dummies
    set last [expr {$nf - 1 - $dummies}]

    # gate strap over the active fingers
    set gu [expr {0.735 + $first * $p}]
    prect m1 $gu [expr {$y + $w + 0.635}] [expr {0.695 + $last * $p + $l}] [expr {$y + $w + 0.91}]
    prect m1 $gu [expr {$y + $w + 0.7}] [expr {$gu + 0.38}] $gy
    via 1 [px [expr {$gu + 0.19}]] $gy
    strap [px -0.4] [px $width] $gy
    terminal $g [px 0.6] $gy

    # dummy fingers: gate and outer column tied to the source
    if {$dummies} {
        foreach finger [list 0 [expr {$nf - 1}]] column [list 0 $nf] {
            set cu [expr {0.57 + $column * $p}]
            set fu [expr {0.735 + $finger * $p}]
            prect m1 [expr {$cu - 0.115}] [expr {$y + $w + 0.3}] [expr {$cu + 0.115}] [expr {$y + $w + 0.91}]
            prect m1 [expr {min($cu - 0.115, $fu)}] [expr {$y + $w + 0.68}] \
                [expr {max($cu + 0.115, $fu + 0.31)}] [expr {$y + $w + 0.91}]
        }
    }

    for {set k 0} {$k <= $nf} {incr k} {
        set cu [expr {0.57 + $k * $p}]
        set outer [expr {$k < $first || $k > $nf - $first}]
        set level [expr {$outer || ($k - $first) % 2 == 0 ? $sy : $dy}]
        prect m1 [expr {$cu - 0.115}] [expr {$y + 0.5}] [expr {$cu + 0.115}] $level
        via 1 [px $cu] $level
    }
    # on a narrow part the straps run past its box to reach the drain terminal
    strap [px -0.4] [px [expr {max($width, 2.6)}]] $sy
    strap [px -0.4] [px [expr {max($width, 2.6)}]] $dy
    terminal $s [px 1.4] $sy
    terminal $d [px 2.2] $dy

    prect m1 -0.115 [expr {$y + 0.1}] 0.115 $by
    via 1 [px 0] $by
    if {$b ne $s} {
        strap [px -0.4] [px [expr {max($width, 3.4)}]] $by
        terminal $b [px 3.0] $by
    }
}

# a row of parts {name size drain gate source body ?type?}, mirrored about x = 0, bounding boxes
# bottom-aligned and gap apart, with its channel below; one-finger parts carry no dummies
proc row {type parts {dummies 0} {order {}}} {
    set names {}
    set height 0
    foreach part $parts {
        lassign $part name sizename d g s b kind
        if {$kind eq ""} {set kind $type}
        set kinds($name) $kind
        lassign [set ::$sizename] w l nf
        set size($name) [generate $name sky130_fd_pr__${kind}_01v8 w $w l $l nf $nf botc 0 \
            viagl 100 viagr 100]
        set height [expr {max($height, [lindex $size($name) 1])}]
        lappend names $name
    }

    # pairs outwards from the centre, each pair at mirrored places
    set count [llength $names]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        set width [lindex $size([lindex $names $middle]) 0]
        set left([lindex $names $middle]) [expr {-$width / 2.0}]
        set reach [expr {$width / 2.0}]
        set inner [expr {$middle - 1}]
        set outer [expr {$middle + 1}]
    } else {
        set reach [expr {-$::gap / 2.0}]
        set inner [expr {$middle - 1}]
        set outer $middle
    }
    for {} {$inner >= 0} {incr inner -1; incr outer} {
        set a [lindex $names $inner]
        set b [lindex $names $outer]
        set edge [expr {$reach + $::gap}]
        set left($b) $edge
        set left($a) [expr {-$edge - [lindex $size($a) 0]}]
        set reach [expr {$edge + max([lindex $size($a) 0], [lindex $size($b) 0])}]
    }

    set bottom [expr {$::ycur - $height - 0.7}]
    set y {}
    foreach part $parts {
        lassign $part name sizename d g s b
        lassign [move_to $name $left($name) $bottom] ax ay ax2
        set mirror [expr {$left($name) + [lindex $size($name) 0] / 2.0 > 0.01}]
        set extra [expr {[lindex [set ::$sizename] 2] > 1 ? $dummies : 0}]
        mos $kinds($name) [set ::$sizename] $ax $ay [expr {$ax2 - $ax}] $mirror $d $g $s $b $extra
        lappend y $ay
    }
    set ::xmax [expr {max($::xmax, $reach)}]
    set ::reach $reach
    set ::ycur [expr {[channel [expr {[tcl::mathfunc::min {*}$y] - 2.9}] -1 $order] - 1.2}]
}

# one track per net, stepping from y in direction step; every pending terminal drops onto its track
# order, where given, names every net of the channel, nearest first
proc channel {y step {order {}}} {
    set nets $order
    foreach t $::pending {
        set net [lindex $t 0]
        if {$net ni $nets} {lappend nets $net}
    }
    if {$order ne "" && $nets ne $order} {
        error "channel order leaves out [lrange $nets [llength $order] end]"
    }
    set i 0
    foreach net $nets {
        set ty($net) [expr {$y + $step * (0.22 + $i * $::pitch)}]
        incr i
    }
    foreach t $::pending {
        lassign $t net x yt layer
        rect m3 [expr {$x - 0.2}] $yt [expr {$x + 0.2}] $ty($net)
        if {$layer eq "m2"} {via 2 $x $yt}
        via 2 $x $ty($net)
        lappend xs($net) $x
    }
    foreach net $nets {
        set x1 [expr {[tcl::mathfunc::min {*}$xs($net)] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs($net)] + 0.3}]
        strap $x1 $x2 $ty($net)
        lappend ::tracks($net) [list $ty($net) $x1 $x2]
        if {![info exists ::tagged($net)] && $net ni $::ports} {
            tag $net m2 [expr {($x1 + $x2) / 2.0}] $ty($net)
            set ::tagged($net) 1
        }
    }
    set ::pending {}
    return [expr {$y + $step * ([llength $nets] * $::pitch + 0.2)}]
}

# vertical metal4 at the block's side joining tracks of one net
proc spine {net side index tracks} {
    set sx [expr {$side * ($::xmax + 2.0 + $index * 1.0)}]
    set ys {}
    foreach track $tracks {
        lassign $track ty x1 x2
        strap [expr {min($x1, $sx)}] [expr {max($x2, $sx)}] $ty
        via 2 $sx $ty
        via 3 $sx $ty
        rect m3 [expr {$sx - 0.3}] [expr {$ty - 0.3}] [expr {$sx + 0.3}] [expr {$ty + 0.3}]
        lappend ys $ty
    }
    rect m4 [expr {$sx - 0.22}] [expr {[tcl::mathfunc::min {*}$ys] - 0.22}] \
        [expr {$sx + 0.22}] [expr {[tcl::mathfunc::max {*}$ys] + 0.22}]
    set ::spine_x($net) $sx
}

# substrate tap ring: p tap, contacts, li and metal1 on all four sides of the box
proc substrate_ring {x1 y1 x2 y2} {
    foreach {layer half} {psd 0.3 li 0.25 m1 0.25 psc 0.085 mcon 0.085} {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

# resistor arrays: units numbered from 0 at the left, the end units are dummies on the ring
# the generator's units are l + 5.29 um tall, its pads 0.6 to 2.7 um in from either end
proc res_array {name type length units xmid top {tie 1}} {
    lassign [dict get {0p35 {0.83 0.74} 2p85 {3.33 1.99}} $type] p padx
    set size [generate $name sky130_fd_pr__res_high_po_$type l $length nx $units viagl 100 viagr 100]
    lassign $size width height
    # the second move puts the abutment box, not the bounding box, on top
    lassign [move_to $name [expr {$xmid - $width / 2.0}] [expr {$top - $height}]] x y x2 y2
    lassign [move_to $name [expr {$xmid - $width / 2.0}] [expr {2 * $top - $height - $y2}]] x y x2 y2
    set top $y2
    set right [expr {$x + $units * $p + 0.65}]
    foreach level [list [expr {$y + 1.0}] [expr {$top - 1.0}]] {
        rect m1 $x [expr {$level - 0.2}] [expr {$x + $padx}] [expr {$level + 0.2}]
        rect m1 [expr {$right - ($p - $padx) - 0.65}] [expr {$level - 0.2}] $right [expr {$level + 0.2}]
    }
    if {$tie} {
        rect m1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] [expr {$top + 0.7}]
        via 1 $x [expr {$top + 0.7}]
        rect m2 [expr {$x - 0.19}] [expr {$top + 0.7}] [expr {$x + 0.19}] [expr {$top + 1.3}]
        terminal VSS $x [expr {$top + 1.3}]
    }
    return [list $x $y $top $p $padx $right]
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
    if {$net ne ""} {tag $net $layer [expr {($xa + $xb) / 2.0}] $level}
}

proc exit_top {array unit net} {
    set top [lindex $array 2]
    set ux [unit_x $array $unit]
    rect m1 [expr {$ux - 0.115}] [expr {$top - 1.0}] [expr {$ux + 0.115}] [expr {$top + 0.7}]
    via 1 $ux [expr {$top + 0.7}]
    rect m2 [expr {$ux - 0.19}] [expr {$top + 0.7}] [expr {$ux + 0.19}] [expr {$top + 1.3}]
    terminal $net $ux [expr {$top + 1.3}]
}

# a bottom end leaves on metal2 past the end of the array and rises on metal3 at column,
# clear of any top exit in the unit's own column
proc exit_bottom {array unit net lane column} {
    set ux [unit_x $array $unit]
    set level [unit_level $array bottom $lane]
    via 1 $ux $level
    strap $ux $column $level
    terminal $net $column $level
}

# kelvin head of an R_in unit: a wide metal1 finger carries the current up to the force track,
# and a via stack in the middle of the pad rises on its own metal to the sense bus
proc head {array unit net} {
    set top [lindex $array 2]
    set ux [unit_x $array $unit]
    set force [lindex $::force($net) 0]
    rect m1 [expr {$ux - 1.2}] [expr {$top - 1.5}] [expr {$ux + 1.2}] [expr {$force + 0.19}]
    via_bar 1 [expr {$ux - 1.0}] [expr {$force - 0.13}] [expr {$ux + 1.0}] [expr {$force + 0.13}]
    lappend ::heads($net) $ux

    set level [expr {$top - 1.65}]
    via 1 $ux $level
    via 2 $ux $level
    if {$::sense_layer($net) eq "m4"} {
        via 3 $ux $level
        rect m3 [expr {$ux - 0.3}] [expr {$level - 0.3}] [expr {$ux + 0.3}] [expr {$level + 0.3}]
    }
    rect $::sense_layer($net) [expr {$ux - 0.2}] $level [expr {$ux + 0.2}] $::sense_bus($net)
    if {$::sense_layer($net) eq "m4"} {via 3 $ux $::sense_bus($net)}
}

# mim capacitor: top plate and bottom plate leave downwards, right of the centre mirrored
# the top plate's via to metal3 sits 2 um below the cap, outside the plate spacing rules
proc cap {name x y top bottom {side 0}} {
    if {!$side} {set side $::cap_side}
    generate $name sky130_fd_pr__cap_mim_m3_1 w $side l $side
    lassign [move_to $name $x $y] x y x2
    set ::part [list $x [expr {$x2 - $x}] [expr {$x + $x2 > 0}]]
    set tx [px 2.2]
    rect m4 [expr {$tx - 0.22}] [expr {$y - 2.2}] [expr {$tx + 0.22}] [expr {$y + 1.0}]
    via 3 $tx [expr {$y - 2.0}]
    rect m3 [expr {$tx - 0.2}] [expr {$y - 2.6}] [expr {$tx + 0.2}] [expr {$y - 2.0}]
    terminal $top $tx [expr {$y - 2.6}] m3
    set bx [px [expr {$side - 2.0}]]
    rect m3 [expr {$bx - 0.2}] [expr {$y - 2.6}] [expr {$bx + 0.2}] [expr {$y + 1.0}]
    terminal $bottom $bx [expr {$y - 2.6}] m3
}

# top sources and bias, the bias diode at the centre
row pfet {
    {XB1 bias_feed vn IB VDD VDD}
    {XTP1a top_source xp IB VDD VDD}
    {XTN1a top_source xn IB VDD VDD}
    {XB0 bias_diode IB IB VDD VDD}
    {XTN1b top_source xn IB VDD VDD}
    {XTP1b top_source xp IB VDD VDD}
    {XB3 booster_ref vx vx VDD VDD}
} 0 {IB xp VDD xn vn vx}

# level-shift sources abba, centred under the bias diode, since their current is set by the
# vgs difference between them and the diode; the sink cascode's gate feed between them
row pfet {
    {XLPa shift_source gp IB slp VDD}
    {XLNa shift_source gn IB sln VDD}
    {XB7 bias_feed vnc IB VDD VDD}
    {XLNb shift_source gn IB sln VDD}
    {XLPb shift_source gp IB slp VDD}
}

# top cascodes abba, the one-finger devices mirrored about the centre
row pfet {
    {XTP4 booster_load kp IB VDD VDD}
    {XTP3 booster ap vx xp VDD}
    {XTP2a top_cascode sp kp xp VDD}
    {XTN2a top_cascode sn kn xn VDD}
    {XTN2b top_cascode sn kn xn VDD}
    {XTP2b top_cascode sp kp xp VDD}
    {XTN3 booster an vx xn VDD}
    {XTN4 booster_load kn IB VDD VDD}
} 0 {ap kp xp sp IB VDD vx sn xn kn an}
set feed(sp) [lindex $tracks(sp) end]
set feed(sn) [lindex $tracks(sn) end]

# output devices abba; their drain tracks are the force buses of R_in's terminals
row nfet {
    {XM2Pa output sp gp IOP VSS}
    {XM2Na output sn gn ION VSS}
    {XM2Nb output sn gn ION VSS}
    {XM2Pb output sp gp IOP VSS}
} 0 {gp IOP ION gn VSS sp sn}
set force(sp) [lindex $tracks(sp) end]
set force(sn) [lindex $tracks(sn) end]

# r_in: four strings of four, strings three and four mirrored so sp and sn share one centroid,
# every string end on the top edge under the force buses
# sense buses on metal3 between the array and the force buses, sn above sp, so both lie alike
# over the array; sn's heads rise on metal4 across the sp bus
set top [expr {$ycur - 2.3}]
set sense_layer(sp) m3
set sense_layer(sn) m4
set sense_bus(sp) [expr {$top + 0.9}]
set sense_bus(sn) [expr {$top + 1.8}]
set r_in [res_array R_IN 2p85 $r_in_length 18 0 $top 0]
set top [lindex $r_in 2]
foreach {first a b c} {1 r1a r1b r1c 5 r2a r2b r2c} {
    head $r_in $first sp
    link $r_in bottom $first [expr {$first + 1}] $a
    link $r_in top [expr {$first + 1}] [expr {$first + 2}] $b
    link $r_in bottom [expr {$first + 2}] [expr {$first + 3}] $c
    head $r_in [expr {$first + 3}] sn
}
foreach {first a b c} {9 r3c r3b r3a 13 r4c r4b r4a} {
    head $r_in $first sn
    link $r_in bottom $first [expr {$first + 1}] $a
    link $r_in top [expr {$first + 1}] [expr {$first + 2}] $b
    link $r_in bottom [expr {$first + 2}] [expr {$first + 3}] $c
    head $r_in [expr {$first + 3}] sp
}

# force buses widened over every head of their net
foreach net {sp sn} {
    lassign $force($net) ty x1 x2
    set x1 [expr {min($x1, [tcl::mathfunc::min {*}$heads($net)] - 1.3)}]
    set x2 [expr {max($x2, [tcl::mathfunc::max {*}$heads($net)] + 1.3)}]
    strap $x1 $x2 $ty
    set force($net) [list $ty $x1 $x2]
}

# input channel and follower rows inside one substrate ring
# each input has a full-width track with a ground shield on its far side, so INP and INN see
# the same neighbours; the INN drops cross the INP track, which couples the inputs to each other only
set r_in_bottom [lindex $r_in 1]
set ring_top [expr {$r_in_bottom - 1.5}]
set shield_top [expr {$ring_top - 1.4}]
set input_y(INN) [expr {$shield_top - $pitch}]
set input_y(INP) [expr {$shield_top - 2 * $pitch}]
set shield_bottom [expr {$shield_top - 3 * $pitch}]
set ycur [expr {$shield_bottom - 0.8}]

# followers abba, each part in its own well
set held {INP INN}
row pfet {
    {XM1Pa follower cp INP sp sp}
    {XM1Na follower cn INN sn sn}
    {XM1Nb follower cn INN sn sn}
    {XM1Pb follower cp INP sp sp}
} 1
set sense(sp) [lindex $tracks(sp) end]
set sense(sn) [lindex $tracks(sn) end]
set follower_reach $reach
foreach net {INP INN} {
    set follower_taps($net) $taps($net)
    set taps($net) {}
}

# the cascodes' gates are the inputs again, on a second pair of tracks, INP above INN between
# two shields, so each track has one shield and its partner for neighbours
set gate_shields [list $ycur [expr {$ycur - 3 * $pitch}]]
set gate_y(INP) [expr {$ycur - $pitch}]
set gate_y(INN) [expr {$ycur - 2 * $pitch}]
set ycur [expr {$ycur - 3 * $pitch - 0.8}]

row pfet {
    {XM1CPa follower_cascode dp INP cp cp}
    {XM1CNa follower_cascode dn INN cn cn}
    {XM1CNb follower_cascode dn INN cn cn}
    {XM1CPb follower_cascode dp INP cp cp}
} 1
set held {}

set ring_x [expr {max($follower_reach, $reach) + 1.4}]
set ring_bottom [expr {$ycur + 0.4}]
substrate_ring [expr {-$ring_x}] $ring_bottom $ring_x $ring_top
set ycur [expr {$ring_bottom - 1.0}]

# r_in's guard ring meets the substrate ring on metal1 at both sides
foreach x [list [lindex $r_in 0] [lindex $r_in 5]] {
    rect m1 [expr {$x - 0.115}] $ring_top [expr {$x + 0.115}] [expr {$r_in_bottom + 0.5}]
}

# shields tie to the ring at its sides and reach the VSS spine as tracks
foreach y [list $shield_top $shield_bottom {*}$gate_shields] {
    strap [expr {-$ring_x}] $ring_x $y
    foreach x [list [expr {-$ring_x}] $ring_x] {
        via 1 $x $y
    }
    lappend tracks(VSS) [list $y [expr {-$ring_x}] $ring_x]
}

# gate drops of the followers to the input tracks
foreach net {INP INN} {
    foreach t $follower_taps($net) {
        lassign $t x y
        via 2 $x $y
        rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $input_y($net)
        via 2 $x $input_y($net)
    }
}

# the cascodes' gate tracks run out to metal4 risers past the sense risers, INP's on the left
# and INN's on the right, which join them to the input tracks; both tracks are equally long
set riser [expr {$ring_x + 3.5}]
foreach net {INP INN} side {-1 1} {
    strap [expr {-$riser}] $riser $gate_y($net)
    set x [expr {$side * $riser}]
    foreach y [list $input_y($net) $gate_y($net)] {
        via 2 $x $y
        via 3 $x $y
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    rect m4 [expr {$x - 0.22}] [expr {$gate_y($net) - 0.22}] [expr {$x + 0.22}] [expr {$input_y($net) + 0.22}]
    foreach t $taps($net) {
        lassign $t x y
        via 2 $x $y
        rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $gate_y($net)
        via 2 $x $gate_y($net)
    }
}

# sense: each bus runs past the ring on both sides and falls on metal4 to M1's source track
set sense_x(sn) [expr {$ring_x + 1.5}]
set sense_x(sp) [expr {$ring_x + 2.5}]
foreach net {sp sn} {
    set sx $sense_x($net)
    rect m3 [expr {-$sx - 0.22}] [expr {$sense_bus($net) - 0.22}] \
        [expr {$sx + 0.22}] [expr {$sense_bus($net) + 0.22}]
    lassign $sense($net) ty
    strap [expr {-$sx}] $sx $ty
    foreach x [list [expr {-$sx}] $sx] {
        via 3 $x $sense_bus($net)
        rect m4 [expr {$x - 0.22}] [expr {$ty - 0.22}] [expr {$x + 0.22}] [expr {$sense_bus($net) + 0.22}]
        via 2 $x $ty
        via 3 $x $ty
        rect m3 [expr {$x - 0.3}] [expr {$ty - 0.3}] [expr {$x + 0.3}] [expr {$ty + 0.3}]
    }
}
set xmax [expr {max($xmax, $riser + 0.5)}]

# bias sinks and booster mirrors, mirrored about the centre, the sink cascodes' gate diode between them
row nfet {
    {XB2 bias_sink vn vn VSS VSS}
    {XTP6 booster_mirror kp ap VSS VSS}
    {XTP5 booster_mirror ap ap VSS VSS}
    {XBC cascode_bias vnc vnc VSS VSS}
    {XTN5 booster_mirror an an VSS VSS}
    {XTN6 booster_mirror kn an VSS VSS}
    {XB4 bias_sink vx vn VSS VSS}
}

# d sinks: nine one-finger parts a side, three of each in every row
# nine units a side cannot share a centroid on an even grid: XSP's lies 1/18 of a column
# left of the centre and XSN's as far right, with no vertical error
set count(P) 0
set count(N) 0
foreach pattern {{P N N P P N} {N P P N N P} {P N N P P N}} {
    set parts {}
    foreach side $pattern {
        incr count($side)
        lappend parts [list XS$side$count($side) sink b[string tolower $side] vn VSS VSS]
    }
    row nfet $parts
}

# sink cascodes in three parts a side with the odd pair at the centre, which puts XSCP's
# centroid 1/6 of a part pitch left of the centre and XSCN's as far right
row nfet {
    {XSCP1 sink_cascode dp vnc bp VSS}
    {XSCN1 sink_cascode dn vnc bn VSS}
    {XSCP2 sink_cascode dp vnc bp VSS}
    {XSCN2 sink_cascode dn vnc bn VSS}
    {XSCN3 sink_cascode dn vnc bn VSS}
    {XSCP3 sink_cascode dp vnc bp VSS}
}

# resistor arrays: twelve tracks above them, tops aligned
set top [expr {$ycur - 12 * $pitch - 1.9}]

# level shift: the p chain on units 2 3 6 7 10, the n chain on 1 4 5 8 9; the chains' centroids
# lie 1/5 of a unit (0.17 um) apart
set shift [res_array RL 0p35 $shift_length 12 0 $top]
set shift_left [lindex $shift 0]
set shift_right [lindex $shift 5]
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

# degeneration, shorter than the shift units, in an array of its own at the left
set degeneration [res_array RD 0p35 $degeneration_length 4 [expr {$shift_left - 8.0}] $top]
set degeneration_left [lindex $degeneration 0]
exit_top $degeneration 1 VDD
exit_top $degeneration 2 VDD
exit_bottom $degeneration 1 slp m1 [expr {$degeneration_left - 0.8}]
exit_bottom $degeneration 2 sln m2 [expr {$degeneration_left - 1.6}]

if {[channel [expr {$top + 1.7}] 1 {VSS gp dp dn gn slp sln VDD}] > $ycur} {
    error "resistor tracks run into the row above"
}
set ycur [expr {$top - $shift_length - 5.29 - 2.0}]

# capacitors, p side on the left, the boosters' small ones outermost
set x [expr {-3 * ($cap_side + 3.5) + 1.75}]
set cap_y [expr {$ycur - $cap_side - 0.4}]
cap XCKP [expr {$x - $booster_cap - 3.5}] $cap_y kp VDD $booster_cap
foreach {name top bottom} {XCDP2 dp VSS XCDP1 dp VSS XCLP gp dp XCLN gn dn XCDN1 dn VSS XCDN2 dn VSS} {
    cap $name $x $cap_y $top $bottom
    set x [expr {$x + $cap_side + 3.5}]
}
cap XCKN $x $cap_y kn VDD $booster_cap
set xmax [expr {max($xmax, 3 * ($cap_side + 3.5) + $booster_cap + 4.0)}]
channel [expr {$cap_y - 3.2}] -1 {kp dp gp VSS gn dn kn VDD}

# spines: p side nets on the left, n side nets on the right
# sp and sn join only the top cascodes' drains to the force bus; M1's sources reach R_in by the
# sense buses alone
set tracks(sp) [list $feed(sp) $force(sp)]
set tracks(sn) [list $feed(sn) $force(sn)]
set index(-1) 0
set index(1) 0
# the nets that pair with nothing go outermost, where only the short bp and bn spines lie beside
# them, since their spines differ in length between the sides
foreach {net side} {xp -1 xn 1 kp -1 kn 1 gp -1 gn 1 slp -1 sln 1 ap -1 an 1 sp -1 sn 1
                    cp -1 cn 1 dp -1 dn 1 bp -1 bn 1 vn -1 vnc 1 IB -1 vx 1 VDD -1 VSS 1} {
    if {[info exists tracks($net)] && [llength $tracks($net)] > 1} {
        spine $net $side $index($side) $tracks($net)
        incr index($side)
    }
}

# ports on metal2 at the block's edge: the inputs span the whole width, alike
set edge [expr {$xmax + 2.0 + max($index(-1), $index(1)) * 1.0 + 1.0}]
proc port {net y side} {
    set x [expr {$side * $::edge}]
    rect m2 [expr {$x - $side * 0.6}] [expr {$y - 0.22}] $x [expr {$y + 0.22}]
    box [snapped [expr {min($x, $x - $side * 0.6)}]]um [snapped [expr {$y - 0.22}]]um \
        [snapped [expr {max($x, $x - $side * 0.6)}]]um [snapped [expr {$y + 0.22}]]um
    label $net center m2
}
foreach net {INP INN} side {-1 1} {
    strap [expr {-$edge}] $edge $input_y($net)
    port $net $input_y($net) $side
}
foreach {net side} {IOP -1 ION 1} {
    lassign [lindex $tracks($net) 0] ty x1 x2
    strap [expr {$side < 0 ? -$edge : $x1}] [expr {$side < 0 ? $x2 : $edge}] $ty
    port $net $ty $side
}
foreach {net side} {VDD -1 IB -1 VSS 1} {
    lassign [lindex $tracks($net) 0] ty x1 x2
    strap [expr {$side < 0 ? -$edge : $spine_x($net)}] [expr {$side < 0 ? $spine_x($net) : $edge}] $ty
    port $net $ty $side
}

gds write gm_in.gds
quit -noprompt
