# class-e cell sizes
set power(finger_w) 5
set power(switch_l) 0.5
set power(switch_fingers) 640
set power(switch_rows) 8

set main(shunt) {24 24 1}
set main(coupling) {12 12 1}
set main(gate_cap) {122.5 122.5 2}
set main(block) {86.6 86.6 1}
set main(bias_cap) {58 58 4}
set main(supply_cap) {50 50 2}
set main(upper_res) {0.69 42}
set main(bias_res) {2 12.3}
set main(deep_res) {0.69 420}

set peak(shunt) {17 17 1}
set peak(coupling) {15.8 15.8 1}
set peak(gate_cap) {122.5 122.5 2}
set peak(block) {86.6 86.6 1}
set peak(bias_cap) {50 50 2}
set peak(supply_cap) {50 50 2}
set peak(upper_res) {0.69 42}
set peak(bias_res) {0.69 42}
set peak(deep_res) {0.69 420}

# driver sizes
set driver(cs_finger_w) 10
set driver(cs_l) 0.15
set driver(cs_fingers) 52
set driver(cs_units) 4
set driver(reference_fingers) 4
set driver(cascode_finger_w) 10
set driver(cascode_l) 0.5
set driver(cascode_fingers) 104
set driver(cascode_units) 4
set driver(replica_fingers) 8
set driver(enable_n) {1 0.5}
set driver(enable_p) {2 0.5}
set driver(off) {1 0.5}
set driver(cascode_gate_res) {0.69 4.4}
set driver(bias_res) {0.69 20.1}
set driver(gate_res) {2.85 12.0}
set driver(cascode_gate_cap) {28.7 28.7 6}
set driver(reference_cap) {22.2 22.2 1}
set driver(bias_cap) {28.7 28.7 3}
set driver(input_cap) {26 26 1}
set driver(output_cap) {28 28 2}
set driver(output_shunt) {16.2 16.2 1}
set driver(supply_cap) {30 30 11}

# longest straight resistor segment, longer ones are cut and chained
set res_segment 42
set out_dir build/layout

# the kit generators' geometry: finger pitch (one finger, more), strip centre to guard ring,
# diffusion edge to guard ring and to gate pad
set geometry(nfet_g5v0d10v5) {0.79 0.79 0.585 0.88 0.16}
set geometry(nfet_01v8) {0.44 0.48 0.485 0.70 0.16}
set geometry(pfet_01v8) {0.44 0.48 0.485 0.745 0.205}
set geometry(pfet_g5v0d10v5) {0.79 0.79 0.585 1.075 0.205}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via stack over a box
proc vias {lower upper x1 y1 x2 y2} {
    set names {li m1 m2 m3 m4}
    for {set n [lsearch $names $lower]} {$n < [lsearch $names $upper]} {incr n} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        switch $n {
            0 {sky130::mcon_draw}
            1 {sky130::via1_draw}
            2 {sky130::via2_draw}
            3 {sky130::via3_draw}
        }
    }
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc place {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    select clear
}

proc generate {cell device params} {
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__${device}_draw $params
}

proc begin {cell} {
    load $cell
    box values 0 0 0 0
    select top cell
    catch {delete}
    select clear
}

