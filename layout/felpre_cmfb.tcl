# ==========================================================================
#  felpre_cmfb.tcl    common-mode feedback layout from kit devices
# ==========================================================================

# Sourced in a Magic session whose working directory is build/layout. Sets
# snap internal (5 nm units) and leaves a fresh empty edit cell.

snap internal
set layout_cell felpre_cmfb
if {[lsearch -exact [cellname list allcells] $layout_cell] >= 0} {
    cellname delete $layout_cell
}
file delete -force $layout_cell.mag
load $layout_cell -quiet

source [file join [file dirname [info script]] draw.tcl]

# --------------------------------------------------------------------------
#  Floorplan (um)
# --------------------------------------------------------------------------

set width        125.72
set y_vss_top    2.0
set y_outn       3.0
set y_outp       4.2
set y_rsn        5.4
set y_rsp        6.6
set y_array      7.4
set x_left       3.5
set c1_height    5.6
set x_sense      111.3
set x_outp       112.4
set x_outn       113.5
set row_gap      0.6
set x_caps       115.3
set y_cbp        70.0
set y_cbn        81.0

# --------------------------------------------------------------------------
#  Sense resistors
# --------------------------------------------------------------------------

# Units run p n n p p n n p, so both strings share one centroid. Each sits in
# its own guard ring, so the end units see the same edges as the inner ones
# and no dummies are drawn.
set order {p1 n1 n2 p2 p3 n3 n4 p4}
set x 0.5
foreach name $order {
    set res($name) [place xr$name sky130_fd_pr__res_high_po_0p35 \
        {l 60.1 nx 18 snake 1 viagt 90} $x $y_array]
    set x [lindex [dict get $res($name) bbox] 2]
}
set y_array_top [lindex [dict get $res(p1) bbox] 3]

# array vss rail
rect metal1 [unit_x $res(p1) left] [expr {$y_array_top - 0.115}] \
    [unit_x $res([lindex $order end]) right] [expr {$y_array_top + 0.115}]

# End contact of a sense unit, both ends lie at its bottom edge
proc res_end {unit which} {
    set contacts [dict get $unit xpolycontact]
    lassign [lindex $contacts [expr {$which eq "left" ? 0 : 1}]] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
}

# Metal1 over an end contact, run down to a track with a via.
proc res_stub {unit which ytrack} {
    lassign [res_end $unit $which] xc y1 y2
    rect metal1 [expr {$xc - 0.205}] [expr {$ytrack - 0.16}] [expr {$xc + 0.205}] $y2
    rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.1}] [expr {$xc + 0.085}] [expr {$y2 - 0.1}]
    via1 $xc $ytrack
    return $xc
}

proc res_link {a a_end b b_end ytrack} {
    set xa [res_stub $a $a_end $ytrack]
    set xb [res_stub $b $b_end $ytrack]
    hwire metal2 $ytrack $xa $xb
}

res_link $res(p1) right $res(p2) left $y_rsp
res_link $res(p2) right $res(p3) left $y_rsp
res_link $res(p3) right $res(p4) left $y_rsp
res_link $res(n1) right $res(n2) left $y_rsn
res_link $res(n2) right $res(n3) left $y_rsn
res_link $res(n3) right $res(n4) left $y_rsn

# outputs run to the left edge and to the bypass capacitors
res_stub $res(p1) left $y_outp
res_stub $res(n1) left $y_outn
hwire metal2 $y_outp 0.25 $x_outp
hwire metal2 $y_outn 0.25 $x_outn
via2 $x_outp $y_outp
via2 $x_outn $y_outn

# sense node
hwire metal2 $y_rsp [res_stub $res(p4) right $y_rsp] $x_sense
hwire metal2 $y_rsn [res_stub $res(n4) right $y_rsn] $x_sense
via2 $x_sense $y_rsp
via2 $x_sense $y_rsn

# --------------------------------------------------------------------------
#  Steering sinks, ABBA, gates facing the resistors
# --------------------------------------------------------------------------

# Rows keep their own guard rings row_gap apart, because contacts of two
# cells may not overlap in part.
set x $x_left
foreach {name device} {0 xsteerp 1 xsteern 2 xsteern 3 xsteerp} {
    set steer($name) [fet ${device}_$name nfet_01v8 6 1.5 10 $x [expr {$y_array_top + $row_gap}] bottom]
    set x [unit_x $steer($name) right]
}
set y_foldn [track $steer(0) 0.8]
set y_foldp [track $steer(0) 2.0]
foreach k {0 3} { strap $steer($k) $y_foldp }
foreach k {1 2} { strap $steer($k) $y_foldn }
hwire metal2 $y_foldp 0.25 [lindex [lindex [dict get $steer(3) strips] end] 0]
hwire metal2 $y_foldn 0.25 [lindex [lindex [dict get $steer(2) strips] end] 0]

