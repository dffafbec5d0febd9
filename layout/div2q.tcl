drc off
locking disable

# geometry helpers, um
proc q {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x0 y0 x1 y1} {
    box values [q [expr {min($x0, $x1)}]]um [q [expr {min($y0, $y1)}]]um [q [expr {max($x0, $x1)}]]um [q [expr {max($y0, $y1)}]]um
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

proc vwire {layer x y0 y1} {
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    rect $layer [expr {$x - 0.1}] [expr {$y0 - 0.15}] [expr {$x + 0.1}] [expr {$y1 + 0.15}]
}

# a cut with both metals around it
proc cut {via x y} {
    array set below {via1 m1 via2 m2 via3 m3 via4 m4}
    array set above {via1 m2 via2 m3 via3 m4 via4 m5}
    square $below($via) $x $y 0.15
    square $above($via) $x $y 0.15
    square $via $x $y 0.1
}

# A cell has two rows of devices with a channel of metal3 tracks between them. The lower row
# sits on y = 0 with its gates below, the upper row is turned upside down, and each device comes
# to its tracks on metal2. Every track that the lower row uses lies below every track that the
# upper row uses, so the two rows' metal2 never meet; a net that both rows use has a track on
# each side, joined on metal4. Each net that leaves the cell drops on metal4 in a field left of
# the rows.
proc start {cell} {
    global rows track current landings verticals side reach
    set current $cell
    load $cell
    array set rows {lower {} upper {}}
    set landings {}
    set verticals {}
    set side lower
    array set reach {lower -1e9 upper 1e9}
    array unset track
}

# a via onto a track; tracks run only between their outermost vias, and are drawn with them last
proc land {via x y} {
    global landings
    lappend landings [list $via $x $y]
}

proc row {which} {
    global side
    set side $which
}

proc mos {name type w nf d g s b} {
    global rows side
    lappend rows($side) [list mos $name $type $w $nf $d $g $s $b]
}

proc res {name w l top bottom} {
    global rows side
    lappend rows($side) [list res $name $w $l $top $bottom]
}

# the track of a net that a row reaches
proc level {net which} {
    global track
    if {![info exists track($net)]} { error "no track for $net" }
    return [expr {$which eq "lower" ? [lindex $track($net) 0] : [lindex $track($net) end]}]
}

# a kit device with its centre at x and its bounding box's bottom at y; gives its half sizes
proc place {name gen params x y {flip 0}} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$params
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    move to [q [expr {$x - $width / 2.0}]]um [q $y]um
    if {$flip} { upsidedown }
    select clear
    return [list [expr {$width / 2.0}] [expr {$height / 2.0}]]
}

# The gate contact sits 0.36 um from the channel, not 0.22, so that a narrow device's gate and
# drain vias keep their spacing, and the ring stands 0.25 um off the poly, so that its implant
# clears the gate by 0.3 um.
set gate_contact 0.36
set ring_space 0.25

proc mos_params {w nf} {
    global gate_contact ring_space
    return [list w $w l 0.13 nf $nf guard 1 topc 0 botc 1 conn_gates 1 doports 0 \
        gate_to_polycont $gate_contact diff_gate_space $ring_space]
}

# the generator's own growth of the gate contact distance under 0.3 um
proc gate_offset {w} {
    global gate_contact
    return [expr {$gate_contact + ($w < 0.3 ? (0.3 - $w) / 2.0 : 0)}]
}

proc ring {w nf} {
    return [expr {$nf * ($w < 0.3 ? 0.285 : 0.255) + 0.59}]
}

proc half_width {entry} {
    if {[lindex $entry 0] eq "res"} { return [expr {[lindex $entry 2] / 2.0 + 0.7}] }
    return [expr {[ring [lindex $entry 3] [lindex $entry 4]] + 0.38}]
}

# one row from x, its bounding boxes' bottoms at y; gives the places and the row's height
proc place_row {which x y gap} {
    global rows
    set placed {}
    set height 0
    foreach entry $rows($which) {
        set half [half_width $entry]
        set cx [expr {$x + $half}]
        if {[lindex $entry 0] eq "res"} {
            lassign $entry kind name w l
            lassign [place $name rppd [list w $w l $l bar 0 guard 0 doports 0] $cx $y] rx cy
        } else {
            lassign $entry kind name type w nf
            lassign [place $name sg13_lv_$type [mos_params $w $nf] $cx $y [expr {$which eq "upper"}]] rx cy
        }
        lappend placed [list $which $cx [expr {$y + $cy}] $rx $cy $entry]
        set height [expr {max($height, 2 * $cy)}]
        set x [expr {$cx + $half + $gap}]
    }
    return [list $placed $height [expr {$x - $gap}]]
}

proc draw_rows {nets ports gap} {
    global track right top current pin verticals
    set x [expr {1.2 * [llength $ports] + 0.8}]
    lassign [place_row lower $x 0 $gap] lower height right
    set y [expr {$height + 1.2}]
    foreach net $nets {
        lappend track($net) $y
        set y [expr {$y + 0.7}]
    }
    lassign [place_row upper $x [expr {$y + 0.5}] $gap] upper height upper_right
    set right [expr {max($right, $upper_right)}]
    set top [expr {$y + 0.5 + $height}]
    foreach spot [concat $lower $upper] { hook {*}$spot }
    set x 0
    foreach net $ports {
        set x [expr {$x + 1.2}]
        land via3 $x [level $net lower]
        lappend verticals $x
        set pin($current,$net) [list $x [level $net lower]]
    }
}

