# ------------------------------------------------------------------------------
# midrail.tcl   Mid-rail buffer hard macro with divider and decoupling
# ------------------------------------------------------------------------------

drc off
snap internal
cellname create midrail
load midrail

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# w is the total width and nf the finger count, as in netlist/midrail.spice.
# Each device is drawn as split units of nf/split fingers, and the groups
# below place the units. The strips and capacitors are drawn apart.
set devices {
    bias_diode         pfet_01v8_lvt     20     1      4    1    ib          ib          vdd
    tail               pfet_01v8_lvt     72     1      16   2    tail        ib          vdd
    pair_ref           pfet_01v8_lvt     60     0.5    8    4    sa          ref         tail
    pair_fb            pfet_01v8_lvt     60     0.5    8    4    sb          fb          tail
    cascode_a          pfet_01v8_lvt     12     0.5    2    2    a           casg        sa
    cascode_b          pfet_01v8_lvt     12     0.5    2    2    b           casg        sb
    sink_pmir_in       pfet_01v8         2      0.5    1    1    pd2         pd2         vdd
    sink_pmir_out      pfet_01v8         2      0.5    1    1    ngate       pd2         vdd
    drive_p            pfet_01v8         1.5    0.15   1    1    pgate       pgate       vdd
    out_p              pfet_01v8         12     0.15   8    2    vmid        pgate       vdd
    load_a             nfet_01v8_lvt     4      0.3    2    2    a           cm          vss
    load_b             nfet_01v8_lvt     4      0.3    2    2    b           cm          vss
    sink_drive         nfet_01v8_lvt     2      0.3    1    1    pd2         a           vss
    sink_diode         nfet_01v8_lvt     1.5    0.3    1    1    ngate       ngate       vss
    out_n              nfet_01v8_lvt     12     0.3    8    2    vmid        ngate       vss
    drive_n            nfet_01v8_lvt     1.2    0.3    1    1    pgate       b           vss
}
foreach {name type w l nf split drain gate source} $devices {
    set size($name) [list $type $w $l $nf $split $drain $gate $source]
    set placed($name) 0
}

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

# The pair shares its tail in one diffusion, interdigitated with a dummy
# finger at each end. The cascodes, loads and mirrors sit ABBA, and each
# output device is split about its reference diode.
set group(p_pair)   {{dummy pair_ref pair_fb pair_fb pair_ref pair_ref pair_fb pair_fb pair_ref dummy}}
set group(p_cas)    {{cascode_a} {cascode_b} {cascode_b} {cascode_a}}
set group(p_mirror) {{dummy sink_pmir_in sink_pmir_out dummy}}
set group(p_out)    {{out_p} {drive_p} {out_p}}
set group(p_bias)   {{dummy tail dummy} {dummy bias_diode dummy} {dummy tail dummy}}

set group(n_load)   {{dummy load_a load_b load_b load_a dummy} {sink_drive} {drive_n}}
set group(n_out)    {{dummy out_n} {sink_diode} {out_n dummy}}

foreach name [array names group] {
    set spec($name) [cells $name]
}
foreach name [array names placed] {
    lassign $size($name) type w l nf split
    if {$placed($name) != $split} {
        error "$name is placed as $placed($name) units, not $split"
    }
}

# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------

# fb sits beside vmid, which the level above joins to it. The gain nodes a
# and b keep vmid and fb between them, because coupling between them cost
# the loop 8 degrees of margin when their tracks lay side by side. The tracks
# that only the loads reach lie below a, so loads and cascodes share stub
# columns under each other, and the ports keep the heights of the first cut.
set ports {vmid fb ib vdd vss}
set order {
    cm vss pd2 ngate pgate ref a vmid fb b sa sb casg tail ib vdd
}

# casg, ref and cm also reach the strips or the filter capacitor.
table_nets $devices $order used count
foreach net {casg ref cm} { incr count($net) }
set local {}
foreach net $used {
    if {$count($net) == 1 && $net ni $ports} { lappend local $net }
}
set nets [lmap net $order { if {$net in $local} continue; set net }]
set channel_y0 0.0
set channel_y1 [channel $nets $channel_y0 0.8]
set middle [expr {($channel_y0 + $channel_y1) / 2.0}]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Rows of each region, nearest the channel first. Loads and cascodes stand at
# the right end beside the sense strips, and the sink mirror beside them, so
# that a, b and pd2 stay short.
set p_rows {
    {p_out p_mirror p_cas}
    {p_pair}
    {p_bias}
}
set n_rows {
    {n_out n_load}
}
set x_devices 2.0

