# ==========================================================================
#  felpre_core.tcl      drawn core: OTA, CMFB and bias diodes joined
# ==========================================================================

# Run by `make layout` in build/layout. Writes felpre_core.gds there and
# exits 1 from Magic when a step fails, since a Tcl error alone still exits 0.

set here [file dirname [file normalize [info script]]]

proc fail {message} {
    puts stderr "felpre_core.tcl: $message"
    exit 1
}

foreach part {felpre_ota felpre_cmfb felpre_core_bias} {
    if {[catch {source [file join $here $part.tcl]} message]} {
        fail "$part: $message"
    }
}

snap internal
set layout_cell felpre_core
if {[lsearch -exact [cellname list allcells] $layout_cell] >= 0} {
    cellname delete $layout_cell
}
file delete -force $layout_cell.mag
load $layout_cell -quiet
source [file join $here draw.tcl]

# --------------------------------------------------------------------------
#  Floorplan (um)
# --------------------------------------------------------------------------

# Bias diodes on the left, mirrored so that their pins face the OTA, the
# OTA in the middle and the CMFB on the right, all on one baseline. Routes
# run vertically on metal3 in the channels and horizontally on metal4 below
# and above the cells, so a crossing never needs a via.

proc size {cell} {
    load $cell -quiet
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}
lassign [size felpre_core_bias] bias_width  bias_height
lassign [size felpre_ota]       ota_width   ota_height
lassign [size felpre_cmfb]      cmfb_width  cmfb_height
load $layout_cell -quiet

set y_base    12.0
set y_foldp    4.0
set y_foldn    6.0
set y_vss      8.0
set x_bias     0.0
set x_ota     [expr {$bias_width + 8.5}]
set x_cmfb    [expr {$x_ota + $ota_width + 12.0}]
set y_top     [expr {$y_base + $ota_height}]
set y_vdd     [expr {$y_top + 1.0}]
set y_ibp     [expr {$y_top + 6.0}]
set y_ibnc    [expr {$y_top + 7.5}]
set height    [expr {$y_top + 10.0}]
set width     [expr {$x_cmfb + $cmfb_width}]

# left channel, from the bias side
set x_left    [expr {$x_bias + $bias_width}]
set l_ibp     [expr {$x_left + 1.5}]
set l_ibnc    [expr {$x_left + 3.0}]
set l_ibpc    [expr {$x_left + 4.5}]
set l_ibn     [expr {$x_left + 6.0}]

# right channel, from the OTA side
set x_right   [expr {$x_ota + $ota_width}]
set r_ibnc    [expr {$x_right + 1.5}]
set r_ibp     [expr {$x_right + 3.0}]
set r_vcm     [expr {$x_right + 4.5}]
set r_foldn   [expr {$x_right + 6.0}]
set r_foldp   [expr {$x_right + 7.5}]
set r_senn    [expr {$x_right + 9.0}]
set r_senp    [expr {$x_right + 10.5}]

# --------------------------------------------------------------------------
#  Placement
# --------------------------------------------------------------------------

proc put {cell name x y {mirror 0}} {
    box values [nm $x] [nm $y] [nm $x] [nm $y]
    getcell $cell
    if {$mirror} { sideways }
    identify $name
    select clear
}
put felpre_core_bias xbias $x_bias $y_base 1
put felpre_ota       xota  $x_ota  $y_base
put felpre_cmfb      xcmfb $x_cmfb $y_base

# Pin of a placed cell in core coordinates; a mirrored cell's x runs back.
proc at {cell port x0 y0 {mirror 0} {cell_width 0}} {
    lassign $::pin($cell,$port) layer x1 y1 x2 y2
    if {$mirror} {
        return [list $layer [expr {$x0 + $cell_width - $x2}] [expr {$y0 + $y1}] \
            [expr {$x0 + $cell_width - $x1}] [expr {$y0 + $y2}]]
    }
    return [list $layer [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]]
}
proc bias {port} { at felpre_core_bias $port $::x_bias $::y_base 1 $::bias_width }
proc ota  {port} { at felpre_ota  $port $::x_ota  $::y_base }
proc cmfb {port} { at felpre_cmfb $port $::x_cmfb $::y_base }

