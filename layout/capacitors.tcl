# ------------------------------------------------------------------------------
# capacitors.tcl   Ladder capacitor array, one MIM unit, common centroid
# ------------------------------------------------------------------------------

drc off
snap internal
cellname create capacitors
load capacitors

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Units and nets
# ------------------------------------------------------------------------------

# One unit size for all four capacitors, as in netlist/capacitors.spice. Each
# letter of the pattern is a unit: its top plate (metal4) and its bottom plate
# (metal3).
set side           16.24
set narrow         2.0
set column_gap     9.0
set row_gap        1.7

set plates {
    A  iin   vmid
    B  n2    vmid
    1  m1    n2
    2  m2    n3
}
foreach {letter top bottom} $plates {
    set top_net($letter) $top
    set bottom_net($letter) $bottom
}

# Top row first. The lower half is the upper half turned about the centre,
# so every capacitor's centroid is the array's centre. The odd units of C_B
# and C2 share the centre pair.
set pattern {
    {1 2 1 B 1 2 A 1 B}
    {1 1 B 2 A 1 B 1 1}
    {B 1 1 A 1 B 1 2 1}
    {1 B A 1 1 1 2 B 2}
    {B 1 2 1 B 1 1 A 1}
    {A B 1 1 B 1 B 1 2}
    {2 1 B 1 2 1 1 B A}
    {1 A 1 1 B 1 2 1 B}
    {2 B 2 1 1 1 A B 1}
    {1 2 1 B 1 A 1 1 B}
    {1 1 B 1 A 2 B 1 1}
    {B 1 A 2 1 B 1 2 1}
}
set rows    [llength $pattern]
set columns [llength [lindex $pattern 0]]

# Unit counts and centroids, checked before anything is drawn
set expected {A 12 B 25 1 54 2 17}
foreach {letter count} $expected {
    set found 0
    set sum_r 0.0
    set sum_c 0.0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {[lindex $pattern $r $c] eq $letter} {
                incr found
                set sum_r [expr {$sum_r + $r}]
                set sum_c [expr {$sum_c + $c}]
            }
        }
    }
    if {$found != $count} { error "pattern holds $found units of $letter, not $count" }
    set offset_r [expr {$sum_r / $found - ($rows - 1) / 2.0}]
    set offset_c [expr {$sum_c / $found - ($columns - 1) / 2.0}]
    if {abs($offset_r) > 0.2 || abs($offset_c) > 0.2} {
        error "centroid of $letter is $offset_r rows and $offset_c columns off the centre"
    }
}

# ------------------------------------------------------------------------------
# Unit drawing
# ------------------------------------------------------------------------------

# The kit's generator puts the bottom plate's via3 strip on the right of the
# plate. Odd columns are turned sideways, so that every channel between two
# columns faces either two top plates or two bottom strips.
# Magic turns a cell about the middle of its outline, strip included, so a
# turned unit is placed 1.46 um further left to keep its plate at x.
proc mim {name w l x y mirror} {
    set shift [expr {$mirror ? -0.73 : 0.73}]
    device $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + $w / 2.0 + $shift}] [expr {$y + $l / 2.0}] \
        w $w l $l nx 1 ny 1
    if {$mirror} {
        select cell $name
        sideways
        select clear
    }
}

# Metal4 from the top plate across to the bottom strip ties a dummy's plates.
proc tie {x y w l mirror} {
    if {$mirror} {
        rect m4 [expr {$x - 1.64}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
    } else {
        rect m4 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w + 1.64}] [expr {$y + $l - 0.2}]
    }
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Channel k lies left of column k. Even channels carry top-plate nets, odd
# channels bottom-plate nets, each net on a fixed metal3 slot. Slots keep the
# 1.34 um that unrelated metal3 needs from a MIM, and the row gap keeps it
# from the next row's bottom plate too.
#
# The input's coupling to m2 passes the ladder and sets the 16 MHz
# attenuation: 44 fF of it cost 12 dB. So iin keeps a middle slot, away from
# the plates' edges, with m2 at the far end, and its bus lies between vss and
# vmid.
set pitch_x        [expr {$side + $column_gap}]
set pitch_y        [expr {$side + $row_gap}]
set line_width     0.8
set line_pitch     1.8
set top_slots      {n2 iin m1 m2}
set bottom_slots   {n3 vmid n2}