# to a track on metal2; the lower row's highest track and the upper row's lowest are kept
proc drop2 {x y net which} {
    global reach
    set level [level $net $which]
    if {$which eq "lower"} {
        set reach(lower) [expr {max($reach(lower), $level)}]
    } else {
        set reach(upper) [expr {min($reach(upper), $level)}]
    }
    vwire m2 $x $y $level
    land via2 $x $level
}

# Each device is drawn as if in the lower row and turned by a sign. A narrow device's contacts
# move out 0.03 um each side, as the generator's dogbone rule does.
proc hook {which cx cy rx ry entry} {
    set sign [expr {$which eq "lower" ? 1 : -1}]
    if {[lindex $entry 0] eq "res"} {
        lassign $entry kind name w l top bottom
        set end [expr {$l / 2.0 + 0.24}]
        if {$which eq "upper"} { lassign [list $bottom $top] top bottom }
        drop2 $cx [expr {$cy + $sign * $end}] $top $which
        set side [expr {$cx + $w / 2.0 + 0.45}]
        rect m2 $cx [expr {$cy - $sign * $end - 0.15}] [expr {$side + 0.1}] [expr {$cy - $sign * $end + 0.15}]
        drop2 $side [expr {$cy - $sign * $end}] $bottom $which
        return
    }
    lassign $entry kind name type w nf d g s b
    set rx [expr {$rx - 0.38}]
    set ry [expr {$ry - 0.38}]
    set pitch [expr {$w < 0.3 ? 0.57 : 0.51}]
    set base [expr {$cy + $sign * ([gate_offset $w] - 0.03) / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        if {$w < 0.8} { rect m1 [expr {$x - 0.13}] [expr {$base - $sign * 0.1}] [expr {$x + 0.13}] [expr {$base + $sign * 0.3}] }
        drop2 $x $base [expr {$k % 2 ? $s : $d}] $which
    }
    set gate [expr {$base - $sign * ($w / 2.0 + [gate_offset $w])}]
    set gx [expr {$cx - $rx + 0.08}]
    rect m2 [expr {$gx - 0.1}] [expr {$gate - 0.145}] [expr {$cx + $nf * $pitch / 2.0}] [expr {$gate + 0.145}]
    drop2 $gx $gate $g $which
    set bx [expr {$cx + $rx - 0.08}]
    set by [expr {$cy + $sign * ($ry - 0.08)}]
    cut via1 $bx $by
    drop2 $bx $by $b $which
}

# a MIM capacitor with its bottom plate out to the left and its top plate to the right, each
# ending on a via4; gives the two via4 places
proc mim_plates {name size cx cy} {
    set edge [expr {$size / 2.0}]
    place $name cap_cmim [list w $size l $size] $cx [expr {$cy - $edge - 0.6}]
    set bx [expr {$cx - $edge - 1.2}]
    rect m5 [expr {$bx - 0.5}] [expr {$cy - 0.5}] [expr {$cx - $edge}] [expr {$cy + 0.5}]
    square via4 $bx $cy 0.1
    set tx [expr {$cx + $edge + 1.4}]
    rect m6 [expr {$cx + $edge - 1.0}] [expr {$cy - 0.82}] [expr {$tx + 0.8}] [expr {$cy + 0.82}]
    rect m5 [expr {$tx - 0.45}] [expr {$cy - 0.45}] [expr {$tx + 1.25}] [expr {$cy + 0.45}]
    square via5 $tx $cy 0.31
    set tx [expr {$tx + 0.9}]
    square via4 $tx $cy 0.1
    return [list $bx $tx]
}

# a MIM capacitor beside the rows, both plates to their tracks on metal4
proc mim {name size cx cy top bottom} {
    global verticals
    lassign [mim_plates $name $size $cx $cy] bx tx
    foreach {x net} [list $bx $bottom $tx $top] {
        vwire m4 $x $cy [level $net upper]
        land via3 $x [level $net upper]
        lappend verticals $x
    }
}

# a long resistor beside the rows, each end to its track on metal4, since the channel's metal2
# belongs to the rows
proc long_res {name w l cx y0 top bottom} {
    global verticals
    lassign [place $name rppd [list w $w l $l bar 0 guard 0 doports 0] $cx $y0] half cy
    set cy [expr {$y0 + $cy}]
    set end [expr {$l / 2.0 + 0.24}]
    foreach {y net dx} [list [expr {$cy - $end}] $bottom -0.5 [expr {$cy + $end}] $top 0.6] {
        set x [expr {$cx + $dx}]
        square m2 $cx $y 0.2
        rect m3 [expr {min($cx, $x) - 0.15}] [expr {$y - 0.15}] [expr {max($cx, $x) + 0.15}] [expr {$y + 0.15}]
        square via2 $cx $y 0.1
        vwire m4 $x $y [level $net upper]
        square via3 $x $y 0.1
        land via3 $x [level $net upper]
        lappend verticals $x
    }
}

# A net with a track on each side of the channel is joined on metal4 near the middle of its
# vias, clear of every other metal4 and of the vias on both tracks.
proc join_tracks {net} {
    global track landings verticals
    set low [lindex $track($net) 0]
    set high [lindex $track($net) end]
    set near {}
    set xs {}
    foreach landing $landings {
        lassign $landing via x y
        if {$y == $low || $y == $high} { lappend near $x }
        if {$y == $low} { lappend xs $x }
    }
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    for {set step 0} {$step < 2000} {incr step} {
        set x [expr {$middle + ($step % 2 ? 1 : -1) * ($step / 2) * 0.05}]
        set clear 1
        foreach other $verticals { if {abs($other - $x) < 0.45} { set clear 0 } }
        foreach other $near { if {abs($other - $x) < 0.3} { set clear 0 } }
        if {$clear} {
            vwire m4 $x $low $high
            land via3 $x $low
            land via3 $x $high
            lappend verticals $x
            return
        }
    }
    error "no room to join the tracks of $net"
}

proc finish {cell} {
    global bbox track landings reach
    if {$reach(lower) > $reach(upper)} { error "$cell: the lower row reaches a track above one that the upper row reaches" }
    foreach net [array names track] {
        if {[llength $track($net)] > 1} { join_tracks $net }
    }
    foreach landing $landings {
        lassign $landing via x y
        lappend span($y) $x
    }
    foreach y [array names span] {
        rect m3 [expr {[tcl::mathfunc::min {*}$span($y)] - 0.15}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$span($y)] + 0.15}] [expr {$y + 0.15}]
    }
    foreach landing $landings {
        lassign $landing via x y
        square $via $x $y 0.1
    }
    select top cell
    set bbox($cell) [box values]
    select clear
}

