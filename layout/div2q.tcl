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
proc fet {name type w nf x y {over 0}} {
    global gate_contact
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l 0.13 nf $nf guard 0 topc 0 botc 1 \
        conn_gates 1 doports 0 gate_to_polycont $gate_contact
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set shift [expr {($y1 - $y0) / 2.0 - $w / 2.0 - 0.18}]
    set origin [expr {$over ? $y + $shift : $y - $shift}]
    move to [q [expr {$x - ($x1 - $x0) / 2.0}]]um [q [expr {$origin - ($y1 - $y0) / 2.0}]]um
    if {$over} { upsidedown }
    select clear
}

proc strap_y {w y over} {
    global gate_contact
    return [expr {$over ? $y + $w / 2.0 + $gate_contact : $y - $w / 2.0 - $gate_contact}]
}

proc hwire {layer y x0 x1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    rect $layer [expr {$x0 - 0.1}] [expr {$y - 0.1}] [expr {$x1 + 0.1}] [expr {$y + 0.1}]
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
    set ring 5.4

    foreach {y p n gate_p gate_n tail tail_x} [list $input xdatap xdatan d db track 1.02 \
            $cross xholdp xholdn q qb hold -1.02] {
        fet ${p}0 nmos 3 2 -1.53 $y 1
        fet ${n}0 nmos 3 2 -0.51 $y
        fet ${n}1 nmos 3 2 0.51 $y
        fet ${p}1 nmos 3 2 1.53 $y 1
        fet ${p}_dummy0 nmos 3 2 -3.06 $y
        fet ${p}_dummy1 nmos 3 2 3.06 $y
        dummy_tie 3 2 -3.06 $y -$ring
        dummy_tie 3 2 3.06 $y $ring
        track3 [expr {$y - 0.8}] {-2.04 -1.02 0 1.02 2.04}
        track3 $y {-0.51 0.51}
        track3 [expr {$y + 0.8}] {-1.53 1.53}
        cut via3 $tail_x [expr {$y - 0.8}]
        vwire m4 $tail_x [expr {$y - 0.8}] 0.45
        cut via3 $tail_x 0.45
        cut via3 -0.3 $y
        cut via3 0.3 [expr {$y + 0.8}]
    }

    # gates: d above the input pair, db below it; q above the cross pair, qb below it
    set strap [strap_y 3 $input 1]
    foreach x {-1.275 1.275} { cut via2 $x $strap }
    hwire m3 $strap -1.275 1.275
    hwire m3 $strap -1.53 -1.275
    cut via3 -1.53 $strap
    vwire m4 -1.53 $strap $bottom
    set pin(div2q_half,d) [list -1.53 $bottom]

    set strap [strap_y 3 $input 0]
    cut via2 0.765 $strap
    hwire m3 $strap 0.765 1.53
    cut via3 1.53 $strap
    vwire m4 1.53 $strap $bottom
    set pin(div2q_half,db) [list 1.53 $bottom]

    set strap [strap_y 3 $cross 1]
    foreach x {-1.275 1.275} { cut via2 $x $strap }
    hwire m3 $strap -1.275 1.275
    cut via3 -0.3 $strap

    set strap [strap_y 3 $cross 0]
    cut via2 0.255 $strap
    cut via3 0.3 $strap
    rect m3 0.08 [expr {$strap - 0.2}] 0.48 [expr {$strap + 0.2}]

    # tails, the hold tail turned over so that the two gate straps do not meet
    fet xhold nmos 2 6 -1.53 0 1
    fet xtrack nmos 2 6 1.53 0
    fet tail_dummy0 nmos 2 2 -4.08 0
    fet tail_dummy1 nmos 2 2 4.08 0
    dummy_tie 2 2 -4.08 0 -4.08
    dummy_tie 2 2 4.08 0 4.08
    track3 0.45 {-2.55 -1.53 -0.51}
    track3 0.45 {0.51 1.53 2.55}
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
    hwire m3 12.3 -1.6 -0.3
    hwire m3 12.3 0.3 1.6
    cut via3 -0.3 12.3
    cut via3 0.3 12.3
    vwire m4 -0.3 12.3 $bottom
    vwire m4 0.3 12.3 $bottom
    set pin(div2q_half,q) [list -0.3 $bottom]
    set pin(div2q_half,qb) [list 0.3 $bottom]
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
    vwire m4 $top_x 5.0 $bottom
    set pin(div2q_half,ck) [list $top_x $bottom]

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

proc converter {} {
    global top right
    start div2q_converter
    mos dummy0 nmos 2 1 vss vss vss vss
    mos xinp0 nmos 2 1 mirror inp tail vss
    mos xinn0 nmos 2 1 amp inn tail vss
    mos xinn1 nmos 2 1 amp inn tail vss
    mos xinp1 nmos 2 1 mirror inp tail vss
    mos dummy1 nmos 2 1 vss vss vss vss
    mos xtail nmos 2.5 2 tail bias vss vss
    mos xfoot nmos 6 1 foot en vss vss
    mos xinv1an nmos 2.5 1 mida1 gate1 foot vss
    mos xinv1bn nmos 2.5 1 midb1 mida1 vss vss
    mos xinv2an nmos 2.5 1 mida2 gate2 foot vss
    mos xinv2bn nmos 1.5 2 out mida2 vss vss
    row upper
    mos xmirror pmos 4 2 mirror mirror vdd vdd
    mos xsource pmos 4 2 amp mirror vdd vdd
    mos xpark1 pmos 0.3 1 mida1 en vdd vdd
    mos xinv1ap pmos 5 1 mida1 gate1 vdd vdd
    mos xinv1bp pmos 5 1 midb1 mida1 vdd vdd
    mos xpark2 pmos 0.3 1 mida2 en vdd vdd
    mos xinv2ap pmos 5 1 mida2 gate2 vdd vdd
    mos xinv2bp pmos 3 2 out mida2 vdd vdd
    draw_rows {inp vss inn bias tail foot mirror amp en gate1 mida1 midb1 gate2 mida2 out
        mida2 gate2 midb1 mida1 gate1 en amp mirror vdd} {vss inp vdd inn bias en out} 0.8

    # the passives hang below the rows, so that the channel and its ports lie near the buses
    mim xcouple1 6 [expr {$right - 28}] -5.0 amp gate1
    mim xcouple2 6 [expr {$right - 17}] -5.0 midb1 gate2
    long_res xfeedback1 0.5 39 [expr {$right - 8}] -41.5 mida1 gate1
    long_res xfeedback2 0.5 39 [expr {$right - 5}] -41.5 mida2 gate2
    finish div2q_converter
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

# top: the master and the slave mirrored about x = 0 with the bias between them, four identical
# converters below, and between them the buses on metal5, each signal with vss on both sides
load div2q

# Each copy arrives alone far below, since Magic refuses one on top of another, and is renamed
# at once, so the next one is ${cell}_0 again.
set arrivals 0

proc put {cell name x y flip} {
    global bbox arrivals
    lassign $bbox($cell) x0 y0 x1 y1
    incr arrivals
    box values 0 [expr {-1000 * $arrivals}]um 0 0
    getcell $cell
    select cell ${cell}_0
    identify $name
    if {$flip} {
        sideways
        move to [q [expr {$x - $x1}]]um [q [expr {$y + $y0}]]um
    } else {
        move to [q [expr {$x + $x0}]]um [q [expr {$y + $y0}]]um
    }
    select clear
}

proc pin_at {cell net x y flip} {
    global pin
    lassign $pin($cell,$net) px py
    return [list [expr {$flip ? $x - $px : $x + $px}] [expr {$y + $py}]]
}

proc tag {net layer x y} {
    box values [q [expr {$x - 0.05}]]um [q [expr {$y - 0.05}]]um [q [expr {$x + 0.05}]]um [q [expr {$y + 0.05}]]um
    label $net c $layer
}

lassign $bbox(div2q_half) hx0 hy0 hx1 hy1
lassign $bbox(div2q_bias) bx0 by0 bx1 by1
lassign $bbox(div2q_converter) cx0 cy0 cx1 cy1
set converter_pitch [expr {$cx1 - $cx0 + 2.0}]

set buses {vss qb vss q vss ib_ vss i vss en bias vdd}
set y [expr {$cy1 + 3.0}]
foreach net $buses {
    lappend bus_y $y
    set y [expr {$y + 1.6}]
}
set upper [expr {$y + 3.0}]

set bias_x [expr {-($bx1 + $bx0) / 2.0}]
set master_x [expr {-($bx1 - $bx0) / 2.0 - 2.0 - $hx1}]
put div2q_half xmaster $master_x $upper 0
put div2q_half xslave [expr {-$master_x}] $upper 1
put div2q_bias xbias $bias_x $upper 0

set drops {}
foreach {name net_map} {
    xmaster {vss vss vdd vdd bias bias ck ckp d qb db q q i qb ib_}
    xslave {vss vss vdd vdd bias bias ck ckn d i db ib_ q q qb qb}
} {
    set flip [expr {$name eq "xslave"}]
    foreach {port net} $net_map {
        lappend drops [list {*}[pin_at div2q_half $port [expr {$flip ? -$master_x : $master_x}] $upper $flip] $net up]
    }
}
foreach {port net} {vss vss vdd vdd bias bias en en ib ib} {
    lappend drops [list {*}[pin_at div2q_bias $port $bias_x $upper 0] $net up]
}
# the converter row is centred, then moved by the least that keeps its drops clear of the others
set taken {}
foreach drop $drops { lappend taken [lindex $drop 0] }
set converters {
    xconv0 i ib_ ck0
    xconv90 q qb ck90
    xconv180 ib_ i ck180
    xconv270 qb q ck270
}
set centred [expr {-2 * $converter_pitch - $cx0 + 1.0}]
for {set step 0} {$step < 400} {incr step} {
    set converter_left [expr {$centred + ($step % 2 ? 1 : -1) * ($step / 2) * 0.25}]
    set clear 1
    for {set index 0} {$index < 4} {incr index} {
        foreach port {vss vdd bias en inp inn out} {
            set x [lindex [pin_at div2q_converter $port [expr {$converter_left + $index * $converter_pitch}] 0 0] 0]
            foreach other $taken { if {abs($other - $x) < 0.6} { set clear 0 } }
        }
    }
    if {$clear} { break }
}
set index 0
foreach {name input_p input_n output} $converters {
    set x [expr {$converter_left + $index * $converter_pitch}]
    put div2q_converter $name $x 0 0
    foreach {port net} [list vss vss vdd vdd bias bias en en inp $input_p inn $input_n out $output] {
        lappend drops [list {*}[pin_at div2q_converter $port $x 0 0] $net down]
    }
    incr index
}

# each drop on metal4 from its cell's track to its bus, or out of the cell to its label
set taken {}
foreach drop $drops {
    lassign $drop x y net side
    foreach other $taken {
        if {abs($other - $x) < 0.45} { error "two drops at x = $x and $other" }
    }
    lappend taken $x
}
foreach drop $drops {
    lassign $drop x y net side
    set reached {}
    foreach bus $buses level $bus_y {
        if {$bus eq $net} { lappend reached $level }
    }
    if {$reached eq {}} {
        set end [expr {$side eq "up" ? $upper + $hy1 + 1.0 : $cy0 - 2.0}]
        vwire m4 $x $y $end
        tag $net m4 $x $end
        continue
    }
    lappend span($net) $x
    set far [expr {$side eq "up" ? [tcl::mathfunc::min {*}$reached] : [tcl::mathfunc::max {*}$reached]}]
    vwire m4 $x $y $far
    foreach level $reached { square via4 $x $level 0.1 }
}

# the four outputs and their shields share one length; the shields join at both ends
set signals [concat $span(i) $span(ib_) $span(q) $span(qb) $span(vss)]
set left [expr {[tcl::mathfunc::min {*}$signals] - 0.7}]
set right [expr {[tcl::mathfunc::max {*}$signals] + 0.7}]
foreach x [list $left $right] {
    vwire m4 $x [lindex $bus_y 0] [lindex $bus_y 8]
    foreach net $buses level $bus_y {
        if {$net eq "vss"} { square via4 $x $level 0.1 }
    }
}
foreach net $buses level $bus_y {
    set ends [expr {$net in {i ib_ q qb vss} ? [list $left $right] : $span($net)}]
    rect m5 [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] [expr {$level - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.2}] [expr {$level + 0.2}]
}
foreach net {vss qb q ib_ i en bias vdd} {
    set level [lindex $bus_y [lsearch $buses $net]]
    tag $net m5 [expr {[tcl::mathfunc::min {*}$span($net)]}] $level
}

writeall force
gds write div2q.gds
quit -noprompt
