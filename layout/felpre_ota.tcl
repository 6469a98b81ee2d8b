# ==========================================================================
#  felpre_ota.tcl       folded-cascode OTA layout
# ==========================================================================
# Sourced in a Magic session whose working directory is build/layout. Sets
# snap internal, draws and saves felpre_ota, fills ::pin(felpre_ota,PORT).

snap internal

namespace eval felpre_ota {

    variable cell   felpre_ota
    variable scale  [cif scale out]

    # --------------------------------------------------------------------
    #  Drawing helpers, coordinates in um
    # --------------------------------------------------------------------

    proc grid {value} {
        variable scale
        return [expr {round($value / $scale)}]
    }

    proc put_box {x1 y1 x2 y2} {
        box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    }

    proc rect {layer x1 y1 x2 y2} {
        put_box $x1 $y1 $x2 $y2
        paint $layer
    }

    proc via1 {x1 y1 x2 y2} {
        rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
        rect metal2 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
        rect via1 $x1 $y1 $x2 $y2
    }

    proc via2 {x1 y1 x2 y2} {
        rect metal2 [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
        rect metal3 [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
        rect via2 $x1 $y1 $x2 $y2
    }

    proc via3 {x1 y1 x2 y2} {
        rect metal3 [expr {$x1 - 0.09}] [expr {$y1 - 0.09}] [expr {$x2 + 0.09}] [expr {$y2 + 0.09}]
        rect metal4 [expr {$x1 - 0.09}] [expr {$y1 - 0.09}] [expr {$x2 + 0.09}] [expr {$y2 + 0.09}]
        rect via3 $x1 $y1 $x2 $y2
    }

    # Vertical m3 wire from one m2 bar to another, via2 at both ends
    proc riser {x width ylo1 yhi1 ylo2 yhi2} {
        set x1 [expr {$x - $width / 2.0}]
        set x2 [expr {$x + $width / 2.0}]
        rect metal3 $x1 [expr {min($ylo1, $ylo2)}] $x2 [expr {max($yhi1, $yhi2)}]
        via2 [expr {$x1 + 0.1}] [expr {$ylo1 + 0.1}] [expr {$x2 - 0.1}] [expr {$yhi1 - 0.1}]
        via2 [expr {$x1 + 0.1}] [expr {$ylo2 + 0.1}] [expr {$x2 - 0.1}] [expr {$yhi2 - 0.1}]
    }

    # Tap ring on li with mcon and a closed metal1 ring over it
    proc ring {x1 y1 x2 y2 tap} {
        put_box $x1 $y1 $x2 $y2
        tech unlock *
        if {$tap eq "n"} {
            sky130::guard_ring_draw nsc nsd
        } else {
            sky130::guard_ring_draw psc psd
        }
        tech revert
        foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
            rect mcon [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
            rect metal1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        }
        foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
            rect mcon [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
            rect metal1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        }
    }

    # Well tap column between units, on li from ring to ring, with metal1
    # only along the diffusion so that gate straps can cross at the pads
    proc tap_columns {row ring_y1 ring_y2 tap} {
        set y1 [expr {[dict get $row y] + [dict get $row diff]}]
        set y2 [expr {$y1 + [dict get $row w]}]
        foreach xt [dict get $row taps] {
            rect ${tap}sc [expr {$xt - 0.085}] [expr {$y1 + 0.3}] [expr {$xt + 0.085}] [expr {$y2 - 0.3}]
            rect ${tap}sd [expr {$xt - 0.085}] [expr {$y1 + 0.18}] [expr {$xt + 0.085}] [expr {$y2 - 0.18}]
            rect locali [expr {$xt - 0.085}] $ring_y1 [expr {$xt + 0.085}] $ring_y2
            rect mcon [expr {$xt - 0.085}] [expr {$y1 + 0.4}] [expr {$xt + 0.085}] [expr {$y2 - 0.4}]
            rect metal1 [expr {$xt - 0.145}] [expr {$y1 + 0.34}] [expr {$xt + 0.145}] [expr {$y2 - 0.34}]
        }
    }

    # via1 from every tap column to an m2 bar
    proc tap_vias {row span} {
        lassign $span y1 y2
        foreach xt [dict get $row taps] {
            via1 [expr {$xt - 0.13}] [expr {$y1 + 0.05}] [expr {$xt + 0.13}] [expr {$y2 - 0.05}]
        }
    }

    # --------------------------------------------------------------------
    #  Device rows
    # --------------------------------------------------------------------
    # A row is a list of generated devices side by side, each with guard 0.
    # Offsets below are those of the kit's generator for guard 0 (strip is
    # the metal1 over a source or drain, pad the gate contact's metal1).

    proc device_shape {type w l} {
        set pitch [expr {$l + 0.29}]
        if {$type eq "pmos"} {
            return [dict create pitch $pitch strip 0.21 poly 0.47 diff 0.5 \
                margin 0.65 height [expr {$w + 1.0}] gap 0.0 \
                pad_bottom {0.065 0.295} \
                pad_top [list [expr {$w + 0.705}] [expr {$w + 0.935}]]]
        }
        return [dict create pitch $pitch strip 0.03 poly 0.29 diff 0.44 \
            margin 0.29 height [expr {$w + 0.88}] gap 0.36 \
            pad_bottom {0.05 0.28} \
            pad_top [list [expr {$w + 0.6}] [expr {$w + 0.83}]]]
    }

    # units: list of {kind nf flip}, kind A, B or D (dummy). With taps set,
    # the units are spread to leave room for a well tap column between them.
    proc row_width {type w l units {taps 0}} {
        set shape [device_shape $type $w $l]
        if {$taps} {
            dict set shape gap 1.07
        }
        set total 0.0
        foreach unit $units {
            set nf [lindex $unit 1]
            set total [expr {$total + $nf * [dict get $shape pitch] + [dict get $shape margin]}]
        }
        return [expr {$total + ([llength $units] - 1) * [dict get $shape gap]}]
    }

    proc place_row {name type w l units xcenter y {taps 0}} {
        set shape [device_shape $type $w $l]
        if {$taps} {
            dict set shape gap 1.07
        }
        set width [row_width $type $w $l $units $taps]
        set x [expr {$xcenter - $width / 2.0}]
        if {$type eq "pmos"} {
            set model sky130_fd_pr__pfet_01v8_lvt
        } else {
            set model sky130_fd_pr__nfet_01v8
        }
        set placed {}
        set tap_columns {}
        set index 0
        foreach unit $units {
            lassign $unit kind nf flip
            put_box $x $y $x $y
            magic::gencell sky130::$model ${name}_$index w $w l $l nf $nf guard 0
            lappend placed [list $kind $nf $flip $x]
            set x [expr {$x + $nf * [dict get $shape pitch] + [dict get $shape margin] + [dict get $shape gap]}]
            lappend tap_columns [expr {$x - [dict get $shape gap] / 2.0}]
            incr index
        }
        return [dict merge $shape [dict create name $name w $w l $l y $y \
            units $placed taps [lrange $tap_columns 0 end-1] \
            x1 [expr {$xcenter - $width / 2.0}] \
            x2 [expr {$xcenter + $width / 2.0}] \
            y2 [expr {$y + [dict get $shape height]}]]]
    }

    # Strips of one role: A.S, A.D, B.S, B.D (kind.terminal)
    proc strips {row role} {
        lassign [split $role .] want terminal
        set pitch [dict get $row pitch]
        set found {}
        foreach unit [dict get $row units] {
            lassign $unit kind nf flip x
            if {$kind ne $want} continue
            for {set k 0} {$k <= $nf} {incr k} {
                set is_drain [expr {($k + $flip) % 2}]
                if {($terminal eq "D") == $is_drain} {
                    lappend found [expr {$x + [dict get $row strip] + $k * $pitch + 0.115}]
                }
            }
        }
        return $found
    }

    # Horizontal m2 bar at ylo..yhi above the row origin, via1 to each strip
    proc bar {row roles ylo yhi xlo xhi} {
        set y1 [expr {[dict get $row y] + $ylo}]
        set y2 [expr {[dict get $row y] + $yhi}]
        rect metal2 $xlo $y1 $xhi $y2
        foreach role $roles {
            foreach xs [strips $row $role] {
                via1 [expr {$xs - 0.13}] [expr {$y1 + 0.05}] [expr {$xs + 0.13}] [expr {$y2 - 0.05}]
            }
        }
        return [list $y1 $y2]
    }

    proc pad_span {row unit} {
        lassign $unit kind nf flip x
        set first [expr {$x + [dict get $row poly] + 0.02}]
        set last [expr {$x + [dict get $row poly] + ($nf - 1) * [dict get $row pitch] + [dict get $row l] - 0.02}]
        return [list $first $last]
    }

    proc pad_rows {row side} {
        lassign [dict get $row pad_$side] p1 p2
        set y [dict get $row y]
        return [list [expr {$y + $p1}] [expr {$y + $p2}]]
    }

    # Gate strap on metal1 along one pad row, from the first to the last
    # unit of the given kinds (one strap per unit when separate is set)
    proc strap {row side kinds {separate 0}} {
        lassign [pad_rows $row $side] y1 y2
        set spans {}
        foreach unit [dict get $row units] {
            if {[lsearch $kinds [lindex $unit 0]] < 0} continue
            lappend spans [pad_span $row $unit]
        }
        if {$separate} {
            foreach span $spans {
                rect metal1 [lindex $span 0] $y1 [lindex $span 1] $y2
            }
        } else {
            rect metal1 [lindex $spans 0 0] $y1 [lindex $spans end 1] $y2
        }
    }

    # Gate stub from a strap to an m2 line at ylo..yhi, centred on one unit
    proc stub {row side unit ylo yhi} {
        lassign [pad_span $row $unit] first last
        set xc [expr {($first + $last) / 2.0}]
        lassign [pad_rows $row $side] p1 p2
        rect metal1 [expr {$xc - 0.2}] [expr {min($p1, $ylo)}] [expr {$xc + 0.2}] [expr {max($p2, $yhi)}]
        via1 [expr {$xc - 0.13}] [expr {$ylo + 0.05}] [expr {$xc + 0.13}] [expr {$yhi - 0.05}]
    }

    # Dummies: gate pads and strip ends shorted on one side, tied by metal1
    # to the ring side at xring
    proc tie_dummies {row side xleft xright} {
        lassign [pad_rows $row $side] p1 p2
        set pitch [dict get $row pitch]
        foreach unit [dict get $row units] {
            lassign $unit kind nf flip x
            if {$kind ne "D"} continue
            set s1 [expr {$x + [dict get $row strip]}]
            set s2 [expr {$s1 + $nf * $pitch + 0.23}]
            if {$side eq "bottom"} {
                set yb1 $p1
                set yb2 [expr {[dict get $row y] + [dict get $row diff] + 0.3}]
            } else {
                set yb1 [expr {[dict get $row y] + [dict get $row diff] + [dict get $row w] - 0.3}]
                set yb2 $p2
            }
            rect metal1 $s1 $yb1 $s2 $yb2
            if {$x < ([dict get $row x1] + [dict get $row x2]) / 2.0} {
                rect metal1 $xleft $p1 $s2 $p2
            } else {
                rect metal1 $s1 $p1 $xright $p2
            }
        }
    }

    proc units_of {row kinds} {
        set found {}
        foreach unit [dict get $row units] {
            if {[lsearch $kinds [lindex $unit 0]] >= 0} {
                lappend found $unit
            }
        }
        return $found
    }

    proc pin {port layer x1 y1 x2 y2} {
        variable cell
        variable scale
        rect $layer $x1 $y1 $x2 $y2
        label $port c $layer
        port make
        set coords {}
        foreach value [list $x1 $y1 $x2 $y2] {
            lappend coords [expr {[grid $value] * $scale}]
        }
        set ::pin($cell,$port) [list $layer {*}[lmap value $coords {format %.3f $value}]]
    }

    # --------------------------------------------------------------------
    #  Draw
    # --------------------------------------------------------------------

    proc draw {} {
        variable cell

        # A felpre_ota.mag from an earlier run loads with its old contents,
        # and gencell would then regenerate the old instances in place.
        # cellname list self follows the selection, so clear that first.
        select clear
        set previous [cellname list self]
        load $cell
        select clear
        box values -2000000 -2000000 2000000 2000000
        erase *
        erase labels
        # select area misses the instances when the cell was drawn earlier
        # in the same session, so they are deleted by name.
        foreach instance [cellname list childinst $cell] {
            select cell $instance
            delete
        }
        select clear
        if {[llength [cellname list childinst $cell]] > 0} {
            error "felpre_ota: old instances left in $cell"
        }

        # Floor plan, bottom to top: sinks under the MIM array, NMOS
        # cascodes, PMOS cascodes, sources, tail, input pair. Trunks on
        # metal3 run up both sides, p nets on the left and n nets on the
        # right.
        set width       156.2
        set xc          [expr {$width / 2.0}]
        set trunk_vss   {2.5 5.0}
        set trunk_vdd   {5.8 8.3}
        set trunk_fold  {9.1 10.6}
        set trunk_out   {11.4 12.9}
        set mirror      [list [expr {$width - 5.0}] [expr {$width - 2.5}]]
        set right_vss   $mirror
        set right_vdd   [list [expr {$width - 8.3}] [expr {$width - 5.8}]]
        set right_fold  [list [expr {$width - 10.6}] [expr {$width - 9.1}]]
        set right_out   [list [expr {$width - 12.9}] [expr {$width - 11.4}]]

        # ----------------------------------------------------------------
        #  Sinks, two rows in point symmetry
        # ----------------------------------------------------------------
        # Row 2 is row 1 turned through 180 degrees, so each sink has its
        # centroid at the block's centre although 26 fingers do not split
        # into equal mirrored halves.
        set ring_y1 2.0
        set sink1 [place_row sink1 nmos 24 4 {{D 1 0} {A 7 0} {B 7 0} {B 6 0} {A 6 0} {D 1 0}} $xc 3.2]
        set sink2 [place_row sink2 nmos 24 4 {{D 1 0} {A 6 0} {B 6 0} {B 7 1} {A 7 1} {D 1 0}} $xc 32.08]
        set rx1 [expr {[dict get $sink1 x1] - 1.2}]
        set rx2 [expr {[dict get $sink1 x2] + 1.2}]
        set ring_y2 [expr {[dict get $sink2 y2] + 1.2}]
        ring $rx1 $ring_y1 $rx2 $ring_y2 p
        tie_dummies $sink1 bottom $rx1 $rx2
        tie_dummies $sink2 top $rx1 $rx2

        # Substrate tap between the rows keeps every drain within the 15 um
        # latch-up distance. It is li only, so that the gate stubs cross it.
        set ym [expr {([dict get $sink1 y2] + [dict get $sink2 y]) / 2.0}]
        rect psc [expr {$rx1 + 0.4}] [expr {$ym - 0.085}] [expr {$rx2 - 0.4}] [expr {$ym + 0.085}]
        rect psd [expr {$rx1 - 0.085}] [expr {$ym - 0.085}] [expr {$rx2 + 0.085}] [expr {$ym + 0.085}]
        rect locali $rx1 [expr {$ym - 0.085}] $rx2 [expr {$ym + 0.085}]

        set vss_bars {}
        foreach row [list $sink1 $sink2] {
            foreach {ylo yhi} {1.5 3.5 16.0 18.0} {
                set span [bar $row {A.S B.S} $ylo $yhi [lindex $trunk_vss 0] [lindex $right_vss 1]]
                lappend vss_bars $span
            }
            lassign [bar $row {A.D} 6.5 8.5 [lindex $trunk_fold 0] [dict get $row x2]] y1 y2
            via2 [expr {[lindex $trunk_fold 0] + 0.2}] [expr {$y1 + 0.1}] [expr {[lindex $trunk_fold 1] - 0.2}] [expr {$y2 - 0.1}]
            lassign [bar $row {B.D} 11.0 13.0 [dict get $row x1] [lindex $right_fold 1]] y1 y2
            via2 [expr {[lindex $right_fold 0] + 0.2}] [expr {$y1 + 0.1}] [expr {[lindex $right_fold 1] - 0.2}] [expr {$y2 - 0.1}]
        }
        foreach span $vss_bars {
            lassign $span y1 y2
            foreach x [list $rx1 $rx2] {
                via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
            }
            foreach x [list [lindex $trunk_vss 0] [lindex $right_vss 0]] {
                via2 [expr {$x + 0.2}] [expr {$y1 + 0.1}] [expr {$x + 2.3}] [expr {$y2 - 0.1}]
            }
        }

        # vbn line between the rows, out on the left
        strap $sink1 top {A B}
        strap $sink2 bottom {A B}
        set vbn_y1 [expr {([dict get $sink1 y2] + [dict get $sink2 y]) / 2.0 - 0.6}]
        set vbn_y2 [expr {$vbn_y1 + 1.2}]
        rect metal2 0 $vbn_y1 [expr {[dict get $sink1 x2] - 2.0}] $vbn_y2
        foreach row [list $sink1 $sink2] side {top bottom} {
            foreach unit [units_of $row {A B}] {
                stub $row $side $unit $vbn_y1 $vbn_y2
            }
        }
        pin vbn metal2 0 $vbn_y1 2.0 $vbn_y2

        # ----------------------------------------------------------------
        #  Compensation MIM array over the sinks
        # ----------------------------------------------------------------
        # Two rows of four, outp on the left half and outn mirrored on the
        # right. The top plates are led on metal4 into the channel between
        # the rows, where one metal3 line a side collects them. The channel
        # keeps 1.2 um from each bottom plate (capm.2b).
        set cap_w   26.86
        set cap_h   25.4
        set cap_y1  [expr {([dict get $sink1 y] + [dict get $sink2 y2]) / 2.0 - 27.3}]
        set cap_y2  [expr {$cap_y1 + 29.2}]
        set chan_y1 [expr {$cap_y1 + 26.66}]
        set chan_y2 [expr {$cap_y1 + 27.86}]
        set columns [list \
            [list [expr {$xc - 0.5 - 2 * $cap_w}] 0] \
            [list [expr {$xc - 0.5 - $cap_w}] 0] \
            [list [expr {$xc + 0.5}] 1] \
            [list [expr {$xc + 0.5 + $cap_w}] 1]]
        set index 0
        foreach yrow [list $cap_y1 $cap_y2] {
            foreach column $columns {
                lassign $column x flipped
                put_box $x $yrow $x $yrow
                magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 comp_$index w 25 l 25
                if {$flipped} {
                    select cell comp_$index
                    sideways
                    select clear
                    set xm [expr {$x + $cap_w - 12.7}]
                    set xv [expr {$x + 0.76}]
                } else {
                    set xm [expr {$x + 12.7}]
                    set xv [expr {$x + 25.4}]
                }
                if {$yrow == $cap_y1} {
                    rect metal4 [expr {$xm - 1.5}] [expr {$yrow + 24.5}] [expr {$xm + 1.5}] $chan_y2
                } else {
                    rect metal4 [expr {$xm - 1.5}] $chan_y1 [expr {$xm + 1.5}] [expr {$yrow + 0.9}]
                }
                via3 [expr {$xm - 1.2}] [expr {$chan_y1 + 0.2}] [expr {$xm + 1.2}] [expr {$chan_y2 - 0.2}]
                # bottom plate to the vss bars below, beside the capm
                foreach span $vss_bars {
                    lassign $span y1 y2
                    if {$y1 > $yrow + 0.5 && $y2 < $yrow + $cap_h - 0.5} {
                        via2 $xv [expr {$y1 + 0.1}] [expr {$xv + 0.6}] [expr {$y2 - 0.1}]
                    }
                }
                incr index
            }
            rect metal3 [expr {$xc - 0.6}] $yrow [expr {$xc + 0.6}] [expr {$yrow + $cap_h}]
        }
        rect metal3 [lindex $trunk_out 0] $chan_y1 [expr {$xc - 0.6}] $chan_y2
        rect metal3 [expr {$xc + 0.6}] $chan_y1 [lindex $right_out 1] $chan_y2

        # ----------------------------------------------------------------
        #  NMOS cascodes
        # ----------------------------------------------------------------
        set ring_y1 [expr {$ring_y2 + 1.5}]
        set ncas [place_row ncas nmos 20 0.5 \
            {{D 2 0} {A 5 0} {B 5 0} {B 4 0} {A 4 0} {A 4 1} {B 4 1} {B 5 0} {A 5 0} {D 2 0}} \
            $xc [expr {$ring_y1 + 3.0}]]
        set rx1 [expr {[dict get $ncas x1] - 1.2}]
        set rx2 [expr {[dict get $ncas x2] + 1.2}]
        set ring_y2 [expr {[dict get $ncas y2] + 1.2}]
        ring $rx1 $ring_y1 $rx2 $ring_y2 p
        tie_dummies $ncas top $rx1 $rx2
        foreach x [list [lindex $trunk_vss 0] $rx2] xr [list $rx1 [lindex $right_vss 1]] {
            set y1 [expr {$ring_y1 + 12.0}]
            rect metal2 $x $y1 $xr [expr {$y1 + 2.0}]
        }
        foreach x [list $rx1 $rx2] {
            via1 [expr {$x - 0.13}] [expr {$ring_y1 + 12.05}] [expr {$x + 0.13}] [expr {$ring_y1 + 13.95}]
        }
        foreach x [list [lindex $trunk_vss 0] [lindex $right_vss 0]] {
            via2 [expr {$x + 0.2}] [expr {$ring_y1 + 12.1}] [expr {$x + 2.3}] [expr {$ring_y1 + 13.9}]
        }
        lassign [bar $ncas {A.S} 1.5 3.5 [lindex $trunk_fold 0] [dict get $ncas x2]] foldp_y1 foldp_y2
        lassign [bar $ncas {B.S} 5.0 7.0 [dict get $ncas x1] [lindex $right_fold 1]] foldn_y1 foldn_y2
        lassign [bar $ncas {A.D} 13.0 15.0 [lindex $trunk_out 0] [dict get $ncas x2]] outp_y1 outp_y2
        lassign [bar $ncas {B.D} 16.5 18.5 [dict get $ncas x1] [lindex $right_out 1]] outn_y1 outn_y2
        via2 [expr {[lindex $trunk_fold 0] + 0.2}] [expr {$foldp_y1 + 0.1}] [expr {[lindex $trunk_fold 1] - 0.2}] [expr {$foldp_y2 - 0.1}]
        via2 [expr {[lindex $right_fold 0] + 0.2}] [expr {$foldn_y1 + 0.1}] [expr {[lindex $right_fold 1] - 0.2}] [expr {$foldn_y2 - 0.1}]
        via2 [expr {[lindex $trunk_out 0] + 0.2}] [expr {$outp_y1 + 0.1}] [expr {[lindex $trunk_out 1] - 0.2}] [expr {$outp_y2 - 0.1}]
        via2 [expr {[lindex $right_out 0] + 0.2}] [expr {$outn_y1 + 0.1}] [expr {[lindex $right_out 1] - 0.2}] [expr {$outn_y2 - 0.1}]

        strap $ncas bottom {A B}
        set vbnc_y1 [expr {$ring_y1 + 0.9}]
        set vbnc_y2 [expr {$vbnc_y1 + 1.2}]
        rect metal2 [expr {[dict get $ncas x1] + 2.0}] $vbnc_y1 $width $vbnc_y2
        foreach unit [units_of $ncas {A B}] {
            stub $ncas bottom $unit $vbnc_y1 $vbnc_y2
        }
        pin vbnc metal2 [expr {$width - 2.0}] $vbnc_y1 $width $vbnc_y2

        # ----------------------------------------------------------------
        #  PMOS cascodes, sources and tail in the vdd well
        # ----------------------------------------------------------------
        set well_y1 [expr {$ring_y2 + 1.5}]
        set pring_y1 [expr {$well_y1 + 0.5}]
        set pcas [place_row pcas pmos 20 1 \
            {{D 1 0} {A 5 0} {B 5 0} {B 5 0} {A 5 0} {A 5 1} {B 5 1} {B 5 1} {A 5 1} {D 1 0}} \
            $xc [expr {$pring_y1 + 3.0}]]
        set pring_y2 [expr {[dict get $pcas y2] + 1.2}]
        set px1 [expr {[dict get $pcas x1] - 1.2}]
        set px2 [expr {[dict get $pcas x2] + 1.2}]
        ring $px1 $pring_y1 $px2 $pring_y2 n
        tie_dummies $pcas top $px1 $px2
        lassign [bar $pcas {A.D} 1.5 3.5 [lindex $trunk_out 0] [dict get $pcas x2]] y1 y2
        via2 [expr {[lindex $trunk_out 0] + 0.2}] [expr {$y1 + 0.1}] [expr {[lindex $trunk_out 1] - 0.2}] [expr {$y2 - 0.1}]
        set pcas_outp [list $y1 $y2]
        lassign [bar $pcas {B.D} 5.0 7.0 [dict get $pcas x1] [lindex $right_out 1]] y1 y2
        via2 [expr {[lindex $right_out 0] + 0.2}] [expr {$y1 + 0.1}] [expr {[lindex $right_out 1] - 0.2}] [expr {$y2 - 0.1}]
        set pcas_topp [bar $pcas {A.S} 12.5 14.5 [dict get $pcas x1] [dict get $pcas x2]]
        set pcas_topn [bar $pcas {B.S} 16.0 18.0 [dict get $pcas x1] [dict get $pcas x2]]
        # vdd for the cascode ring
        foreach x [list [lindex $trunk_vdd 0] $px2] xr [list $px1 [lindex $right_vdd 1]] {
            rect metal2 $x [expr {$pring_y1 + 11.5}] $xr [expr {$pring_y1 + 13.5}]
        }
        foreach x [list $px1 $px2] {
            via1 [expr {$x - 0.13}] [expr {$pring_y1 + 11.55}] [expr {$x + 0.13}] [expr {$pring_y1 + 13.45}]
        }
        foreach x [list [lindex $trunk_vdd 0] [lindex $right_vdd 0]] {
            via2 [expr {$x + 0.2}] [expr {$pring_y1 + 11.6}] [expr {$x + 2.3}] [expr {$pring_y1 + 13.4}]
        }

        strap $pcas bottom {A B}
        set vbpc_y1 [expr {$pring_y1 + 0.9}]
        set vbpc_y2 [expr {$vbpc_y1 + 1.2}]
        rect metal2 0 $vbpc_y1 [expr {[dict get $pcas x2] - 2.0}] $vbpc_y2
        foreach unit [units_of $pcas {A B}] {
            stub $pcas bottom $unit $vbpc_y1 $vbpc_y2
        }
        pin vbpc metal2 0 $vbpc_y1 2.0 $vbpc_y2

        # sources
        set sring_y1 [expr {$pring_y2 + 1.5}]
        # 30 um fingers reach past the 15 um latch-up distance from the
        # ring, so tap columns stand between the units of both rows.
        set src [place_row src pmos 30 3 {{D 1 0} {A 5 0} {B 5 0} {B 5 1} {A 5 1} {D 1 0}} \
            $xc [expr {$sring_y1 + 1.2}] 1]
        set sring_y2 [expr {[dict get $src y2] + 2.5}]
        set sx1 [expr {[dict get $src x1] - 1.2}]
        set sx2 [expr {[dict get $src x2] + 1.2}]
        ring $sx1 $sring_y1 $sx2 $sring_y2 n
        tap_columns $src $sring_y1 $sring_y2 n
        tie_dummies $src bottom $sx1 $sx2
        set src_topp [bar $src {A.D} 1.5 3.5 [dict get $src x1] [dict get $src x2]]
        set src_topn [bar $src {B.D} 5.0 7.0 [dict get $src x1] [dict get $src x2]]
        set vdd_bars {}
        foreach {ylo yhi} {14.0 16.0 24.0 26.0} {
            set span [bar $src {A.S B.S} $ylo $yhi [lindex $trunk_vdd 0] [lindex $right_vdd 1]]
            tap_vias $src $span
            lappend vdd_bars [list $sx1 $sx2 $span]
        }

        # topp and topn risers between the sources and the cascodes
        foreach offset {12.0 28.0} {
            riser [expr {$xc - $offset}] 2.0 {*}$src_topp {*}$pcas_topp
            riser [expr {$xc + $offset}] 2.0 {*}$src_topn {*}$pcas_topn
        }

        # tail
        set tring_y1 [expr {$sring_y2 + 1.5}]
        set tail [place_row tail pmos 30 3 {{A 7 0} {A 8 0} {A 8 0} {A 8 0} {A 7 1}} \
            $xc [expr {$tring_y1 + 3.0}] 1]
        set tring_y2 [expr {[dict get $tail y2] + 1.2}]
        set tx1 [expr {[dict get $tail x1] - 1.2}]
        set tx2 [expr {[dict get $tail x2] + 1.2}]
        ring $tx1 $tring_y1 $tx2 $tring_y2 n
        tap_columns $tail $tring_y1 $tring_y2 n
        foreach {ylo yhi} {3.0 5.0 10.0 12.0} {
            set span [bar $tail {A.S} $ylo $yhi [lindex $trunk_vdd 0] [lindex $right_vdd 1]]
            tap_vias $tail $span
            lappend vdd_bars [list $tx1 $tx2 $span]
        }
        set tail_low [bar $tail {A.D} 18.0 20.0 [dict get $tail x1] [dict get $tail x2]]
        set tail_high [bar $tail {A.D} 25.0 27.0 [dict get $tail x1] [dict get $tail x2]]
        foreach entry $vdd_bars {
            lassign $entry x1 x2 span
            lassign $span y1 y2
            foreach x [list $x1 $x2] {
                via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
            }
            foreach x [list [lindex $trunk_vdd 0] [lindex $right_vdd 0]] {
                via2 [expr {$x + 0.2}] [expr {$y1 + 0.1}] [expr {$x + 2.3}] [expr {$y2 - 0.1}]
            }
        }

        # vbp line between sources and tail, out on the right
        strap $src top {A B}
        strap $tail bottom {A}
        set vbp_y1 [expr {($sring_y2 + $tring_y1) / 2.0 - 0.6}]
        set vbp_y2 [expr {$vbp_y1 + 1.2}]
        rect metal2 [expr {[dict get $tail x1] + 2.0}] $vbp_y1 $width $vbp_y2
        foreach unit [units_of $src {A B}] {
            lassign [pad_span $src $unit] first last
            set xs [expr {($first + $last) / 2.0}]
            lassign [pad_rows $src top] p1 p2
            rect metal1 [expr {$xs - 0.2}] $p1 [expr {$xs + 0.2}] [expr {$p2 + 1.4}]
            via1 [expr {$xs - 0.13}] [expr {$p2 + 0.9}] [expr {$xs + 0.13}] [expr {$p2 + 1.3}]
            rect metal2 [expr {$xs - 0.3}] [expr {$p2 + 0.84}] [expr {$xs + 0.3}] $vbp_y2
        }
        lassign [pad_rows $tail bottom] p1 p2
        foreach offset {-50.0 -30.0 -10.0 10.0 30.0 50.0} {
            set xs [expr {$xc + $offset}]
            rect metal1 [expr {$xs - 0.2}] [expr {$p1 - 1.4}] [expr {$xs + 0.2}] $p2
            via1 [expr {$xs - 0.13}] [expr {$p1 - 1.3}] [expr {$xs + 0.13}] [expr {$p1 - 0.9}]
            rect metal2 [expr {$xs - 0.3}] $vbp_y1 [expr {$xs + 0.3}] [expr {$p1 - 0.84}]
        }
        pin vbp metal2 [expr {$width - 2.0}] $vbp_y1 $width $vbp_y2

        set well_y2 [expr {$tring_y2 + 0.5}]
        rect nwell [expr {$tx1 - 0.5}] $well_y1 [expr {$tx2 + 0.5}] $well_y2

        # ----------------------------------------------------------------
        #  Input pair in its own well on tail
        # ----------------------------------------------------------------
        # Units run A B B A A B B A with odd halves mirrored, so both sides
        # share one centroid. The well, its ring and the tap columns between
        # units sit on tail, and a vss ring separates them from the vdd well.
        # The columns are there for latch-up, because the bus room above the
        # gates puts the ring too far from the fingers' middles.
        set gring_y1 [expr {$well_y2 + 1.0}]
        set pwell_y1 [expr {$gring_y1 + 1.0}]
        set iring_y1 [expr {$pwell_y1 + 0.5}]
        set pair [place_row pair pmos 25 0.5 \
            {{D 2 0} {A 10 0} {B 10 0} {B 9 0} {A 9 0} {A 9 1} {B 9 1} {B 10 0} {A 10 0} {D 2 0}} \
            $xc [expr {$iring_y1 + 1.2}] 1]
        set ix1 [expr {[dict get $pair x1] - 1.2}]
        set ix2 [expr {[dict get $pair x2] + 1.2}]
        set iring_y2 [expr {[dict get $pair y2] + 5.0}]
        ring $ix1 $iring_y1 $ix2 $iring_y2 n
        tap_columns $pair $iring_y1 $iring_y2 n
        tie_dummies $pair bottom $ix1 $ix2
        set pwell_y2 [expr {$iring_y2 + 0.5}]
        rect nwell [expr {$ix1 - 0.5}] $pwell_y1 [expr {$ix2 + 0.5}] $pwell_y2
        set gx1 [expr {$ix1 - 1.5}]
        set gx2 [expr {$ix2 + 1.5}]
        set gring_y2 [expr {$pwell_y2 + 1.0}]
        ring $gx1 $gring_y1 $gx2 $gring_y2 p
        foreach x [list [lindex $trunk_vss 0] $gx2] xr [list $gx1 [lindex $right_vss 1]] {
            rect metal2 $x [expr {$gring_y1 + 19.2}] $xr [expr {$gring_y1 + 21.2}]
        }
        foreach x [list $gx1 $gx2] {
            via1 [expr {$x - 0.13}] [expr {$gring_y1 + 19.25}] [expr {$x + 0.13}] [expr {$gring_y1 + 21.15}]
        }
        foreach x [list [lindex $trunk_vss 0] [lindex $right_vss 0]] {
            via2 [expr {$x + 0.2}] [expr {$gring_y1 + 19.3}] [expr {$x + 2.3}] [expr {$gring_y1 + 21.1}]
        }

        set pair_tail {}
        foreach {ylo yhi} {1.5 3.5 20.0 22.0} {
            set span [bar $pair {A.S B.S} $ylo $yhi [expr {$ix1 - 0.3}] [expr {$ix2 + 0.3}]]
            lappend pair_tail $span
            tap_vias $pair $span
            lassign $span y1 y2
            foreach x [list $ix1 $ix2] {
                via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
            }
        }
        lassign [bar $pair {B.D} 8.0 10.0 [lindex $trunk_fold 0] [dict get $pair x2]] y1 y2
        via2 [expr {[lindex $trunk_fold 0] + 0.2}] [expr {$y1 + 0.1}] [expr {[lindex $trunk_fold 1] - 0.2}] [expr {$y2 - 0.1}]
        lassign [bar $pair {A.D} 13.0 15.0 [dict get $pair x1] [lindex $right_fold 1]] y1 y2
        via2 [expr {[lindex $right_fold 0] + 0.2}] [expr {$y1 + 0.1}] [expr {[lindex $right_fold 1] - 0.2}] [expr {$y2 - 0.1}]

        # tail risers from the pair's lower source bar to the tail drains
        foreach offset {-24.0 -8.0 8.0 24.0} {
            riser [expr {$xc + $offset}] 2.0 {*}[lindex $pair_tail 0] {*}$tail_high
        }

        # inp and inn buses above the pair, inp nearer the gates
        strap $pair top {A B} 1
        lassign [pad_rows $pair top] p1 p2
        set inp_y1 [expr {$p2 + 1.0}]
        set inp_y2 [expr {$inp_y1 + 1.0}]
        set inn_y1 [expr {$inp_y2 + 0.7}]
        set inn_y2 [expr {$inn_y1 + 1.0}]
        set bus_x1 [expr {[dict get $pair x1] + 0.3}]
        set bus_x2 [expr {[dict get $pair x2] - 0.3}]
        rect metal2 $bus_x1 $inp_y1 $bus_x2 $inp_y2
        rect metal2 $bus_x1 $inn_y1 $bus_x2 $inn_y2
        foreach unit [units_of $pair {A}] {
            stub $pair top $unit $inp_y1 $inp_y2
        }
        foreach unit [units_of $pair {B}] {
            stub $pair top $unit $inn_y1 $inn_y2
        }

        # ----------------------------------------------------------------
        #  Trunks and pins
        # ----------------------------------------------------------------
        set height [expr {$gring_y2 + 1.5}]
        foreach {x1 x2} [concat $trunk_vss $right_vss] {
            rect metal3 $x1 0 $x2 [expr {$gring_y1 + 21.2}]
        }
        foreach {x1 x2} [concat $trunk_vdd $right_vdd] {
            rect metal3 $x1 $pring_y1 $x2 $height
        }
        foreach {x1 x2} [concat $trunk_fold $right_fold] {
            rect metal3 $x1 0 $x2 [expr {[dict get $pair y] + 16.0}]
        }
        foreach {x1 x2} [concat $trunk_out $right_out] {
            rect metal3 $x1 0 $x2 [expr {[lindex $pcas_outp 1] + 4.0}]
        }

        foreach {port x} [list inp [expr {$xc - 4.0}] inn [expr {$xc + 4.0}]] {
            set y1 [expr {$port eq "inp" ? $inp_y1 : $inn_y1}]
            set y2 [expr {$y1 + 1.0}]
            via2 [expr {$x - 0.55}] [expr {$y1 + 0.1}] [expr {$x + 0.55}] [expr {$y2 - 0.1}]
            rect metal3 [expr {$x - 0.75}] $y1 [expr {$x + 0.75}] $height
            pin $port metal3 [expr {$x - 0.75}] [expr {$height - 2.0}] [expr {$x + 0.75}] $height
        }

        pin vss   metal3 [lindex $trunk_vss 0] 0 [lindex $trunk_vss 1] 2.0
        pin vdd   metal3 [lindex $trunk_vdd 0] [expr {$height - 2.0}] [lindex $trunk_vdd 1] $height
        pin foldp metal3 [lindex $trunk_fold 0] 0 [lindex $trunk_fold 1] 2.0
        pin foldn metal3 [lindex $right_fold 0] 0 [lindex $right_fold 1] 2.0
        pin outp  metal3 [lindex $trunk_out 0] 0 [lindex $trunk_out 1] 2.0
        pin outn  metal3 [lindex $right_out 0] 0 [lindex $right_out 1] 2.0

        select top cell
        set bbox [box values]
        select clear
        save $cell
        foreach child [cellname list children $cell] {
            writeall force $child
        }
        if {$previous ne $cell && $previous ne "(UNNAMED)"} {
            load $previous
        } else {
            load
        }
        return [list $bbox $width $height]
    }
}

# ==========================================================================
#  Run and check
# ==========================================================================

set felpre_ota::result [felpre_ota::draw]
lassign $felpre_ota::result felpre_ota::bbox felpre_ota::width felpre_ota::height
if {[lindex $felpre_ota::bbox 0] != 0 || [lindex $felpre_ota::bbox 1] != 0 \
        || [lindex $felpre_ota::bbox 2] != [felpre_ota::grid $felpre_ota::width] \
        || [lindex $felpre_ota::bbox 3] != [felpre_ota::grid $felpre_ota::height]} {
    error "felpre_ota: bounding box $felpre_ota::bbox is not 0 0 $felpre_ota::width $felpre_ota::height um"
}
foreach port {vdd vss inp inn outp outn foldp foldn vbp vbpc vbn vbnc} {
    if {![info exists ::pin(felpre_ota,$port)]} {
        error "felpre_ota: no pin $port"
    }
}
if {![file exists felpre_ota.mag]} {
    error "felpre_ota: felpre_ota.mag not written"
}