bridge $steer(0) $steer(1)
bridge $steer(1) $steer(2)
bridge $steer(2) $steer(3)
rail $steer(0) $steer(3)
set y_n2_top [lindex [dict get $steer(0) bbox] 3]

# --------------------------------------------------------------------------
#  Diode and cross-coupled loads, ABBA each, gates facing up
# --------------------------------------------------------------------------

set x $x_left
foreach {name device} {0 xcdsense 1 xcdref 2 xcdref 3 xcdsense} {
    set diode($name) [fet ${device}_$name nfet_01v8 6 1.5 4 $x [expr {$y_n2_top + $row_gap}] top]
    set x [unit_x $diode($name) right]
}
foreach {name device} {0 xcxsense 1 xcxref 2 xcxref 3 xcxsense} {
    set cross($name) [fet ${device}_$name nfet_01v8 6 1.5 3 $x [expr {$y_n2_top + $row_gap}] top]
    set x [unit_x $cross($name) right]
}
set y_dref   [track $diode(0) 0.8]
set y_dsense [track $diode(0) 2.0]
foreach k {0 3} {
    strap $diode($k) $y_dsense
    strap $cross($k) $y_dsense
}
foreach k {1 2} {
    strap $diode($k) $y_dref
    strap $cross($k) $y_dref
}
bridge $diode(1) $diode(2)
bridge $cross(1) $cross(2)
rail $diode(0) $cross(3)
set y_n1_rail [dict get $diode(0) rail]
rect metal1 [unit_x $diode(0) left] [expr {$y_n2_top - 0.115}] [unit_x $cross(3) right] \
    [expr {$y_n1_rail + 0.115}]
set y_n1_top [lindex [dict get $diode(0) bbox] 3]

# diode connections
foreach {k ytrack} [list 0 $y_dsense 1 $y_dref 3 $y_dsense] {
    lassign [gate_via_point $diode($k) 0] xg yg
    via12 $xg $yg
    vwire metal3 $xg $yg $ytrack 0.4
    via2 $xg $ytrack
}

# --------------------------------------------------------------------------
#  Tail and sense pair
# --------------------------------------------------------------------------

set y_band [expr {$y_n1_top + $c1_height}]
set tail [fet xctail pfet_01v8_lvt 30 3 6 $x_left $y_band bottom]

# The pair's well is on ctail, so it keeps a well spacing from the tail's.
set x [expr {[unit_x $tail right] + 2.0}]
foreach {name device} {0 xcsense 1 xcref 2 xcref 3 xcsense} {
    set pair($name) [fet ${device}_$name pfet_01v8_lvt 10 1 6 $x $y_band bottom]
    set x [unit_x $pair($name) right]
}
set y_pair_dref   [track $pair(0) 0.8]
set y_pair_dsense [track $pair(0) 2.0]
foreach k {0 3} { strap $pair($k) $y_pair_dsense }
foreach k {1 2} { strap $pair($k) $y_pair_dref }
bridge $pair(1) $pair(2)
rail $pair(0) $pair(3)
set y_ctail [dict get $pair(0) rail]
strap $tail $y_ctail
rail $tail $tail
set y_top [dict get $tail rail]

# pair drain tracks
set x_pair_first [lindex [lindex [dict get $pair(0) strips] 1] 0]
set x_pair_last  [lindex [lindex [dict get $pair(3) strips] end-1] 0]
hwire metal2 $y_pair_dsense $x_pair_first $x_pair_last
hwire metal2 $y_pair_dref [lindex [lindex [dict get $pair(1) strips] 1] 0] \
    [lindex [lindex [dict get $pair(2) strips] end-1] 0]

# ctail from the tail drains along the pair's source rail
set x_tail_first [lindex [lindex [dict get $tail strips] 1] 0]
hwire metal2 $y_ctail $x_tail_first [unit_x $pair(3) right]
foreach k {0 1 2 3} {
    lassign [dict get $pair($k) bbox] x1 - x2
    via1 [expr {($x1 + $x2) / 2.0}] $y_ctail
}