# Rows and guard rings
regions $p_rows $n_rows

# ------------------------------------------------------------------------------
# Strip arrays
# ------------------------------------------------------------------------------

set strip_pitch 0.83

# An array of vertical strips centred on y_centre. Returns the x of each
# strip and the y of its top and bottom heads.
proc strips {name l count x_left y_centre} {
    global strip_pitch
    set x0 [expr {$x_left + ($count - 1) * $strip_pitch / 2.0}]
    device $name sky130_fd_pr__res_high_po_0p35 $x0 $y_centre l $l nx $count guard 0
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {$x_left + $k * $strip_pitch}]
    }
    return [list $xs [expr {$y_centre + $l / 2.0 + 1.0}] [expr {$y_centre - $l / 2.0 - 1.0}]]
}

# Heads of neighbouring strips joined in metal1
proc link {x1 x2 y} {
    rect m1 [expr {$x1 - 0.125}] [expr {$y - 0.5}] [expr {$x2 + 0.125}] [expr {$y + 0.5}]
}

# Heads further apart joined in metal2, at a height offset within the head
proc jump {x1 x2 y} {
    via1 $x1 $y
    via1 $x2 $y
    rect m2 [expr {$x1 - 0.16}] [expr {$y - 0.16}] [expr {$x2 + 0.16}] [expr {$y + 0.16}]
}

proc head_stub {net x y} {
    via1 $x $y
    stub $net $x $y
}

# Sense pair, three strips of 40 um a side interleaved a b a b a b, next to
# the devices so that the tracks of a and b stay short. Each side's strips
# join over the other side's in metal2, a level apart. The lower heads sit
# just under the a track, so a and b drop to their tracks in about 2 um.
set sense_x [expr {$ring_x2 + 3.0}]
set sense_y [expr {$track(a) - 1.0 + 21.0}]
lassign [strips sense 40 8 $sense_x $sense_y] xs top bottom
jump [lindex $xs 1] [lindex $xs 3] [expr {$top + 0.5}]
jump [lindex $xs 2] [lindex $xs 4] [expr {$top - 0.5}]
jump [lindex $xs 3] [lindex $xs 5] [expr {$bottom + 0.5}]
jump [lindex $xs 4] [lindex $xs 6] [expr {$bottom - 0.5}]
link [lindex $xs 5] [lindex $xs 6] $top
foreach k {0 7} {
    head_stub vss [lindex $xs $k] $top
    head_stub vss [lindex $xs $k] $bottom
}
head_stub cm [lindex $xs 5] $top
head_stub a [lindex $xs 1] $bottom
head_stub b [lindex $xs 2] $bottom

# Divider and filter resistor, twenty strips of 43 um. Strip k of the divider
# runs from node k - 1 to node k, odd strips downwards, so node k sits at the
# bottom for odd k and at the top for even k. The filter's four strips start
# at the bottom of strip 15 and end at ref on the bottom of strip 18.
set divider_x [expr {[lindex $xs end] + 2.0}]
lassign [strips divider 43 20 $divider_x $middle] xs top bottom
for {set k 1} {$k < 14} {incr k} {
    link [lindex $xs $k] [lindex $xs [expr {$k + 1}]] [expr {$k % 2 ? $bottom : $top}]
}
link [lindex $xs 15] [lindex $xs 16] $top
link [lindex $xs 16] [lindex $xs 17] $bottom
link [lindex $xs 17] [lindex $xs 18] $top
jump [lindex $xs 8] [lindex $xs 15] $bottom
foreach k {0 19} {
    head_stub vss [lindex $xs $k] $top
    head_stub vss [lindex $xs $k] $bottom
}
head_stub vdd [lindex $xs 1] $top
head_stub casg [lindex $xs 10] $top
head_stub vss [lindex $xs 14] $top
head_stub ref [lindex $xs 18] $bottom
set strips_right [lindex $xs end]

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

# Arrays of 28.87 um units, the filter's three in a column and the
# decoupling's thirty to its right, at the right edge of the cell. The
# generator joins each column's plates in metal4, top plates by a strip down
# the middle and bottom plates by a strip at the right edge. Bars above and
# below join the columns, and metal3 drops meet the tracks 3 um left of the
# arrays, clear of the 1.34 um that unrelated metal3 keeps from a MIM. The
# decoupling's top plates meet vmid only through the series resistor.
set unit       28.87
set pitch_x    [expr {$unit + 3.06}]
set pitch_y    [expr {$unit + 1.6}]
set cap_rows   3
set cap_height [expr {$cap_rows * $pitch_y - 1.2}]
set cap_top    [expr {$middle + $cap_height / 2.0}]
set cap_bottom [expr {$middle - $cap_height / 2.0}]