# one finger group, gates joined on m1 at both ends, drains and sources on m2 bars
# tie puts the guard ring on the sources
proc transistor {cell device w l nf {tie 1}} {
    global geometry
    lassign $geometry($device) pitch_one pitch_more offset rise pad
    set params [sky130::sky130_fd_pr__${device}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params viagr 100
    # m1 only on the half of each strip that its bar needs, against drain to source coupling
    dict set params viadrn -48
    dict set params viasrc +48
    generate $cell $device $params
    set p [expr {$nf > 1 ? $pitch_more : $pitch_one}]
    set half [expr {$nf*$p/2.0}]
    set edge [expr {$half + $offset + 1.0}]
    set hw [expr {$w/2.0}]
    set gate_pad [expr {$hw + $pad}]
    rect m1 -$edge $gate_pad [expr {$half - 0.16}] [expr {$gate_pad + 0.44}]
    rect m1 -$edge -[expr {$gate_pad + 0.44}] [expr {$half - 0.16}] -$gate_pad
    if {$w < 3} {
        set inner 0.07
        set bar [expr {$hw - 0.05}]
    } else {
        set inner 0.35
        set bar [expr {$hw - 0.1}]
    }
    set via1 [expr {$inner + 0.05}]
    set via2 [expr {$bar - 0.05}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$k*$p - $half}]
        if {$k % 2 == 0} {
            vias m1 m2 [expr {$x - 0.13}] $via1 [expr {$x + 0.13}] $via2
        } else {
            vias m1 m2 [expr {$x - 0.13}] -$via2 [expr {$x + 0.13}] -$via1
        }
    }
    set ring [expr {$half + $offset + 0.085}]
    if {$tie} {
        vias m1 m2 [expr {$ring - 0.13}] -$via2 [expr {$ring + 0.13}] -$via1
    }
    rect m2 -$edge $inner [expr {$half + 0.2}] $bar
    rect m2 [expr {$p - $half - 0.2}] -$bar $edge -$inner
    save $cell
    return [list $edge [expr {$hw + $rise + 0.5}] $bar $inner $gate_pad $ring]
}

# stacked finger groups between their trunks
# a mirror's diode row keeps its drain and gate off the trunks and rises on m4
proc column {rows x y {body ""}} {
    set edge 0
    set height 0
    foreach {unit size role} $rows {
        set edge [expr {max($edge, [lindex $size 0])}]
        set height [expr {max($height, [lindex $size 1])}]
    }
    set pitch_y [expr {2*$height + 1.0}]
    set drain [list [expr {$x - $edge - 6}] [expr {$x - $edge - 3}]]
    set gate [list [expr {$x - $edge - 1.0}] [expr {$x - $edge}]]
    set source [list [expr {$x + $edge + 0.5}] [expr {$x + $edge + 3.5}]]
    set yr $y
    set diode {}
    foreach {unit size role} $rows {
        lassign $size unit_edge unit_height bar inner gate_pad ring
        place $unit $x $yr
        if {$role eq "diode"} {
            set x1 [expr {$x - $unit_edge + 0.05}]
            vias m1 m2 $x1 [expr {$yr + $gate_pad + 0.04}] [expr {$x1 + 0.55}] [expr {$yr + $gate_pad + 0.4}]
            rect m2 $x1 [expr {$yr + $bar - 0.1}] [expr {$x1 + 0.55}] [expr {$yr + $gate_pad + 0.45}]
            vias m2 m4 $x1 [expr {$yr + $inner + 0.1}] [expr {$x1 + 1.0}] [expr {$yr + $bar - 0.1}]
            set diode [list $x1 [expr {$x1 + 1.0}] [expr {$yr + $inner + 0.1}]]
        } else {
            rect m2 [lindex $drain 0] [expr {$yr + $inner}] [expr {$x - $unit_edge}] [expr {$yr + $bar}]
            vias m2 m3 [expr {[lindex $drain 0] + 0.3}] [expr {$yr + $inner + 0.1}] [expr {[lindex $drain 1] - 0.3}] [expr {$yr + $bar - 0.1}]
        }
        rect m2 [expr {$x + $unit_edge}] [expr {$yr - $bar}] [lindex $source 1] [expr {$yr - $inner}]
        vias m2 m3 [expr {[lindex $source 0] + 0.3}] [expr {$yr - $bar + 0.1}] [expr {[lindex $source 1] - 0.3}] [expr {$yr - $inner - 0.1}]
        set yr [expr {$yr + $pitch_y}]
    }
    set low [expr {$y - $height}]
    set high [expr {$yr - $pitch_y + $height}]
    rect m3 [lindex $drain 0] $low [lindex $drain 1] $high
    rect m1 [lindex $gate 0] $low [lindex $gate 1] $high
    rect m3 [lindex $source 0] $low [lindex $source 1] $high
    set ring_x [expr {$x + $ring - $unit_edge + $edge}]
    if {$body ne ""} {
        rect m1 [expr {$ring_x - 0.115}] $low [expr {$ring_x + 0.115}] $high
    }
    return [list $drain $gate $source $low $high $diode [list [expr {$ring_x - 0.115}] [expr {$ring_x + 0.115}]]]
}

