# plate of each unit on side p, top row first; side n is its mirror image
# 1t and 0t hold the top plate of a half unit and 1b and 0b its lower unit, d is a dummy
set map {
    {8 8 1t 8 7 5 8 0t 8}
    {6 7 1b 7 4 8 8 0b 7}
    {8 8 8 8 8 5 7 7 6}
    {8 7 8 8 8 7 3 6 6}
    {8 7 8 8 8 4 6 8 8}
    {7 7 6 8 8 5 8 8 8}
    {6 7 7 6 8 8 8 8 8}
    {5 7 7 7 2 7 7 7 5}
    {8 8 8 8 8 6 7 7 6}
    {8 8 8 5 8 8 6 7 7}
    {8 8 6 4 8 8 8 7 8}
    {6 6 3 7 8 8 8 7 8}
    {6 7 7 5 8 8 8 8 8}
    {7 d 8 8 4 7 d 7 6}
    {8 d 8 5 7 8 d 8 8}
}
set columns 9
set rows 15

# the top-plate strap visits every top-plate cell once, turning at these cells (column row), then leaves upwards
set path {
    {0 0} {0 2} {2 2} {2 0} {5 0} {5 1} {3 1} {3 2} {7 2} {7 0} {8 0} {8 3} {0 3} {0 4}
    {8 4} {8 5} {0 5} {0 6} {8 6} {8 7} {0 7} {0 8} {8 8} {8 9} {0 9} {0 10} {8 10} {8 11}
    {3 11} {3 12} {2 12} {2 11} {0 11} {0 12} {1 12} {1 13} {0 13} {0 14} {3 14} {3 13}
    {4 13} {4 12} {8 12} {8 14} {6 14} {6 13} {5 13} {5 14} {4 14}
}

# cell pitch and the unit cell, um
set pitch 4.79
set centre [expr {$pitch / 2}]
set plate_edge 0.445
set capm_edge 0.895
set guard_inner 0.82
set guard_outer 0.15
set pad_edge 1.12
set half_gap 0.45

# m2 bus slots (left edges) under a cell, clear of the bridges
set slots {0.47 1.04 1.61 4.04 3.47 2.90}
set plates {8 7 6 5 4 3 2 1 0}
set trunk_top -0.6
set trunk_pitch 1.4
set trunk_width 0.4

drc off
snap internal
cellname create dac_array
load dac_array

# side-local cell (i, j) to layout um; side n is mirrored about the middle column
proc to_layout {side i j x y} {
    global pitch
    set y [expr {($j + 1) * $pitch + $y}]
    if {$side eq "p"} {
        return [list [expr {($i + 1) * $pitch + $x}] $y]
    }
    return [list [expr {(20 - $i) * $pitch - $x}] $y]
}

proc rect {layer side i j x1 y1 x2 y2 {action paint}} {
    lassign [to_layout $side $i $j $x1 $y1] ax ay
    lassign [to_layout $side $i $j $x2 $y2] bx by
    box [format %.3fum [expr {min($ax, $bx)}]] [format %.3fum [expr {min($ay, $by)}]] \
        [format %.3fum [expr {max($ax, $bx)}]] [format %.3fum [expr {max($ay, $by)}]]
    $action $layer
}

proc port_label {name layer side i j x y} {
    lassign [to_layout $side $i $j $x $y] px py
    box [format %.3fum $px] [format %.3fum $py] [format %.3fum $px] [format %.3fum $py]
    label $name c $layer
}

proc token {i j} {
    global map rows columns
    if {$i < -1 || $j < -1 || $i > $columns || $j > $rows} {
        return none
    }
    if {$i < 0 || $j < 0 || $i >= $columns || $j >= $rows} {
        return ring
    }
    return [lindex $map [expr {$rows - 1 - $j}] $i]
}

proc kind {i j} {
    switch -glob -- [token $i $j] {
        none {return none}
        ring - d {return dummy}
        *t {return top}
        *b {return lower}
        default {return unit}
    }
}

proc exit_cell {i j} {
    global rows path
    expr {$i == [lindex $path end 0] && $j == $rows}
}

proc offset {direction} {
    return [dict get {left {-1 0} right {1 0} down {0 -1} up {0 1}} $direction]
}

# bridges of each top-plate cell along the path
set previous [lindex $path 0]
set visited [list $previous]
foreach corner [lrange $path 1 end] {
    lassign $previous i j
    lassign $corner to_i to_j
    set direction [expr {$to_i > $i ? "right" : $to_i < $i ? "left" : $to_j > $j ? "up" : "down"}]
    set back [dict get {right left left right up down down up} $direction]
    lassign [offset $direction] di dj
    while {$i != $to_i || $j != $to_j} {
        lappend bridges($i,$j) $direction
        incr i $di
        incr j $dj
        lappend bridges($i,$j) $back
        lappend visited [list $i $j]
    }
    set previous $corner
}
lappend bridges([join $previous ,]) up
for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $columns} {incr i} {
        set count [llength [lsearch -all $visited [list $i $j]]]
        if {[kind $i $j] in {unit top} && $count != 1} {
            error "the path passes cell $i $j $count times"
        }
    }
}