# Dense cells. A transistor comes from the generator without its own ring, its diffusion centred
# on (x, y) and its gates joined below the channel, or above it when turned over. Devices whose
# centres lie nf times 0.51 um apart share the contact between them. Each source and drain
# contact carries a metal2 strip that stops 0.135 um short of the diffusion's ends, and the gate
# strap lies 0.36 um beyond the diffusion.
#
# A split device has its drain vias only in the upper half of each contact and its source vias
# only in the lower half, so that the metal2 of a drain never runs beside that of a source.
proc fet {name type w nf x y {over 0} {split 0}} {
    global gate_contact
    set vias {}
    if {$split} {
        set sign [expr {$over ? "-" : "+"}]
        set other [expr {$over ? "+" : "-"}]
        set vias [list viadrn ${sign}45 viasrc ${other}45]
    }
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l 0.13 nf $nf guard 0 topc 0 botc 1 \
        conn_gates 1 doports 0 gate_to_polycont $gate_contact {*}$vias
    select cell $name
    lassign [box values] x0 y0 x1 y1

    # the gate contact lies 0.51 um below the diffusion and bounds the cell there; a pmos
    # cell's well reaches higher than its poly, so the cell is placed by its bottom
    set bottom [expr {$over ? $y + $w / 2.0 + 0.51 - ($y1 - $y0) : $y - $w / 2.0 - 0.51}]
    move to [q [expr {$x - ($x1 - $x0) / 2.0}]]um [q $bottom]um
    if {$over} { upsidedown }
    select clear
}

proc strap_y {w y over} {
    global gate_contact
    return [expr {$over ? $y + $w / 2.0 + $gate_contact : $y - $w / 2.0 - $gate_contact}]
}

# a horizontal track as wide as the via pads on it, so that no notch opens between two pads
proc hwire {layer y x0 x1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    rect $layer [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
}

# a stack of cuts; its inner metals are 0.4 um squares, which meet the minimum area
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        cut via$n $x $y
        if {$n > $from} { square m$n $x $y 0.2 }
    }
}

# a metal3 track over a row, with a via2 on each strip it takes
proc track3 {y xs} {
    hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    foreach x $xs { cut via2 $x $y }
}

# a dummy's strips and gate strap in one metal2 block, out to the ring at x
proc dummy_tie {w nf cx y ring} {
    set half [expr {$nf * 0.255 + 0.1}]
    set strap [strap_y $w $y 0]
    rect m2 [expr {$cx - $half}] [expr {$strap - 0.145}] [expr {$cx + $half}] $y
    if {$ring != $cx} {
        rect m2 $cx [expr {$strap - 0.15}] $ring [expr {$strap + 0.15}]
        cut via1 $ring $strap
    }
}

# a tap ring on its centreline: 0.3 um of diffusion, a contact strip and metal1 all round
proc tap_ring {kind x0 y0 x1 y1} {
    lassign [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]] x0 y0 x1 y1
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1 $x0 $y0 $x0 $y1 $x1 $y0 $x1 $y1] {
        rect m1 [expr {$a0 - 0.13}] [expr {$b0 - 0.13}] [expr {$a1 + 0.13}] [expr {$b1 + 0.13}]
        if {$b0 == $b1} {
            rect $contact [expr {$a0 + 0.3}] [expr {$b0 - 0.08}] [expr {$a1 - 0.3}] [expr {$b0 + 0.08}]
        } else {
            rect $contact [expr {$a0 - 0.08}] [expr {$b0 + 0.3}] [expr {$a0 + 0.08}] [expr {$b1 - 0.3}]
        }
        rect $diff [expr {$a0 - 0.15}] [expr {$b0 - 0.15}] [expr {$a1 + 0.15}] [expr {$b1 + 0.15}]
    }
}

