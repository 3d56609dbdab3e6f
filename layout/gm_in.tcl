# sizes of one drawn part: finger width, length, fingers
# every finger is the schematic's: the bias diode is one part, the other even devices two equal
# parts, one-finger devices one part, and the nine-finger sinks and sink cascodes nine and three
# parts a side
set top_source     {20.5 2 8}
set top_cascode    {20 1 8}
set booster        {20 1 1}
set booster_load   {10 4 1}
set booster_mirror {1 20 1}
set follower       {25 0.35 20}
set follower_dummy {25 0.35 2}
set sink_cascode   {4 1 3}
set sink           {4 20 1}
set shift_source   {20 2 2}
set output         {10 0.5 5}
set bias_diode     {20 2 4}
set bias_feed      {20 2 1}
set booster_ref    {3 1 1}
set bias_sink      {4 20 1}

# resistor and capacitor units
set r_in_length    42.64
set shift_length   41.28
set bias_r_length  49.52
set cap_side       22

set gap 2.2
set pitch 0.9
set pending {}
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

proc strap {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
}

proc tag {net layer x y} {
    box [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    label $net center $layer
}

proc terminal {net x y {layer m2}} {
    lappend ::pending [list $net $x $y $layer]
}

proc place {name device x y args} {
    box [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    magic::gencell sky130::$device $name {*}$args
    select clear
}

# mos parts
# the generator puts fingers at l + 0.29 um, the first column 0.57 um inside the ring and the gate
# contacts about 0.64 um above the diffusion; every offset below follows from that
proc mos_width {size} {
    lassign $size w l nf
    return [expr {max($nf * ($l + 0.29) + 1.14, 3.4)}]
}

proc mos_height {size} {
    return [expr {[lindex $size 0] + 2.3}]
}

# one part at x y with the gate strap above and the source, drain and body straps below
proc mos {name type size x y d g s b} {
    lassign $size w l nf
    set p [expr {$l + 0.29}]
    place $name sky130_fd_pr__${type}_01v8 $x $y w $w l $l nf $nf botc 0 viagl 100
    set right [expr {$x + [mos_width $size]}]
    set top [expr {$y + $w + ($type eq "pfet" ? 1.31 : 1.26)}]
    set gy [expr {$top + 0.72}]
    set sy [expr {$y - 0.9}]
    set dy [expr {$y - 1.6}]
    set by [expr {$b eq $s ? $sy : $y - 2.3}]

    rect m1 [expr {$x + 0.735}] [expr {$y + $w + 0.635}] \
        [expr {$x + 0.695 + ($nf - 1) * $p + $l}] [expr {$y + $w + 0.91}]
    rect m1 [expr {$x + 0.735}] [expr {$y + $w + 0.7}] [expr {$x + 1.115}] $gy
    via 1 [expr {$x + 0.925}] $gy
    strap [expr {$x - 0.4}] $right $gy
    terminal $g [expr {$x + 0.6}] $gy

    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x + 0.57 + $k * $p}]
        set level [expr {$k % 2 ? $dy : $sy}]
        rect m1 [expr {$cx - 0.115}] [expr {$y + 0.5}] [expr {$cx + 0.115}] $level
        via 1 $cx $level
    }
    strap [expr {$x - 0.4}] $right $sy
    strap [expr {$x - 0.4}] $right $dy
    terminal $s [expr {$x + 1.4}] $sy
    terminal $d [expr {$x + 2.2}] $dy

    rect m1 [expr {$x - 0.115}] [expr {$y + 0.1}] [expr {$x + 0.115}] $by
    via 1 $x $by
    if {$b ne $s} {
        strap [expr {$x - 0.4}] $right $by
        terminal $b [expr {$x + 3.0}] $by
    }
}

