# Run from the project root: magic -dnull -noconsole -rcfile KIT_MAGICRC layout/tia.tcl
# The GDS then needs EXTBlock over the rppd resistors (layout/extblock.py).

# SIZES (um)
set nmos_width 10.0
set nmos_length 0.13
set nmos_fingers 10
set rd_width 10.0
set rd_length 2.35
set rf_width 5.0
set rf1_length 2.25
set rf2_length 1.48
set switch_width 25.0
set switch_fingers 20

# in and fb meet the detector's col bar at x = 0 over this span
set edge_low -3.2
set edge_high 11.2

cellname create tia
load tia
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Places a generated device with its own origin at x y
proc place {generator name x y args} {
    box 0 0 0 0
    magic::gencell $generator $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
}

# Column of via cuts on a metal2 bar, up to metal3
proc via2_on {x1 y1 x2 y2} {
    rect via2 $x1 $y1 $x2 $y2
}

# GEOMETRY OF THE GENERATED DEVICES
# Finger pitch, gate bars and guard ring of sg13_lv_nmos, and the heads of rppd,
# as the kit's Magic generators draw them.
set pitch [expr {$nmos_length + 0.38}]
set half_fingers [expr {$nmos_fingers * $pitch / 2.0}]
set nmos_half_x [expr {$half_fingers + 0.69}]
set nmos_half_y [expr {$nmos_width / 2.0 + 0.77}]
set strip_end [expr {$nmos_width / 2.0 - 0.135}]
# Upper gate bar, 0.16 um of metal1 when drawn with viagate 0
set gate_bar_middle [expr {$nmos_width / 2.0 + 0.22}]
set ring_low [expr {$nmos_width / 2.0 + 0.51}]

proc head_y {length} { return [expr {$length / 2.0 + 0.24}] }

# NMOS
# Gate bars on metal1 only, with in taken from the upper one. The source and
# drain straps cover 90% of the fingers, which leaves room for in's metal2
# above them. The lower gate bar stays, since without it (botc 0) the generator
# draws the guard ring too close to the gates (pSD.j).
set mx [expr {0.6 + $nmos_half_x}]
set my 3.0
place sg13g2::sg13_lv_nmos m1 $mx $my w $nmos_width l $nmos_length nf $nmos_fingers guard 1 conn_gates 1 viagate 0 viasrc 90 viadrn 90

# in: one via at the left end of the gate bar, then metal2 over the guard
# ring to a stacked pad at the edge
set in_y [expr {$my + $gate_bar_middle}]
set gate_end [expr {$mx - $half_fingers}]
rect m1 $gate_end [expr {$in_y - 0.105}] [expr {$gate_end + 0.3}] [expr {$in_y + 0.105}]
rect via1 $gate_end [expr {$in_y - 0.1}] [expr {$gate_end + 0.3}] [expr {$in_y + 0.1}]
rect m2 0 [expr {$in_y - 0.1}] [expr {$gate_end + 0.3}] [expr {$in_y + 0.1}]
foreach layer {via2 via3} {
    rect $layer 0 [expr {$in_y - 0.2}] 0.4 [expr {$in_y + 0.2}]
}

# Sources (even strips, both ends) on the vss bar, drains on the out bar
set vss_low [expr {$my - $strip_end + 0.3}]
set vss_high [expr {$my - 0.6}]
set out_low [expr {$my + 0.6}]
set out_high [expr {$my + $strip_end - 0.3}]
for {set k 0} {$k <= $nmos_fingers} {incr k} {
    set x [expr {$mx + ($k - $nmos_fingers / 2.0) * $pitch}]
    if {$k % 2 == 0} {
        via2_on [expr {$x - 0.1}] [expr {$vss_low + 0.1}] [expr {$x + 0.1}] [expr {$vss_high - 0.1}]
    } else {
        via2_on [expr {$x - 0.1}] [expr {$out_low + 0.1}] [expr {$x + 0.1}] [expr {$out_high - 0.1}]
    }
}
set nmos_left [expr {$mx - $half_fingers - 0.2}]
set nmos_right [expr {$mx + $nmos_half_x + 0.3}]

# Guard ring to vss through a metal1 apron on its right side. An apron along
# the lower side would widen the ring beside the gate bar (M1.e).
set ring_x [expr {$half_fingers + 0.43}]
set apron_x1 [expr {$mx + $ring_x}]
set apron_x2 [expr {$apron_x1 + 0.9}]
set apron_low [expr {$my - $ring_low - 0.16}]
set apron_high [expr {$my - 1.0}]
rect m1 $apron_x1 $apron_low $apron_x2 $apron_high
rect m2 [expr {$apron_x1 + 0.1}] $apron_low $apron_x2 $apron_high
rect via1 [expr {$apron_x1 + 0.25}] [expr {$apron_low + 0.2}] [expr {$apron_x2 - 0.1}] [expr {$my - 3.0}]
rect via2 [expr {$apron_x1 + 0.25}] [expr {$my - 2.8}] [expr {$apron_x2 - 0.1}] [expr {$apron_high - 0.1}]

