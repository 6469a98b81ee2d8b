# ==========================================================================
#  draw.tcl      drawing procedures shared by the core's cell scripts
# ==========================================================================

# Coordinates are in um; Magic runs in internal units of 5 nm (snap internal).

# --------------------------------------------------------------------------
#  Drawing helpers (um in, 5 nm units out)
# --------------------------------------------------------------------------

proc nm {um} { return [expr {int(round($um * 200.0))}] }

proc unit_x {unit which} {
    lassign [dict get $unit bbox] x1 y1 x2 y2
    return [expr {$which eq "left" ? $x1 : $x2}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [nm [expr {min($x1, $x2)}]] [nm [expr {min($y1, $y2)}]] \
        [nm [expr {max($x1, $x2)}]] [nm [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.5}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.5}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Metal patches are painted before the cut, so the cut is never overwritten.
proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.40
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.40
    square metal4 $x $y 0.40
    square via3 $x $y 0.32
}

proc via12 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.38
    square metal3 $x $y 0.40
    square via1 $x $y 0.26
    square via2 $x $y 0.28
}

# --------------------------------------------------------------------------
#  Device placement
# --------------------------------------------------------------------------

# Reads the rectangles of a few layers from a saved device cell, in 5 nm units.
proc mag_rects {file} {
    set rects [dict create]
    set layer ""
    set channel [open $file r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set rects fixed [list $x1 $y1 $x2 $y2]
        }
    }
    close $channel
    return $rects
}

# Places a generated device with the lower-left of its fixed box at (x, y)
# and returns its shapes in the parent's um.
proc place {name device parameters x y} {
    set before [cellname list children $::layout_cell]
    box values [nm $x] [nm $y] [nm $x] [nm $y]
    magic::gencell sky130::$device $name {*}$parameters
    # The generator reuses one cell for equal parameters.
    set key [concat $device $parameters]
    set child ""
    foreach candidate [cellname list children $::layout_cell] {
        if {[lsearch -exact $before $candidate] < 0} { set child $candidate }
    }
    if {$child ne ""} {
        set ::device_cell($key) $child
        writeall force $child
    } elseif {[info exists ::device_cell($key)]} {
        set child $::device_cell($key)
    } else {
        error "no cell generated for $name"
    }
    set raw [mag_rects $child.mag]
    lassign [dict get $raw fixed] fx1 fy1 fx2 fy2
    set ox [expr {$x - $fx1 / 200.0}]
    set oy [expr {$y - $fy1 / 200.0}]
    set shapes [dict create origin [list $ox $oy] \
        bbox [list $x $y [expr {$ox + $fx2 / 200.0}] [expr {$oy + $fy2 / 200.0}]]]
    foreach layer {ndiffc pdiffc polycont xpolycontact metal3 metal4 mimcapcontact} {
        set list {}
        if {[dict exists $raw $layer]} {
            foreach r [dict get $raw $layer] {
                lassign $r x1 y1 x2 y2
                lappend list [list [expr {$ox + $x1 / 200.0}] [expr {$oy + $y1 / 200.0}] \
                    [expr {$ox + $x2 / 200.0}] [expr {$oy + $y2 / 200.0}]]
            }
        }
        dict set shapes $layer [lsort -real -index 0 $list]
    }
    return $shapes
}

# A FET unit. Gate contacts face "top" or "bottom"; the guard ring carries
# metal1 on the other side, which becomes the source and body rail.
proc fet {name device w l nf x y gate} {
    if {$gate eq "top"} {
        set sides {topc 1 botc 0 viagb 90}
    } else {
        set sides {topc 0 botc 1 viagt 90}
    }
    set shapes [place $name sky130_fd_pr__$device \
        [concat [list w $w l $l nf $nf] $sides] $x $y]
    set contacts [concat [dict get $shapes ndiffc] [dict get $shapes pdiffc]]
    set strips {}
    foreach r $contacts {
        lassign $r x1 y1 x2 y2
        lappend strips [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
    }
    dict set shapes strips $strips
    dict set shapes gate $gate
    lassign [lindex $contacts 0] x1 dy1 x2 dy2
    dict set shapes diff [list $dy1 $dy2]
    lassign [dict get $shapes bbox] bx1 by1 bx2 by2
    dict set shapes rail [expr {$gate eq "top" ? $by1 : $by2}]
    set pads {}
    foreach r [dict get $shapes polycont] {
        lassign $r x1 y1 x2 y2
        lappend pads [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] \
            [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]
    }
    dict set shapes pads $pads
    return $shapes
}

# Gate bar over every gate pad, sources (even strips) run to the rail or
# onto a track at ysource, and drains (odd strips) drop a via onto a metal2
# track at height ytrack.
proc strap {unit ytrack {ysource rail}} {
    set pads [dict get $unit pads]
    lassign [lindex $pads 0] px1 py1
    lassign [lindex $pads end] - - px2 py2
    rect metal1 $px1 $py1 $px2 $py2
    set rail [dict get $unit rail]
    set index 0
    foreach strip [dict get $unit strips] {
        lassign $strip xc y1 y2
        if {$index % 2 == 0 && $ysource eq "rail"} {
            rect metal1 [expr {$xc - 0.115}] [expr {min($y1, $rail)}] \
                [expr {$xc + 0.115}] [expr {max($y2, $rail)}]
        } elseif {$index % 2 == 0} {
            via1 $xc $ysource
        } elseif {$ytrack ne ""} {
            via1 $xc $ytrack
        }
        incr index
    }
}

# Joins the gate bars of two neighbouring units.
proc bridge {a b} {
    lassign [lindex [dict get $a pads] end] - y1 x1 y2
    lassign [lindex [dict get $b pads] 0] x2
    rect metal1 $x1 $y1 $x2 $y2
}

# Source rail painted whole across a row of units.
proc rail {first last} {
    set y [dict get $first rail]
    rect metal1 [unit_x $first left] [expr {$y - 0.16}] [unit_x $last right] [expr {$y + 0.16}]
}

# Point just outside the gate bar, over gate finger k, for a via stack.
proc gate_via_point {unit k} {
    lassign [lindex [dict get $unit pads] $k] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    if {[dict get $unit gate] eq "top"} {
        return [list $xc [expr {$y1 + 0.16}]]
    }
    return [list $xc [expr {$y2 - 0.16}]]
}


# Track heights inside a unit's diffusion, counted from the gate side.
proc track {unit depth} {
    lassign [dict get $unit diff] y1 y2
    if {[dict get $unit gate] eq "top"} { return [expr {$y2 - $depth}] }
    return [expr {$y1 + $depth}]
}

proc pin {port layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [nm $x1] [nm $y1] [nm $x2] [nm $y2]
    label $port c $layer
    port make
    set ::pin($::layout_cell,$port) [list $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3f $v}]]
}