# a row of parts {name size drain gate source body} centred on x = 0, bottoms aligned,
# with its channel below
proc row {type parts} {
    set total [expr {-$::gap}]
    set height 0
    foreach part $parts {
        set size [set ::[lindex $part 1]]
        set total [expr {$total + [mos_width $size] + $::gap}]
        set height [expr {max($height, [mos_height $size])}]
    }
    set y [expr {$::ycur - $height}]
    set x [expr {-$total / 2.0}]
    foreach part $parts {
        lassign $part name sizename d g s b
        set size [set ::$sizename]
        mos $name $type $size $x $y $d $g $s $b
        set x [expr {$x + [mos_width $size] + $::gap}]
    }
    set ::xmax [expr {max($::xmax, $total / 2.0)}]
    set ::ycur [expr {[channel [expr {$y - 2.9}] -1] - 1.2}]
}

# one track per net, stepping from y in direction step; every pending terminal drops onto its track
proc channel {y step} {
    set nets {}
    foreach t $::pending {
        set net [lindex $t 0]
        if {$net ni $nets} {lappend nets $net}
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
        if {![info exists ::tagged($net)]} {
            tag $net m2 [expr {($x1 + $x2) / 2.0}] $ty($net)
            set ::tagged($net) 1
        }
    }
    set ::pending {}
    return [expr {$y + $step * ([llength $nets] * $::pitch + 0.2)}]
}

# vertical metal4 at the block's side joining one net's tracks
proc spine {net side index} {
    set sx [expr {$side * ($::xmax + 2.0 + $index * 1.0)}]
    set ys {}
    foreach track $::tracks($net) {
        lassign $track ty x1 x2
        strap [expr {min($x1, $sx)}] [expr {max($x2, $sx)}] $ty
        via 2 $sx $ty
        via 3 $sx $ty
        rect m3 [expr {$sx - 0.3}] [expr {$ty - 0.3}] [expr {$sx + 0.3}] [expr {$ty + 0.3}]
        lappend ys $ty
    }
    rect m4 [expr {$sx - 0.22}] [expr {[tcl::mathfunc::min {*}$ys] - 0.22}] \
        [expr {$sx + 0.22}] [expr {[tcl::mathfunc::max {*}$ys] + 0.22}]
    tag $net m4 $sx [lindex $ys 0]
}

# resistor arrays: units numbered from 0 at the left, the end units are dummies on the ring
# the generator's units are l + 5.29 um tall, its pads 0.6 to 2.7 um in from either end
proc res_array {name type length units x top} {
    lassign [dict get {0p35 {0.83 0.74} 2p85 {3.33 1.99}} $type] p padx
    set h [expr {$length + 5.29}]
    set y [expr {$top - $h}]
    place $name sky130_fd_pr__res_high_po_$type $x $y l $length nx $units viagl 100 viagr 100
    set right [expr {$x + $units * $p + 0.65}]
    foreach end {bottom top} level [list [expr {$y + 1.0}] [expr {$top - 1.0}]] {
        rect m1 $x [expr {$level - 0.2}] [expr {$x + $padx}] [expr {$level + 0.2}]
        rect m1 [expr {$right - ($p - $padx) - 0.65}] [expr {$level - 0.2}] $right [expr {$level + 0.2}]
    }
    rect m1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] [expr {$top + 0.7}]
    via 1 $x [expr {$top + 0.7}]
    rect m2 [expr {$x - 0.19}] [expr {$top + 0.7}] [expr {$x + 0.19}] [expr {$top + 1.3}]
    terminal VSS $x [expr {$top + 1.3}]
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

# mim capacitor: top plate and bottom plate leave downwards
# the top plate's via to metal3 sits 2 um below the cap, outside the plate spacing rules
proc cap {name x y top bottom} {
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y w $::cap_side l $::cap_side
    set tx [expr {$x + 2.2}]
    rect m4 [expr {$tx - 0.22}] [expr {$y - 2.2}] [expr {$tx + 0.22}] [expr {$y + 1.0}]
    via 3 $tx [expr {$y - 2.0}]
    rect m3 [expr {$tx - 0.2}] [expr {$y - 2.6}] [expr {$tx + 0.2}] [expr {$y - 2.0}]
    terminal $top $tx [expr {$y - 2.6}] m3
    set bx [expr {$x + $::cap_side - 2.0}]
    rect m3 [expr {$bx - 0.2}] [expr {$y - 2.6}] [expr {$bx + 0.2}] [expr {$y + 1.0}]
    terminal $bottom $bx [expr {$y - 2.6}] m3
}