# RD
set rdx [expr {$nmos_right + 0.6 + $rd_width / 2.0 + 0.2}]
set rdy [expr {$out_low + 1.4 + [head_y $rd_length]}]
place sg13g2::rppd rd $rdx $rdy w $rd_width l $rd_length bar 0 guard 0
set rd_left [expr {$rdx - $rd_width / 2.0 + 0.1}]
set rd_right [expr {$rdx + $rd_width / 2.0 - 0.1}]
set rd_out [expr {$rdy - [head_y $rd_length]}]
set rd_vdd [expr {$rdy + [head_y $rd_length]}]
via2_on $rd_left [expr {$rd_out - 0.1}] $rd_right [expr {$rd_out + 0.1}]
via2_on $rd_left [expr {$rd_vdd - 0.1}] $rd_right [expr {$rd_vdd + 0.1}]

# RF above the NMOS in two parts: RF2 with its lower head on fb, then RF1
# with its upper head on out. Their inner heads meet on metal1 as the tap.
# The heads get no metal2 from the generator, only a via stack at one end.
set rfx $mx
set rf_head_end [expr {$rf_width / 2.0 - 0.02}]
set rf2y [expr {$my + $nmos_half_y + 0.6 + [head_y $rf2_length] + 0.37}]
place sg13g2::rppd rf2 $rfx $rf2y w $rf_width l $rf2_length bar 0 guard 0 vias 0
set rf_fb [expr {$rf2y - [head_y $rf2_length]}]
set rf2_tap [expr {$rf2y + [head_y $rf2_length]}]
set rf1y [expr {$rf2_tap + 1.2 + [head_y $rf1_length]}]
place sg13g2::rppd rf1 $rfx $rf1y w $rf_width l $rf1_length bar 0 guard 0 vias 0
set rf1_tap [expr {$rf1y - [head_y $rf1_length]}]
set rf_out [expr {$rf1y + [head_y $rf1_length]}]
set rf_top [expr {$rf1y + [head_y $rf1_length]}]
set tap_y [expr {($rf2_tap + $rf1_tap) / 2.0}]
foreach layer {via1 via2 via3} {
    rect $layer [expr {$rfx - $rf_head_end}] [expr {$rf_fb - 0.2}] [expr {$rfx - $rf_head_end + 0.4}] [expr {$rf_fb + 0.2}]
}
foreach layer {via1 via2} {
    rect $layer [expr {$rfx + $rf_head_end - 0.4}] [expr {$rf_out - 0.2}] [expr {$rfx + $rf_head_end}] [expr {$rf_out + 0.2}]
}
# tap: both inner heads on one metal1 bar, then up to metal4 at its left end
rect m1 [expr {$rfx - $rf_head_end}] [expr {$rf2_tap - 0.2}] [expr {$rfx - $rf_head_end + 0.4}] [expr {$rf1_tap + 0.2}]
foreach layer {via1 via2 via3} {
    rect $layer [expr {$rfx - $rf_head_end}] [expr {$tap_y - 0.2}] [expr {$rfx - $rf_head_end + 0.4}] [expr {$tap_y + 0.2}]
}

# NETS
set right_edge [expr {$rdx + $rd_width / 2.0 + 1.5}]
# out: drains, RD's lower head, and RF's upper head down its right side
rect m3 $nmos_left $out_low $nmos_right $out_high
rect m3 $nmos_right [expr {$rd_out - 0.3}] $rd_right [expr {$rd_out + 0.3}]
set out_x [expr {$rfx + $rf_width / 2.0 + 0.3}]
rect m3 [expr {$rfx + $rf_head_end - 0.4}] [expr {$rf_out - 0.2}] [expr {$out_x + 0.4}] [expr {$rf_out + 0.2}]
rect m3 $out_x $out_high [expr {$out_x + 0.4}] [expr {$rf_out + 0.2}]
# vss: sources and the guard ring apron
rect m3 $nmos_left $apron_low $right_edge $vss_high
# switched: RD's upper head, then up to the switch's drains
rect m3 $rd_left [expr {$rd_vdd - 0.3}] $rd_right [expr {$rd_vdd + 0.3}]
# fb: RF2's lower head to the edge on metal4, and the tap above it
rect m4 0 [expr {$rf_fb - 0.2}] [expr {$rfx - $rf_head_end + 0.4}] [expr {$rf_fb + 0.2}]
rect m4 0 [expr {$tap_y - 0.2}] [expr {$rfx - $rf_head_end + 0.4}] [expr {$tap_y + 0.2}]

