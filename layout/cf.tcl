# ------------------------------------------------------------------------------
# cf.tcl   Current-follower hard macro from the kit's device generators
# ------------------------------------------------------------------------------

drc off
snap internal
cellname create cf
load cf

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# w is the total width and nf the finger count, as in netlist/cf.spice. Each
# device is drawn as split units of nf/split fingers, and the groups below
# place the units. A resistor's nets are its two ends, a capacitor's its top
# and bottom plates.
set devices {
    bias_diode         pfet_01v8_lvt     10     1      2    1    ib          ib          vdd
    nb_source          pfet_01v8_lvt     10     1      2    1    nb          ib          vdd
    vbcn_source        pfet_01v8_lvt     5      1      1    1    vbcn        ib          vdd
    vbcp_diode         pfet_01v8_lvt     1.6    2      1    1    vbcp        vbcp        vdd
    vbcm_diode         pfet_01v8_lvt     1      2      1    1    vbcm        vbcm        vdd
    fold_a             pfet_01v8_lvt     32     1      4    2    fa          ib          vdd
    fold_b             pfet_01v8_lvt     32     1      4    2    fb          ib          vdd
    fcas_a             pfet_01v8_lvt     16     0.7    2    2    na          vbcp        fa
    fcas_b             pfet_01v8_lvt     16     0.7    2    2    ng          vbcp        fb
    pmir_in            pfet_01v8_lvt     80     1.5    8    4    d1          g           vdd
    pmir_out           pfet_01v8_lvt     80     1.5    8    4    d3          g           vdd
    pmir_in_cas        pfet_01v8_lvt     120    1      8    2    g           vbcm        d1
    pmir_out_cas       pfet_01v8_lvt     120    1      8    2    z           vbcm        d3
    fol_p              pfet_01v8_lvt     120    0.5    12   1    h           pg          x
    chain_p            pfet_01v8_lvt     29     0.5    2    1    pg          pg          mc
    nb_diode           nfet_01v8         4      2      1    1    nb          nb          vss
    tail               nfet_01v8         16     2      4    1    tail        nb          vss
    vbcp_sink          nfet_01v8         2      2      1    1    vbcp        nb          vss
    vbcm_sink          nfet_01v8         1      2      1    1    vbcm        nb          vss
    vbcn_diode         nfet_01v8_lvt     0.5    2      1    1    vbcn        vbcn        vss
    mirror_ref         nfet_01v8_lvt     6      1      2    2    na          na          vss
    mirror_pg          nfet_01v8_lvt     6      1      2    2    pg          na          vss
    nmir_in            nfet_01v8_lvt     20     1      4    2    e1          h           vss
    nmir_out           nfet_01v8_lvt     20     1      4    2    e3          h           vss
    nmir_in_cas        nfet_01v8_lvt     12     0.5    2    2    h           vbcn        e1
    nmir_out_cas       nfet_01v8_lvt     12     0.5    2    2    z           vbcn        e3
    pair_ref           nfet_03v3_nvt     40     0.9    8    4    fa          ref         tail
    pair_sense         nfet_03v3_nvt     40     0.9    8    4    fb          xs          tail
    fol_n              nfet_03v3_nvt     70     0.9    8    1    g           ng          x
    chain_n            nfet_03v3_nvt     17     0.9    2    1    ng          ng          mc
    bat_c              cap_mim_m3_1      22     22     1    1    ng          -           pg
    comp_c             cap_mim_m3_1      17     17     1    1    ng          -           rz
    comp_r             res_high_po_0p35  0.35   4.7    1    1    rz          -           vss
}
foreach {name type w l nf split drain gate source} $devices {
    set size($name) [list $type $w $l $nf $split $drain $gate $source]
    set placed($name) 0
}

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

# Each group is a row of cells, and each cell lists its units in order, one
# diffusion a cell. Devices that share a source are interdigitated in one
# diffusion, and matched devices that do not are placed ABBA as separate
# cells, with a dummy finger at each end of every shared diffusion.
set group(p_bias)    {{dummy bias_diode nb_source vbcn_source dummy} {vbcp_diode} {vbcm_diode}}
set group(p_fold)    {{dummy fold_a fold_b fold_b fold_a dummy}}
set group(p_fcas)    {{fcas_a} {fcas_b} {fcas_b} {fcas_a}}
set group(p_mirror)  {{dummy pmir_in pmir_out pmir_out pmir_in pmir_in pmir_out pmir_out pmir_in dummy}}
set group(p_mircas)  {{pmir_in_cas} {pmir_out_cas} {pmir_out_cas} {pmir_in_cas}}

set group(n_pair)    {{dummy pair_ref pair_sense pair_sense pair_ref pair_ref pair_sense pair_sense pair_ref dummy}}
set group(n_tail)    {{dummy tail nb_diode dummy} {vbcp_sink} {vbcm_sink} {vbcn_diode}}
set group(n_turn)    {{mirror_ref} {mirror_pg} {mirror_pg} {mirror_ref}}
set group(n_mirror)  {{dummy nmir_in nmir_out nmir_out nmir_in dummy}
                      {nmir_in_cas} {nmir_out_cas} {nmir_out_cas} {nmir_in_cas}}
set group(n_follow)  {{dummy fol_n dummy} {dummy chain_n dummy}}