# one m2 bus a net, reached by vertical stubs from above and below
set bus_width 2.5
set bus_pitch 4.0

proc channel {nets y} {
    global bus bus_width bus_pitch
    array unset bus
    foreach net $nets {
        set bus($net) [list $y [expr {$y + $bus_width}]]
        set y [expr {$y + $bus_pitch}]
    }
    return [expr {$y - $bus_pitch + $bus_width}]
}

proc buses {x1 x2} {
    global bus
    foreach net [array names bus] {
        rect m2 $x1 [lindex $bus($net) 0] $x2 [lindex $bus($net) 1]
        pin $net m2 [expr {$x1 + 1}] [expr {([lindex $bus($net) 0] + [lindex $bus($net) 1])/2.0}]
    }
}

set stubs {}

proc crossing {layer x1 x2 y1 y2 net} {
    foreach other $::stubs {
        lassign $other l a1 a2 c1 c2 n
        if {$l eq $layer && $n ne $net && $a1 < $x2 + 1 && $x1 < $a2 + 1 && $c1 < $y2 && $y1 < $c2} {
            return $n
        }
    }
    return ""
}

# the first place from x1 on where a stub of this width crosses no other
proc slide {layer x1 x2 width y net} {
    global bus
    lassign $bus($net) b1 b2
    for {set x $x1} {$x + $width <= $x2} {set x [expr {$x + 0.5}]} {
        if {[crossing $layer $x [expr {$x + $width}] [expr {min($y, $b1)}] [expr {max($y, $b2)}] $net] eq ""} {
            drop $layer $x [expr {$x + $width}] $y $net
            return
        }
    }
    error "no room for the $layer stub of $net between $x1 and $x2"
}

proc drop {layer x1 x2 y net} {
    global bus stubs
    lassign $bus($net) b1 b2
    set y1 [expr {min($y, $b1)}]
    set y2 [expr {max($y, $b2)}]
    set other [crossing $layer $x1 $x2 $y1 $y2 $net]
    if {$other ne ""} {
        error "$layer stub of $net at $x1 crosses the one of $other"
    }
    lappend stubs [list $layer $x1 $x2 $y1 $y2 $net]
    rect $layer $x1 [expr {min($y, $b1)}] $x2 [expr {max($y, $b2)}]
    if {$layer eq "m1"} {
        vias m1 m2 [expr {$x1 + 0.1}] [expr {$b1 + 0.2}] [expr {$x2 - 0.1}] [expr {$b2 - 0.2}]
    } else {
        vias m2 $layer [expr {$x1 + 0.2}] [expr {$b1 + 0.3}] [expr {$x2 - 0.2}] [expr {$b2 - 0.3}]
    }
}