# One latch. The input pair (y = 8.4), the cross pair (y = 4) and the two tails (y = 0) stand in
# three rows inside one ring. Each pair is split in two and placed ABBA between dummies, with the
# outputs on the middle contacts and the tail on the shared outer ones. The loads stand above
# the ring, the bias resistor and the clock capacitor to the right, and every port leaves at
# the bottom on metal4.
proc half {} {
    global pin bbox
    load div2q_half
    set input 8.4
    set cross 4.0
    set bottom -2.8
    set ceiling 19.5
    set ring 5.4

    foreach {y p n gate_p gate_n tail tail_x} [list $input xdatap xdatan d db track 0.3 \
            $cross xholdp xholdn q qb hold -0.3] {
        fet ${p}0 nmos 3 2 -1.53 $y 1 1
        fet ${n}0 nmos 3 2 -0.51 $y 0 1
        fet ${n}1 nmos 3 2 0.51 $y 0 1
        fet ${p}1 nmos 3 2 1.53 $y 1 1
        fet ${p}_dummy0 nmos 3 2 -3.06 $y
        fet ${p}_dummy1 nmos 3 2 3.06 $y
        dummy_tie 3 2 -3.06 $y -$ring
        dummy_tie 3 2 3.06 $y $ring
        track3 [expr {$y - 0.7}] {-2.04 -1.02 0 1.02 2.04}
        track3 [expr {$y + 0.35}] {-0.51 0.51}
        hwire m3 [expr {$y + 0.35}] -1.02 0.51
        track3 [expr {$y + 0.95}] {-1.53 1.53}
        cut via3 $tail_x [expr {$y - 0.7}]
        vwire m4 $tail_x [expr {$y - 0.7}] 0.45
        cut via3 $tail_x 0.45
        cut via3 -1.02 [expr {$y + 0.35}]
        cut via3 1.02 [expr {$y + 0.95}]
    }

    # gates: d above the input pair, db below it; q above the cross pair, qb below it
    set strap [strap_y 3 $input 1]
    foreach x {-1.275 1.275} { cut via2 $x $strap }
    hwire m3 $strap -2.04 1.275
    cut via3 -2.04 $strap
    vwire m4 -2.04 $strap $bottom
    set pin(div2q_half,d) [list -2.04 $bottom]

    set strap [strap_y 3 $input 0]
    cut via2 0.765 $strap
    hwire m3 $strap 0.765 2.04
    cut via3 2.04 $strap
    vwire m4 2.04 $strap $bottom
    set pin(div2q_half,db) [list 2.04 $bottom]

    set strap [strap_y 3 $cross 1]
    foreach x {-1.275 1.275} { cut via2 $x $strap }
    hwire m3 $strap -1.275 1.275
    cut via3 -1.02 $strap

    set strap [strap_y 3 $cross 0]
    link $strap 0.765 1.02

    # tails, the hold tail turned over so that the two gate straps do not meet
    fet xhold nmos 2 6 -1.53 0 1 1
    fet xtrack nmos 2 6 1.53 0 0 1
    fet tail_dummy0 nmos 2 2 -4.08 0
    fet tail_dummy1 nmos 2 2 4.08 0
    dummy_tie 2 2 -4.08 0 -4.08
    dummy_tie 2 2 4.08 0 4.08
    track3 0.45 {-2.55 -1.53 -0.51}
    hwire m3 0.45 -2.55 -0.3
    track3 0.45 {0.51 1.53 2.55}
    hwire m3 0.45 0.3 2.55
    track3 -0.45 {-4.59 -4.08 -3.57 -3.06 -2.04 -1.02 0 1.02 2.04 3.06 3.57 4.08 4.59}
    hwire m3 -0.45 -$ring $ring
    foreach x [list -$ring $ring] { stack $x -0.45 1 3 }
    tap_ring p -$ring -2.2 $ring 11.1
    stack -2.55 -2.2 1 4
    set pin(div2q_half,vss) [list -2.55 -2.2]

    # loads
    foreach {name x net} {xloadp -1.6 q xloadn 1.6 qb} {
        place $name rppd {w 2 l 3 bar 0 guard 0 doports 0} $x 12.11
        cut via2 $x 12.3
        cut via2 $x 15.78
    }
    hwire m3 12.3 -1.6 -1.02
    hwire m3 12.3 1.02 1.6
    cut via3 -1.02 12.3
    cut via3 1.02 12.3
    vwire m4 -1.02 $ceiling $bottom
    vwire m4 1.02 $ceiling $bottom
    set pin(div2q_half,q) [list -1.02 $bottom]
    set pin(div2q_half,qb) [list 1.02 $bottom]
    set pin(div2q_half,q_out) [list -1.02 $ceiling]
    set pin(div2q_half,qb_out) [list 1.02 $ceiling]
    hwire m3 15.78 -1.6 2.55
    cut via3 2.55 15.78
    vwire m4 2.55 15.78 $bottom
    set pin(div2q_half,vdd) [list 2.55 $bottom]

    # clock: track gate, bias resistor and capacitor bottom plate on metal3 below the tails
    set clock [strap_y 2 0 0]
    set resistor 7.0
    set bias_x 7.6
    cut via2 2.805 $clock
    place xbias rppd {w 0.5 l 20 bar 0 guard 0 doports 0} $resistor [expr {$clock - 0.19}]
    square m2 $resistor $clock 0.2
    cut via2 $resistor $clock
    lassign [mim_plates xcouple 10 15.0 5.0] plate_x top_x
    hwire m3 $clock 2.805 $plate_x
    cut via3 $plate_x $clock
    vwire m4 $plate_x 5.0 $clock
    vwire m4 $top_x 5.0 $ceiling
    set pin(div2q_half,ck) [list $top_x $ceiling]

    # bias: the hold gate and the resistor's far end
    set strap [strap_y 2 0 1]
    cut via2 -0.255 $strap
    hwire m3 $strap -0.255 $bias_x
    cut via3 $bias_x $strap
    set far [expr {$clock + 20.48}]
    square m2 $resistor $far 0.2
    cut via2 $resistor $far
    hwire m3 $far $resistor $bias_x
    cut via3 $bias_x $far
    vwire m4 $bias_x $far $bottom
    set pin(div2q_half,bias) [list $bias_x $bottom]

    select top cell
    set bbox(div2q_half) [box values]
    select clear
}