# vdd rail to the top edge
set x_tail_left  [unit_x $tail left]
set x_tail_right [unit_x $tail right]
for {set xv [expr {$x_tail_left + 1.0}]} {$xv < $x_tail_right - 0.5} {set xv [expr {$xv + 2.0}]} {
    via1 $xv $y_top
}
set height [expr {$y_top + 1.8}]

# --------------------------------------------------------------------------
#  Gate filter and bypass capacitors
# --------------------------------------------------------------------------

set x_column [expr {[unit_x $steer(3) right] + 1.34}]
set rxref   [place xrxref sky130_fd_pr__res_high_po_0p35 \
    {l 22.76 nx 12 snake 1} $x_column [expr {$y_array_top + $row_gap}]]
set rxsense [place xrxsense sky130_fd_pr__res_high_po_0p35 \
    {l 22.76 nx 12 snake 1} [lindex [dict get $rxref bbox] 2] [expr {$y_array_top + $row_gap}]]
set cx  [place xcx  sky130_fd_pr__cap_mim_m3_1 {w 26 l 26} $x_column \
    [expr {$y_band + 5.85}]]
# Metal3 of another net keeps 1.34 um from a MIM plate (capm.11), which sets
# the capacitors' spacing from the output and sense straps.
set cbp [place xcbp sky130_fd_pr__cap_mim_m3_1 {w 8 l 8} $x_caps $y_cbp]
set cbn [place xcbn sky130_fd_pr__cap_mim_m3_1 {w 8 l 8} $x_caps $y_cbn]

# --------------------------------------------------------------------------
#  Channel between the loads and the pair
# --------------------------------------------------------------------------

set y_vcm   [expr {$y_band - 1.2}]
set y_sense [expr {$y_band - 2.2}]
set y_gxref [expr {$y_band - 3.2}]
set y_gxsns [expr {$y_band - 4.2}]

proc gate_drop {unit k ytrack} {
    lassign [gate_via_point $unit $k] xg yg
    via12 $xg $yg
    vwire metal3 $xg $yg $ytrack 0.4
    via2 $xg $ytrack
    return $xg
}

# pair gates
set x_sense_first [gate_drop $pair(0) 0 $y_sense]
gate_drop $pair(3) 0 $y_sense
set x_vcm [gate_drop $pair(1) 0 $y_vcm]
hwire metal2 $y_vcm 0.25 $x_vcm
hwire metal2 $y_sense $x_sense_first $x_sense

# cross-coupled load gates
set x_gxsns_first [gate_drop $cross(0) 0 $y_gxsns]
gate_drop $cross(3) 0 $y_gxsns
set x_gxref_first [gate_drop $cross(1) 0 $y_gxref]

# pair drains down to the load tracks
lassign [dict get $pair(3) bbox] x1 - x2
set x_drop_dsense [expr {$x2 - 1.6}]
vwire metal3 $x_drop_dsense $y_pair_dsense $y_dsense 0.4
via2 $x_drop_dsense $y_pair_dsense
via2 $x_drop_dsense $y_dsense
lassign [dict get $pair(2) bbox] x1 - x2
set x_drop_dref [expr {$x1 + 4.0}]
vwire metal3 $x_drop_dref $y_pair_dref $y_dref 0.4
via2 $x_drop_dref $y_pair_dref
via2 $x_drop_dref $y_dref

# steering gates up to dref
gate_drop $steer(3) end $y_dref

# --------------------------------------------------------------------------
#  Gate filter wiring
# --------------------------------------------------------------------------

# filter resistor ends, via stacks up to metal3
proc res_top {unit which ytrack} {
    lassign [res_end $unit $which] xc y1 y2
    rect metal1 [expr {$xc - 0.205}] $y1 [expr {$xc + 0.205}] $y2
    rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.1}] [expr {$xc + 0.085}] [expr {$y2 - 0.1}]
    set yv [expr {$y2 - 0.3}]
    via12 $xc $yv
    vwire metal3 $xc $yv $ytrack 0.4
    via2 $xc $ytrack
    return $xc
}

set x_rxref_dsense [res_top $rxref left $y_dsense]
set x_rxref_gxref  [res_top $rxref right $y_gxref]
set x_rxsns_dref   [res_top $rxsense left $y_dref]
set x_rxsns_gxsns  [res_top $rxsense right $y_gxsns]

set x_n1_first [expr {[unit_x $diode(0) left] + 0.4}]
hwire metal2 $y_dsense $x_n1_first $x_rxref_dsense
hwire metal2 $y_dref $x_n1_first $x_rxsns_dref
hwire metal2 $y_gxsns $x_gxsns_first $x_rxsns_gxsns