# mim array of one net pair, bottom plates merged on m3, top plates strapped on m4
proc capacitors {cell size x y side top_net bottom_net} {
    lassign $size w l count
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    generate $cell cap_mim_m3_1 $params
    save $cell
    load $::current
    set nx [expr {int(ceil(sqrt($count)))}]
    set ny [expr {int(ceil(double($count)/$nx))}]
    set px [expr {$w + 3.86}]
    set py [expr {$l + 2.4}]
    set cx -0.73
    set strap [expr {min(5.0, $w/3.0)}]
    set sign [expr {$side eq "s" ? -1 : 1}]
    set placed 0
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx && $placed < $count} {incr i} {
            place $cell [expr {$x + $i*$px}] [expr {$y - $sign*$j*$py}]
            incr placed
        }
    }
    set last_row [expr {$y - $sign*($ny - 1)*$py}]
    set x1 [expr {$x + $cx - $w/2.0 - 0.2}]
    set x2 [expr {$x + ($nx - 1)*$px + $cx + $w/2.0 + 1.66}]
    set y1 [expr {min($y, $last_row) - $l/2.0 - 0.2}]
    set y2 [expr {max($y, $last_row) + $l/2.0 + 0.2}]
    rect m3 $x1 $y1 $x2 $y2
    set bar [expr {$y + $sign*($l/2.0 + 1.0)}]
    set bar_end [expr {$bar + $sign*1.5}]
    for {set i 0} {$i < $nx} {incr i} {
        set xs [expr {$x + $i*$px + $cx}]
        set rows [expr {($count - $i + $nx - 1)/$nx}]
        set far [expr {$y - $sign*($rows - 1)*$py}]
        rect m4 [expr {$xs - $strap/2}] [expr {min($far, $bar_end)}] [expr {$xs + $strap/2}] [expr {max($far, $bar_end)}]
    }
    set first [expr {$x + $cx - $strap/2}]
    set last [expr {$x + ($nx - 1)*$px + $cx + $strap/2}]
    rect m4 $first [expr {min($bar, $bar_end)}] $last [expr {max($bar, $bar_end)}]
    set edge [expr {$side eq "s" ? $y1 : $y2}]
    drop m4 $first [expr {$first + 2}] $bar $top_net
    slide m3 [expr {$x1 + 0.5}] [expr {$x2 - 2.5}] 2 $edge $bottom_net
    return [list $x1 $y1 $x2 $y2]
}

# res_high_po segments chained by m1 at alternate ends
proc resistor {cell size x y side net_a net_b} {
    global res_segment
    lassign $size w l
    set count [expr {int(ceil($l/$res_segment - 1e-9))}]
    set segment [expr {$l/$count}]
    set kind res_high_po_0p69
    foreach width {0p35 0p69 1p41 2p85 5p73} {
        if {abs([string map {p .} $width] - $w) < 0.005} {
            set kind res_high_po_$width
        }
    }
    set params [sky130::sky130_fd_pr__${kind}_defaults]
    dict set params w $w
    dict set params l $segment
    dict set params guard 0
    generate $cell $kind $params
    save $cell
    load $::current
    set pitch [expr {$w + 1.6}]
    set sign [expr {$side eq "s" ? -1 : 1}]
    set yc [expr {$y - $sign*($segment/2.0 + 2.1)}]
    set pad1 [expr {$segment/2.0 - 0.055}]
    set pad2 [expr {$segment/2.0 + 2.05}]
    set hw [expr {$w/2.0 - 0.05}]
    for {set i 0} {$i < $count} {incr i} {
        place $cell [expr {$x + $i*$pitch}] $yc
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set end [expr {$i % 2 ? $sign : -$sign}]
        set ya [expr {$yc + $end*$pad1}]
        set yb [expr {$yc + $end*$pad2}]
        rect m1 [expr {$x + $i*$pitch - $hw}] [expr {min($ya, $yb)}] [expr {$x + ($i + 1)*$pitch + $hw}] [expr {max($ya, $yb)}]
    }
    drop m1 [expr {$x - $hw}] [expr {$x + $hw}] [expr {$yc + $sign*$pad1}] $net_a
    set xl [expr {$x + ($count - 1)*$pitch}]
    if {$count % 2 == 0} {
        drop m1 [expr {$xl - $hw}] [expr {$xl + $hw}] [expr {$yc + $sign*$pad1}] $net_b
    } else {
        set far1 [expr {$yc - $sign*$pad1}]
        set far2 [expr {$yc - $sign*$pad2}]
        set xw [expr {$xl + $hw + 1.0}]
        rect m1 [expr {$xl - $hw}] [expr {min($far1, $far2)}] [expr {$xw + 0.6}] [expr {max($far1, $far2)}]
        drop m1 $xw [expr {$xw + 0.6}] $far2 $net_b
    }
    return [expr {$x + ($count - 1)*$pitch + $w + 2.0}]
}