# fol_p and chain_p take their bodies from their sources, so each sits in an
# n-well of its own, right of the PMOS ring.
set group(w_fol)     {{dummy fol_p dummy}}
set group(w_chain)   {{dummy chain_p dummy}}

foreach name [array names group] {
    set spec($name) [cells $name]
}
foreach name [array names placed] {
    lassign $size($name) type w l nf split
    if {[string match *fet* $type] && $placed($name) != $split} {
        error "$name is placed as $placed($name) units, not $split"
    }
}

# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------

# x sits mid-channel with xs beside it, which the level above joins to x.
set ports {x xs ref z ib vdd vss}
set order {
    vss vbcn e1 e3 h tail fa nb fb vbcp na vbcm ref xs x mc pg ng rz g z d1 d3 ib vdd
}

# A net on a single rail stays there and gets no track.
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

# Rows of each region, nearest the channel first
set p_rows {
    {p_fold p_fcas p_bias}
    {p_mirror}
    {p_mircas}
}
set n_rows {
    {n_pair n_turn n_follow}
    {n_mirror}
    {n_tail}
}
set x_devices 12.0

# Rows and guard rings
regions $p_rows $n_rows

# ------------------------------------------------------------------------------
# PMOS in wells of their own
# ------------------------------------------------------------------------------

# Each well has its own n-tap ring on the device's body net, and keeps
# 2.5 um of well spacing from its neighbours, more than the 1.27 um that
# wells on different nets need.
proc island {name body x} {
    global spec width channel_y1
    lassign [row_size [list $name]] below above
    set ring_y1 [expr {$channel_y1 + 1.2}]
    set row_x [expr {$x + 1.5}]
    row $name $spec($name) $row_x [expr {$ring_y1 + 1.5 + $below}]
    set ring_x2 [expr {$row_x + $width($name) + 1.5}]
    set ring_y2 [expr {$ring_y1 + 1.5 + $below + $above + 1.5}]
    rect nwell [expr {$x - 0.4}] [expr {$ring_y1 - 0.4}] [expr {$ring_x2 + 0.4}] [expr {$ring_y2 + 0.4}]
    ring nsc nsd $x $ring_y1 $ring_x2 $ring_y2
    return [list $ring_x2 $ring_y1]
}
# One stub from a well ring's side nearest the channel
proc island_stub {net y x1 x2} {
    global track
    for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.6} {set x [expr {$x + 0.4}]} {
        if {[free $x [expr {min($y, $track($net))}] [expr {max($y, $track($net))}]]} {
            mcon $x $y x
            via1 $x $y
            stub $net $x $y
            return
        }
    }
    error "no room for the well stub of $net"
}

set well_x1 [expr {$ring_x2 + 3.3}]
lassign [island w_fol x $well_x1] fol_x2 well_y
set well_x2 [expr {$fol_x2 + 3.3}]
lassign [island w_chain mc $well_x2] chain_x2 well_y

# ------------------------------------------------------------------------------
# Capacitors and zero resistor
# ------------------------------------------------------------------------------

# Right of the wells above the channel. The bottom plate (metal3) drops
# straight to its track, and the top plate leaves in metal4 to the left of
# the bottom plate before it drops, clear of it by the 1.34 um that unrelated
# metal3 keeps from a MIM capacitor.
proc capacitor {name cap_x} {
    global size channel_y1
    lassign $size($name) type w l nf split top gate bottom
    set cap_y [expr {$channel_y1 + 2.0 + $l / 2.0}]
    device $name sky130_fd_pr__$type $cap_x $cap_y w $w l $l nx 1 ny 1
    set plate_y [expr {$cap_y - $l / 2.0 - 0.2}]
    stub $bottom [expr {$cap_x}] $plate_y m3
    set drop_x [expr {$cap_x - $w / 2.0 - 3.0}]
    set rise_y [expr {$cap_y + $l / 2.0 + 1.2}]
    rect m4 [expr {$cap_x - 1.0}] [expr {$cap_y}] [expr {$cap_x - 0.6}] [expr {$rise_y + 0.2}]
    rect m4 [expr {$drop_x - 0.2}] [expr {$rise_y - 0.2}] [expr {$cap_x - 0.6}] [expr {$rise_y + 0.2}]
    stub $top $drop_x $rise_y m4
    return [expr {$cap_x + $w / 2.0}]
}
lassign $size(bat_c) type w
set cap_right [capacitor bat_c [expr {$chain_x2 + 6.0 + $w / 2.0}]]
lassign $size(comp_c) type w
set cap_right [capacitor comp_c [expr {$cap_right + 6.0 + $w / 2.0}]]

# Zero resistor right of the capacitors, across the channel
set middle [expr {($channel_y0 + $channel_y1) / 2.0}]
lassign $size(comp_r) type w l nf split upper gate lower
resistor comp_r $type $l [expr {$cap_right + 3.0}] $middle $upper $lower

# ------------------------------------------------------------------------------
# Stubs, tracks and port labels
# ------------------------------------------------------------------------------

rail_stubs $local
ring_stubs vdd $p_ring_y $ring_x1 $ring_x2
ring_stubs vss $n_ring_y $ring_x1 $ring_x2
island_stub x $well_y $well_x1 $fol_x2
island_stub mc $well_y $well_x2 $chain_x2
tracks $nets $ports

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "cf: [box width] x [box height] internal units"
file mkdir build/layout
gds write build/layout/cf.gds
quit -noprompt
