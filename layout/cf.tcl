# ------------------------------------------------------------------------------
# cf.tcl   Current-follower hard macro from the kit's device generators
# ------------------------------------------------------------------------------

drc off
snap internal
cellname create cf
load cf

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------

set nets {vss nmi nmo nm pmc xn cm pgate b az a ref xs x tail ib xp nmc pm pmi pmo z vdd}
set channel_y0 0.0
set channel_y1 [channel $nets $channel_y0 0.8]

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

# The pair is two rows in common centroid, ABBAABBA over BAABBAAB, with a dummy
# finger at each end. Mirrors and replicas are interdigitated in one diffusion
# where they share a source, and placed ABBA as separate cells where they do not.
set pair_top    {tail tail a tail b tail b tail a tail a tail b tail b tail a tail tail}
set pair_bottom {tail tail b tail a tail a tail b tail b tail a tail a tail b tail tail}
set spec(pair_top)    [group pfet_01v8_lvt 6.25 0.5 [list 18 $pair_top]    {a ref b xs}]
set spec(pair_bottom) [group pfet_01v8_lvt 6.25 0.5 [list 18 $pair_bottom] {a ref b xs}]
set spec(bias)        [group pfet_01v8_lvt 5 1 {12 {vdd vdd tail vdd tail vdd ib vdd tail vdd tail vdd vdd}} {tail ib ib ib}]
set spec(source_p)    [group pfet_01v8 3.75 0.3 {18 {vdd vdd xp vdd nmc vdd nmc vdd xp vdd xp vdd nmc vdd nmc vdd xp vdd vdd}} {xp pgate nmc pgate}]
set spec(drive_p)     [group pfet_01v8 3 0.3 {1 {vdd pgate}} {pgate pgate}]
set spec(cascode_p)   [group pfet_01v8_lvt 5 0.35 {4 {xp x xp x xp} 4 {nmc nm nmc nm nmc} 4 {nmc nm nmc nm nmc} 4 {xp x xp x xp}} {x ref nm ref}]
set spec(mirror_lo_p) [group pfet_01v8_lvt 2 1 {10 {vdd vdd pmi vdd pmo vdd pmo vdd pmi vdd vdd}} {pmi pm pmo pm}]
set spec(mirror_hi_p) [group pfet_01v8_lvt 8 1 {4 {pmi pm pmi pm pmi} 4 {pmo z pmo z pmo} 4 {pmo z pmo z pmo} 4 {pmi pm pmi pm pmi}} {pm pm z pm}]

set spec(load_n)      [group nfet_01v8 3 0.5 {10 {vss vss a vss b vss b vss a vss vss}} {a cm b cm}]
set spec(drive_n)     [group nfet_01v8 2 0.5 {1 {vss pgate}} {pgate b}]
set spec(sink_n)      [group nfet_01v8 2.5 0.5 {18 {vss vss xn vss pmc vss pmc vss xn vss xn vss pmc vss pmc vss xn vss vss}} {xn a pmc a}]
set spec(cascode_n)   [group nfet_01v8_lvt 5 0.15 {1 {xn x} 1 {pmc pm} 1 {pmc pm} 1 {xn x} 1 {xn x} 1 {pmc pm} 1 {pmc pm} 1 {xn x}} {x ref pm ref}]
set spec(mirror_hi_n) [group nfet_01v8 5 0.5 {2 {nmi nm nmi} 2 {nmo z nmo} 2 {nmo z nmo} 2 {nmi nm nmi}} {nm nm z nm}]
set spec(mirror_lo_n) [group nfet_01v8 1.25 1 {10 {vss vss nmi vss nmo vss nmo vss nmi vss vss}} {nmi nm nmo nm}]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Rows of each region, nearest the channel first, each with its x offset
set p_rows {
    0    {pair_bottom cascode_p source_p drive_p}
    0    {pair_top bias mirror_lo_p}
    17   {mirror_hi_p}
}
set n_rows {
    0    {load_n drive_n sink_n cascode_n}
    0    {mirror_hi_n mirror_lo_n}
}
set x_devices 12.0
set gap       2.0