# class-e cell, upper switch over deep n-well
proc power_cell {cell sizes bias_a bias_b bias_top} {
    upvar #0 $sizes size
    global power stubs
    set ::current $cell
    set stubs {}
    set rows $power(switch_rows)
    set unit_size [transistor ${cell}_switch nfet_g5v0d10v5 $power(finger_w) $power(switch_l) \
        [expr {$power(switch_fingers)/$rows}]]
    lassign $unit_size edge height
    begin $cell

    set x_upper [expr {$edge + 10}]
    set x_lower [expr {$x_upper + 2*$edge + 14}]
    set stack [lrepeat $rows ${cell}_switch $unit_size switch]
    lassign [column $stack $x_upper $height] drain_u gate_u source_u low high
    lassign [column $stack $x_lower $height] drain_l gate_l source_l
    rect m3 [lindex $source_u 0] $low [lindex $drain_l 1] $high
    pin middle m3 [expr {[lindex $source_u 1] + 1}] [expr {($low + $high)/2.0}]

    # deep n-well and its tap ring
    set well [list [expr {$x_upper - $edge - 3}] [expr {$low - 3}] [expr {$x_upper + $edge + 3}] [expr {$high + 3}]]
    box values {*}[lmap v $well {set v ${v}um}]
    sky130::mvdeep_nwell_draw
    set ring [expr {[lindex $well 3] + 0.03}]
    vias li m1 [expr {$x_upper - 5}] [expr {$ring - 0.085}] [expr {$x_upper + 5}] [expr {$ring + 0.085}]

    set nets [list vss g $bias_a d upper_gate deep_well vdd]
    if {$bias_b ni $nets} {lappend nets $bias_b}
    lappend nets tank middle
    set base [expr {[lindex $well 3] + 4}]
    set top [channel $nets $base]

    drop m3 {*}$drain_u $high d
    drop m1 {*}$gate_u $high upper_gate
    drop m1 [expr {$x_upper - 0.75}] [expr {$x_upper + 0.75}] $ring deep_well
    drop m1 {*}$gate_l $high g
    drop m3 {*}$source_l $high vss
    drop m3 {*}$drain_l $high middle

    lassign $size(bias_cap) w l
    set x [expr {[lindex $source_l 1] + 6 + $w/2.0 + 0.93}]
    set y [expr {$base - 4 - $l/2.0 - 2.5}]
    set right [lindex [capacitors ${cell}_bias_cap $size(bias_cap) $x $y n $bias_top vss] 2]

    set cursor 4
    foreach {name top_net bottom_net} {gate_cap upper_gate vss supply_cap vdd vss shunt d vdd coupling d upper_gate block middle tank} {
        lassign $size($name) w l
        set x [expr {$cursor + $w/2.0 + 0.93}]
        set y [expr {$top + 4 + $l/2.0 + 2.5}]
        set cursor [expr {[lindex [capacitors ${cell}_$name $size($name) $x $y s $top_net $bottom_net] 2] + 5}]
    }
    foreach {name net_a net_b} [list upper_res vdd upper_gate deep_res vdd deep_well bias_res $bias_a $bias_b] {
        set cursor [resistor ${cell}_$name $size($name) [expr {$cursor + 1}] [expr {$top + 4}] s $net_a $net_b]
        set cursor [expr {$cursor + 3}]
    }
    buses 0 [expr {max($cursor, $right + 4)}]
    save $cell
}

# lone transistor below the channel
proc single {unit size x y gate drain source} {
    lassign $size edge height bar inner gate_pad
    place $unit $x $y
    drop m1 [expr {$x - $edge}] [expr {$x - $edge + 0.5}] [expr {$y + $gate_pad}] $gate
    rect m2 [expr {$x - $edge - 3}] [expr {$y + $inner}] [expr {$x - $edge}] [expr {$y + $bar}]
    vias m2 m3 [expr {$x - $edge - 2.9}] [expr {$y + $inner + 0.05}] [expr {$x - $edge - 1.1}] [expr {$y + $bar - 0.05}]
    drop m3 [expr {$x - $edge - 3}] [expr {$x - $edge - 1}] [expr {$y + $inner}] $drain
    rect m2 [expr {$x + $edge}] [expr {$y - $bar}] [expr {$x + $edge + 3}] [expr {$y - $inner}]
    vias m2 m3 [expr {$x + $edge + 1.1}] [expr {$y - $bar + 0.05}] [expr {$x + $edge + 2.9}] [expr {$y - $inner - 0.05}]
    drop m3 [expr {$x + $edge + 1}] [expr {$x + $edge + 3}] [expr {$y - $bar}] $source
    return [expr {$x + $edge + 3}]
}

