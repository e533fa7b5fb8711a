# ------------------------------------------------------------------------------
# garlowpass.tcl   Filter macro assembled from its drawn leaf cells
# ------------------------------------------------------------------------------

drc off
snap internal

source [file join [file dirname [info script]] draw.tcl]

set register_dir build/flow/results/sky130hd/trim_register/base

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

foreach cell {ddcc cf trimarray capacitors midrail bias} {
    gds read build/layout/$cell.gds
}

# Magic rewrites the kit's cells with implant shapes that the kit's KLayout
# deck refuses (hvtp.2), so the routed block is read to be written back as read.
gds readonly true
gds read $register_dir/6_final.gds
gds readonly false

cellname create garlowpass
load garlowpass

# Each instance is {name cell port-to-net map}. The maps join each sense
# line to its output at the ladder node: xs1 and xs2 at the trim array's x1
# and x2, xs3 at the capacitor array's n3 and fb at the buffer's own vmid.
set row {
    xcapacitors capacitors  {iin iin m1 m1 n2 n2 m2 m2 n3 {n3 xs3} vmid vmid vss vss}
    xddcc1      ddcc        {y1 iin y2 m1 y3 n2 x x1 xs xs1 zn n2 ib ib_ddcc1 vdd vdd vss vss}
    xtrim       trimarray   {n1 iin x1 {x1 xs1} m1 m1 n2 n2 x2 {x2 xs2} m2 m2
                             t4 t4 t3 t3 t2 t2 t1 t1 t0 t0 vdd vdd vss vss}
    xddcc2      ddcc        {y1 n2 y2 m2 y3 n3 x x2 xs xs2 zn n3 ib ib_ddcc2 vdd vdd vss vss}
    xcf         cf          {x n3 xs xs3 ref vmid z iout ib ib_cf vdd vdd vss vss}
}
set under {
    xmidrail    midrail     {vmid {vmid fb} fb fb ib ib_mid vdd vdd vss vss}
    xbias       bias        {iref iref ib_ddcc1 ib_ddcc1 ib_ddcc2 ib_ddcc2 ib_cf ib_cf ib_mid ib_mid
                             vdd vdd vss vss}
}

# Bounding box of a cell in um
proc extent {cell} {
    load $cell
    select top cell
    set values [lmap value [box values] { expr {$value / 200.0} }]
    load garlowpass
    return $values
}

# Centre of a port's label relative to the cell's lower-left corner
proc label_at {cell port} {
    load $cell
    select top cell
    lassign [box values] x0 y0
    if {[catch {findlabel $port}]} { error "cell $cell has no label $port" }
    lassign [box values] x1 y1 x2 y2
    load garlowpass
    return [list [expr {($x1 + $x2) / 400.0 - $x0 / 200.0}] [expr {($y1 + $y2) / 400.0 - $y0 / 200.0}]]
}

# The cell's lower-left corner at x, y. getcell alone aligns a box that, for
# the routed block read as it was written, is not the one that select gives,
# so the cell's origin is placed explicitly.
proc place {name cell x y} {
    lassign [extent $cell] x1 y1
    getcell $cell child 0 0 parent [um [expr {$x - $x1}]] [um [expr {$y - $y1}]]
    identify $name
    select clear
}