# SWITCH
# The PMOS header above RF and RD, drains on the lower strap towards RD and
# sources on the upper one, with its n-well ring tied to vdd on the right.
set switch_half_x [expr {$switch_fingers * $pitch / 2.0}]
set switch_half_y [expr {$switch_width / 2.0 + 0.77}]
set switch_strip_end [expr {$switch_width / 2.0 - 0.135}]
set sx [expr {0.6 + $switch_half_x + 0.69}]
set top_of_below [expr {max($rf_top, $rd_vdd + 0.3)}]
set sy [expr {$top_of_below + 0.8 + $switch_half_y}]
place sg13g2::sg13_lv_pmos switch $sx $sy w $switch_width l $nmos_length nf $switch_fingers guard 1 conn_gates 1 viagate 0 viasrc 90 viadrn 90

set drain_low [expr {$sy - $switch_strip_end + 0.3}]
set drain_high [expr {$sy - 0.6}]
set source_low [expr {$sy + 0.6}]
set source_high [expr {$sy + $switch_strip_end - 0.3}]
for {set k 0} {$k <= $switch_fingers} {incr k} {
    set x [expr {$sx + ($k - $switch_fingers / 2.0) * $pitch}]
    if {$k % 2 == 0} {
        via2_on [expr {$x - 0.1}] [expr {$source_low + 0.1}] [expr {$x + 0.1}] [expr {$source_high - 0.1}]
    } else {
        via2_on [expr {$x - 0.1}] [expr {$drain_low + 0.1}] [expr {$x + 0.1}] [expr {$drain_high - 0.1}]
    }
}
set switch_left [expr {$sx - $switch_half_x - 0.2}]
set switch_right [expr {$sx + $switch_half_x + 0.69 + 0.3}]
rect m3 $switch_left $drain_low $switch_right $drain_high
rect m3 $rd_left [expr {$rd_vdd - 0.3}] $rd_right $drain_low

set switch_ring_x [expr {$switch_half_x + 0.43}]
set switch_apron_x1 [expr {$sx + $switch_ring_x}]
set switch_apron_x2 [expr {$switch_apron_x1 + 0.9}]
set switch_apron_low [expr {$sy + 1.0}]
set switch_apron_high [expr {$sy + $switch_width / 2.0 + 0.51 + 0.16}]
rect m1 $switch_apron_x1 $switch_apron_low $switch_apron_x2 $switch_apron_high
rect m2 [expr {$switch_apron_x1 + 0.1}] $switch_apron_low $switch_apron_x2 $switch_apron_high
rect via1 [expr {$switch_apron_x1 + 0.25}] [expr {$sy + 3.0}] [expr {$switch_apron_x2 - 0.1}] [expr {$switch_apron_high - 0.2}]
rect via2 [expr {$switch_apron_x1 + 0.25}] [expr {$switch_apron_low + 0.1}] [expr {$switch_apron_x2 - 0.1}] [expr {$sy + 2.8}]
set vdd_edge [expr {max($switch_apron_x2, $right_edge)}]
rect m3 $switch_left $source_low $vdd_edge $switch_apron_high

# pd: one via at the left end of the upper gate bar, then metal2 over the
# guard ring to a pad at the edge
set pd_y [expr {$sy + $switch_width / 2.0 + 0.22}]
set switch_gate_end [expr {$sx - $switch_half_x}]
rect m1 $switch_gate_end [expr {$pd_y - 0.105}] [expr {$switch_gate_end + 0.3}] [expr {$pd_y + 0.105}]
rect via1 $switch_gate_end [expr {$pd_y - 0.1}] [expr {$switch_gate_end + 0.3}] [expr {$pd_y + 0.1}]
rect m2 0 [expr {$pd_y - 0.1}] [expr {$switch_gate_end + 0.3}] [expr {$pd_y + 0.1}]
rect via2 0 [expr {$pd_y - 0.2}] 0.4 [expr {$pd_y + 0.2}]
rect m3 0 [expr {$pd_y - 0.2}] 0.4 [expr {$pd_y + 0.2}]

if {$in_y < $edge_low || $rf_fb > $edge_high} {
    error "in or fb leaves the span of the detector's col bar"
}

# PORTS
proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
port_label in m4 0.2 $in_y
port_label fb m4 0.2 $rf_fb
port_label tap m4 0.2 $tap_y
port_label out m3 [expr {$nmos_right - 0.3}] [expr {($out_low + $out_high) / 2.0}]
port_label vdd m3 [expr {$vdd_edge - 0.3}] [expr {($source_low + $source_high) / 2.0}]
port_label pd m3 0.2 $pd_y
port_label vss m3 [expr {$right_edge - 0.3}] [expr {$vss_high - 0.5}]

select top cell
puts "tia bounding box: [box values]"
file mkdir build/layout
gds write build/layout/tia.gds
quit -noprompt