# xcx plates, gxsense below and gxref on top
lassign [dict get $cx bbox] cx_x1 cx_y1
set x_cx_bottom [expr {$cx_x1 + 4.0}]
vwire metal3 $x_cx_bottom $y_gxsns [expr {$cx_y1 + 0.5}] 0.5
via2 $x_cx_bottom $y_gxsns
lassign [lindex [dict get $cx mimcapcontact] 0] m_x1 m_y1 m_x2 m_y2
set x_cx_top [expr {$cx_x1 + 16.0}]
set y_cx_via [expr {$cx_y1 - 1.7}]
rect metal4 [expr {$x_cx_top - 0.5}] $y_cx_via [expr {$x_cx_top + 0.5}] [expr {$m_y1 + 1.0}]
via3 $x_cx_top $y_cx_via
vwire metal3 $x_cx_top $y_cx_via $y_gxref 0.4
via2 $x_cx_top $y_gxref
hwire metal2 $y_gxref $x_gxref_first $x_cx_top

# bypass capacitor plates, outputs below and sense on top
foreach {cap xv} [list $cbp $x_outp $cbn $x_outn] {
    lassign [dict get $cap bbox] c_x1 c_y1
    set xt [expr {$c_x1 + 1.7}]
    set yt [expr {$c_y1 - 0.8}]
    vwire metal3 $xt $yt [expr {$c_y1 + 0.5}] 0.5
    via2 $xt $yt
    hwire metal2 $yt $xv $xt
    via2 $xv $yt
    vwire metal3 $xv [expr {$xv == $x_outp ? $y_outp : $y_outn}] $yt 0.5
    lassign [lindex [dict get $cap mimcapcontact] 0] m_x1 m_y1 m_x2 m_y2
    set ym [expr {($m_y1 + $m_y2) / 2.0}]
    rect metal4 [expr {$x_sense - 0.25}] [expr {$ym - 0.5}] [expr {$m_x1 + 1.0}] [expr {$ym + 0.5}]
    via3 $x_sense $ym
}
vwire metal3 $x_sense $y_rsn $y_sense 0.5
via2 $x_sense $y_sense

# --------------------------------------------------------------------------
#  Supplies
# --------------------------------------------------------------------------

# vss strap on the left edge to the resistor and sink rails
set x_vss 1.6
rect metal3 0.6 0 2.6 [expr {$y_n2_top + 0.3}]
via2 $x_vss 1.0
via12 $x_vss $y_array_top
rect metal1 [expr {$x_vss - 0.3}] [expr {$y_n2_top - 0.16}] [expr {$x_left + 0.3}] [expr {$y_n2_top + 0.16}]
via12 $x_vss $y_n2_top

# tail gate to the left edge
lassign [gate_via_point $tail 0] x_vbp y_vbp
via1 $x_vbp $y_vbp
hwire metal2 $y_vbp 0.25 $x_vbp

# --------------------------------------------------------------------------
#  Pins
# --------------------------------------------------------------------------

pin vss   metal2 0 0 $width $y_vss_top
pin vdd   metal2 $x_tail_left [expr {$height - 2.0}] $x_tail_right $height
pin outp  metal2 0 [expr {$y_outp - 0.5}] 1.5 [expr {$y_outp + 0.5}]
pin outn  metal2 0 [expr {$y_outn - 0.5}] 1.5 [expr {$y_outn + 0.5}]
pin foldp metal2 0 [expr {$y_foldp - 0.5}] 1.5 [expr {$y_foldp + 0.5}]
pin foldn metal2 0 [expr {$y_foldn - 0.5}] 1.5 [expr {$y_foldn + 0.5}]
pin vcm   metal2 0 [expr {$y_vcm - 0.5}] 1.5 [expr {$y_vcm + 0.5}]
pin vbp   metal2 0 [expr {$y_vbp - 0.5}] 1.5 [expr {$y_vbp + 0.5}]

# --------------------------------------------------------------------------
#  Save and check
# --------------------------------------------------------------------------

select clear
save $layout_cell
select top cell
lassign [box values] bx1 by1 bx2 by2
if {$bx1 != 0 || $by1 != 0 || $bx2 <= 0 || $by2 <= 0} {
    error "$layout_cell lower-left is at ($bx1, $by1), not at the origin"
}
puts "$layout_cell: [expr {$bx2 / 200.0}] x [expr {$by2 / 200.0}] um"
select clear
load