# a MIM capacitor with both plates out to the side given, the bottom plate on metal5 and the
# top plate through via5; gives the two via4 places, bottom plate first
proc mim_side {name size cx cy side} {
    if {$side eq "right"} { return [mim_plates $name $size $cx $cy] }
    set edge [expr {$size / 2.0}]
    place $name cap_cmim [list w $size l $size] $cx [expr {$cy - $edge - 0.6}]
    set bx [expr {$cx + $edge + 1.2}]
    rect m5 [expr {$cx + $edge}] [expr {$cy - 0.5}] [expr {$bx + 0.5}] [expr {$cy + 0.5}]
    square via4 $bx $cy 0.1
    set tx [expr {$cx - $edge - 1.4}]
    rect m6 [expr {$tx - 0.8}] [expr {$cy - 0.82}] [expr {$cx - $edge + 1.0}] [expr {$cy + 0.82}]
    rect m5 [expr {$tx - 1.25}] [expr {$cy - 0.45}] [expr {$tx + 0.45}] [expr {$cy + 0.45}]
    square via5 $tx $cy 0.31
    set tx [expr {$tx - 0.9}]
    square via4 $tx $cy 0.1
    return [list $bx $tx]
}

# a vertical rppd with its top contact at (x, y); gives the bottom contact's y
proc hanging_res {name w l x y} {
    set end [expr {$l / 2.0 + 0.24}]
    place $name rppd [list w $w l $l bar 0 guard 0 doports 0] $x [expr {$y - 2 * $end - 0.19}]
    set bottom [expr {$y - 2 * $end}]
    foreach level [list $y $bottom] { square m2 $x $level 0.2 }
    return $bottom
}

# a jog on metal3 between two metal4 risers
proc jog {y x0 x1} {
    hwire m3 $y $x0 $x1
    cut via3 $x0 $y
    cut via3 $x1 $y
}

# metal3 from a via2 at x0 to a metal4 riser at x1
proc link {y x0 x1} {
    cut via2 $x0 $y
    hwire m3 $y $x0 $x1
    cut via3 $x1 $y
}