proc middle {a b} { return [expr {($a + $b) / 2.0}] }

# Metal2 side pin carried across to a metal3 riser at x, with a via.
proc tie {pin x} {
    lassign $pin layer x1 y1 x2 y2
    if {$layer ne "metal2"} { fail "side pin on $layer" }
    set y [middle $y1 $y2]
    rect metal2 [expr {min($x1, $x - 0.25)}] $y1 [expr {max($x2, $x + 0.25)}] $y2
    via2 $x $y
    return $y
}

# Metal3 edge pin of the OTA run to a height, as a riser of its own width.
proc extend {pin y} {
    lassign $pin layer x1 y1 x2 y2
    rect metal3 $x1 [expr {min($y1, $y)}] $x2 [expr {max($y2, $y)}]
    return [middle $x1 $x2]
}

# --------------------------------------------------------------------------
#  Supplies
# --------------------------------------------------------------------------

# vss strap under the cells, kept 1 um below the OTA so that no metal2 at
# its edge touches it, and reached by every cell's vss
rect metal2 0 $y_vss $width [expr {$y_vss + 3.0}]
foreach {x1 x2} [list $x_bias [expr {$x_bias + $bias_width}] $x_cmfb $width] {
    rect metal2 $x1 $y_vss $x2 [expr {$y_base + 1.0}]
}
lassign [ota vss] - x1 - x2 -
extend [ota vss] $y_vss
for {set y [expr {$y_vss + 0.5}]} {$y < $y_vss + 3.0} {set y [expr {$y + 0.8}]} {
    via2 [expr {$x1 + 0.6}] $y
    via2 [expr {$x2 - 0.6}] $y
}

# vdd strap above the cells, with risers from the two shorter cells
rect metal2 0 $y_vdd $width [expr {$y_vdd + 3.0}]
lassign [ota vdd] - x1 - x2 -
extend [ota vdd] [expr {$y_vdd + 3.0}]
proc vdd_riser {x y_from} {
    rect metal3 [expr {$x - 1.0}] [expr {$y_from - 1.5}] [expr {$x + 1.0}] [expr {$::y_vdd + 3.0}]
    foreach y [list [expr {$y_from - 1.0}] [expr {$::y_vdd + 1.0}] [expr {$::y_vdd + 2.0}]] {
        via2 [expr {$x - 0.5}] $y
        via2 [expr {$x + 0.5}] $y
    }
}
for {set y [expr {$y_vdd + 0.5}]} {$y < $y_vdd + 3.0} {set y [expr {$y + 0.8}]} {
    via2 [expr {$x1 + 0.6}] $y
    via2 [expr {$x2 - 0.6}] $y
}
lassign [bias vdd] - x1 y1 x2 y2
foreach x [list [expr {$x1 + 6.0}] [middle $x1 $x2] [expr {$x2 - 6.0}]] { vdd_riser $x $y2 }
lassign [cmfb vdd] - x1 y1 x2 y2
foreach x [list [expr {$x1 + 3.0}] [expr {$x2 - 3.0}]] { vdd_riser $x $y2 }

# --------------------------------------------------------------------------
#  Bias, left channel
# --------------------------------------------------------------------------

# ibn and ibpc join the bias diodes to the OTA's left pins.
set y_a [tie [bias ibn] $l_ibn]
set y_b [tie [ota vbn] $l_ibn]
vwire metal3 $l_ibn 0.25 [expr {max($y_a, $y_b)}]
set y_a [tie [bias ibpc] $l_ibpc]
set y_b [tie [ota vbpc] $l_ibpc]
vwire metal3 $l_ibpc 0.25 [expr {max($y_a, $y_b)}]