set link_width     1.0
set bus_width      1.0
set bus_pitch      2.4
set buses          {vss iin vmid n3 n2 m1 m2}

# x: vss link, side dummy with its strip outside, channel 0, columns
set dummy_left     [expr {$link_width + 2.0}]
set array_x        [expr {$dummy_left + $narrow + $column_gap}]
set dummy_right    [expr {$array_x + $columns * $pitch_x}]
set cell_width     [expr {$dummy_right + $narrow + 1.8 + $link_width}]

# y: lower vss bus, dummy row, units, dummy row, buses
set bottom_bus_y   [expr {$bus_width / 2.0}]
set dummy_bottom   [expr {$bus_width + 1.0}]
set array_y        [expr {$dummy_bottom + $narrow + $row_gap}]
set dummy_top      [expr {$array_y + $rows * $pitch_y}]
set bus_y0         [expr {$dummy_top + $narrow + 1.0 + $bus_width / 2.0}]
set cell_height    [expr {$bus_y0 + ([llength $buses] - 1) * $bus_pitch + $bus_width / 2.0}]

foreach net $buses {
    set bus_y($net) [expr {$bus_y0 + [lsearch $buses $net] * $bus_pitch}]
}

proc column_x {c} {
    global array_x pitch_x
    return [expr {$array_x + $c * $pitch_x}]
}

proc row_y {r} {
    global array_y pitch_y rows
    return [expr {$array_y + ($rows - 1 - $r) * $pitch_y}]
}

# Centre x of a net's slot in channel k
proc slot_x {k net} {
    global column_gap side line_width line_pitch top_slots bottom_slots
    set left [expr {[column_x $k] - $column_gap}]
    if {$k % 2 == 0} {
        set index [lsearch $top_slots $net]
        return [expr {$left + 1.39 + $line_width / 2.0 + $index * $line_pitch}]
    }
    set index [lsearch $bottom_slots $net]
    return [expr {$left + $column_gap / 2.0 + ($index - 1) * $line_pitch}]
}

# ------------------------------------------------------------------------------
# Units and their tabs
# ------------------------------------------------------------------------------

# Each unit reaches its channel slots by metal4 tabs. The two columns beside
# a channel take their tabs at a quarter and three quarters of the unit's
# height, so that their tabs never meet. Tabs sit on the 10 nm grid: a via3
# centred between grid points is drawn 5 nm short and gets no cut.
set reach {}
proc tab {k net y from} {
    global reach line_width
    set x [slot_x $k $net]
    set half [expr {$line_width / 2.0}]
    rect m4 [expr {min($from, $x - $half)}] [expr {$y - 0.5}] [expr {max($from, $x + $half)}] [expr {$y + 0.5}]
    via3 $x $y
    lappend reach [list $k $net $y]
}

for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set letter [lindex $pattern $r $c]
        set x [column_x $c]
        set y [row_y $r]
        set mirror [expr {$c % 2}]
        mim unit_${r}_$c $side $side $x $y $mirror
        set low  [expr {round(($y + $side / 4.0) * 100.0) / 100.0}]
        set high [expr {round(($y + 3.0 * $side / 4.0) * 100.0) / 100.0}]
        if {$mirror} {
            tab [expr {$c + 1}] $top_net($letter) $low [expr {$x + $side - 1.0}]
            tab $c $bottom_net($letter) $high [expr {$x - 1.4}]
        } else {
            tab $c $top_net($letter) $high [expr {$x + 1.0}]
            tab [expr {$c + 1}] $bottom_net($letter) $low [expr {$x + $side + 1.4}]
        }
    }
}

# ------------------------------------------------------------------------------
# Narrow dummy ring
# ------------------------------------------------------------------------------

