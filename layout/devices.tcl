# ZINWA device procedures

# Coordinates are in Magic's internal units of 5 nm, so every edge stays on grid.
proc um {value} { return [format %.3fum [expr {$value / 200.0}]] }

proc paint_rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc centred {layer x y w h} {
    paint_rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] \
        [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# Read the rectangles of a generated cell, by layer
proc cell_rects {def} {
    set rects [dict create]
    set layer ""
    set scale 2
    set channel [open $def.mag]
    foreach line [split [read $channel] \n] {
        regexp {^magscale (\d+) (\d+)} $line -> numerator denominator
        if {[info exists denominator]} { set scale [expr {2 * $numerator / $denominator}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set rects bbox [list [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]]
        }
    }
    close $channel
    return $rects
}

# Place a kit device with its lower left corner at x, y
proc generate {name kind x y parameters} {
    set p [sky130::${kind}_defaults]
    foreach {key value} $parameters { dict set p $key $value }
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$kind $name {*}$p
    set def [instance list celldef $name]

    # The generator reuses one cell for equal parameters, and writes it once
    if {![file exists $def.mag]} { writeall force $def }
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    select clear

    # shift cell coordinates to the placement
    set rects [cell_rects $def]
    set xs {}
    set ys {}
    dict for {layer list} $rects {
        if {$layer eq "checkpaint"} continue
        if {[dict exists $rects bbox] && $layer ne "bbox"} continue
        foreach r $list { lappend xs [lindex $r 0] [lindex $r 2]; lappend ys [lindex $r 1] [lindex $r 3] }
    }
    set dx [expr {$bx1 - [tcl::mathfunc::min {*}$xs]}]
    set dy [expr {$by1 - [tcl::mathfunc::min {*}$ys]}]
    set placed [dict create]
    dict for {layer list} $rects {
        foreach r $list {
            lassign $r x1 y1 x2 y2
            dict lappend placed $layer [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    return [list $placed $bx1 $by1 $bx2 $by2]
}

# Via stacks, centred at x, y
proc via1 {x y} {
    centred metal1 $x $y 52 64
    centred metal2 $x $y 52 64
    centred via1 $x $y 52 52
}
proc via2 {x y} {
    centred metal2 $x $y 74 74
    centred metal3 $x $y 66 66
    centred via2 $x $y 56 56
}
proc via3 {x y} {
    centred metal3 $x $y 76 76
    centred metal4 $x $y 66 66
    centred via3 $x $y 64 64
}

# Pins, as net name and point on metal2 or metal3, collected by row
set pins [dict create]
proc pin {row net x y layer} {
    global pins
    if {$layer eq "metal1"} {
        via1 $x $y
        centred metal2 $x $y 74 74
    }
    if {$layer ne "metal3"} { via2 $x $y }
    dict lappend pins $row [list $net $x $y]
}

# MOS device with its fingers strapped
# Alternate diffusion stripes join on two metal2 bars, the gate contacts on
# metal1 bars above and below, joined on the left. The pins are the gate bar
# (top), source bar (left end) and drain bar (right end). With dummies set, that
# many extra fingers at each end have gate and both stripes on the source.
proc mos {row name kind x y w l nf gate drain source {dummies 0}} {
    if {$dummies && $nf % 2} { error "$name: dummy fingers need an even finger count" }
    set rows [generate $name $kind $x $y [list w $w l $l nf [expr {$nf + 2 * $dummies}] \
        guard 0 viasrc 100 viadrn 100 viagate 100]]
    lassign $rows rects bx1 by1 bx2 by2
    set contacts [expr {[string match *nfet* $kind] ? "ndiffc" : "pdiffc"}]
    set stripes [lsort -real -index 0 [lmap r [dict get $rects $contacts] {
        lassign $r x1 y1 x2 y2
        list [expr {($x1 + $x2) / 2}] $y1 $y2
    }]]
    lassign [lindex $stripes 0] first low high
    set middle [expr {($low + $high) / 2}]
    set count [llength $stripes]
    set inner [lindex $stripes $dummies 0]
    set outer [lindex $stripes end-$dummies 0]

    # gate bars over the contact rows
    set top {}
    set bottom {}
    set spare {}
    foreach r [dict get $rects polycont] {
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        if {$xc < $inner || $xc > $outer} {
            lappend spare $r
        } elseif {$y1 > $middle} {
            lappend top $r
        } else {
            lappend bottom $r
        }
    }
    set left [expr {$first - 26 - 28 - 46}]
    set xg [expr {($first + [lindex $stripes end 0]) / 2}]
    set bars {}
    foreach group [list $top $bottom] side {1 -1} {
        if {![llength $group]} continue
        set x2 [tcl::mathfunc::max {*}[lmap r $group {lindex $r 2}]]
        lassign [lindex $group 0] -> y1 -> y2
        set end [expr {$x2 + 12}]

        # Run the top bar on under the gate pin, which lies right of the last
        # top contact of a two-finger device with dummies.
        if {$side > 0} { set end [expr {max($end, $xg + 26)}] }

        # A bar that would cross a dummy contact moves out by a contact row and
        # a metal1 space, with stubs back to the gate contacts.
        set shift 0
        foreach r $spare {
            if {[lindex $r 0] < $end && ([lindex $r 1] > $middle) == ($side > 0)} {
                set shift [expr {76 * $side}]
            }
        }
        set b1 [expr {$y1 - 6 + $shift}]
        set b2 [expr {$y2 + 6 + $shift}]
        paint_rect metal1 $left $b1 $end $b2
        if {$shift} {
            foreach r $group {
                lassign $r cx1 cy1 cx2 cy2
                paint_rect metal1 [expr {$cx1 - 12}] [expr {min($b1, $cy1 - 6)}] \
                    [expr {$cx2 + 12}] [expr {max($b2, $cy2 + 6)}]
            }
        }
        lappend bars $b1 $b2
    }
    paint_rect metal1 $left [tcl::mathfunc::min {*}$bars] [expr {$left + 46}] \
        [tcl::mathfunc::max {*}$bars]

    # dummy gates to the outer stripe beside them
    foreach r $spare {
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        set index 0
        while {[lindex $stripes $index 0] < $xc} { incr index }
        if {$xc < $inner} { incr index -1 }
        set xs [lindex $stripes $index 0]
        paint_rect metal1 [expr {min($xs - 23, $x1 - 12)}] [expr {$y1 - 6}] \
            [expr {max($xs + 23, $x2 + 12)}] [expr {$y2 + 6}]
        paint_rect metal1 [expr {$xs - 23}] [expr {min($y1 - 6, $high)}] [expr {$xs + 23}] \
            [expr {max($y2 + 6, $low)}]
    }

    # source and drain bars
    if {$count == 2} {
        set ydrain $middle
        set ysource $middle
    } else {
        set ydrain [expr {$middle + ($high - $low) / 4}]
        set ysource [expr {$middle - ($high - $low) / 4}]
    }
    set sources {}
    set drains {}
    foreach s $stripes index [lsearch -all $stripes *] {
        set xc [lindex $s 0]
        set real [expr {$index - $dummies}]
        if {$real < 0 || $real > $nf || $real % 2 == 0} {
            via1 $xc $ysource
            lappend sources $xc
        } else {
            via1 $xc $ydrain
            lappend drains $xc
        }
    }
    set sleft [expr {[lindex $sources 0] - 200}]
    set dright [expr {[lindex $stripes end 0] + 200}]
    paint_rect metal2 $sleft [expr {$ysource - 32}] [expr {[lindex $sources end] + 26}] \
        [expr {$ysource + 32}]
    paint_rect metal2 [expr {[lindex $drains 0] - 26}] [expr {$ydrain - 32}] $dright \
        [expr {$ydrain + 32}]

    # pins
    set gtop [tcl::mathfunc::max {*}$bars]
    paint_rect metal1 [expr {$xg - 26}] [expr {$gtop - 10}] [expr {$xg + 26}] [expr {$gtop + 90}]
    pin $row $gate $xg [expr {$gtop + 60}] metal1
    pin $row $source [expr {$sleft + 37}] $ysource metal2
    pin $row $drain [expr {$dright - 37}] $ydrain metal2
    return [list [expr {$sleft - 10}] $by1 [expr {$dright + 10}] [expr {$gtop + 100}]]
}

# res_high_po segment, drawn upright, 0.35 um wide unless another of the kit's
# widths is named
proc resistor {row name x y l top bottom {device sky130_fd_pr__res_high_po_0p35}} {
    lassign [generate $name $device $x $y [list l $l guard 0]] \
        rects bx1 by1 bx2 by2
    set pads [lsort -integer -index 1 [dict get $rects viali]]
    lassign [lindex $pads 0] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2}]
    set ylow [expr {($y1 + $y2) / 2}]
    lassign [lindex $pads end] x1 y1 x2 y2
    set yhigh [expr {($y1 + $y2) / 2}]
    if {$top ne ""} { pin $row $top $xc $yhigh metal1 }
    if {$bottom ne ""} {
        # the bottom pin stands 0.6 um right of the device, whatever its width
        set xp [expr {$bx2 + 125}]
        paint_rect metal1 [expr {$xc - 25}] [expr {$ylow - 25}] [expr {$xp + 25}] [expr {$ylow + 25}]
        pin $row $bottom $xp $ylow metal1
    }
    return [list $xc $ylow $yhigh $bx2 $by2]
}

# MIM capacitor, top plate first as the kit's subcircuit has it
# Both plates leave on metal4, because metal3 must stay 1.34 um from the
# capacitor. The bottom plate uses the kit's own strip on the right.
proc mim {row name x y w top bottom} {
    lassign [generate $name sky130_fd_pr__cap_mim_m3_1 $x $y [list w $w l $w]] \
        rects bx1 by1 bx2 by2
    set plates [dict get $rects mimcapcontact]
    set ytop [tcl::mathfunc::max {*}[lmap r $plates {lindex $r 3}]]
    set xleft [tcl::mathfunc::min {*}[lmap r $plates {lindex $r 0}]]
    set edge [tcl::mathfunc::max {*}[lmap r [dict get $rects metal3] {lindex $r 3}]]
    set strip [lindex [lsort -integer -index 2 [dict get $rects metal4]] end]
    set landing [expr {$edge + 400}]
    set xt [expr {$xleft + 300}]
    paint_rect metal4 [expr {$xt - 40}] [expr {$ytop - 100}] [expr {$xt + 40}] [expr {$landing + 40}]
    via3 $xt $landing
    pin $row $top $xt $landing metal3
    lassign $strip sx1 sy1 sx2 sy2
    set xb [expr {($sx1 + $sx2) / 2}]
    paint_rect metal4 [expr {$xb - 40}] $sy2 [expr {$xb + 40}] [expr {$landing + 40}]
    via3 $xb $landing
    pin $row $bottom $xb $landing metal3
    return [list $bx2 [expr {$landing + 100}]]
}

# Channel above a row, one metal2 track for each net, joined to the pins on metal3
set tracks [dict create]
proc channel {row base order} {
    global pins tracks
    set index 0
    foreach net $order {
        set y [expr {$base + 120 * $index}]
        set xs {}
        foreach p [dict get $pins $row] {
            lassign $p name x py
            if {$name ne $net} continue
            paint_rect metal3 [expr {$x - 33}] $py [expr {$x + 33}] $y
            via2 $x $y
            lappend xs $x
        }
        # LVS reports the open that a net without a pin leaves
        if {![llength $xs]} {
            puts "$::cell: net $net has no pin in row $row"
            continue
        }
        dict lappend tracks $net [list $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        incr index
    }
    foreach p [dict get $pins $row] {
        if {[lindex $p 0] ni $order} { error "pin of [lindex $p 0] in row $row has no track" }
    }
    return [expr {$base + 120 * $index}]
}

# Spine of metal3 trunks on the right, one for each net that spans channels
# The first nets named take the first columns.
proc spine {x0 first ports probes} {
    global tracks
    set column 0
    set nets [dict keys $tracks]
    set order [concat [lmap net $first {expr {$net in $nets ? $net : [continue]}}] \
        [lmap net $nets {expr {$net in $first ? [continue] : $net}}]]
    foreach net $order {
        set list [dict get $tracks $net]
        set port [expr {$net in $ports || $net in $probes}]
        if {[llength $list] == 1} {
            # A net within one channel stays there, and a port is labelled on
            # its track, so the RF drains run no long wires beside the gates.
            lassign [lindex $list 0] y x1 x2
            paint_rect metal2 [expr {$x1 - 37}] [expr {$y - 37}] [expr {$x2 + 37}] [expr {$y + 37}]
            if {$port} {
                box [um [expr {$x1 - 37}]] [um [expr {$y - 37}]] [um [expr {$x1 + 37}]] [um [expr {$y + 37}]]
                label $net c metal2
                if {$net in $ports} { port make }
            }
            continue
        }
        set x [expr {$x0 + 140 * $column}]
        set ys {}
        foreach t $list {
            lassign $t y x1 x2
            paint_rect metal2 [expr {$x1 - 37}] [expr {$y - 37}] [expr {$x + 37}] [expr {$y + 37}]
            via2 $x $y
            lappend ys $y
        }
        paint_rect metal3 [expr {$x - 33}] [tcl::mathfunc::min {*}$ys] [expr {$x + 33}] \
            [expr {max([tcl::mathfunc::max {*}$ys], [lindex $ys 0] + 400)}]
        if {$port} {
            set y [lindex $ys 0]
            box [um [expr {$x - 33}]] [um [expr {$y - 33}]] [um [expr {$x + 33}]] [um [expr {$y + 33}]]
            label $net c metal3
            if {$net in $ports} { port make }
        }
        incr column
    }
}

# Deep n-well tub with its n-well ring and p-well taps
proc tub {row x1 y1 x2 y2 pw dnw} {
    paint_rect dnwell $x1 $y1 $x2 $y2
    paint_rect nwell [expr {$x1 - 80}] [expr {$y1 - 80}] [expr {$x2 + 80}] [expr {$y1 + 320}]
    paint_rect nwell [expr {$x1 - 80}] [expr {$y2 - 320}] [expr {$x2 + 80}] [expr {$y2 + 80}]
    paint_rect nwell [expr {$x1 - 80}] [expr {$y1 - 80}] [expr {$x1 + 320}] [expr {$y2 + 80}]
    paint_rect nwell [expr {$x2 - 320}] [expr {$y1 - 80}] [expr {$x2 + 80}] [expr {$y2 + 80}]
    paint_rect pwell [expr {$x1 + 320}] [expr {$y1 + 320}] [expr {$x2 - 320}] [expr {$y2 - 320}]

    # n-well tap along the top of the ring
    set yn [expr {$y2 - 120}]
    paint_rect nsd [expr {$x1 + 200}] [expr {$yn - 50}] [expr {$x2 - 200}] [expr {$yn + 50}]
    paint_rect locali [expr {$x1 + 214}] [expr {$yn - 17}] [expr {$x2 - 214}] [expr {$yn + 17}]
    paint_rect nsc [expr {$x1 + 230}] [expr {$yn - 17}] [expr {$x2 - 230}] [expr {$yn + 17}]
    paint_rect viali [expr {$x1 + 230}] [expr {$yn - 17}] [expr {$x2 - 230}] [expr {$yn + 17}]
    paint_rect metal1 [expr {$x1 + 224}] [expr {$yn - 29}] [expr {$x2 - 224}] [expr {$yn + 29}]
    pin $row $dnw [expr {$x2 - 400}] $yn metal1

    # p-well tap along the bottom, inside the ring
    set yp [expr {$y1 + 480}]
    paint_rect psd [expr {$x1 + 400}] [expr {$yp - 50}] [expr {$x2 - 400}] [expr {$yp + 50}]
    paint_rect locali [expr {$x1 + 414}] [expr {$yp - 17}] [expr {$x2 - 414}] [expr {$yp + 17}]
    paint_rect psc [expr {$x1 + 430}] [expr {$yp - 17}] [expr {$x2 - 430}] [expr {$yp + 17}]
    paint_rect viali [expr {$x1 + 430}] [expr {$yp - 17}] [expr {$x2 - 430}] [expr {$yp + 17}]
    paint_rect metal1 [expr {$x1 + 424}] [expr {$yp - 29}] [expr {$x2 - 424}] [expr {$yp + 29}]
    pin $row $pw [expr {$x2 - 570}] $yp metal1
}

# Substrate or n-well tap strip, tied to a net
proc tap {row kind x1 x2 y net} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    paint_rect $diff $x1 [expr {$y - 50}] $x2 [expr {$y + 50}]
    paint_rect locali [expr {$x1 + 14}] [expr {$y - 17}] [expr {$x2 - 14}] [expr {$y + 17}]
    paint_rect $contact [expr {$x1 + 30}] [expr {$y - 17}] [expr {$x2 - 30}] [expr {$y + 17}]
    paint_rect viali [expr {$x1 + 30}] [expr {$y - 17}] [expr {$x2 - 30}] [expr {$y + 17}]
    paint_rect metal1 [expr {$x1 + 24}] [expr {$y - 29}] [expr {$x2 - 24}] [expr {$y + 29}]
    pin $row $net [expr {$x2 - 60}] $y metal1
}

# Kit devices that rows name
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# Place a row of MOS devices from x, returning the right edge and the top
proc mos_row {row x y devices} {
    set top $y
    foreach device $devices {
        lassign $device name kind w l nf gate drain source dummies
        if {$dummies eq ""} { set dummies 0 }
        lassign [mos $row $name [set ::$kind] [expr {$x + 200}] $y $w $l $nf $gate $drain \
            $source $dummies] x1 y1 x2 y2
        set x [expr {$x2 + 80}]
        set top [expr {max($top, $y2)}]
    }
    return [list $x $top]
}