# ibp and ibnc go over the OTA to its right pins and the CMFB.
tie [bias ibp] $l_ibp
vwire metal3 $l_ibp 0.25 $y_ibp
tie [bias ibnc] $l_ibnc
vwire metal3 $l_ibnc 0.25 $y_ibnc
hwire metal4 $y_ibp $l_ibp $r_ibp
hwire metal4 $y_ibnc $l_ibnc $r_ibnc
foreach {x y} [list $l_ibp $y_ibp $r_ibp $y_ibp $l_ibnc $y_ibnc $r_ibnc $y_ibnc] { via3 $x $y }

# --------------------------------------------------------------------------
#  Right channel
# --------------------------------------------------------------------------

set y_a [tie [ota vbp] $r_ibp]
set y_b [tie [cmfb vbp] $r_ibp]
vwire metal3 $r_ibp [expr {min($y_a, $y_b)}] $y_ibp
set y_a [tie [ota vbnc] $r_ibnc]
vwire metal3 $r_ibnc $y_a $y_ibnc

set y_a [tie [cmfb vcm] $r_vcm]
vwire metal3 $r_vcm $y_a [expr {$height - 0.25}]

set y_a [tie [cmfb outp] $r_senp]
vwire metal3 $r_senp 0.25 $y_a
set y_a [tie [cmfb outn] $r_senn]
vwire metal3 $r_senn 0.25 $y_a

# fold nodes under the OTA to the CMFB's steering drains
foreach {side track riser} [list p $y_foldp $r_foldp n $y_foldn $r_foldn] {
    set x [extend [ota fold$side] $track]
    via3 $x $track
    hwire metal4 $track $x $riser
    via3 $riser $track
    set y_a [tie [cmfb fold$side] $riser]
    vwire metal3 $riser $track $y_a
}

# --------------------------------------------------------------------------
#  Outputs and inputs
# --------------------------------------------------------------------------

set x_outp [extend [ota outp] 0.0]
set x_outn [extend [ota outn] 0.0]
set x_inp  [extend [ota inp] $height]
set x_inn  [extend [ota inn] $height]

# --------------------------------------------------------------------------
#  Ports, in the order of the subcircuit
# --------------------------------------------------------------------------

proc port_label {name layer x1 y1 x2 y2} {
    box values [nm $x1] [nm $y1] [nm $x2] [nm $y2]
    label $name c $layer
    port make
}
port_label vdd  metal2 0.0 $y_vdd 2.0 [expr {$y_vdd + 3.0}]
port_label vss  metal2 0.0 $y_vss 2.0 [expr {$y_vss + 3.0}]
foreach {name x y} [list inp $x_inp [expr {$height - 1.0}] inn $x_inn [expr {$height - 1.0}] \
        outp $x_outp 0.0 outn $x_outn 0.0 senp $r_senp 0.0 senn $r_senn 0.0 \
        vcm $r_vcm [expr {$height - 1.0}] ibp $l_ibp 0.0 ibpc $l_ibpc 0.0 \
        ibn $l_ibn 0.0 ibnc $l_ibnc 0.0] {
    port_label $name metal3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$y + 1.0}]
}

# --------------------------------------------------------------------------
#  Save and write
# --------------------------------------------------------------------------

select clear
save $layout_cell
select top cell
lassign [box values] x1 y1 x2 y2
select clear
if {$x1 != 0 || $y1 != 0 || $x2 <= 0 || $y2 <= 0} {
    fail "$layout_cell spans ($x1, $y1) to ($x2, $y2), not from the origin"
}
gds write $layout_cell.gds
if {![file exists $layout_cell.gds] || [file size $layout_cell.gds] == 0} {
    fail "no $layout_cell.gds"
}
puts "$layout_cell: [expr {$x2 / 200.0}] x [expr {$y2 / 200.0}] um"
quit -noprompt