# bottom-plate bus of every cell with one
foreach side {p n} {
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            if {[kind $i $j] in {unit lower}} {
                set bus($side,$i,$j) [string index [token $i $j] 0]
            }
        }
    }
}

# guard bars around the capm on the bottom-plate net, cut where a bridge leaves; they reach across the slit
# only beside the bridges, which keeps the neighbouring bottom plates apart
proc guard {side i j open} {
    global pitch centre guard_inner guard_outer half_gap plate_edge
    set far [expr {$pitch - $plate_edge}]
    set near [expr {$pitch - $guard_inner}]
    rect m4 $side $i $j $plate_edge $plate_edge $guard_inner $far
    rect m4 $side $i $j $near $plate_edge $far $far
    rect m4 $side $i $j $plate_edge $plate_edge $far $guard_inner
    rect m4 $side $i $j $plate_edge $near $far $far
    set low [expr {$centre - 0.85}]
    set high [expr {$centre + 0.85}]
    set edge [expr {$pitch - $guard_outer}]
    rect m4 $side $i $j $guard_outer $low $guard_inner $high
    rect m4 $side $i $j $near $low $edge $high
    rect m4 $side $i $j $low $guard_outer $high $guard_inner
    rect m4 $side $i $j $low $near $high $edge
    set low [expr {$centre - $half_gap}]
    set high [expr {$centre + $half_gap}]
    foreach direction $open {
        switch $direction {
            left {rect m4 $side $i $j $guard_outer $low $guard_inner $high erase}
            right {rect m4 $side $i $j $near $low $edge $high erase}
            down {rect m4 $side $i $j $low $guard_outer $high $guard_inner erase}
            up {rect m4 $side $i $j $low $near $high $edge erase}
        }
    }
}

# m4 from the pad to the cell edge, and past it by reach
proc bridge {side i j direction {reach 0}} {
    global pitch centre pad_edge
    set low [expr {$centre - 0.15}]
    set high [expr {$centre + 0.15}]
    set pad_far [expr {$pitch - $pad_edge}]
    switch $direction {
        left {rect m4 $side $i $j [expr {-$reach}] $low $pad_edge $high}
        right {rect m4 $side $i $j $pad_far $low [expr {$pitch + $reach}] $high}
        down {rect m4 $side $i $j $low [expr {-$reach}] $high $pad_edge}
        up {rect m4 $side $i $j $low $pad_far $high [expr {$pitch + $reach}]}
    }
}

proc capacitor {side i j} {
    global pitch plate_edge capm_edge
    set far [expr {$pitch - $plate_edge}]
    rect m3 $side $i $j $plate_edge $plate_edge $far $far
    set far [expr {$pitch - $capm_edge}]
    rect mimcap $side $i $j $capm_edge $capm_edge $far $far
}

# the upper unit of a half unit has no guard; its plate is the middle node, which leaves upwards through the ring on m2
proc unit {side i j} {
    global pitch centre pad_edge bridges
    capacitor $side $i $j
    set pad_far [expr {$pitch - $pad_edge}]
    rect m4 $side $i $j $pad_edge $pad_edge $pad_far $pad_far
    set low [expr {$centre - 0.165}]
    set high [expr {$centre + 0.165}]
    switch [kind $i $j] {
        lower {
            guard $side $i $j up
            bridge $side $i $j up 0.815
        }
        top {
            foreach direction $bridges($i,$j) {
                bridge $side $i $j $direction
            }
            rect m4 $side $i $j $low 0.485 $high 0.815
            rect m2 $side $i $j [expr {$centre - 0.14}] 3.92 [expr {$centre + 0.14}] [expr {2 * $pitch - 0.2}]
            port_label mid_$side[string index [token $i $j] 0] m2 $side $i $j $centre [expr {2 * $pitch - 0.3}]
        }
        default {
            guard $side $i $j $bridges($i,$j)
            foreach direction $bridges($i,$j) {
                bridge $side $i $j $direction
            }
        }
    }
}

# both plates on vssa, the plates joined along the ring
proc dummy {side i j} {
    global pitch centre plate_edge
    capacitor $side $i $j
    set low [expr {$centre - 0.5}]
    set high [expr {$centre + 0.5}]
    rect m4 $side $i $j $low $low $high $high
    rect m4 $side $i $j [expr {$centre - 0.165}] 0.485 [expr {$centre + 0.165}] $low
    set far [expr {$pitch - $plate_edge}]
    foreach direction {left right down up} {
        lassign [offset $direction] di dj
        set ni [expr {$i + $di}]
        set nj [expr {$j + $dj}]
        if {[kind $ni $nj] ne "dummy" || [exit_cell $ni $nj]} {
            continue
        }
        switch $direction {
            left {rect m3 $side $i $j 0 $plate_edge $plate_edge $far}
            right {rect m3 $side $i $j $far $plate_edge $pitch $far}
            down {rect m3 $side $i $j $plate_edge 0 $far $plate_edge}
            up {rect m3 $side $i $j $plate_edge $far $far $pitch}
        }
    }
}

