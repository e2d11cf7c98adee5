# lovar_ea layout, drawn in Magic from the kit's device generators

# device sizes and unit counts, as in the schematic source
# name  kind  total width  length  units  drain  gate  source
set devices {
    XMNB0  hv_nmos  2    2     1  bias_ea       bias_ea       VSS
    XMNB1  hv_nmos  2    2.7   1  boost         bias_ea       VSS
    XMPB0  hv_pmos  10   1     1  boost         boost         VIN
    XMNB7  hv_nmos  2    4     1  tail_bias     bias_ea       VSS
    XMPB5  hv_pmos  10   1     1  tail_bias     tail_bias     VIN
    XMPT   hv_pmos  10   1     1  tail          tail_bias     VIN
    XM1    lv_pmos  8    1     4  fold_a        feedback      tail
    XM2    lv_pmos  8    1     4  fold_b        reference_soft tail
    XMNS1  lv_nmos  24   8     3  fold_a        vbn           VSS
    XMNS2  lv_nmos  24   8     3  fold_b        vbn           VSS
    XMNB2  lv_nmos  8    8     1  vbn           vbn           VSS
    XMPB1  hv_pmos  10   1     1  vbn           boost         VIN
    XMNC1  hv_nmos  4    0.5   2  out_a         vcn           fold_a
    XMNC2  hv_nmos  4    0.5   2  gate_small    vcn           fold_b
    XMNB3  hv_nmos  1    3     1  vcn           vcn           vcn_low
    XMNB4  lv_nmos  32   8     4  vcn_low       vbn           VSS
    XMPB2  hv_pmos  10   1     1  vcn           boost         VIN
    XMPM1  hv_pmos  32   4     4  mirror_a      out_a         VIN
    XMPM2  hv_pmos  32   4     4  mirror_b      out_a         VIN
    XMPC1  hv_pmos  8    0.5   2  out_a         vcp           mirror_a
    XMPC2  hv_pmos  8    0.5   2  gate_small    vcp           mirror_b
    XMPB3  hv_pmos  1    2     1  vcp           vcp           VIN
    XMNB5  hv_nmos  2    2     1  vcp           vbh           VSS
    XMNB6  hv_nmos  2    2     1  vbh           vbh           VSS
    XMPB4  hv_pmos  10   1     1  vbh           boost         VIN
    XMPD1  hv_pmos  20   0.45  2  gate_small    release       VIN
    XMPD2  hv_pmos  1    0.45  1  boost         enable_vin    VIN
    XMPD4  hv_pmos  1    0.45  1  tail_bias     enable_vin    VIN
    XMPD3  hv_pmos  1    0.45  1  vcp           enable_vin    VIN
    XMND1  hv_nmos  1    0.45  1  tail          enable_vin_n  VSS
    XMND2  hv_nmos  1    0.45  1  vbn           enable_vin_n  VSS
    XMND3  hv_nmos  1    0.45  1  vbh           enable_vin_n  VSS
    XMNR   hv_nmos  2    4     1  catch_ref     bias_ea       VSS
    XMPR   hv_pmos  1    2     1  catch_ref     catch_ref     VIN
    XMCATCH hv_pmos 2    0.5   1  release_catch catch_ref     gate_small
    XMRD   hv_nmos  1    1     1  release_catch release_catch VSS
    XMRO   hv_nmos  20   1     20 VOUT          release_catch VSS
    XMRL1  hv_pmos  0.3  10    1  release_ramp  enable_vin_n  VIN
    XMRL2  hv_nmos  1    0.45  1  release_ramp  enable_vin_n  VSS
    XMRL3  hv_pmos  1    0.45  1  release_n     release_ramp  VIN
    XMRL4  hv_nmos  1    0.45  1  release_n     release_ramp  VSS
    XMRL5  hv_pmos  1    0.45  1  release       release_n     VIN
    XMRL6  hv_nmos  1    0.45  1  release       release_n     VSS
}