# diode with its source off the trunks and its guard ring on its own stub
proc diode {unit size x y node source body} {
    lassign $size edge height bar inner gate_pad ring
    place $unit $x $y
    drop m1 [expr {$x - $edge}] [expr {$x - $edge + 0.5}] [expr {$y + $gate_pad}] $node
    rect m2 [expr {$x - $edge - 3}] [expr {$y + $inner}] [expr {$x - $edge}] [expr {$y + $bar}]
    vias m2 m3 [expr {$x - $edge - 2.9}] [expr {$y + $inner + 0.05}] [expr {$x - $edge - 1.1}] [expr {$y + $bar - 0.05}]
    drop m3 [expr {$x - $edge - 3}] [expr {$x - $edge - 1}] [expr {$y + $inner}] $node
    rect m2 [expr {$x + $edge}] [expr {$y - $bar}] [expr {$x + $edge + 3}] [expr {$y - $inner}]
    vias m2 m3 [expr {$x + $edge + 1.1}] [expr {$y - $bar + 0.05}] [expr {$x + $edge + 2.9}] [expr {$y - $inner - 0.05}]
    drop m3 [expr {$x + $edge + 1}] [expr {$x + $edge + 3}] [expr {$y - $bar}] $source
    drop m1 [expr {$x + $ring - 0.115}] [expr {$x + $ring + 0.885}] [expr {$y + $bar + 0.5}] $body
    return [expr {$x + $edge + 3}]
}

