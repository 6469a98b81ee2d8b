# ==========================================================================
#  felpre_core_bias.tcl    core bias diodes from kit devices
# ==========================================================================

# Sourced in a Magic session whose working directory is build/layout. Sets
# snap internal (5 nm units) and leaves a fresh empty edit cell.

snap internal
set layout_cell felpre_core_bias
if {[lsearch -exact [cellname list allcells] $layout_cell] >= 0} {
    cellname delete $layout_cell
}
file delete -force $layout_cell.mag
load $layout_cell -quiet

source [file join [file dirname [info script]] draw.tcl]

# Metal1 from the gate bar to the first drain strip, for a one-finger diode.
proc diode_tie {unit} {
    lassign [lindex [dict get $unit pads] 0] px1 py1 px2 py2
    lassign [lindex [dict get $unit strips] 1] xc y1 y2
    if {[dict get $unit gate] eq "top"} {
        rect metal1 [expr {$px2 - 0.2}] [expr {$y2 - 0.3}] [expr {$xc + 0.115}] $py2
    } else {
        rect metal1 [expr {$px2 - 0.2}] $py1 [expr {$xc + 0.115}] [expr {$y1 + 0.3}]
    }
}

# Gate bar height of a unit.
proc gate_y {unit} {
    lassign [lindex [dict get $unit pads] 0] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# --------------------------------------------------------------------------
#  Floorplan (um)
# --------------------------------------------------------------------------

set x_left     2.0
set y_nrail    2.5
set group_gap  0.6
set row_gap    2.0

# --------------------------------------------------------------------------
#  NMOS diodes, rail at the bottom
# --------------------------------------------------------------------------

set x $x_left
foreach k {1 2 3 4} {
    set bnk($k) [fet xbnk$k nfet_01v8 18 0.5 2 $x $y_nrail top]
    set x [unit_x $bnk($k) right]
}
set x [expr {$x + $group_gap}]
foreach k {1 2 3 4} {
    set bn($k) [fet xbn$k nfet_01v8 24 4 1 $x $y_nrail top]
    set x [unit_x $bn($k) right]
}
set bnr [fet xbnr nfet_01v8 24 4 2 $x $y_nrail top]
set x [expr {[unit_x $bnr right] + $group_gap}]
set bnc [fet xbnc nfet_01v8 3.4 0.5 1 $x $y_nrail top]

lassign [dict get $bn(1) diff] dy1
set y_nbm  [expr {$dy1 + 1.3}]
set y_ncr  $y_nbm
set y_ibn  [expr {$dy1 + 2.5}]
set y_ibnc [expr {[lindex [dict get $bnc bbox] 3] + 0.6}]

foreach k {1 2 3 4} {
    strap $bnk($k) $y_ibn $y_nbm
    strap $bn($k) $y_nbm
}
strap $bnr $y_ncr
strap $bnc "" $y_ncr
diode_tie $bnc
foreach {a b} {1 2 2 3 3 4} {
    bridge $bnk($a) $bnk($b)
    bridge $bn($a) $bn($b)
}
bridge $bn(4) $bnr
rail $bnk(1) $bnc

# tracks
hwire metal2 $y_nbm [expr {[unit_x $bnk(1) left] + 0.4}] [lindex [lindex [dict get $bn(4) strips] 1] 0]
hwire metal2 $y_ncr [lindex [lindex [dict get $bnr strips] 1] 0] [lindex [lindex [dict get $bnc strips] 0] 0]
hwire metal2 $y_ibn [expr {[unit_x $bnk(1) left] + 0.4}] [expr {[unit_x $bnk(4) right] - 0.4}]

# ibn from the sink gates to the left edge, cascode drains up to it
lassign [gate_via_point $bn(1) 0] x_ibn_via y_ibn_gate
via1 $x_ibn_via $y_ibn_gate
hwire metal2 $y_ibn_gate 0.25 $x_ibn_via
set x_ibn_drop [expr {[unit_x $bnk(4) left] - 0.5}]
via2 $x_ibn_drop $y_ibn
vwire metal3 $x_ibn_drop $y_ibn $y_ibn_gate 0.4
via2 $x_ibn_drop $y_ibn_gate

# ibnc from the diode gate to the left edge, cascode gates down to it
set y_bnc_gate [gate_y $bnc]
set x_bnc_via  [expr {[unit_x $bnc right] + 0.5}]
rect metal1 [lindex [lindex [dict get $bnc pads] 0] 0] [expr {$y_bnc_gate - 0.115}] \
    [expr {$x_bnc_via + 0.16}] [expr {$y_bnc_gate + 0.115}]
via1 $x_bnc_via $y_bnc_gate
vwire metal2 $x_bnc_via $y_bnc_gate $y_ibnc
hwire metal2 $y_ibnc 0.25 $x_bnc_via
set x_ibnc_drop [unit_x $bnk(1) right]
set y_bnk_gate [gate_y $bnk(1)]
via12 $x_ibnc_drop $y_bnk_gate
vwire metal3 $x_ibnc_drop $y_bnk_gate $y_ibnc 0.4
via2 $x_ibnc_drop $y_ibnc

# --------------------------------------------------------------------------
#  PMOS diodes, rail at the top
# --------------------------------------------------------------------------

set y_nrow_top [lindex [dict get $bn(1) bbox] 3]
set y_prow [expr {$y_nrow_top + $row_gap}]
set y_ptop [expr {$y_prow + 30 + 1.31}]

# Places a PMOS unit with its top (rail) at y_ptop. The generator makes a
# unit w + 1.31 um tall, which the check below holds it to.
proc ptop {name w l nf x} {
    set unit [fet $name pfet_01v8_lvt $w $l $nf $x [expr {$::y_ptop - $w - 1.31}] bottom]
    if {abs([dict get $unit rail] - $::y_ptop) > 0.003} {
        error "$name: top at [dict get $unit rail], not at $::y_ptop"
    }
    return $unit
}

set x $x_left
foreach k {1 2 3 4} {
    set bpk($k) [ptop xbpk$k 20 1 2 $x]
    set x [unit_x $bpk($k) right]
}
set x [expr {$x + $group_gap}]
foreach k {1 2 3 4} {
    set bp($k) [ptop xbp$k 30 3 1 $x]
    set x [unit_x $bp($k) right]
}
set bpr [ptop xbpr 30 3 2 $x]
set x [expr {[unit_x $bpr right] + $group_gap}]
set bpc [ptop xbpc 4.5 1 1 $x]

lassign [dict get $bp(1) diff] - dy2
set y_pbm  [expr {$dy2 - 1.3}]
set y_pcr  $y_pbm
set y_ibp  [expr {$dy2 - 2.5}]
set y_ibpc [expr {[lindex [dict get $bpc bbox] 1] - 0.6}]

foreach k {1 2 3 4} {
    strap $bpk($k) $y_ibp $y_pbm
    strap $bp($k) $y_pbm
}
strap $bpr $y_pcr
strap $bpc "" $y_pcr
diode_tie $bpc
foreach {a b} {1 2 2 3 3 4} {
    bridge $bpk($a) $bpk($b)
    bridge $bp($a) $bp($b)
}
bridge $bp(4) $bpr
rail $bpk(1) $bpc

# One well under the whole row, so units of unequal height leave no well gaps.
rect nwell [expr {[unit_x $bpk(1) left] - 0.265}] [expr {$y_prow - 0.265}] \
    [expr {[unit_x $bpc right] + 0.265}] [expr {$y_ptop + 0.265}]

# tracks
hwire metal2 $y_pbm [expr {[unit_x $bpk(1) left] + 0.4}] [lindex [lindex [dict get $bp(4) strips] 1] 0]
hwire metal2 $y_pcr [lindex [lindex [dict get $bpr strips] 1] 0] [lindex [lindex [dict get $bpc strips] 0] 0]
hwire metal2 $y_ibp [expr {[unit_x $bpk(1) left] + 0.4}] [expr {[unit_x $bpk(4) right] - 0.4}]

# ibp from the source gates to the left edge, cascode drains down to it
lassign [gate_via_point $bp(1) 0] x_ibp_via y_ibp_gate
via1 $x_ibp_via $y_ibp_gate
hwire metal2 $y_ibp_gate 0.25 $x_ibp_via
set x_ibp_drop [expr {[unit_x $bpk(4) left] - 0.5}]
via2 $x_ibp_drop $y_ibp
vwire metal3 $x_ibp_drop $y_ibp $y_ibp_gate 0.4
via2 $x_ibp_drop $y_ibp_gate

# ibpc from the diode gate to the left edge, cascode gates up to it
set y_bpc_gate [gate_y $bpc]
set x_bpc_via  [expr {[unit_x $bpc right] + 0.5}]
rect metal1 [lindex [lindex [dict get $bpc pads] 0] 0] [expr {$y_bpc_gate - 0.115}] \
    [expr {$x_bpc_via + 0.16}] [expr {$y_bpc_gate + 0.115}]
via1 $x_bpc_via $y_bpc_gate
vwire metal2 $x_bpc_via $y_bpc_gate $y_ibpc
hwire metal2 $y_ibpc 0.25 $x_bpc_via
set x_ibpc_drop [unit_x $bpk(1) right]
set y_bpk_gate [gate_y $bpk(1)]
via12 $x_ibpc_drop $y_bpk_gate
vwire metal3 $x_ibpc_drop $y_bpk_gate $y_ibpc 0.4
via2 $x_ibpc_drop $y_ibpc

# --------------------------------------------------------------------------
#  Supplies and pins
# --------------------------------------------------------------------------

set width  [expr {[unit_x $bnc right] > [unit_x $bpc right] ? [unit_x $bnc right] : [unit_x $bpc right]}]
set width  [expr {$width + 1.5}]
set height [expr {$y_ptop + 1.7}]
for {set xv [expr {[unit_x $bnk(1) left] + 1.0}]} {$xv < [unit_x $bnc right] - 0.5} {set xv [expr {$xv + 2.0}]} {
    via1 $xv $y_nrail
}
for {set xv [expr {[unit_x $bpk(1) left] + 1.0}]} {$xv < [unit_x $bpc right] - 0.5} {set xv [expr {$xv + 2.0}]} {
    via1 $xv $y_ptop
}

pin vss  metal2 0 0 $width [expr {$y_nrail + 0.3}]
pin vdd  metal2 0 [expr {$height - 2.0}] $width $height
pin ibn  metal2 0 [expr {$y_ibn_gate - 0.5}] 1.5 [expr {$y_ibn_gate + 0.5}]
pin ibnc metal2 0 [expr {$y_ibnc - 0.5}] 1.5 [expr {$y_ibnc + 0.5}]
pin ibp  metal2 0 [expr {$y_ibp_gate - 0.5}] 1.5 [expr {$y_ibp_gate + 0.5}]
pin ibpc metal2 0 [expr {$y_ibpc - 0.5}] 1.5 [expr {$y_ibpc + 0.5}]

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
