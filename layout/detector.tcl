# Run from the project root: magic -dnull -noconsole -rcfile KIT_MAGICRC layout/detector.tcl

# PATTERN
# Two rows of 12 units between dummies. A is inp, B is inn, R the replica.
# Each row is a palindrome and the upper row swaps A and B, so the centroids
# of A, B and R all fall on the array's centre. The replica takes the ends of
# the rows, which keeps the collector bus as short as the 16 A and B units.
set rows {
    {R R A B B A A B B A R R}
    {R R B A A B B A A B R R}
}

# SIZES (um)
set pitch 6.7
set row_gap 8.0
set base_width 0.8
set col_width 0.5
set col_offset 1.21
set ring_gap 0.6
set ring_width 1.0
# Span of the col bar, where the TIA's in and fb meet it
set col_bar_low -3.2
set col_bar_high 11.2

# Base channel between the rows, from the lower row up. The replica line
# shields inp from inn, whose antiphase coupling would count twice.
array set line_y {inp 2.3 rep 4.0 inn 5.7}

# The kit's cell, read as it is. Magic's own npn generator gives GDS that the DRC deck refuses.
gds readonly true
gds rescale false
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

cellname create detector
load detector
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Rectangle in a unit's own frame. The lower row is flipped, bases up.
proc unit_rect {layer x0 y0 flip x1 y1 x2 y2} {
    if {$flip} {
        rect $layer [expr {$x0 + $x1}] [expr {$y0 - $y2}] [expr {$x0 + $x2}] [expr {$y0 - $y1}]
    } else {
        rect $layer [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
    }
}

# M1 stub from a terminal strip to y_via, then via1 and via2 up to metal3.
# Stubs of the two rows sit on either side of the unit's axis, so that long
# stubs of one column pass each other.
proc drop_to_m3 {x0 y0 flip y_strip y_via} {
    set xc [expr {$flip ? -0.5 : 0.5}]
    set low [expr {min($y_strip, $y_via - 0.5)}]
    set high [expr {max($y_strip, $y_via + 0.5)}]
    unit_rect m1 $x0 $y0 $flip [expr {$xc - 0.35}] $low [expr {$xc + 0.35}] $high
    unit_rect m2 $x0 $y0 $flip [expr {$xc - 0.35}] [expr {$y_via - 0.5}] [expr {$xc + 0.35}] [expr {$y_via + 0.5}]
    set toward [expr {$y_via > $y_strip ? -1 : 1}]
    set near [expr {$y_via + $toward * 0.06}]
    set far [expr {$y_via + $toward * 0.42}]
    unit_rect via1 $x0 $y0 $flip [expr {$xc - 0.18}] [expr {min($near, $far)}] [expr {$xc + 0.18}] [expr {max($near, $far)}]
    set near [expr {$y_via - $toward * 0.06}]
    set far [expr {$y_via - $toward * 0.42}]
    unit_rect via2 $x0 $y0 $flip [expr {$xc - 0.18}] [expr {min($near, $far)}] [expr {$xc + 0.18}] [expr {max($near, $far)}]
}

# Stacked vias from the collector strip straight up to the metal5 bus. Each
# pad is the smallest square of minimum metal area (0.144 um2), and the metal2
# pad keeps its 0.21 um from the emitter bar.
proc stack_to_m5 {x0 y0 flip y_via} {
    foreach layer {via1 via2 via3 via4} {
        unit_rect $layer $x0 $y0 $flip -0.2 [expr {$y_via - 0.2}] 0.2 [expr {$y_via + 0.2}]
    }
}

set columns [expr {[llength [lindex $rows 0]] + 2}]
set x_last [expr {($columns - 1) * $pitch}]

# UNITS
# Terminal strips of the kit's cell: base below the emitter, collector above.
for {set r 0} {$r < 2} {incr r} {
    set y0 [expr {$r * $row_gap}]
    set flip [expr {1 - $r}]
    set orient [expr {$flip ? "v" : "0"}]
    set pattern [concat D [lindex $rows $r] D]
    for {set c 0} {$c < $columns} {incr c} {
        set x0 [expr {$c * $pitch}]
        box 0 0 0 0
        getcell npn13G2 $orient child 0 0 parent ${x0}um ${y0}um
        set kind [lindex $pattern $c]
        switch $kind {
            A { set base inp }
            B { set base inn }
            R { set base rep }
            D { continue }
        }
        set y_line [expr {$flip ? $y0 - $line_y($base) : $line_y($base) - $y0}]
        drop_to_m3 $x0 $y0 $flip -1.0 $y_line
        if {$kind eq "R"} {
            # Replica collector strapped to its base beside the emitter
            unit_rect m1 $x0 $y0 $flip 0.8 -1.26 1.5 1.26
        } else {
            stack_to_m5 $x0 $y0 $flip $col_offset
        }
    }
}

# SUBSTRATE RING AND VSS
set ring_left [expr {-3.35 - $ring_gap}]
set ring_right [expr {$x_last + 3.35 + $ring_gap}]
set ring_bottom [expr {-3.78 - $ring_gap}]
set ring_top [expr {$row_gap + 3.78 + $ring_gap}]
# Erasing a contact type also clears plain metal1, so the ring is painted side by side
set x1 [expr {$ring_left - $ring_width}]
set y1 [expr {$ring_bottom - $ring_width}]
set x2 [expr {$ring_right + $ring_width}]
set y2 [expr {$ring_top + $ring_width}]
foreach {layer inset} {psd 0 psc 0.2} {
    set w [expr {$ring_width - 2 * $inset}]
    set a [expr {$x1 + $inset}]
    set b [expr {$y1 + $inset}]
    set c [expr {$x2 - $inset}]
    set d [expr {$y2 - $inset}]
    rect $layer $a $b [expr {$a + $w}] $d
    rect $layer [expr {$c - $w}] $b $c $d
    rect $layer $a $b $c [expr {$b + $w}]
    rect $layer $a [expr {$d - $w}] $c $d
}

set vss_left [expr {$ring_left - $ring_width + 0.1}]
set vss_right [expr {$ring_right + $ring_width - 0.1}]
for {set r 0} {$r < 2} {incr r} {
    set y0 [expr {$r * $row_gap}]
    set flip [expr {1 - $r}]
    # Emitters of the row, all units and dummies
    unit_rect m2 0 $y0 $flip $vss_left -0.785 $vss_right 0.77
    unit_rect via1 0 $y0 $flip $vss_left -0.6 [expr {$ring_left - 0.1}] 0.6
    unit_rect via1 0 $y0 $flip [expr {$ring_right + 0.1}] -0.6 $vss_right 0.6
    # Dummy bases and collectors
    foreach {low high} {-1.26 -1.01 1.01 1.26} {
        unit_rect m1 0 $y0 $flip [expr {$ring_left - 0.5}] $low 0 $high
        unit_rect m1 0 $y0 $flip $x_last $low [expr {$ring_right + 0.5}] $high
    }
}

# COLLECTOR
# One metal5 line over each row's collector strips, joined just past the last
# A and B column and led out along the middle of the array to the col bar. The
# bar spans the whole edge that the TIA's in and fb meet.
set active_columns {}
set replica_columns {}
set pattern [concat D [lindex $rows 0] D]
for {set c 0} {$c < $columns} {incr c} {
    switch [lindex $pattern $c] {
        A - B { lappend active_columns $c }
        R { lappend replica_columns $c }
    }
}
set first_active [expr {[lindex $active_columns 0] * $pitch}]
set last_active [expr {[lindex $active_columns end] * $pitch}]
set col_join [expr {$last_active + $pitch / 2.0}]
set col_edge [expr {$ring_right + $ring_width + 0.6}]
set half [expr {$col_width / 2.0}]
set col_bottom [expr {-$col_offset}]
set col_top [expr {$row_gap + $col_offset}]
set col_middle [expr {$row_gap / 2.0}]
foreach y [list $col_bottom $col_top] {
    rect m5 [expr {$first_active - 0.3}] [expr {$y - $half}] [expr {$col_join + $half}] [expr {$y + $half}]
}
rect m5 [expr {$col_join - $half}] [expr {$col_bottom - $half}] [expr {$col_join + $half}] [expr {$col_top + $half}]
rect m5 $col_join [expr {$col_middle - $half}] $col_edge [expr {$col_middle + $half}]
rect via4 [expr {$col_edge - 0.42}] [expr {$col_middle - 0.18}] [expr {$col_edge - 0.06}] [expr {$col_middle + 0.18}]
rect m4 [expr {$col_edge - 0.48}] $col_bar_low $col_edge $col_bar_high

# BASE AND REPLICA LINES
set line_start [expr {$ring_left - $ring_width - 1.5}]
# inp and inn end together at the last A and B column, rep at the last R column
array set line_end [list \
    inp [expr {$last_active + 1.0}] \
    inn [expr {$last_active + 1.0}] \
    rep [expr {[lindex $replica_columns end] * $pitch + 1.0}]]
set half [expr {$base_width / 2.0}]
foreach net {inp rep inn} {
    set y $line_y($net)
    rect m3 $line_start [expr {$y - $half}] $line_end($net) [expr {$y + $half}]
}

# PORTS
proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
foreach net {inp rep inn} {
    port_label $net m3 [expr {$line_start + 0.5}] $line_y($net)
}
port_label col m4 [expr {$col_edge - 0.24}] [expr {$col_middle + 2.0}]
port_label vss m2 [expr {$ring_left + 0.3}] 0

select top cell
puts "detector bounding box: [box values]"
file mkdir build/layout
gds write build/layout/detector.gds
quit -noprompt