# PMOS rows upwards from the channel, NMOS rows downwards
set p_ring_y [expr {$channel_y1 + 1.2}]
set p_taps {}
set y [expr {$p_ring_y + 1.5}]
set x_right 0
foreach {offset row} $p_rows {
    lassign [row_size $row] below above
    set x [expr {$x_devices + $offset}]
    foreach name $row {
        row $name $spec($name) $x [expr {$y + $below}]
        set x [expr {$x + $width($name) + $gap}]
    }
    set x_right [expr {max($x_right, $x - $gap)}]
    set y [expr {$y + $below + $above + 2.4}]
    lappend p_taps [expr {$y - 1.2}]
}
set p_top [expr {$y - 2.4 + 1.5}]

set n_ring_y [expr {$channel_y0 - 1.2}]
set y [expr {$n_ring_y - 1.5}]
foreach {offset row} $n_rows {
    lassign [row_size $row] below above
    set x [expr {$x_devices + $offset}]
    foreach name $row {
        row $name $spec($name) $x [expr {$y - $above}]
        set x [expr {$x + $width($name) + $gap}]
    }
    set x_right [expr {max($x_right, $x - $gap)}]
    set y [expr {$y - $above - $below - 1.2}]
}
set n_bottom [expr {$y + 1.2 - 1.5}]

# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

set ring_x1 [expr {$x_devices - 1.5}]
set ring_x2 [expr {$x_right + 1.5}]
rect nwell [expr {$ring_x1 - 0.4}] [expr {$p_ring_y - 0.4}] [expr {$ring_x2 + 0.4}] [expr {$p_top + 0.4}]
ring nsc nsd $ring_x1 $p_ring_y $ring_x2 $p_top

# Taps across the PMOS region between rows keep every p-diffusion within
# 15 um of an n-tap (LU.3). Their contacts stop short of the ring's.
foreach y [lrange $p_taps 0 end-1] {
    tap nsc nsd $ring_x1 $y $ring_x2 $y 0.5
}
ring psc psd $ring_x1 $n_bottom $ring_x2 $n_ring_y

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

set middle [expr {($channel_y0 + $channel_y1) / 2.0}]
set x 1.5
foreach {name l upper lower} {sense_a 70 a cm  sense_b 70 b cm  comp_r 4 a az} {
    resistor $name res_high_po_0p35 $l $x $middle $upper $lower
    set x [expr {$x + 3.0}]
}

# ------------------------------------------------------------------------------
# Compensation capacitor
# ------------------------------------------------------------------------------

# Four 20 um units in two generator columns. The bottom plates (az) are joined
# in metal3 between the columns, and the top plates (b) by a metal4 strap above.
set column_1 [expr {$ring_x2 + 3.0 + 10.93}]
set column_2 [expr {$column_1 + 22.86}]
set cap_y    [expr {$channel_y1 + 2.0 + 21.6}]
device comp_c_0 sky130_fd_pr__cap_mim_m3_1 $column_1 $cap_y w 20 l 20 nx 1 ny 2
device comp_c_1 sky130_fd_pr__cap_mim_m3_1 $column_2 $cap_y w 20 l 20 nx 1 ny 2
rect m3 [expr {$column_1 + 10.9}] [expr {$cap_y - 21.0}] [expr {$column_2 - 10.9}] [expr {$cap_y + 21.0}]
foreach column [list $column_1 $column_2] {
    rect m4 [expr {$column - 0.99}] [expr {$cap_y + 21.0}] [expr {$column - 0.47}] [expr {$cap_y + 23.0}]
}
set strap_x [expr {$column_1 - 10.93 - 1.5}]
rect m4 [expr {$strap_x - 0.2}] [expr {$cap_y + 22.2}] [expr {$column_2 - 0.47}] [expr {$cap_y + 23.0}]
stub b $strap_x [expr {$cap_y + 22.6}] m4
rect m3 [expr {$column_1 - 5.2}] [expr {$cap_y - 21.6}] [expr {$column_1 - 4.8}] [expr {$cap_y - 20.5}]
stub az [expr {$column_1 - 5.0}] [expr {$cap_y - 21.6}] m3

# ------------------------------------------------------------------------------
# Stubs from rails to tracks
# ------------------------------------------------------------------------------

rail_stubs
foreach {net y} [list vdd $p_ring_y vss $n_ring_y] {
    ring_stubs $net $y $ring_x1 $ring_x2
}

# ------------------------------------------------------------------------------
# Tracks and port labels
# ------------------------------------------------------------------------------

tracks $nets {x xs ref z ib vdd vss}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "cf: [box width] x [box height] internal units"
file mkdir build/layout
gds write build/layout/cf.gds
quit -noprompt