# The dummies take the units' edges: above and below each column one of the
# column's width and orientation, beside each row one of the row's height
# with its strip outside. All of them sit on vss.
for {set c 0} {$c < $columns} {incr c} {
    set x [column_x $c]
    set mirror [expr {$c % 2}]
    foreach {name y stub_y} [list top $dummy_top $bus_y(vss) bottom $dummy_bottom $bottom_bus_y] {
        mim dummy_${name}_$c $side $narrow $x $y $mirror
        tie $x $y $side $narrow $mirror
        set stub_x [expr {$x + $side / 2.0}]
        rect m4 [expr {$stub_x - 1.0}] [expr {min($y + 1.0, $stub_y)}] [expr {$stub_x + 1.0}] [expr {max($y + 1.0, $stub_y)}]
    }
}
for {set r 0} {$r < $rows} {incr r} {
    set y [row_y $r]
    mim dummy_left_$r $narrow $side $dummy_left $y 1
    tie $dummy_left $y $narrow $side 1
    mim dummy_right_$r $narrow $side $dummy_right $y 0
    tie $dummy_right $y $narrow $side 0
}

# vss links down both sides, over the side dummies' strips
rect m4 0 $bottom_bus_y $link_width [expr {$bus_y(vss) + $bus_width / 2.0}]
rect m4 [expr {$cell_width - $link_width}] $bottom_bus_y $cell_width [expr {$bus_y(vss) + $bus_width / 2.0}]
set strip_y1 [expr {[row_y [expr {$rows - 1}]] - 0.14}]
set strip_y2 [expr {[row_y 0] + $side + 0.14}]
rect m4 $link_width $strip_y1 [expr {$dummy_left - 1.16}] $strip_y2
rect m4 [expr {$dummy_right + $narrow + 1.16}] $strip_y1 [expr {$cell_width - $link_width}] $strip_y2

# ------------------------------------------------------------------------------
# Channel lines and buses
# ------------------------------------------------------------------------------

# Each slot that a tab reaches becomes a metal3 line from its lowest tab up
# to its net's bus, where it drops onto the bus through via3.
set lines {}
foreach one $reach {
    lassign $one k net y
    set key "$k $net"
    if {![info exists lowest($key)] || $y < $lowest($key)} { set lowest($key) $y }
}
foreach key [lsort [array names lowest]] {
    lassign $key k net
    set x [slot_x $k $net]
    set half [expr {$line_width / 2.0}]
    rect m3 [expr {$x - $half}] [expr {$lowest($key) - 0.5}] [expr {$x + $half}] [expr {$bus_y($net) + 0.5}]
    via3 $x $bus_y($net)
}

# Buses run the cell's full width, so the macro's metal5 can drop onto them.
rect m4 0 0 $cell_width $bus_width
foreach net $buses {
    rect m4 0 [expr {$bus_y($net) - $bus_width / 2.0}] $cell_width [expr {$bus_y($net) + $bus_width / 2.0}]
}

# ------------------------------------------------------------------------------
# Substrate tap
# ------------------------------------------------------------------------------

# A p-tap under the lower vss bus ties the substrate, which the bottom plates
# load, to vss. Its stacks rise in the channels, clear of every MIM.
tap psc psd 1.0 $bottom_bus_y [expr {$cell_width - 1.0}] $bottom_bus_y
for {set k 0} {$k <= $columns} {incr k} {
    set x [expr {[column_x $k] - $column_gap / 2.0}]
    mcon $x $bottom_bus_y x
    via1 $x $bottom_bus_y
    via2 $x $bottom_bus_y
    via3 $x $bottom_bus_y
    square m3 $x $bottom_bus_y 0.3
}

# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------

foreach net $buses {
    box values [um 0] [um [expr {$bus_y($net) - $bus_width / 2.0}]] [um 2.0] [um [expr {$bus_y($net) + $bus_width / 2.0}]]
    label $net c metal4
    port make
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "capacitors: [format %.3f $cell_width] x [format %.3f $cell_height] um"
file mkdir build/layout
gds write build/layout/capacitors.gds
quit -noprompt
