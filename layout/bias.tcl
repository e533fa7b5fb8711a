# ------------------------------------------------------------------------------
# bias.tcl   Bias mirror hard macro, one interdigitated NMOS bank
# ------------------------------------------------------------------------------

drc off
snap internal
cellname create bias
load bias

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# w is the total width and nf the finger count, as in netlist/bias.spice.
set devices {
    ref_hi             nfet_01v8         16     2      4    2    iref        iref        iref_lo
    ref_lo             nfet_01v8         2      4      2    2    iref_lo     iref        vss
    ddcc1_hi           nfet_01v8         16     2      4    2    ib_ddcc1    iref        ddcc1_lo
    ddcc1_lo           nfet_01v8         2      4      2    2    ddcc1_lo    iref        vss
    ddcc2_hi           nfet_01v8         16     2      4    2    ib_ddcc2    iref        ddcc2_lo
    ddcc2_lo           nfet_01v8         2      4      2    2    ddcc2_lo    iref        vss
    cf_hi              nfet_01v8         16     2      4    2    ib_cf       iref        cf_lo
    cf_lo              nfet_01v8         2      4      2    2    cf_lo       iref        vss
    mid_hi             nfet_01v8         16     2      4    2    ib_mid      iref        mid_lo
    mid_lo             nfet_01v8         2      4      2    2    mid_lo      iref        vss
}
foreach {name type w l nf split drain gate source} $devices {
    set size($name) [list $type $w $l $nf $split $drain $gate $source]
    set placed($name) 0
}

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

# Both halves of every branch sit mirrored about the row's middle, the
# reference beside the centre. The upper devices share no net, so each unit
# is a diffusion of its own. The lower devices share vss in pairs.
set group(n_upper) {{dummy ddcc1_hi} {ddcc2_hi} {cf_hi} {ref_hi} {mid_hi}
                    {mid_hi} {ref_hi} {cf_hi} {ddcc2_hi} {ddcc1_hi dummy}}
set group(n_lower) {{dummy ddcc1_lo ddcc2_lo} {cf_lo ref_lo} {mid_lo mid_lo}
                    {ref_lo cf_lo} {ddcc2_lo ddcc1_lo dummy}}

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

# vdd reaches no device. Its port is kept so that the cell has the pins of
# every block, and its track is a short stub at the edge.
set ports {iref ib_ddcc1 ib_ddcc2 ib_cf ib_mid vdd vss}
set order {
    vss ddcc1_lo ddcc2_lo cf_lo iref_lo mid_lo iref ib_ddcc1 ib_ddcc2 ib_cf ib_mid vdd
}

table_nets $devices $order used count
set local {}
foreach net $used {
    if {$count($net) == 1 && $net ni $ports} { lappend local $net }
}
set nets [lmap net $order { if {$net in $local} continue; set net }]
set channel_y0 0.0
set channel_y1 [channel $nets $channel_y0 0.8]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Rows downwards from the channel, a tap strip between them
set n_rows {
    {n_upper}
    {n_lower}
}
set x_devices 2.0

set span 0.0
foreach row $n_rows {
    set span [expr {max($span, [row_width $row])}]
}
set x_right [expr {$x_devices + $span}]

set n_ring_y [expr {$channel_y0 - 1.2}]
lassign [stack $n_rows [expr {$n_ring_y - 1.5}] -1] n_bottom n_taps

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

set ring_x1 [expr {$x_devices - 1.5}]
set ring_x2 [expr {$x_right + 1.5}]
guard n $ring_x1 $n_bottom $ring_x2 $n_ring_y $n_taps

# ------------------------------------------------------------------------------
# Stubs, tracks and port labels
# ------------------------------------------------------------------------------

rail_stubs $local
ring_stubs vss $n_ring_y $ring_x1 $ring_x2
edge_tracks $nets $ports [expr {$ring_x1 - 0.6}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "bias: [box values] internal units"
file mkdir build/layout
gds write build/layout/bias.gds
quit -noprompt