# One converter. The pmos row (y = 0) holds the mirror pair on the left and the inverters'
# pmos on the right, inside one well and tap ring; below it, inside one substrate ring, the
# input pair (split ABBA between dummies) and its tail on the left and the inverters' nmos
# under their pmos, each inverter's gates joined by a metal2 riser. Metal3 tracks between
# the rings take the inverter nets to their risers, and the coupling capacitors and the
# feedback resistors hang below. Inputs and supplies leave at the top, the output at the
# bottom.
proc converter {} {
    global pin bbox
    load div2q_converter
    set input -6.7
    set tail -9.9
    set top 3.9

    # pmos row
    fet xmirror pmos 4 2 -0.51 0
    fet xsource pmos 4 2 0.51 0
    fet xpark1 pmos 0.3 1 2.725 0
    fet xinv1ap pmos 2.5 2 4.0 0
    fet xinv1bp pmos 2.5 2 5.53 0
    fet xinv2ap pmos 2.5 2 7.06 0
    fet xinv2bp pmos 3 2 8.59 0
    fet xpark2 pmos 0.3 1 9.865 0
    foreach x {2.47 10.12} { rect m2 [expr {$x - 0.1}] -0.145 [expr {$x + 0.1}] 0.75 }
    foreach x {2.47 2.98 9.61 10.12} { rect m1 [expr {$x - 0.13}] -0.2 [expr {$x + 0.13}] 0.2 }
    foreach x {2.98 9.61} { rect m2 [expr {$x - 0.15}] -0.1 [expr {$x + 0.15}] 0.4 }
    track3 0.6 {-1.02 0 1.02 2.47 3.49 4.51 5.02 6.04 6.55 7.57 8.08 9.10 10.12}
    hwire m3 0.6 -1.9 11.0
    foreach x {-1.9 11.0} { stack $x 0.6 1 3 }
    link 0 -0.51 -0.9
    cut via2 0.51 0
    hwire m3 0 0.51 0.9
    cut via3 0.9 0
    track3 0 {2.98 4.0}
    cut via3 3.745 0
    cut via2 5.53 0
    hwire m3 0 5.275 5.53
    cut via3 5.275 0
    track3 0 {7.06 9.61}
    hwire m3 0 6.805 7.06
    cut via3 6.805 0
    stack 8.59 -0.6 2 4
    set mirror_strap [strap_y 4 0 0]
    link $mirror_strap -0.765 -0.9
    square m3 -0.9 $mirror_strap 0.2
    foreach x {2.725 9.865} {
        rect m2 [expr {$x - 0.1}] -1.15 [expr {$x + 0.1}] -0.41
        stack $x -1.0 2 4
        vwire m4 $x -1.0 3.4
    }
    tap_ring n -1.9 -3.1 11.0 2.8
    rect nwell -2.35 -3.55 11.45 3.25

    # input pair, tail and inverter nmos
    fet xinp0 nmos 2 1 -0.765 $input 1
    fet xinn0 nmos 2 1 -0.255 $input
    fet xinn1 nmos 2 1 0.255 $input
    fet xinp1 nmos 2 1 0.765 $input 1
    fet input_dummy0 nmos 2 1 -1.785 $input
    fet input_dummy1 nmos 2 1 1.785 $input
    dummy_tie 2 1 -1.785 $input -2.9
    dummy_tie 2 1 1.785 $input 1.785
    track3 [expr {$input + 0.55}] {-1.02 1.02}
    track3 $input {0}
    hwire m3 $input 0 0.9
    cut via3 0.9 $input
    track3 [expr {$input - 0.55}] {-0.51 0.51}
    cut via3 -0.9 [expr {$input + 0.55}]
    cut via3 0.3 [expr {$input - 0.55}]
    set strap [strap_y 2 $input 1]
    hwire m3 $strap -0.765 1.5
    foreach x {-0.765 0.765} {
        cut via2 $x $strap
        square m2 $x $strap 0.2
    }
    cut via3 1.5 $strap
    set strap [strap_y 2 $input 0]
    stack -0.3 $strap 2 4
    vwire m4 -0.3 $strap $top
    vwire m4 1.5 [strap_y 2 $input 1] $top
    set pin(div2q_converter,inn) [list -0.3 $top]
    set pin(div2q_converter,inp) [list 1.5 $top]

    fet xtail nmos 2.5 2 0 $tail
    link $tail 0 0.3
    vwire m4 0.3 [expr {$input - 0.55}] $tail
    track3 [expr {$tail - 0.6}] {-0.51 0.51}
    hwire m3 [expr {$tail - 0.6}] -2.9 0.51
    stack -2.9 [expr {$tail - 0.6}] 1 3
    set strap [strap_y 2.5 $tail 0]
    link $strap -0.255 -1.5
    vwire m4 -1.5 $strap $top
    set pin(div2q_converter,bias) [list -1.5 $top]

    fet xinv1an nmos 2.5 1 4.255 $input 1
    fet xinv1bn nmos 2.5 1 5.785 $input 1
    fet xinv2an nmos 2.5 1 7.315 $input 1
    fet xinv2bn nmos 1.5 2 8.59 $input 1
    fet xfoot nmos 3 2 10.63 $input
    track3 [expr {$input + 0.55}] {2.04 6.04 8.08 9.10 10.12 11.14}
    hwire m3 [expr {$input + 0.55}] 2.04 11.9
    stack 11.9 [expr {$input + 0.55}] 1 3
    track3 [expr {$input - 0.55}] {4.51 7.57 10.63}
    foreach {x riser} {4.0 3.745 5.53 5.275 7.06 6.805} { link $input $x $riser }
    cut via2 8.59 $input
    cut via3 8.59 $input
    rect m3 8.34 [expr {$input - 0.15}] 8.84 [expr {$input + 0.15}]
    set strap [strap_y 3 $input 0]
    stack 10.375 $strap 2 4
    vwire m4 10.375 $strap 3.4
    hwire m3 3.4 2.725 10.375
    foreach x {2.725 9.865 10.375} { cut via3 $x 3.4 }
    vwire m4 2.725 3.4 $top
    set pin(div2q_converter,en) [list 2.725 $top]
    tap_ring p -2.9 -4.25 11.9 -12.3

    # gate risers from the pmos straps to the nmos straps
    foreach {x w_p w_n} {4.255 2.5 2.5 5.785 2.5 2.5 7.315 2.5 2.5 8.845 3 1.5} {
        vwire m2 $x [strap_y $w_p 0 0] [strap_y $w_n $input 1]
    }

    # supplies
    stack 4.5 2.8 1 4
    vwire m4 4.5 2.8 $top
    set pin(div2q_converter,vdd) [list 4.5 $top]
    stack -2.9 -5.0 1 4
    vwire m4 -2.9 -5.0 $top
    set pin(div2q_converter,vss) [list -2.9 $top]

    # risers inside the block
    vwire m4 -0.9 0 [expr {$input + 0.55}]
    vwire m4 3.745 0 $input
    vwire m4 5.275 0 $input
    vwire m4 6.805 0 $input

    # tracks between the rings: mida1, gate1, midb1, gate2 and mida2
    hwire m3 -2.2 3.745 9.6
    cut via3 3.745 -2.2
    cut via2 5.785 -2.2
    cut via3 9.6 -2.2
    link -2.8 4.255 4.5
    jog -3.4 5.275 6.04
    link -4.0 7.315 7.7
    hwire m3 -4.6 6.805 11.0
    cut via3 6.805 -4.6
    cut via2 8.845 -4.6
    cut via3 11.0 -4.6

    # coupling capacitors below the block, each with its bottom plate to the left
    set first -18.2
    set second -27.0
    lassign [mim_side xcouple1 6 1.8 $first right] gate1_x amp_x
    lassign [mim_side xcouple2 6 1.8 $second right] gate2_x midb1_x
    vwire m4 0.9 0 -12.9
    jog -12.9 0.9 $amp_x
    vwire m4 $amp_x -12.9 $first
    vwire m4 4.5 -2.8 -13.5
    jog -13.5 4.5 $gate1_x
    vwire m4 $gate1_x -13.5 $first
    vwire m4 6.04 -3.4 -22.9
    jog -22.9 6.04 $midb1_x
    vwire m4 $midb1_x -22.9 $second
    vwire m4 7.7 -4.0 -22.3
    jog -22.3 7.7 $gate2_x
    vwire m4 $gate2_x -22.3 $second

    # feedback resistors beside them, gate at the top and the inverter output at the bottom
    set low1 [hanging_res xfeedback1 0.5 39 9.6 -13.5]
    hwire m3 -13.5 4.5 9.6
    cut via2 9.6 -13.5
    stack 9.6 $low1 2 4
    vwire m4 9.6 $low1 -2.2
    set low2 [hanging_res xfeedback2 0.5 39 11.0 -14.1]
    hwire m3 -14.1 7.7 11.0
    cut via3 7.7 -14.1
    cut via2 11.0 -14.1
    stack 11.0 $low2 2 4
    vwire m4 11.0 $low2 -4.6

    set bottom [expr {$low2 - 1.0}]
    vwire m4 8.59 -0.6 $bottom
    set pin(div2q_converter,out) [list 8.59 $bottom]

    select top cell
    set bbox(div2q_converter) [box values]
    select clear
}

