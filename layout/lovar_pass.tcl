drc off
snap internal
load lovar_pass -silent

# coordinates are in um, kept on the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# a single via, with pads of the least metal area on both sides
array set via_metals {
    via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}
}
proc via {type x y} {
    foreach metal $::via_metals($type) {
        rect $metal [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc net_label {name layer x y {port 0}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    if {$port} {port make}
}

# Magic writes rppd without its EXTBlock (111/0), which the kit's rules and the
# extraction both need, so the block is written as a GDS cell of rectangles here
# and read back read-only, which keeps its layer. RECTS lists x1 y1 x2 y2 of each.
proc gds_block {file name layer rects} {
    set record {{type data} {return [binary format Sa* [expr {[string length $data] + 4}] "$type$data"]}}
    set date [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    if {[string length $name] % 2} {append name "\0"}
    set boundaries {}
    foreach {x1 y1 x2 y2} $rects {
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        lappend boundaries \
            [apply $record [binary format H4 0800] {}] \
            [apply $record [binary format H4 0D02] [binary format S $layer]] \
            [apply $record [binary format H4 0E02] [binary format S 0]] \
            [apply $record [binary format H4 1003] [binary format I* $points]] \
            [apply $record [binary format H4 1100] {}]
    }
    set units [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]
    set stream [join [list \
        [apply $record [binary format H4 0002] [binary format S 600]] \
        [apply $record [binary format H4 0102] $date] \
        [apply $record [binary format H4 0206] $name] \
        [apply $record [binary format H4 0305] $units] \
        [apply $record [binary format H4 0502] $date] \
        [apply $record [binary format H4 0606] $name] \
        {*}$boundaries \
        [apply $record [binary format H4 0700] {}] \
        [apply $record [binary format H4 0400] {}]] {}]
    set channel [open $file wb]
    puts -nonewline $channel $stream
    close $channel
}

# a device from the kit's generator, placed by its centre
proc device {instance generator x y parameters} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $instance {*}$parameters
    select cell $instance
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [grid [expr {$x - $width / 2.0}]]um [grid [expr {$y - $height / 2.0}]]um
    select clear
}

# finger geometry of a generated MOS: source/drain strips and gates
proc strips {x length fingers} {
    set pitch [expr {$length + 0.38}]
    set result {}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        lappend result [expr {$x + ($strip - $fingers / 2.0) * $pitch}]
    }
    return $result
}

proc gates {x length fingers} {
    set pitch [expr {$length + 0.38}]
    set result {}
    for {set gate 0} {$gate < $fingers} {incr gate} {
        lappend result [expr {$x + ($gate - ($fingers - 1) / 2.0) * $pitch}]
    }
    return $result
}

# the generator's strips keep their via1 and Metal2. Gates get no via, because a
# gate's Metal2 pad would sit 0.16 um from the strips' Metal2, and are wired in Metal1.
set mos_options {conn_gates 1 viagate 0 guard 0 topc 1 botc 1}

# pass array

# Metal3 carries 2 mA/um (SG13G2 Process Specification, section 2.15, 11 years
# at 105 C), so VIN and VOUT get 12 um buses for 24 mA against the 20 mA load.
set bus_width 12.0
set array_left 16.5
set finger_width 20.0
set finger_length 0.4
set half_fingers 8
set sense_width 1.6
set tap_width 0.5
set diffusion_gap 1.0
set half_offset 4.81
set unit_pitch [expr {$tap_width + 2 * $diffusion_gap + 2 * $half_offset + 6.54}]
set finger_top $finger_width
set bar_bottom [expr {$finger_top + 0.14}]
set bar_top [expr {$finger_top + 0.36}]
set vin_bottom 22.0
set vin_top [expr {$vin_bottom + $bus_width}]
set vout_top -5.0
set vout_bottom [expr {$vout_top - $bus_width}]
set sense_line {-3.6 -2.6}

# MP2A to MP2H, then MP1 at the right end, so that gate_large runs as one bar
set units {
    MP2A gate_large MP2B gate_large MP2C gate_large MP2D gate_large
    MP2E gate_large MP2F gate_large MP2G gate_large MP2H gate_large
    MP1 gate_small
}

set sources {}
set drains {}
set sense_drains {}
set taps {}
set unit_bars {}
set x [expr {$array_left + $tap_width / 2.0}]
set middle [expr {$finger_width / 2.0}]
foreach {name gate} $units {
    lappend taps $x
    set left [expr {$x + $tap_width / 2.0 + $diffusion_gap + 3.27}]
    set sense [expr {$left + $half_offset}]
    set right [expr {$sense + $half_offset}]

    foreach half [list $left $right] suffix {L R} {
        device x${name}$suffix sg13_hv_pmos $half $middle \
            [concat [list w $finger_width l $finger_length nf $half_fingers] $mos_options]
        set index 0
        foreach strip [strips $half $finger_length $half_fingers] {
            if {$index % 2 == 0} {
                lappend sources $strip [expr {$finger_top - 0.1}]
            } else {
                lappend drains $strip
            }
            incr index
        }
    }

    # sense unit among the fingers, same gate, length and orientation
    device x${name}S sg13_hv_pmos $sense $middle \
        [concat [list w $sense_width l $finger_length nf 1] $mos_options]
    lassign [strips $sense $finger_length 1] sense_source sense_drain
    lappend sources $sense_source $middle
    lappend sense_drains $gate $sense_drain
    rect metal1 [expr {$sense - 0.18}] [expr {$middle + $sense_width / 2.0 + 0.14}] \
        [expr {$sense + 0.18}] $bar_top

    set first_gate [lindex [gates $left $finger_length $half_fingers] 0]
    set last_gate [lindex [gates $right $finger_length $half_fingers] end]
    lappend unit_bars $gate [expr {$first_gate - 0.18}] [expr {$last_gate + 0.18}]
    set x [expr {$x + $unit_pitch}]
}
lappend taps $x
set array_right [expr {$x + $tap_width / 2.0}]

# well and its ties
rect nwell [expr {$array_left - 1.0}] -0.62 [expr {$array_right + 1.0}] [expr {$finger_width + 0.62}]
foreach tap $taps {
    rect hvnsd [expr {$tap - 0.25}] 0.5 [expr {$tap + 0.25}] [expr {$finger_width - 0.5}]
    rect hvnsc [expr {$tap - 0.08}] 0.6 [expr {$tap + 0.08}] [expr {$finger_width - 0.6}]
    rect metal1 [expr {$tap - 0.15}] 0.55 [expr {$tap + 0.15}] [expr {$finger_width - 0.55}]
    rect via1 [expr {$tap - 0.1}] 0.7 [expr {$tap + 0.1}] [expr {$finger_width - 0.7}]
    lappend sources $tap 1.0
}

# gate bars: gate_large leaves on the left, gate_small on the right
set gate_large_column 14.6
set gate_small_column [expr {$array_right + 2.0}]
set large_left $gate_large_column
set large_right 0
foreach {gate from to} $unit_bars {
    if {$gate eq "gate_large"} {
        set large_right [expr {max($large_right, $to)}]
    } else {
        rect metal1 $from $bar_bottom [expr {$gate_small_column + 0.15}] $bar_top
    }
}
rect metal1 [expr {$large_left - 0.15}] $bar_bottom $large_right $bar_top
foreach column [list $gate_large_column $gate_small_column] {
    rect metal1 [expr {$column - 0.15}] [expr {$bar_bottom - 0.04}] [expr {$column + 0.15}] [expr {$bar_top + 0.04}]
    via via1 $column [expr {($bar_bottom + $bar_top) / 2.0}]
}

# force path: sources up to VIN, drains down to VOUT
rect metal3 2.0 $vin_bottom [expr {$array_right + 0.5}] $vin_top
rect metal3 $array_left $vout_bottom $array_right $vout_top
foreach {strip from} $sources {
    rect metal2 [expr {$strip - 0.1}] $from [expr {$strip + 0.1}] [expr {$vin_top - 1.0}]
    rect via2 [expr {$strip - 0.1}] [expr {$vin_bottom + 0.5}] [expr {$strip + 0.1}] [expr {$vin_top - 1.05}]
}
for {set index 0} {$index < [llength $drains]} {incr index} {
    set column [lindex $drains $index]
    rect metal2 [expr {$column - 0.1}] [expr {$vout_bottom + 0.05}] [expr {$column + 0.1}] 0.1
    rect via2 [expr {$column - 0.1}] [expr {$vout_bottom + 0.5}] [expr {$column + 0.1}] [expr {$vout_top - 0.5}]
}

# sense paths, apart from the VOUT bus: one line under the MP2 units, one under MP1
lassign $sense_line sense_bottom sense_top
set split [lindex $taps end-1]
set sense_lines [list gate_large $array_left [expr {$split - 0.5}] gate_small [expr {$split + 0.5}] $array_right]
foreach {gate from to} $sense_lines {
    rect metal3 $from $sense_bottom $to $sense_top
}
foreach {gate column} $sense_drains {
    rect metal2 [expr {$column - 0.1}] [expr {$sense_bottom + 0.05}] [expr {$column + 0.1}] $middle
    rect via2 [expr {$column - 0.1}] [expr {$sense_bottom + 0.3}] [expr {$column + 0.1}] [expr {$sense_top - 0.3}]
}

# periphery: a PMOS row under a channel of Metal3 tracks, an NMOS row above it

# name  w (per finger)  l  fingers  drain gate source bulk
set pmos_devices {
    XMR1  1    0.4  1   replica_source gate_small VIN VIN
    XMR2  4    0.4  1   replica_drain large_on_n replica_source VIN
    XMD   4    0.4  1   large_drive large_drive VIN VIN
    XMS2  4    0.4  1   clamp_middle clamp_middle VIN VIN
    XMU0  2.5  4    1   pull_bias pull_bias VIN VIN
    XMU1  8    4    10  large_drive pull_bias VIN VIN
    XMP   4    0.4  1   gate_large large_on VIN VIN
    XMT0  2    4    1   threshold threshold VIN VIN
    XMT1  2    4    1   sense threshold VIN VIN
    XMT2  2    4    1   sense threshold VIN VIN
    XMT3  2    4    1   sense threshold unit_source VIN
    XMT4  1    0.4  1   unit_source large_on VIN VIN
    XMT5  1    0.45 1   sense enable_vin VIN VIN
    XMC1  2    0.4  1   decision sense VIN VIN
    XML1  1    0.4  1   large_on_n decision VIN VIN
    XML2  1    0.4  1   large_on_n enable_vin VIN VIN
    XML5  4    0.4  1   large_on large_on_n VIN VIN
    XMA   8    0.4  2   replica_drain gate_small VOUT VIN
    XMS3  20   0.4  4   clamp_bottom clamp_bottom clamp_middle clamp_middle
    XMF   20   0.4  4   clamp_drain clamp_bottom large_drive large_drive
}

set nmos_devices {
    XMB1  2    2    1   bias_shift bias_shift VSS VSS
    XMB2  2    2    13  replica_drain bias_shift VSS VSS
    XMB3  0.4  4    1   clamp_bottom bias_shift VSS VSS
    XMN1  2    1    1   replica_drain replica_drain VSS VSS
    XMN2  2    1    4   large_drive replica_drain VSS VSS
    XMF2  10   0.5  2   clamp_drain large_on VSS VSS
    XMU2  2    2    1   pull_bias bias_shift pull_switch VSS
    XMU3  1    0.5  1   pull_switch large_on VSS VSS
    XMC0  2    2    1   bias_compare bias_compare VSS VSS
    XMC2  2    2    1   decision bias_compare VSS VSS
    XMC3  0.5  0.5  1   decision enable_vin_n VSS VSS
    XML3  2    0.5  1   large_on_n decision nand_mid VSS
    XML4  2    0.5  1   nand_mid enable_vin VSS VSS
    XML6  2    0.5  1   large_on large_on_n VSS VSS
}

set tracks {
    VOUT VIN gate_small gate_large sense threshold enable_vin enable_vin_n bias_shift bias_compare
    large_on large_on_n decision replica_source replica_drain large_drive pull_bias pull_switch
    unit_source clamp_middle clamp_bottom clamp_drain nand_mid VSS
}

set row_left 17.0
set device_gap 1.6
set gate_offset 0.7
set island_gap 3.0

# every pin is a straight column to its net's track, in Metal2 from below and
# in Metal4 from above: (net x start) triples
set columns_below {}
set columns_above {}

# PMOS row: the VIN devices share one well tied from below, the others sit in
# wells of their own with a tap column at their right
set pmos_tap 35.7
set pmos_bottom 37.0
set x $row_left
set vin_well_right 0
set pmos_top 0
foreach {name width length fingers drain gate source bulk} $pmos_devices {
    set span [expr {$fingers * ($length + 0.38) + 0.3}]
    if {$bulk ne "VIN"} {set x [expr {$x + $island_gap}]}
    set centre [expr {$x + $span / 2.0}]
    set middle [expr {$pmos_bottom + $width / 2.0}]
    device x$name sg13_hv_pmos $centre $middle \
        [concat [list w $width l $length nf $fingers] $mos_options]
    set top [expr {$pmos_bottom + $width}]
    set pmos_top [expr {max($pmos_top, $top)}]

    set index 0
    foreach strip [strips $centre $length $fingers] {
        lappend columns_below [expr {$index % 2 == 0 ? $source : $drain}] $strip [expr {$top - 0.1}]
        incr index
    }
    set column [expr {[lindex [strips $centre $length $fingers] 0] - $gate_offset}]
    set last [lindex [gates $centre $length $fingers] end]
    rect metal1 [expr {$column - 0.15}] [expr {$top + 0.14}] [expr {$last + $length / 2.0 - 0.02}] [expr {$top + 0.36}]
    via via1 $column [expr {$top + 0.25}]
    lappend columns_below $gate $column [expr {$top + 0.25}]

    set right [expr {$x + $span}]
    if {$bulk eq "VIN"} {
        set vin_well_right $right
        rect hvnsd [expr {$x - 0.9}] [expr {$pmos_tap - 0.25}] [expr {$right + 0.9}] [expr {$pmos_tap + 0.25}]
        rect hvnsc [expr {$x - 0.8}] [expr {$pmos_tap - 0.08}] [expr {$right + 0.8}] [expr {$pmos_tap + 0.08}]
        rect metal1 [expr {$x - 0.85}] [expr {$pmos_tap - 0.15}] [expr {$right + 0.85}] [expr {$pmos_tap + 0.15}]
        via via1 $centre $pmos_tap
        rect metal2 [expr {$centre - 0.1}] [expr {$vin_top - 0.55}] [expr {$centre + 0.1}] $pmos_tap
        rect via2 [expr {$centre - 0.1}] [expr {$vin_top - 0.5}] [expr {$centre + 0.1}] [expr {$vin_top - 0.2}]
    } else {
        set tap [expr {$right + 0.75}]
        rect hvnsd [expr {$tap - 0.25}] $pmos_bottom [expr {$tap + 0.25}] $top
        rect hvnsc [expr {$tap - 0.08}] [expr {$pmos_bottom + 0.1}] [expr {$tap + 0.08}] [expr {$top - 0.1}]
        rect metal1 [expr {$tap - 0.15}] [expr {$pmos_bottom + 0.05}] [expr {$tap + 0.15}] [expr {$top - 0.05}]
        rect via1 [expr {$tap - 0.1}] [expr {$pmos_bottom + 0.2}] [expr {$tap + 0.1}] [expr {$top - 0.2}]
        rect nwell [expr {$x - 0.62 - 0.5}] [expr {$pmos_bottom - 0.62}] [expr {$tap + 0.25 + 0.62}] [expr {$top + 0.62}]
        lappend columns_below $bulk $tap [expr {$pmos_bottom + 0.2}]
        set right [expr {$tap + 0.25 + 0.62}]
    }
    set x [expr {$right + $device_gap}]
}
if {$x > $gate_small_column - 1.0} {error "the PMOS row runs into the gate_small column"}
rect nwell [expr {$row_left - 1.6}] [expr {$pmos_tap - 0.9}] [expr {$vin_well_right + 1.6}] [expr {$pmos_bottom + 8.0 + 0.62}]

# channel
set channel_bottom [expr {$pmos_top + 1.5}]
set track_pitch 0.9
set track_left 0.5
set track_right [expr {$gate_small_column + 1.0}]
set track_y [dict create]
set index 0
foreach net $tracks {
    set y [expr {$channel_bottom + 0.5 + $index * $track_pitch}]
    dict set track_y $net $y
    rect metal3 $track_left [expr {$y - 0.2}] $track_right [expr {$y + 0.2}]
    incr index
}
set channel_top [expr {$channel_bottom + 0.5 + ($index - 1) * $track_pitch + 0.5}]

# NMOS row: pins leave downwards through a via stack onto Metal4
set nmos_stack [expr {$channel_top + 1.0}]
set nmos_bottom [expr {$nmos_stack + 1.0}]
set x $row_left
set nmos_top $nmos_bottom
foreach {name width length fingers drain gate source bulk} $nmos_devices {
    set span [expr {$fingers * ($length + 0.38) + 0.3}]
    set x [expr {$x + $gate_offset}]
    set centre [expr {$x + $span / 2.0}]
    device x$name sg13_hv_nmos $centre [expr {$nmos_bottom + $width / 2.0}] \
        [concat [list w $width l $length nf $fingers] $mos_options]
    set nmos_top [expr {max($nmos_top, $nmos_bottom + $width)}]

    set index 0
    foreach strip [strips $centre $length $fingers] {
        set net [expr {$index % 2 == 0 ? $source : $drain}]
        if {$width < 0.5} {
            rect metal1 [expr {$strip - 0.15}] [expr {$nmos_bottom + $width / 2.0 - 0.16}] \
                [expr {$strip + 0.15}] [expr {$nmos_bottom + $width / 2.0 + 0.16}]
        }
        rect metal2 [expr {$strip - 0.1}] $nmos_stack [expr {$strip + 0.1}] [expr {$nmos_bottom + 0.1}]
        via via2 $strip $nmos_stack
        via via3 $strip $nmos_stack
        lappend columns_above $net $strip $nmos_stack
        incr index
    }
    set column [expr {[lindex [strips $centre $length $fingers] 0] - $gate_offset}]
    set last [lindex [gates $centre $length $fingers] end]
    rect metal1 [expr {$column - 0.15}] [expr {$nmos_bottom - 0.36}] [expr {$last + $length / 2.0 - 0.02}] [expr {$nmos_bottom - 0.14}]
    via via1 $column [expr {$nmos_bottom - 0.25}]
    rect metal2 [expr {$column - 0.1}] $nmos_stack [expr {$column + 0.1}] [expr {$nmos_bottom - 0.25}]
    via via2 $column $nmos_stack
    via via3 $column $nmos_stack
    lappend columns_above $gate $column $nmos_stack
    set x [expr {$x + $span + $device_gap}]
}

# gate resistor, two rppd of 58 um in series, turned along the row one above the other, each in
# its own substrate ring: the lower one from gate_large to the middle node at its right end, the
# upper one from there back to its left end at large_drive, whose column runs down 1.5 um to the
# right of the lower one's gate_large column
set resistor_length 58.0
set resistor_pitch 3.0
set resistor_y [expr {$nmos_bottom + 1.27}]
set resistor_x [expr {$x + 1.0 + $resistor_length / 2.0 + 1.5}]
set resistor_end [expr {$resistor_length / 2.0 + 0.28}]
foreach name {xXRF1 xXRF2} y [list $resistor_y [expr {$resistor_y + $resistor_pitch}]] {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w 0.5 l $resistor_length bar 0
    select cell $name
    rotate 90
    select cell $name
    set bounds [box values]
    move to [grid [expr {$resistor_x - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]]um \
        [grid [expr {$y - ([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]]um
    select clear
}
set upper_y [expr {$resistor_y + $resistor_pitch}]
set left [expr {$resistor_x - $resistor_end}]
set right [expr {$resistor_x + $resistor_end}]
rect metal2 [expr {$left - 0.1}] $nmos_stack [expr {$left + 0.1}] $resistor_y
via via2 $left $nmos_stack
via via3 $left $nmos_stack
lappend columns_above gate_large $left $nmos_stack
rect metal2 [expr {$right - 0.1}] $resistor_y [expr {$right + 0.1}] $upper_y
set drop [expr {$left + 1.5}]
rect metal2 [expr {$left - 0.1}] [expr {$upper_y - 0.1}] [expr {$drop + 0.1}] [expr {$upper_y + 0.1}]
rect metal2 [expr {$drop - 0.1}] $nmos_stack [expr {$drop + 0.1}] $upper_y
via via2 $drop $nmos_stack
via via3 $drop $nmos_stack
lappend columns_above large_drive $drop $nmos_stack
set block_x [expr {$resistor_length / 2.0 + 0.43 + 0.18}]
set blocks {}
foreach y [list $resistor_y $upper_y] {
    lappend blocks [expr {$resistor_x - $block_x}] [expr {$y - 0.43}] [expr {$resistor_x + $block_x}] [expr {$y + 0.43}]
}
gds_block build/layout/lovar_pass_extblock.gds lovar_pass_extblock 111 $blocks
gds readonly true
gds read build/layout/lovar_pass_extblock.gds
load lovar_pass
box values 0 0 0 0
getcell lovar_pass_extblock
set nmos_right [expr {$resistor_x + $resistor_length / 2.0 + 2.0}]
if {$nmos_right > $track_right} {error "the NMOS row runs past the channel"}
set nmos_top [expr {max($nmos_top, $upper_y + 1.27)}]

# substrate ties along the whole NMOS row, and the VSS bus above them
set ptap [expr {$nmos_top + 1.2}]
set vss_bottom [expr {$ptap + 0.8}]
set vss_top [expr {$vss_bottom + 3.0}]
rect hvpsd [expr {$row_left - 0.5}] [expr {$ptap - 0.25}] $nmos_right [expr {$ptap + 0.25}]
rect hvpsc [expr {$row_left - 0.4}] [expr {$ptap - 0.08}] [expr {$nmos_right - 0.1}] [expr {$ptap + 0.08}]
rect metal1 [expr {$row_left - 0.45}] [expr {$ptap - 0.15}] [expr {$nmos_right - 0.05}] [expr {$ptap + 0.15}]
rect metal3 $track_left $vss_bottom $nmos_right $vss_top
for {set x [expr {$row_left + 0.5}]} {$x < $nmos_right - 1.0} {set x [expr {$x + 4.0}]} {
    via via1 $x $ptap
    rect metal2 [expr {$x - 0.1}] $ptap [expr {$x + 0.1}] [expr {$vss_top - 0.2}]
    via via2 $x [expr {$vss_bottom + 1.5}]
}
foreach offset {-20 0 20} {
    set x [expr {$resistor_x + $offset}]
    rect metal1 [expr {$x - 0.2}] [expr {$resistor_y + 0.8}] [expr {$x + 0.2}] $ptap
}

# columns onto their tracks
foreach {net x from} $columns_below {
    set y [dict get $track_y $net]
    rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] [expr {$y + 0.15}]
    via via2 $x $y
}
foreach {net x from} $columns_above {
    set y [dict get $track_y $net]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $from
    via via3 $x $y
}
foreach net {gate_large gate_small} column [list $gate_large_column $gate_small_column] {
    set y [dict get $track_y $net]
    rect metal2 [expr {$column - 0.15}] [expr {($bar_bottom + $bar_top) / 2.0}] [expr {$column + 0.15}] [expr {$y + 0.15}]
    via via2 $column $y
}

# VIN and VSS tracks to their buses
set y [dict get $track_y VIN]
rect metal4 2.6 [expr {$vin_bottom + 0.5}] 4.6 [expr {$y + 0.2}]
for {set step 0} {$step < 5} {incr step} {
    via via3 3.6 [expr {$vin_bottom + 1.5 + 2.0 * $step}]
}
via via3 3.6 $y
set y [dict get $track_y VSS]
rect metal4 11.0 [expr {$y - 0.2}] 12.5 [expr {$vss_top - 0.2}]
via via3 11.75 $y
via via3 11.75 [expr {$vss_bottom + 1.5}]

# VOUT, the lowest track, down to its bus
set y [dict get $track_y VOUT]
set vout_column [expr {$array_left + 1.0}]
rect metal4 [expr {$vout_column - 0.3}] [expr {$vout_bottom + 0.5}] [expr {$vout_column + 0.3}] [expr {$y + 0.2}]
for {set step 0} {$step < 5} {incr step} {
    via via3 $vout_column [expr {$vout_bottom + 1.5 + 2.0 * $step}]
}
via via3 $vout_column $y

# release capacitor over the left end: Metal5 plate on VIN, TopMetal1 on clamp_bottom
set cap_x 13.0
set cap_y 33.5
device xXCS cap_cmim $cap_x $cap_y {w 20 l 20}
for {set step 0} {$step < 4} {incr step} {
    via via4 3.6 [expr {$cap_y + 2.0 * $step}]
}
set island_bottom [expr {$cap_y + 12.0}]
set island_top [expr {$island_bottom + 3.5}]
rect metal6 6.0 [expr {$cap_y + 9.0}] 9.5 $island_top
rect metal5 6.0 $island_bottom 9.5 $island_top
rect via5 6.4 [expr {$island_bottom + 1.6}] 9.1 [expr {$island_top - 0.6}]
rect via4 6.4 [expr {$island_bottom + 0.2}] 9.1 [expr {$island_bottom + 1.2}]
set y [dict get $track_y clamp_bottom]
rect metal4 6.0 $island_bottom 9.5 [expr {$island_bottom + 1.4}]
rect metal4 7.0 $island_bottom 8.5 [expr {$y + 0.2}]
via via3 7.75 $y

# ports and the nets that benches probe
net_label VIN metal3 8.0 [expr {$vin_bottom + 6.0}] 1
net_label VOUT metal3 [expr {$array_left + 2.0}] [expr {$vout_bottom + 6.0}] 1
net_label VSS metal3 8.0 [expr {$vss_bottom + 1.5}] 1
net_label sense_large_drain metal3 [expr {$array_left + 2.0}] [expr {($sense_bottom + $sense_top) / 2.0}] 1
net_label sense_small_drain metal3 [expr {$split + 2.0}] [expr {($sense_bottom + $sense_top) / 2.0}] 1
foreach net {gate_small gate_large sense threshold bias_shift bias_compare enable_vin enable_vin_n} {
    net_label $net metal3 [expr {$track_left + 0.3}] [dict get $track_y $net] 1
}
foreach net {large_on large_drive replica_drain} {
    net_label $net metal3 [expr {$track_left + 0.3}] [dict get $track_y $net]
}

select top cell
gds write build/layout/lovar_pass.gds
quit -noprompt