# shorted dummies at the row ends
set dummies {
    DPAIR  lv_pmos  2    1     1  tail          tail          tail
    DSINK  lv_nmos  8    8     1  VSS           VSS           VSS
    DMIRR  hv_pmos  8    4     1  VIN           VIN           VIN
}

# cap_cmim: name, width, length, top plate, bottom plate, placed at the top or bottom of the cell
set capacitors {
    XCB   37  37  VOUT          fold_b  top
    XCRL  20  20  release_ramp  VSS     bottom
}

# ports in the order of the schematic
set ports {VIN VSS VOUT feedback reference_soft gate_small bias_ea boost enable_vin enable_vin_n}

# drawing rules, um
set grid 0.005
set unit_gap 0.6
set track_width 0.3
set track_pitch 0.7
set stub_width 0.26
set via_size 0.3
set channel_margin 0.7
set strap_pitch 0.9
set tap_height 0.6

proc snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via {layer x y} {
    global via_size
    set half [expr {$via_size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# device cells
# Each unit is one finger. Its terminals are read from a labelled twin, because
# labels left in the placed cells would join every D, S and G in the flat netlist.
array set table {}
foreach {name kind width length units drain gate source} [concat $devices $dummies] {
    set table($name) [list $kind [expr {double($width) / $units}] $length $units $drain $gate $source]
}

array set cells {}
proc unit_cell {kind width length} {
    global cells
    set key "$kind $width $length"
    if {[info exists cells($key)]} {return $cells($key)}
    set options [list w $width l $length nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1]
    set twin [magic::gencell_makecell sg13g2::sg13_$kind {*}$options doports 1]
    set name [magic::gencell_makecell sg13g2::sg13_$kind {*}$options doports 0]
    load $twin
    select top cell
    set bbox [box values]
    set terminals {}
    foreach label {D G S} {
        findlabel $label
        lassign [box values] x y
        lappend terminals $label [expr {$x - [lindex $bbox 0]}] [expr {$y - [lindex $bbox 1]}]
    }
    set size [list [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
    set cells($key) [list $name $size $terminals]
    return $cells($key)
}

foreach name [array names table] {
    lassign $table($name) kind width length
    unit_cell $kind $width $length
}
foreach {name width length top bottom place} $capacitors {
    set capcell($name) [magic::gencell_makecell sg13g2::cap_cmim w $width l $length doports 0]
}

cellname create lovar_ea
load lovar_ea
drc off
box values 0 0 0 0

# placement plans
proc units {name} {
    global table
    return [lrepeat [lindex $table($name) 3] $name]
}

proc interleave {first second} {
    global table
    set plan {}
    for {set i 0} {$i < [lindex $table($first) 3]} {incr i} {
        if {$i % 2 == 0} {lappend plan $first $second} else {lappend plan $second $first}
    }
    return $plan
}

proc split_ends {name middle} {
    set all [units $name]
    set half [expr {[llength $all] / 2}]
    return [concat [lrange $all 0 $half-1] $middle [lrange $all $half end]]
}

proc half_units {name which} {
    set all [units $name]
    set half [expr {[llength $all] / 2}]
    if {$which eq "first"} {return [lrange $all 0 $half-1]}
    return [lrange $all $half end]
}

# folding sinks interleaved around their diode
set sinks [interleave XMNS1 XMNS2]
set half [expr {[llength $sinks] / 2}]
set sinks [concat [lrange $sinks 0 $half-1] [units XMNB2] [lrange $sinks $half end]]

set rows [list \
    sinks    [concat DSINK [split_ends XMNB4 $sinks] DSINK] \
    cascodes [concat [interleave XMNC1 XMNC2] [units XMNB3] XMNB0 XMNB1 XMNB7 XMNB6 XMNB5 XMNR \
                  [units XMND1] [units XMND2] [units XMND3]] \
    discharge_a [concat [half_units XMRO first] [units XMRD]] \
    discharge_b [concat [half_units XMRO second] [units XMRL2] [units XMRL4] [units XMRL6]] \
    pair_a   [list DPAIR XM1 XM2 XM2 XM1 DPAIR] \
    pair_b   [list DPAIR XM2 XM1 XM1 XM2 DPAIR] \
    mirror   [concat DMIRR [interleave XMPM1 XMPM2] [interleave XMPC1 XMPC2] DMIRR] \
    sources  [concat [units XMPB1] [units XMPB2] [units XMPB0] [units XMPB4] \
                  [units XMPT] [units XMPB5] [units XMPB3] [units XMPD2] [units XMPD4] [units XMPD3] \
                  [units XMPR] [units XMCATCH]] \
    switches [concat [units XMPD1] [units XMRL1] [units XMRL3] [units XMRL5]] \
]

# every unit placed exactly once
array set placed {}
foreach {row plan} $rows {
    foreach name $plan {incr placed($name)}
}
foreach {name kind width length units drain gate source} $devices {
    if {![info exists placed($name)] || $placed($name) != $units} {
        error "$name: $units units in the table, [expr {[info exists placed($name)] ? $placed($name) : 0}] placed"
    }
}

# row placement
set tracks {}

proc place_row {plan x y} {
    global table unit_gap
    set terminals {}
    set top $y
    foreach name $plan {
        lassign $table($name) kind width length units drain gate source
        lassign [unit_cell $kind $width $length] cell size offsets
        box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        getcell $cell
        foreach {label dx dy} $offsets {
            set net [dict get [dict create D $drain G $gate S $source] $label]
            lappend terminals [list $label $net [expr {$x + $dx}] [expr {$y + $dy}]]
        }
        set x [expr {$x + [lindex $size 0] + $unit_gap}]
        set top [expr {max($top, $y + [lindex $size 1])}]
    }
    return [list $terminals [expr {$x - $unit_gap}] $top]
}

# channel routing: one metal2 track a net, metal1 stubs from the terminals
proc channel {terminals labels edge direction} {
    global track_width track_pitch stub_width channel_margin tracks
    set nets {}
    foreach terminal $terminals {
        lassign $terminal label net
        if {$label in $labels && $net ni $nets} {lappend nets $net}
    }
    set nets [lsort $nets]
    set half [expr {$track_width / 2.0}]
    set stub [expr {$stub_width / 2.0}]
    set index 0
    foreach net $nets {
        set y [expr {$edge + $direction * ($channel_margin + $index * $track_pitch)}]
        set right -1e9
        foreach terminal $terminals {
            lassign $terminal label name x ty
            if {$label ni $labels || $name ne $net} continue
            rect metal1 [expr {$x - $stub}] [expr {min($ty, $y)}] [expr {$x + $stub}] [expr {max($ty, $y)}]
            via via1 $x $y
            set right [expr {max($right, $x + $half)}]
        }
        lappend tracks [list $net $y $right]
        incr index
    }
    return [expr {$edge + $direction * ($channel_margin + ([llength $nets] - 1) * $track_pitch + $half)}]
}

# substrate and well ties as a strip of contacts under a metal2 line
proc tap_strip {kind x1 x2 y net} {
    global tap_height tracks
    set half [expr {$tap_height / 2.0}]
    if {$kind eq "substrate"} {
        rect psd $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        rect psc [expr {$x1 + 0.1}] [expr {$y - 0.17}] [expr {$x2 - 0.1}] [expr {$y + 0.17}]
    } else {
        rect nsd $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        rect nsc [expr {$x1 + 0.1}] [expr {$y - 0.17}] [expr {$x2 - 0.1}] [expr {$y + 0.17}]
    }
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 4.0}]} {
        via via1 $x $y
    }
    lappend tracks [list $net $y [expr {$x2 - 0.35}]]
}

proc row_block {plan x y} {
    lassign [place_row $plan $x $y] terminals right top
    set bottom [channel $terminals {G} $y -1]
    set top [channel $terminals {D S} $top 1]
    return [list $bottom $top $right]
}

proc row_width {plan} {
    global table unit_gap
    set width [expr {-$unit_gap}]
    foreach name $plan {
        lassign $table($name) kind unit length
        set width [expr {$width + [lindex [unit_cell $kind $unit $length] 1 0] + $unit_gap}]
    }
    return $width
}

# each block of rows gets ties as long as its longest row
proc block_right {names} {
    global rows
    set widths {}
    foreach row $names {
        lappend widths [row_width [dict get $rows $row]]
    }
    return [expr {[tcl::mathfunc::max {*}$widths] + 1.0}]
}

set row_left 0.0
set tap_left [expr {$row_left - 1.0}]

proc channel_depth {plan labels} {
    global table channel_margin track_pitch track_width
    set nets {}
    foreach name $plan {
        lassign $table($name) kind width length units drain gate source
        foreach label {D G S} net [list $drain $gate $source] {
            if {$label in $labels && $net ni $nets} {lappend nets $net}
        }
    }
    return [expr {$channel_margin + ([llength $nets] - 1) * $track_pitch + $track_width / 2.0}]
}

proc stack_row {row y} {
    global rows row_left
    set plan [dict get $rows $row]
    set base [expr {$y + [channel_depth $plan {G}] + 0.2}]
    lassign [row_block $plan $row_left $base] bottom top
    return $top
}

# nmos rows between substrate ties
set tap_right [block_right {sinks cascodes discharge_a discharge_b}]
set y 0.0
tap_strip substrate $tap_left $tap_right $y VSS
foreach row {discharge_a discharge_b sinks cascodes} {
    set y [stack_row $row [expr {$y + 1.0}]]
    set y [expr {$y + 1.0}]
    tap_strip substrate $tap_left $tap_right $y VSS
}

# input pair in its own well, tied to the tail
set tap_right [block_right {pair_a pair_b}]
set y [expr {$y + 2.5}]
set well_bottom $y
set y [expr {$y + 1.0}]
tap_strip well $tap_left $tap_right $y tail
set y [stack_row pair_a [expr {$y + 1.0}]]
set y [expr {$y + 1.0}]
tap_strip well $tap_left $tap_right $y tail
set y [stack_row pair_b [expr {$y + 1.0}]]
set y [expr {$y + 1.0}]
tap_strip well $tap_left $tap_right $y tail
set y [expr {$y + 1.0}]
rect nwell [expr {$tap_left - 1.0}] $well_bottom [expr {$tap_right + 1.0}] $y

# hv pmos in the VIN well
set tap_right [block_right {mirror sources switches}]
set y [expr {$y + 3.0}]
set well_bottom $y
set y [expr {$y + 1.0}]
tap_strip well $tap_left $tap_right $y VIN
foreach row {mirror sources switches} {
    set y [stack_row $row [expr {$y + 1.0}]]
    set y [expr {$y + 1.0}]
    tap_strip well $tap_left $tap_right $y VIN
}
set y [expr {$y + 1.0}]
rect nwell [expr {$tap_left - 1.0}] $well_bottom [expr {$tap_right + 1.0}] $y
set cell_top $y

# straps: one vertical metal3 line a net, left of the rows
set nets {}
foreach track $tracks {
    set net [lindex $track 0]
    if {$net ni $nets} {lappend nets $net}
}
foreach {name width length top bottom place} $capacitors {
    foreach net [list $top $bottom] {
        if {$net ni $nets} {lappend nets $net}
    }
}
set inner {}
foreach net $nets {
    if {$net ni $ports} {lappend inner $net}
}
set nets [concat $ports [lsort $inner]]
array set strap_x {}
set x [expr {$tap_left - 2.0}]
foreach net [lreverse $nets] {
    set strap_x($net) $x
    set x [expr {$x - $strap_pitch}]
}

array set strap_low {}
array set strap_high {}
proc strap_point {net y} {
    global strap_low strap_high
    if {![info exists strap_low($net)]} {
        set strap_low($net) $y
        set strap_high($net) $y
    }
    set strap_low($net) [expr {min($strap_low($net), $y)}]
    set strap_high($net) [expr {max($strap_high($net), $y)}]
}

set half [expr {$track_width / 2.0}]
foreach track $tracks {
    lassign $track net y right
    set x $strap_x($net)
    rect metal2 [expr {$x - $half}] [expr {$y - $half}] $right [expr {$y + $half}]
    via via2 $x $y
    strap_point $net $y
}

# capacitors over the rows, off the input pair, joined to the straps on metal4
# The bottom plate's tab hangs 2.5 um below the plate, so a cap at the bottom is lifted by that.
foreach {name width length top bottom place} $capacitors {
    set cell $capcell($name)
    load $cell
    select top cell
    lassign [box values] llx lly urx ury
    load lovar_ea
    set hx [expr {($urx - $llx) / 2.0}]
    set hy [expr {($ury - $lly) / 2.0}]
    set cx [expr {$row_left + $hx}]
    if {$place eq "top"} {
        set cy [expr {$cell_top - $hy}]
    } else {
        set cy [expr {2.5 + $hy}]
    }
    box values [snap [expr {$cx - $hx}]]um [snap [expr {$cy - $hy}]]um [snap [expr {$cx - $hx}]]um [snap [expr {$cy - $hy}]]um
    getcell $cell
    # top plate tab on TopMetal1, down through Metal5 left of the bottom plate
    set island [expr {$cx - $hx - 1.0}]
    rect metal6 [expr {$island - 1.4}] [expr {$cy - 1.0}] [expr {$cx - $hx + 3.0}] [expr {$cy + 1.0}]
    rect via5 [expr {$island - 1.4}] [expr {$cy - 0.7}] $island [expr {$cy + 0.7}]
    rect metal5 [expr {$island - 2.6}] [expr {$cy - 0.7}] $island [expr {$cy + 0.7}]
    via via4 [expr {$island - 2.2}] $cy
    rect metal4 [expr {$strap_x($top) - $half}] [expr {$cy - $half}] [expr {$island - 2.05}] [expr {$cy + $half}]
    via via3 $strap_x($top) $cy
    strap_point $top $cy
    # bottom plate tab on Metal5, below the plate
    set by [expr {$cy - $hy - 2.0}]
    rect metal5 [expr {$cx - 0.5}] [expr {$by - 0.5}] [expr {$cx + 0.5}] [expr {$cy - $hy + 0.1}]
    via via4 $cx $by
    rect metal4 [expr {$strap_x($bottom) - $half}] [expr {$by - $half}] [expr {$cx + $half}] [expr {$by + $half}]
    via via3 $strap_x($bottom) $by
    strap_point $bottom $by
}

# a strap with one via is stretched to the metal3 minimum area
foreach net $nets {
    set x $strap_x($net)
    set low [expr {$strap_low($net) - 0.5}]
    set high [expr {max($strap_high($net) + $half, $strap_low($net) + 0.5)}]
    rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high
}

# labels on the straps: every port, and every inner net for the benches' probes
# A label is kept off the vias, where Magic would move it to the via's layer.
foreach net $nets {
    set x $strap_x($net)
    set y [expr {$strap_low($net) - 0.35}]
    box values [snap [expr {$x - $half}]]um [snap [expr {$y - $half}]]um [snap [expr {$x + $half}]]um [snap [expr {$y + $half}]]um
    label $net c metal3
    if {$net in $ports} {
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

select top cell
puts "lovar_ea: [box values]"
gds write build/layout/lovar_ea.gds
quit -noprompt