proc bias {} {
    global top right
    start div2q_bias
    mos xenbn nmos 0.3 1 enb en vss vss
    mos xref nmos 0.2 1 ib ib vss vss
    mos xpassn nmos 1 1 bias en ib vss
    mos xoff nmos 0.5 1 bias enb vss vss
    row upper
    mos xenbp pmos 0.6 1 enb en vdd vdd
    mos xpassp pmos 1 1 bias enb ib vdd
    draw_rows {vss en ib bias enb bias ib en vdd} {vss vdd bias en ib} 0.8
    mim xdecouple 10 [expr {$right - 2}] [expr {$top + 7.5}] bias vss
    finish div2q_bias
}

half
converter
bias

# Top: the master and the slave mirrored about x = 0 with their rows at the centre, a channel
# of metal5 buses below them and the four converters below that in one row, the i converters
# left of the centre and the q converters right of it; the bias cell, turned upside down, ends
# the converter row on the left. The outputs leave at the top through the latches, the
# converter outputs at the bottom.
load div2q

# Each copy arrives alone far below, since Magic refuses one on top of another, and is renamed
# at once, so the next one is ${cell}_0 again.
set arrivals 0

# turn: 0 as drawn, 1 mirrored in x, 2 upside down; (x, y) is where the cell's origin lands
proc put {cell name x y turn} {
    global bbox arrivals place_of
    lassign $bbox($cell) x0 y0 x1 y1
    incr arrivals
    box values 0 [expr {-1000 * $arrivals}]um 0 0
    getcell $cell
    select cell ${cell}_0
    identify $name
    switch $turn {
        0 { move to [q [expr {$x + $x0}]]um [q [expr {$y + $y0}]]um }
        1 { sideways; move to [q [expr {$x - $x1}]]um [q [expr {$y + $y0}]]um }
        2 { upsidedown; move to [q [expr {$x + $x0}]]um [q [expr {$y - $y1}]]um }
    }
    select clear
    set place_of($name) [list $cell $x $y $turn]
}

proc pin_at {name net} {
    global pin place_of
    lassign $place_of($name) cell x y turn
    lassign $pin($cell,$net) px py
    switch $turn {
        0 { return [list [expr {$x + $px}] [expr {$y + $py}]] }
        1 { return [list [expr {$x - $px}] [expr {$y + $py}]] }
        2 { return [list [expr {$x + $px}] [expr {$y - $py}]] }
    }
}

proc tag {net layer x y} {
    box values [q [expr {$x - 0.05}]]um [q [expr {$y - 0.05}]]um [q [expr {$x + 0.05}]]um [q [expr {$y + 0.05}]]um
    label $net c $layer
}

lassign $bbox(div2q_half) hx0 hy0 hx1 hy1
lassign $bbox(div2q_bias) bx0 by0 bx1 by1
lassign $bbox(div2q_converter) cx0 cy0 cx1 cy1

# converters, each one's input pins centred on its place
set pitch [expr {$cx1 - $cx0 + 1.0}]
set converters {
    xconv0 i ib_ ck0
    xconv180 ib_ i ck180
    xconv90 q qb ck90
    xconv270 qb q ck270
}

# Buses: the supplies and the bias run twice, once below the outputs for the converters and
# once above them for the latches, and the two copies are joined at both ends.
set buses {en vss vdd bias i q ib_ qb bias vdd vss}
set bus_pitch 2.0
set y [expr {[lindex $pin(div2q_converter,inp) 1] + 1.5}]
set bus_y {}
foreach net $buses {
    lappend bus_y $y
    set y [expr {$y + $bus_pitch}]
}
proc bus_level {net side} {
    global buses bus_y
    set reached {}
    foreach bus $buses level $bus_y { if {$bus eq $net} { lappend reached $level } }
    return [expr {$side eq "down" ? [tcl::mathfunc::max {*}$reached] : [tcl::mathfunc::min {*}$reached]}]
}

