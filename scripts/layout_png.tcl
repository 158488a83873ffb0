# Picture of the drawn cells
#
# tclsh scripts/layout_png.tcl OUTPUT.png LAYOUT_DIR/CELL ?LAYOUT_DIR/CELL ...?
# Magic's own PNM plot needs a display for its colours, so the .mag files are
# drawn here, layer by layer, from the bottom up. The cells stand side by side
# in the order given, bottom edges aligned, as a floorplan and not a routing.

set usage "usage: tclsh scripts/layout_png.tcl OUTPUT.png LAYOUT_DIR/CELL ?LAYOUT_DIR/CELL ...?"
set cells [lassign $argv output]
if {$output eq "" || ![llength $cells] || [file extension $output] ne ".png"} {
    puts stderr $usage
    exit 1
}
set width 1200
set colours {
    dnwell {200 200 200} nwell {235 220 170} pwell {215 235 215}
    ndiff {60 170 60} pdiff {190 150 50} nsd {60 170 60} psd {190 150 50}
    poly {200 40 40} ppolyres {230 120 120} locali {110 90 160}
    metal1 {70 110 220} metal2 {200 60 200} metal3 {40 190 190}
    mimcap {120 120 120} metal4 {90 90 90}
}

# Read one cell, its rectangles in 5 nm units and its subcells
proc read_cell {def} {
    global folder
    set file [file join $folder $def.mag]
    if {![file exists $file]} {
        puts stderr "layout_png: $file is missing"
        exit 1
    }
    set channel [open $file]
    set scale 2
    set layer ""
    set rects {}
    set uses {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {2 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^use (\S+)} $line -> child]} {
            set layer ""
        } elseif {[regexp {^transform (.*)$} $line -> transform]} {
            lassign $transform a b c d e f
            lappend uses $child [list $a $b [expr {$c * $scale}] $d $e [expr {$f * $scale}]]
        } elseif {$layer ne "" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]
        }
    }
    close $channel
    return [list $rects $uses]
}

# Flatten the hierarchy into one list per layer
proc flatten {def transform} {
    global shapes
    lassign [read_cell $def] rects uses
    lassign $transform a b c d e f
    foreach {layer x1 y1 x2 y2} $rects {
        set u1 [expr {$a * $x1 + $b * $y1 + $c}]
        set v1 [expr {$d * $x1 + $e * $y1 + $f}]
        set u2 [expr {$a * $x2 + $b * $y2 + $c}]
        set v2 [expr {$d * $x2 + $e * $y2 + $f}]
        dict lappend shapes $layer [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
            [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
    }
    foreach {child inner} $uses {
        lassign $inner p q r s t w
        flatten $child [list [expr {$a * $p + $b * $s}] [expr {$a * $q + $b * $t}] \
            [expr {$a * $r + $b * $w + $c}] [expr {$d * $p + $e * $s}] \
            [expr {$d * $q + $e * $t}] [expr {$d * $r + $e * $w + $f}]]
    }
}
# Place each cell right of the one before, 20 um apart
proc extent {shapes} {
    set xs {}
    set ys {}
    dict for {layer list} $shapes {
        foreach r $list { lappend xs [lindex $r 0] [lindex $r 2]; lappend ys [lindex $r 1] [lindex $r 3] }
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}
set placed [dict create]
set left 0
foreach path $cells {
    set folder [file dirname $path]
    set cell [file tail $path]
    set shapes [dict create]
    flatten $cell {1 0 0 0 1 0}
    lassign [extent $shapes] x1 y1 x2 y2
    dict for {layer list} $shapes {
        foreach r $list {
            lassign $r u1 v1 u2 v2
            dict lappend placed $layer [list [expr {$u1 - $x1 + $left}] [expr {$v1 - $y1}] \
                [expr {$u2 - $x1 + $left}] [expr {$v2 - $y1}]]
        }
    }
    puts "layout_png: read [dict size $shapes] layers of $cell, [expr {($x2 - $x1) / 200.0}] by [expr {($y2 - $y1) / 200.0}] um"
    set left [expr {$left + $x2 - $x1 + 4000}]
}
set shapes $placed

# Scale the bounding box to the picture
set xs {}
set ys {}
dict for {layer list} $shapes {
    foreach r $list { lappend xs [lindex $r 0] [lindex $r 2]; lappend ys [lindex $r 1] [lindex $r 3] }
}
set x0 [tcl::mathfunc::min {*}$xs]
set y0 [tcl::mathfunc::min {*}$ys]
set step [expr {double([tcl::mathfunc::max {*}$xs] - $x0) / ($width - 1)}]
set height [expr {int(([tcl::mathfunc::max {*}$ys] - $y0) / $step) + 1}]

# Paint each layer, bottom first, on a white page
set blank [string repeat \xff\xff\xff $width]
set rows [lrepeat $height $blank]
dict for {layer colour} $colours {
    if {![dict exists $shapes $layer]} continue
    set pixel [binary format ccc {*}$colour]
    foreach r [dict get $shapes $layer] {
        lassign $r x1 y1 x2 y2
        set c1 [expr {int(($x1 - $x0) / $step)}]
        set c2 [expr {max($c1, int(($x2 - $x0) / $step))}]
        set run [string repeat $pixel [expr {$c2 - $c1 + 1}]]
        for {set y [expr {int(($y1 - $y0) / $step)}]} {$y <= int(($y2 - $y0) / $step)} {incr y} {
            set row [expr {$height - 1 - $y}]
            lset rows $row [string replace [lindex $rows $row] [expr {3 * $c1}] [expr {3 * $c2 + 2}] $run]
        }
    }
}

# Write the PNG, one unfiltered scanline after another
proc chunk {type body} {
    return [binary format I [string length $body]]$type$body[binary format I [zlib crc32 $type$body]]
}
set data ""
foreach row $rows { append data \x00 $row }
set channel [open $output wb]
puts -nonewline $channel "\x89PNG\r\n\x1a\n"
puts -nonewline $channel [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
puts -nonewline $channel [chunk IDAT [zlib compress $data 9]]
puts -nonewline $channel [chunk IEND ""]
close $channel
puts "layout_png: wrote $output, $width x $height"