# top sources, bias diode and level-shift sources
# the level-shift sources flank the bias diode abba, since their current is set by the Vgs
# difference between them and the diode
row pfet {
    {XB1 bias_feed vnc IB VDD VDD}
    {XTP1a top_source xp IB VDD VDD}
    {XTN1a top_source xn IB VDD VDD}
    {XLPa shift_source gp IB slp VDD}
    {XLNa shift_source gn IB sln VDD}
    {XB0 bias_diode IB IB VDD VDD}
    {XLNb shift_source gn IB sln VDD}
    {XLPb shift_source gp IB slp VDD}
    {XTN1b top_source xn IB VDD VDD}
    {XTP1b top_source xp IB VDD VDD}
    {XB3 booster_ref vx vx VDD VDD}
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
}

# followers: each part in its own well, abba, dummies at the ends
row pfet {
    {XDM1a follower_dummy VDD VDD VDD VDD}
    {XM1Pa follower cp INP sp sp}
    {XM1Na follower cn INN sn sn}
    {XM1Nb follower cn INN sn sn}
    {XM1Pb follower cp INP sp sp}
    {XDM1b follower_dummy VDD VDD VDD VDD}
}

row pfet {
    {XDM1Ca follower_dummy VDD VDD VDD VDD}
    {XM1CPa follower dp VSS cp cp}
    {XM1CNa follower dn VSS cn cn}
    {XM1CNb follower dn VSS cn cn}
    {XM1CPb follower dp VSS cp cp}
    {XDM1Cb follower_dummy VDD VDD VDD VDD}
}

# bias sinks and booster mirrors, mirrored about the centre
row nfet {
    {XB2 bias_sink vn vn VSS VSS}
    {XTP6 booster_mirror kp ap VSS VSS}
    {XTP5 booster_mirror ap ap VSS VSS}
    {XTN5 booster_mirror an an VSS VSS}
    {XTN6 booster_mirror kn an VSS VSS}
    {XB4 bias_sink vx vn VSS VSS}
}

# d sinks: nine one-finger parts a side, three of each in every row
# nine units a side cannot share a centroid on an even grid: XSP's lies 1/18 of a column (1.3 um)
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

# output devices abba, sink cascodes in three parts a side with the odd pair at the centre,
# which puts XSCP's centroid 1/6 of a part pitch (1.2 um) left of the centre and XSCN's as far right
row nfet {
    {XM2Pa output sp gp IOP VSS}
    {XSCP1 sink_cascode dp vnc bp VSS}
    {XSCN1 sink_cascode dn vnc bn VSS}
    {XM2Na output sn gn ION VSS}
    {XSCP2 sink_cascode dp vnc bp VSS}
    {XSCN2 sink_cascode dn vnc bn VSS}
    {XM2Nb output sn gn ION VSS}
    {XSCN3 sink_cascode dn vnc bn VSS}
    {XSCP3 sink_cascode dp vnc bp VSS}
    {XM2Pb output sp gp IOP VSS}
}

# resistors: twelve tracks above the arrays, tops aligned
set top [expr {$ycur - 12 * $pitch - 1.9}]