# Width left of a cell for the columns of its stubs
proc gap {ports} {
    return [expr {3.0 + 1.6 * [llength $ports] / 2}]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# One row from the capacitor array to the follower, in signal order, hangs
# from the routing channel. The mid-rail buffer lies under the DDCC row and
# the bias under the follower, and the register sits at the bottom right, its
# serial pins on the macro's bottom edge. The channel carries every top-level
# net on metal4 between the power rails, and the code lines beyond the vdd
# rail, away from the ladder's tracks.
foreach {name cell ports} [concat $row $under] {
    lassign [extent $cell] x1 y1 x2 y2
    set width($name) [expr {$x2 - $x1}]
    set height($name) [expr {$y2 - $y1}]
    set count($name) [expr {[llength [concat {*}[dict values $ports]]]}]
}
set count(xddcc1) [expr {$count(xddcc1) + $count(xmidrail)}]
set count(xcf) [expr {$count(xcf) + $count(xbias)}]
# The row must clear the mid-rail buffer under the DDCCs and the trim array,
# and the bias under the follower, by 6 um.
set row_top [tcl::mathfunc::max {*}[lmap {name cell ports} $row { set height($name) }] \
    [expr {$height(xmidrail) + 6.0 + max($height(xddcc1), $height(xtrim), $height(xddcc2))}] \
    [expr {20.0 + $height(xbias) + 6.0 + $height(xcf)}]]

set x 0.0
foreach {name cell ports} $row {
    set x [expr {$x + 3.0 + 0.8 * $count($name)}]
    set origin($name) [list $x [expr {$row_top - $height($name)}]]
    set x [expr {$x + $width($name)}]
}
set origin(xmidrail) [list [lindex $origin(xddcc1) 0] 0.0]
set origin(xbias) [list [lindex $origin(xcf) 0] 20.0]
set register_x [expr {$x + 14.0}]
set register_y 0.0

set analog {iin iout vmid iref m1 n2 m2 n3 x1 xs1 x2 xs2 xs3 fb ib_ddcc1 ib_ddcc2 ib_cf ib_mid}
set code   {t4 t3 t2 t1 t0}
set rail_width 4.0
set vss_y    [expr {$row_top + 3.0 + $rail_width / 2.0}]
set analog_y [expr {$vss_y + $rail_width / 2.0 + 0.6}]
set vdd_y    [expr {[channel $analog $analog_y 0.8] + 0.6 + $rail_width / 2.0}]
set index 0
foreach net $code {
    set track($net) [expr {$vdd_y + $rail_width / 2.0 + 1.2 + 0.8 * $index}]
    incr index
}
set track(vss) $vss_y
set track(vdd) $vdd_y

foreach {name cell ports} [concat $row $under] {
    place $name $cell {*}$origin($name)
}
place xregister trim_register $register_x $register_y

# ------------------------------------------------------------------------------
# Leaf ports
# ------------------------------------------------------------------------------

# A port on a cell's left edge runs on in metal4 to a free column left of the
# cell, where a metal3 stub climbs to its channel track. A port on the top
# edge climbs straight to the channel. A port on the bottom edge drops below
# the cell and runs left under it to its column, the ports nearest the left
# edge turning first, so that no two cross. A port with two nets (output and
# sense) leaves the cell once and takes two columns outside it.
foreach {name cell ports} [concat $row $under] {
    lassign $origin($name) ox oy
    set top [expr {$oy + $height($name)}]
    set far {}
    foreach {port nets} $ports {
        lassign [label_at $cell $port] lx ly
        set x [expr {$ox + $lx}]
        set y [expr {$oy + $ly}]
        set offset 0.0
        foreach net $nets {
            if {$lx < 2.0} {
                set column [expr {$ox - 1.6}]
                while {![free $column [expr {min($y, $track($net))}] [expr {max($y, $track($net))}]]} {
                    set column [expr {$column - 0.8}]
                }
                rect m4 [expr {$column - 0.2}] [expr {$y - 0.2}] [expr {$ox + 0.6}] [expr {$y + 0.2}]
                stub $net $column $y m4
            } elseif {$ly > $height($name) - 1.0} {
                set edge [expr {$top + 1.0}]
                rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$edge + 0.2}]
                rect m4 [expr {$x - 0.2}] [expr {$edge - 0.2}] [expr {$x + $offset + 0.2}] [expr {$edge + 0.2}]
                if {![free [expr {$x + $offset}] $edge $track($net)]} { error "no column for port $port of $name" }
                stub $net [expr {$x + $offset}] $edge m4
            } elseif {$ly < 1.0} {
                lappend far [list [expr {$x + $offset}] $x $y $net]
            } else {
                error "port $port of $cell is on no edge that the macro reaches"
            }
            set offset [expr {$offset + 1.0}]
        }
    }

    # Ports on the bottom edge, in order from the left edge
    set depth [expr {$oy - 3.0}]
    set column [expr {$ox - 1.6}]
    foreach one [lsort -real -index 0 $far] {
        lassign $one x port_x y net
        set below [expr {$oy - 1.0}]
        rect m4 [expr {$port_x - 0.2}] [expr {$below - 0.2}] [expr {$port_x + 0.2}] [expr {$y + 0.2}]
        rect m4 [expr {$port_x - 0.2}] [expr {$below - 0.2}] [expr {$x + 0.2}] [expr {$below + 0.2}]
        rect m4 [expr {$x - 0.2}] [expr {$depth - 0.2}] [expr {$x + 0.2}] [expr {$below + 0.2}]
        while {![free $column $depth $track($net)]} {
            set column [expr {$column - 0.8}]
        }
        rect m4 [expr {$column - 0.2}] [expr {$depth - 0.2}] [expr {$x + 0.2}] [expr {$depth + 0.2}]
        stub $net $column $depth m4
        set depth [expr {$depth - 0.8}]
    }
}