# cascode driver, the mirror's diode fingers amid the common source rows
proc driver_cell {cell} {
    upvar #0 driver size
    global stubs
    set ::current $cell
    set stubs {}
    if {$size(reference_fingers) != $size(cs_units)} {
        error "the mirror takes one diode finger for each common source row"
    }
    set cs_fingers [expr {$size(cs_fingers)/$size(cs_units)}]
    set cs [transistor ${cell}_common_source nfet_01v8 $size(cs_finger_w) $size(cs_l) $cs_fingers]
    set reference [transistor ${cell}_reference nfet_01v8 $size(cs_finger_w) $size(cs_l) 1]
    set cascode [transistor ${cell}_cascode nfet_g5v0d10v5 $size(cascode_finger_w) $size(cascode_l) \
        [expr {$size(cascode_fingers)/$size(cascode_units)}] 0]
    set replica [transistor ${cell}_replica nfet_g5v0d10v5 $size(cascode_finger_w) $size(cascode_l) $size(replica_fingers) 0]
    set switches {}
    foreach name {enable_n enable_p off} {
        lassign $size($name) w l
        set device [expr {$name eq "enable_p" ? "pfet_g5v0d10v5" : "nfet_g5v0d10v5"}]
        lappend switches ${cell}_$name [transistor ${cell}_$name $device $w $l 1]
    }
    begin $cell

    set x_cascode [expr {[lindex $cascode 0] + 10}]
    set x_cs [expr {$x_cascode + [lindex $cascode 0] + [lindex $cs 0] + 12}]
    set rows [lrepeat $size(cascode_units) ${cell}_cascode $cascode cascode]
    lassign [column $rows $x_cascode [lindex $cascode 1] vss] drain_c gate_c source_c low_c high_c - ring_c

    # one diode finger after each common source row in the lower half, before each in the upper
    set order {}
    set half [expr {$size(cs_units)/2}]
    for {set k 0} {$k < $size(cs_units)} {incr k} {
        set pair [list common_source diode]
        if {$k >= $half} {set pair [list diode common_source]}
        lappend order {*}$pair
    }
    set rows {}
    foreach role $order {
        if {$role eq "diode"} {
            lappend rows ${cell}_reference $reference diode
        } else {
            lappend rows ${cell}_common_source $cs common_source
        }
    }
    lassign [column $rows $x_cs [lindex $cs 1]] drain_s gate_s source_s low_s high_s
    rect m3 [lindex $source_c 0] $low_c [lindex $drain_s 1] $high_c
    pin mid m3 [expr {[lindex $source_c 1] + 1}] [expr {($low_c + $high_c)/2.0}]

    # the diode rows' rises joined on m4
    set height [expr {max([lindex $cs 1], [lindex $reference 1])}]
    set pitch_y [expr {2*$height + 1.0}]
    lassign $reference unit_edge - bar inner
    set x1 [expr {$x_cs - $unit_edge + 0.05}]
    set diodes [lsearch -all $order diode]
    set first [expr {[lindex $cs 1] + [lindex $diodes 0]*$pitch_y}]
    set last [expr {[lindex $cs 1] + [lindex $diodes end]*$pitch_y}]
    rect m4 $x1 [expr {$first + $inner + 0.1}] [expr {$x1 + 1.0}] [expr {$last + $bar - 0.1}]

    set high [expr {max($high_c, $high_s)}]
    set base [expr {$high + 12}]
    set top [channel {vss vdd en enable_bar cascode_gate reference drain gate in ibias bias out} $base]

    drop m3 {*}$drain_c $high_c drain
    drop m1 {*}$gate_c $high_c cascode_gate
    drop m1 [lindex $ring_c 0] [expr {[lindex $ring_c 0] + 1.0}] $high_c vss
    drop m1 {*}$gate_s $high_s gate
    drop m3 {*}$source_s $high_s vss
    drop m4 $x1 [expr {$x1 + 1.0}] [expr {$last + $bar - 0.1}] reference

    lassign $size(supply_cap) w l
    set x [expr {[lindex $source_s 1] + 6 + $w/2.0 + 0.93}]
    set y [expr {$base - 4 - $l/2.0 - 2.5}]
    set x [lindex [capacitors ${cell}_supply_cap $size(supply_cap) $x $y n vdd vss] 2]
    foreach {unit gate drain source} [list ${cell}_enable_n en enable_bar vss ${cell}_enable_p en enable_bar vdd \
        ${cell}_off enable_bar cascode_gate vss ${cell}_off enable_bar reference vss] {
        set unit_size [lindex $switches [expr {[lsearch $switches $unit] + 1}]]
        set x [expr {$x + [lindex $unit_size 0] + 3}]
        set x [single $unit $unit_size $x [expr {$base - 4 - [lindex $unit_size 1]}] $gate $drain $source]
        set x [expr {$x + 3}]
    }
    set x [expr {$x + [lindex $replica 0] + 3}]
    set x [diode ${cell}_replica $replica $x [expr {$base - 4 - [lindex $replica 1]}] ibias reference vss]
    set right [expr {$x + 3}]

    set cursor 4
    foreach {name top_net bottom_net} {cascode_gate_cap cascode_gate vss reference_cap reference vss bias_cap bias vss
        input_cap in gate output_cap drain out output_shunt out vss} {
        lassign $size($name) w l
        set x [expr {$cursor + $w/2.0 + 0.93}]
        set y [expr {$top + 4 + $l/2.0 + 2.5}]
        set cursor [expr {[lindex [capacitors ${cell}_$name $size($name) $x $y s $top_net $bottom_net] 2] + 5}]
    }
    foreach {name net_a net_b} {cascode_gate_res ibias cascode_gate bias_res reference bias gate_res gate bias} {
        set cursor [resistor ${cell}_$name $size($name) [expr {$cursor + 1}] [expr {$top + 4}] s $net_a $net_b]
        set cursor [expr {$cursor + 3}]
    }
    buses 0 [expr {max($cursor, $right + 4)}]
    save $cell
}

file delete -force $out_dir
file mkdir $out_dir
cd $out_dir
driver_cell driver
power_cell main_cell main vb gb gb
power_cell peak_cell peak vb g vb

# flat extraction, capacitance only, for simulation
foreach cell {driver main_cell peak_cell} {
    load $cell
    gds write $cell.gds
    flatten ${cell}_flat
    load ${cell}_flat
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice -o $cell.magic.spice
}
quit -noprompt