# A latch's drop runs down to its bus and a converter's up to its own, so two of them meet only
# where the latch's bus lies below the converter's. The converter row is moved by the least that
# keeps every such pair 0.6 um apart.
set gap 0.6
array set latch_net {vss vss vdd vdd bias bias d i db ib_ q q qb qb}
set taken {}
foreach flip {-1 1} {
    foreach port {vss vdd bias d db q qb} {
        lappend taken [expr {$flip * ($gap - $hx0 + [lindex $pin(div2q_half,$port) 0])}] \
            [bus_level $latch_net($port) down]
    }
}
array set converter_net {vss vss vdd vdd bias bias en en inp i inn ib_}
for {set step 0} {$step < 400} {incr step} {
    set shift [expr {($step % 2 ? 1 : -1) * ($step / 2) * 0.05}]
    set clear 1
    for {set index 0} {$index < 4} {incr index} {
        foreach port {vss vdd bias en inp inn} {
            set x [expr {($index - 1.5) * $pitch + $shift + [lindex $pin(div2q_converter,$port) 0]}]
            set converter_reach [bus_level $converter_net($port) up]
            if {$port in {inp inn}} { set converter_reach [bus_level qb up] }
            foreach {other level} $taken {
                if {abs($other - $x) < 0.6 && $level <= $converter_reach + 0.5} { set clear 0 }
            }
        }
    }
    if {$clear} { break }
}
if {!$clear} { error "no place for the converter row" }
set index 0
foreach {name input_p input_n output} $converters {
    put div2q_converter $name [expr {($index - 1.5) * $pitch + $shift}] 0 0
    incr index
}
set bias_right [expr {-1.5 * $pitch + $shift + $cx0 - 1.0}]
put div2q_bias xbias [expr {$bias_right - $bx1}] [expr {$cy1 - 1.0 + $by0}] 2

set upper [expr {$y - $bus_pitch + 1.5 - [lindex $pin(div2q_half,q) 1]}]
put div2q_half xmaster [expr {-$gap + $hx0}] $upper 1
put div2q_half xslave [expr {$gap - $hx0}] $upper 0
set top_edge [expr {$upper + $hy1}]
set bottom_edge $cy0
set left_edge [expr {$bias_right - ($bx1 - $bx0)}]

# each drop: x, y, net and whether it runs down to its bus or up
set drops {}
foreach {name net_map} {
    xmaster {vss vss vdd vdd bias bias d qb db q q i qb ib_}
    xslave {vss vss vdd vdd bias bias d i db ib_ q q qb qb}
} {
    foreach {port net} $net_map { lappend drops [list {*}[pin_at $name $port] $net down] }
}
foreach {name input_p input_n output} $converters {
    foreach port {vss vdd bias en inp inn} net [list vss vdd bias en $input_p $input_n] {
        lappend drops [list {*}[pin_at $name $port] $net up]
    }
}
foreach port {vss vdd bias en} { lappend drops [list {*}[pin_at xbias $port] $port up] }
set runs {}
foreach drop $drops {
    lassign $drop x y net side
    set far [bus_level $net $side]
    foreach run $runs {
        lassign $run other low high other_net
        if {$other_net ne $net && abs($other - $x) < 0.5 && min($y, $far) < $high + 0.4 && max($y, $far) > $low - 0.4} {
            error "the drops of $net and $other_net meet at x = $x"
        }
    }
    lappend runs [list $x [expr {min($y, $far)}] [expr {max($y, $far)}] $net]
}
foreach drop $drops {
    lassign $drop x y net side
    lappend span($net) $x
    vwire m4 $x $y [bus_level $net $side]
    square via4 $x [bus_level $net $side] 0.1
}

# the four outputs share one length; vdd, vss and en run on to the left edge for their labels
set outputs [concat $span(i) $span(ib_) $span(q) $span(qb)]
set longest 0
foreach net {i ib_ q qb} {
    set span($net) [list [tcl::mathfunc::min {*}$span($net)] [tcl::mathfunc::max {*}$span($net)]]
    set longest [expr {max($longest, [lindex $span($net) 1] - [lindex $span($net) 0])}]
}

# every output bus is lengthened at its converter end to the longest one's length
foreach net {i ib_} { lset span($net) 0 [expr {[lindex $span($net) 1] - $longest}] }
foreach net {q qb} { lset span($net) 1 [expr {[lindex $span($net) 0] + $longest}] }
set outputs [concat $span(i) $span(ib_) $span(q) $span(qb)]
foreach net {vdd vss en} { lappend span($net) [expr {$left_edge + 0.3}] }
set ends [concat $span(vss) $span(vdd) $span(bias) $outputs]
set ends [list [expr {[tcl::mathfunc::min {*}$ends] - 0.7}] [expr {[tcl::mathfunc::max {*}$ends] + 0.7}]]
foreach net {vss vdd bias} offset {0 0.6 1.2} {
    set level_low [bus_level $net up]
    set level_high [bus_level $net down]
    foreach x [list [expr {[lindex $ends 0] - $offset}] [expr {[lindex $ends 1] + $offset}]] {
        vwire m4 $x $level_low $level_high
        square via4 $x $level_low 0.1
        square via4 $x $level_high 0.1
        lappend span($net) $x
    }
}
foreach net $buses level $bus_y {
    set half [expr {$net in {i ib_ q qb} ? 0.15 : 0.2}]
    rect m5 [expr {[tcl::mathfunc::min {*}$span($net)] - $half}] [expr {$level - $half}] \
        [expr {[tcl::mathfunc::max {*}$span($net)] + $half}] [expr {$level + $half}]
}
foreach net {vdd vss en} {
    tag $net m5 [expr {$left_edge + 0.3}] [lindex $bus_y [lsearch $buses $net]]
}

# labels at the edges
foreach {name port net} {xmaster q_out i xmaster qb_out ib_ xslave q_out q xslave qb_out qb xmaster ck ckp xslave ck ckn} {
    lassign [pin_at $name $port] x y
    tag $net m4 $x $y
}
foreach {name input_p input_n output} $converters {
    lassign [pin_at $name out] x y
    tag $output m4 $x [expr {$y + 0.1}]
}
lassign [pin_at xbias ib] x y
vwire m4 $x $y $top_edge
tag ib m4 $x $top_edge

writeall force
gds write div2q.gds
quit -noprompt