# the top plate leaves through a gap in the ring, and m2 joins the ring across it
proc exit_gap {side i j} {
    global pitch centre
    rect m4 $side $i $j [expr {$centre - 0.15}] 0 [expr {$centre + 0.15}] $pitch
    rect m2 $side $i $j -0.85 [expr {$centre - 0.14}] [expr {$pitch + 0.81}] [expr {$centre + 0.14}]
    port_label top_$side m4 $side $i $j $centre [expr {$pitch - 0.2}]
}

# cells
foreach side {p n} {
    for {set j -1} {$j <= $rows} {incr j} {
        for {set i -1} {$i <= $columns} {incr i} {
            if {[exit_cell $i $j]} {
                exit_gap $side $i $j
            } elseif {[kind $i $j] eq "dummy"} {
                dummy $side $i $j
            } else {
                unit $side $i $j
            }
        }
    }
}

# an m3 trunk for each plate below the ring, and m2 from each unit down to its trunk
foreach side {p n} {
    set trunk_end [expr {$pitch * ($columns + 1)}]
    foreach plate $plates {
        set index [lsearch $plates $plate]
        set trunk_y($plate) [expr {$trunk_top - $index * $trunk_pitch - $trunk_width / 2}]
        rect m3 $side -1 -1 0.5 [expr {$trunk_y($plate) - $trunk_width / 2}] \
            $trunk_end [expr {$trunk_y($plate) + $trunk_width / 2}]
        port_label bot_$side$plate m3 $side -1 -1 0.6 $trunk_y($plate)
    }
    for {set i 0} {$i < $columns} {incr i} {
        set present {}
        for {set j 0} {$j < $rows} {incr j} {
            if {[info exists bus($side,$i,$j)]} {
                set highest($bus($side,$i,$j)) $j
                lappend present $bus($side,$i,$j)
            }
        }
        set used {}
        foreach plate $plates {
            if {$plate in $present} {
                lappend used $plate
            }
        }
        if {[llength $used] > [llength $slots]} {
            error "column $i of side $side needs [llength $used] buses"
        }
        foreach plate $used slot [lrange $slots 0 [expr {[llength $used] - 1}]] {
            set slot_of($side,$i,$plate) $slot
            set low [expr {$trunk_y($plate) - $pitch}]
            rect m2 $side $i 0 $slot [expr {$low - 0.2}] [expr {$slot + 0.28}] [expr {$highest($plate) * $pitch + 0.87}]
            rect via2 $side $i 0 $slot [expr {$low - 0.14}] [expr {$slot + 0.28}] [expr {$low + 0.14}]
        }
        array unset highest
    }
}

# contacts go in last, so that no metal painted later cuts them
foreach side {p n} {
    for {set j -1} {$j <= $rows} {incr j} {
        for {set i -1} {$i <= $columns} {incr i} {
            set low [expr {$centre - 0.14}]
            set high [expr {$centre + 0.14}]
            if {[exit_cell $i $j]} {
                rect via2 $side [expr {$i - 1}] $j 4.0 $low 4.28 $high
                rect via2 $side [expr {$i + 1}] $j 0.47 $low 0.75 $high
                continue
            }
            if {[kind $i $j] eq "dummy"} {
                rect mimcc $side $i $j [expr {$centre - 0.495}] [expr {$centre - 0.495}] \
                    [expr {$centre + 0.495}] [expr {$centre + 0.495}]
                rect via3 $side $i $j [expr {$centre - 0.16}] 0.49 [expr {$centre + 0.16}] 0.81
                continue
            }
            set near [expr {$pad_edge + 0.005}]
            set far [expr {$pitch - $near}]
            rect mimcc $side $i $j $near $near $far $far
            if {[kind $i $j] eq "top"} {
                rect via3 $side $i $j [expr {$centre - 0.16}] 0.49 [expr {$centre + 0.16}] 0.81
                rect via2 $side $i $j $low 4.02 $high 4.30
                continue
            }
            foreach x {0.49 3.98} {
                foreach y {1.0 3.47} {
                    rect via3 $side $i $j $x $y [expr {$x + 0.32}] [expr {$y + 0.32}]
                }
            }
            set slot $slot_of($side,$i,$bus($side,$i,$j))
            rect via2 $side $i $j $slot 0.49 [expr {$slot + 0.28}] 0.77
        }
    }
}

port_label vssa m3 p -1 -1 $centre $centre

file mkdir build/layout
select top cell
gds write build/layout/dac_array.gds
quit -noprompt