# ------------------------------------------------------------------------------
# Register
# ------------------------------------------------------------------------------

# Code lines leave the top edge in metal2 and climb to their tracks. The drawn
# metal2 covers each pin, so that the routed block's label lands on metal.
lassign [extent trim_register] x1 y1 x2 y2
set register_top [expr {$register_y + $y2 - $y1}]
foreach {pin net} {code[4] t4 code[3] t3 code[2] t2 code[1] t1 code[0] t0} {
    lassign [label_at trim_register $pin] lx ly
    set x [expr {$register_x + $lx}]
    rect m2 [expr {$x - 0.07}] [expr {$register_top - 0.49}] [expr {$x + 0.07}] [expr {$register_top + 1.2}]
    stub $net $x [expr {$register_top + 1.0}]
}

# The serial port and the stored code leave the bottom edge as the macro's pins.
foreach {pin net} {rst_n rst_n sclk sclk sdi sdi le le sdo sdo stored[4] stored4 stored[3] stored3
                   stored[2] stored2 stored[1] stored1 stored[0] stored0} {
    lassign [label_at trim_register $pin] lx ly
    set x [expr {$register_x + $lx}]
    rect m2 [expr {$x - 0.07}] $register_y [expr {$x + 0.07}] [expr {$register_y + 0.49}]
    box values [um [expr {$x - 0.07}]] [um $register_y] [um [expr {$x + 0.07}]] [um [expr {$register_y + 0.49}]]
    label $net s metal2
    port make
    port class [expr {$net eq "sdo" ? "output" : "input"}]
}

# Its metal5 supply straps run out to the left, where stubs climb to the rails.
set column [expr {$register_x - 2.0}]
foreach {pin net} {VDD vdd VSS vss} {
    lassign [label_at trim_register $pin] lx ly
    set y [expr {$register_y + $ly}]
    rect m5 [expr {$column - 0.8}] [expr {$y - 0.8}] [expr {$register_x + 6.0}] [expr {$y + 0.8}]
    via4 $column $y
    stub $net $column $y m4
    set column [expr {$column - 3.0}]
}

# ------------------------------------------------------------------------------
# Channel, rails and pins
# ------------------------------------------------------------------------------

tracks [concat $analog $code] {iin iout vmid iref}
foreach net {iin iout vmid iref} direction {input output output input} {
    findlabel $net
    port class $direction
}

# Power rails span the channel on metal4 with a metal5 strap over each,
# joined every 10 um, and are the supply pins at the left edge.
select top cell
lassign [lmap value [box values] { expr {$value / 200.0} }] left bottom right top
foreach net {vss vdd} use {ground power} {
    set y $track($net)
    rect m4 $left [expr {$y - $rail_width / 2.0}] $right [expr {$y + $rail_width / 2.0}]
    rect m5 $left [expr {$y - $rail_width / 2.0}] $right [expr {$y + $rail_width / 2.0}]
    for {set x [expr {$left + 2.0}]} {$x < $right - 1.0} {set x [expr {$x + 10.0}]} {
        via4 $x [expr {$y - 1.0}]
        via4 $x [expr {$y + 1.0}]
    }
    box values [um $left] [um [expr {$y - $rail_width / 2.0}]] [um [expr {$left + 2.0}]] [um [expr {$y + $rail_width / 2.0}]]
    label $net e metal5
    port make
    port use $use
    port class inout
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# The macro's lower-left corner to the origin
select top cell
select area
move to 0 0
select clear
select top cell
lassign [lmap value [box values] { expr {$value / 200.0} }] left bottom right top
puts [format "garlowpass: %.2f x %.2f um, %.0f um2" [expr {$right - $left}] [expr {$top - $bottom}] \
    [expr {($right - $left) * ($top - $bottom)}]]
file mkdir build/layout
gds write build/layout/garlowpass.gds
lef write build/layout/garlowpass.lef -hide
quit -noprompt