# r_in: four strings of four, strings three and four mirrored so sp and sn share one centroid
set r_in_width [expr {18 * 3.33 + 0.65}]
set r_in [res_array R_IN 2p85 $r_in_length 18 [expr {-$r_in_width / 2.0}] $top]
foreach {first a b c} {1 r1a r1b r1c 5 r2a r2b r2c} {
    exit_top $r_in $first sp
    link $r_in bottom $first [expr {$first + 1}] $a
    link $r_in top [expr {$first + 1}] [expr {$first + 2}] $b
    link $r_in bottom [expr {$first + 2}] [expr {$first + 3}] $c
    exit_top $r_in [expr {$first + 3}] sn
}
foreach {first a b c} {9 r3c r3b r3a 13 r4c r4b r4a} {
    exit_top $r_in $first sn
    link $r_in bottom $first [expr {$first + 1}] $a
    link $r_in top [expr {$first + 1}] [expr {$first + 2}] $b
    link $r_in bottom [expr {$first + 2}] [expr {$first + 3}] $c
    exit_top $r_in [expr {$first + 3}] sp
}

# level shift: degeneration on units 1 (p) and 2 (n), the p chain on units 4 5 8 9 12 13 16,
# the n chain on the others; the chains' centroids lie 1/7 of a unit (0.12 um) apart
set shift_width [expr {18 * 0.83 + 0.65}]
set shift_left [expr {-$r_in_width / 2.0 - 3.0 - $shift_width}]
set shift_right [expr {$shift_left + $shift_width}]
set shift [res_array RL 0p35 $shift_length 18 $shift_left $top]
exit_top $shift 1 VDD
exit_top $shift 2 VDD
exit_bottom $shift 1 slp m1 [expr {$shift_left - 0.8}]
exit_bottom $shift 2 sln m2 [expr {$shift_left - 1.6}]
exit_top $shift 3 gn
exit_top $shift 4 gp
exit_bottom $shift 16 dp m1 [expr {$shift_right + 0.8}]
exit_bottom $shift 15 dn m2 [expr {$shift_right + 1.6}]
foreach group {4 8 12} {
    set k [expr {$group / 2 - 1}]
    link $shift bottom $group [expr {$group + 1}] lp$k
    link $shift top [expr {$group + 1}] [expr {$group + 4}] lp[expr {$k + 1}]
    link $shift bottom [expr {$group - 1}] [expr {$group + 2}] ln$k
    link $shift top [expr {$group + 2}] [expr {$group + 3}] ln[expr {$k + 1}]
}

# bias resistors
set bias_r [res_array RB 0p35 $bias_r_length 4 [expr {$r_in_width / 2.0 + 3.0}] $top]
exit_top $bias_r 1 vnc
link $bias_r bottom 1 2 vnm
exit_top $bias_r 2 vn

if {[channel [expr {$top + 1.7}] 1] > $ycur} {
    error "resistor tracks run into the row above"
}
set ycur [expr {$top - max($r_in_length, $shift_length, $bias_r_length) - 5.29 - 2.0}]

# capacitors, p side on the left
set x [expr {-3 * ($cap_side + 3.5) + 1.75}]
foreach {name top bottom} {XCDP2 dp VSS XCDP1 dp VSS XCLP gp dp XCLN gn dn XCDN1 dn VSS XCDN2 dn VSS} {
    cap $name $x [expr {$ycur - $cap_side - 0.4}] $top $bottom
    set x [expr {$x + $cap_side + 3.5}]
}
set xmax [expr {max($xmax, 3 * ($cap_side + 3.5) + 0.5)}]
channel [expr {$ycur - $cap_side - 0.4 - 3.2}] -1

# spines: p side nets on the left, n side nets on the right
set index(-1) 0
set index(1) 0
foreach {net side} {VDD -1 VSS 1 IB -1 vx 1 vn -1 vnc 1 xp -1 xn 1 kp -1 kn 1 gp -1 gn 1
                    slp -1 sln 1 ap -1 an 1 sp -1 sn 1 cp -1 cn 1 dp -1 dn 1 bp -1 bn 1} {
    if {[info exists tracks($net)] && [llength $tracks($net)] > 1} {
        spine $net $side $index($side)
        incr index($side)
    }
}

gds write gm_in.gds
quit -noprompt