proc capacitors {name columns x_left} {
    global unit pitch_x cap_rows middle
    set width [expr {$columns * $pitch_x - 1.2}]
    device $name sky130_fd_pr__cap_mim_m3_1 [expr {$x_left + $width / 2.0}] $middle \
        w $unit l $unit nx $columns ny $cap_rows
    set tops {}
    set bottoms {}
    for {set c 0} {$c < $columns} {incr c} {
        set left [expr {$x_left + $c * $pitch_x}]
        lappend tops [expr {$left + 0.2 + $unit / 2.0}]
        lappend bottoms [expr {$left + $unit + 1.6}]
    }
    return [list $tops $bottoms]
}

set drop_ref  [expr {$strips_right + 3.0}]
set drop_vss  $drop_ref
set filter_x  [expr {$drop_ref + 3.0}]
lassign [capacitors filter_c 1 $filter_x] filter_tops filter_bottoms
set decouple_x [expr {$filter_x + $pitch_x + 4.0}]
lassign [capacitors decouple 10 $decouple_x] decouple_tops decouple_bottoms

# ref bar just above the arrays, decoupling bar above it, vss bar below
set ref_y  [expr {$cap_top + 1.2}]
set decouple_y [expr {$cap_top + 2.2}]
set vss_y  [expr {$cap_bottom - 1.2}]
foreach x $filter_tops {
    rect m4 [expr {$x - 0.26}] $cap_top [expr {$x + 0.26}] [expr {$ref_y + 0.2}]
}
rect m4 [expr {$drop_ref - 0.2}] [expr {$ref_y - 0.2}] [expr {[lindex $filter_tops end] + 0.26}] [expr {$ref_y + 0.2}]
stub ref $drop_ref $ref_y m4

foreach x $decouple_tops {
    rect m4 [expr {$x - 0.26}] $cap_top [expr {$x + 0.26}] [expr {$decouple_y + 0.2}]
}

# Series resistor above the divider, its lower head on the vmid track and its
# upper head on the decoupling bar, which runs left to meet it. Nine cuts a
# head keep the contacts well under the resistor's 24 Ohm.
set series_x    [expr {$divider_x + 7.3}]
set series_y    [expr {$middle + 33.4}]
set series_head 3.6
device decouple_r sky130_fd_pr__res_generic_po $series_x $series_y w 10 l 5 guard 0
foreach side {-1 1} {
    set y [expr {$series_y + $side * $series_head}]
    for {set k -4} {$k <= 4} {incr k} {
        via1 [expr {$series_x + $k}] $y
    }
    rect m2 [expr {$series_x - 4.16}] [expr {$y - 0.16}] [expr {$series_x + 4.16}] [expr {$y + 0.16}]
}
stub vmid [expr {$series_x - 2.0}] [expr {$series_y - $series_head}]
set drop_decouple [expr {$series_x + 2.0}]
via2 $drop_decouple [expr {$series_y + $series_head}]
via3 $drop_decouple $decouple_y
rect m3 [expr {$drop_decouple - 0.2}] [expr {$series_y + $series_head - 0.2}] [expr {$drop_decouple + 0.2}] [expr {$decouple_y + 0.2}]
rect m4 [expr {$drop_decouple - 0.2}] [expr {$decouple_y - 0.2}] [expr {[lindex $decouple_tops end] + 0.26}] [expr {$decouple_y + 0.2}]

foreach x [concat $filter_bottoms $decouple_bottoms] {
    rect m4 [expr {$x - 0.52}] [expr {$vss_y - 0.2}] $x $cap_bottom
}
rect m4 [expr {$drop_vss - 0.2}] [expr {$vss_y - 0.2}] [lindex $decouple_bottoms end] [expr {$vss_y + 0.2}]
stub vss $drop_vss $vss_y m4

# ------------------------------------------------------------------------------
# Stubs, tracks and port labels
# ------------------------------------------------------------------------------

rail_stubs $local
ring_stubs vdd $p_ring_y $ring_x1 $ring_x2
ring_stubs vss $n_ring_y $ring_x1 $ring_x2
edge_tracks $nets $ports [expr {$ring_x1 - 0.6}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "midrail: [box values] internal units"
file mkdir build/layout
gds write build/layout/midrail.gds
quit -noprompt
