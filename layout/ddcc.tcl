# ------------------------------------------------------------------------------
# ddcc.tcl   DDCC hard macro from the kit's device generators
# ------------------------------------------------------------------------------

drc off
snap internal
cellname create ddcc
load ddcc

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# w is the total width and nf the finger count, as in netlist/ddcc.spice. Each
# device is drawn as split units of nf/split fingers, and the groups below
# place the units. A resistor's nets are its two ends, a capacitor's its top
# and bottom plates.
set devices {
    bias_ref           pfet_01v8_lvt     10     1      2    1    ref_mid     ib          vdd
    bias_refcas        pfet_01v8_lvt     10     0.5    2    1    ib          pcas        ref_mid
    ncas_source        pfet_01v8_lvt     5      1      1    1    ncas        ib          vdd
    ncas_diode         nfet_01v8         0.5    3      1    1    ncas        ncas        vss
    pcas_sink          nfet_01v8         0.5    3      1    1    pcas        ncas        vss
    pcas_diode         pfet_01v8_lvt     1      1      1    1    pcas        pcas        vdd
    nref_source        pfet_01v8_lvt     10     1      2    1    nref_mid    ib          vdd
    nref_source_cas    pfet_01v8_lvt     10     0.5    2    1    nbias       pcas        nref_mid
    nref_cas           nfet_01v8         2      0.5    1    1    nbias       ncas        nref_low
    nref_diode         nfet_01v8         8      2      2    1    nref_low    nbias       vss
    fcas_sink          nfet_01v8         2      2      1    1    fcas        nbias       vss
    fcas_diode         pfet_01v8         4      1      1    1    fcas        fcas        vdd
    zpcas_sink         nfet_01v8         0.5    3      1    1    zpcas       ncas        vss
    zpcas_diode        pfet_01v8_lvt     1      1      1    1    zpcas       zpcas       vdd
    zncas_source       pfet_01v8_lvt     5      1      1    1    zncas       ib          vdd
    zncas_diode        nfet_01v8         0.5    3      1    1    zncas       zncas       vss
    cgm_unit           nfet_03v3_nvt     10     0.9    2    1    cgm_n       cgm_n       vss
    cgm_wide           nfet_03v3_nvt     40     0.9    8    2    cgm_p       cgm_n       cgm_rs
    cgm_res            res_high_po_0p69  0.69   16     1    1    cgm_rs      -           vss
    cgm_mirror_in      pfet_01v8         4      2      1    1    cgm_p       cgm_p       vdd
    cgm_mirror_out     pfet_01v8         4      2      1    1    cgm_n       cgm_p       vdd
    start_pull         nfet_01v8         0.42   8      1    1    start       nbias       vss
    start_sense        pfet_01v8         1      2      1    1    start       cgm_p       vdd
    start_inject       pfet_01v8         0.42   4      1    1    cgm_n       start       vdd
    tail_ref_source    pfet_01v8         4      2      1    1    ntail       cgm_p       vdd
    tail_ref_diode     nfet_01v8         2      2      1    1    ntail       ntail       vss
    fold_ref_sink      nfet_01v8         2      2      1    1    fold_ref    ntail       vss
    fold_ref           pfet_01v8         2.4    1      2    1    fold_ref    fold_ref    vdd
    tail1              nfet_01v8         8      2      4    2    src1        ntail       vss
    tail2              nfet_01v8         8      2      4    2    src2        ntail       vss
    pair1_y1           nfet_03v3_nvt     20     0.9    4    4    fold_a      y1          src1
    pair1_y2           nfet_03v3_nvt     20     0.9    4    4    fold_b      y2          src1
    pair2_y3           nfet_03v3_nvt     20     0.9    4    4    fold_a      y3          src2
    pair2_xs           nfet_03v3_nvt     20     0.9    4    4    fold_b      xs          src2
    range1_tail_a      nfet_01v8         1.05   2      1    1    range1_a    ntail       vss
    range1_tail_b      nfet_01v8         1.05   2      1    1    range1_b    ntail       vss
    range1_y1          nfet_03v3_nvt     2      0.9    1    1    fold_a      y1          range1_a
    range1_y2          nfet_03v3_nvt     2      0.9    1    1    fold_b      y2          range1_b
    range1_res         res_high_po_0p35  0.35   64.4   1    1    range1_a    -           range1_b
    range2_tail_a      nfet_01v8         2.1    2      1    1    range2_a    ntail       vss
    range2_tail_b      nfet_01v8         2.1    2      1    1    range2_b    ntail       vss
    range2_y3          nfet_03v3_nvt     2      0.9    1    1    fold_a      y3          range2_a
    range2_xs          nfet_03v3_nvt     2      0.9    1    1    fold_b      xs          range2_b
    range2_res         res_high_po_0p35  0.35   74.6   1    1    range2_a    -           range2_b
    fold_source_a      pfet_01v8         16.8   1      14   7    fold_a      fold_ref    vdd
    fold_source_b      pfet_01v8         16.8   1      14   7    fold_b      fold_ref    vdd
    fold_cas_a         pfet_01v8_lvt     12     0.5    4    2    mirror_in   fcas        fold_a
    fold_cas_b         pfet_01v8_lvt     12     0.5    4    2    s1          fcas        fold_b
    mirror_in          nfet_01v8         4      1      2    1    mirror_a    mirror_in   vss
    mirror_in_cas      nfet_01v8         4      0.5    2    2    mirror_in   ncas        mirror_a
    mirror_out         nfet_01v8         4      1      2    1    mirror_b    mirror_in   vss
    mirror_out_cas     nfet_01v8         4      0.5    2    2    s1          ncas        mirror_b
    driver             nfet_01v8         6      0.5    2    1    driver_low  s1          vss
    driver_cas         nfet_01v8         4      0.5    2    1    ngate       ncas        driver_low
    driver_source      pfet_01v8_lvt     60     2      12   1    pgate       ib          vdd
    stackp_top         pfet_01v8_lvt     2      0.35   1    1    stackp      stackp      vdd
    stackp_float       pfet_01v8_lvt     2      0.35   1    1    float_p     float_p     stackp
    stackp_sink        nfet_01v8         5.33   2      1    1    float_p     nbias       vss
    stackn_source      pfet_01v8_lvt     6.67   1      1    1    float_n     ib          vdd
    stackn_float       nfet_01v8_lvt     2      0.5    1    1    float_n     float_n     stackn
    stackn_bottom      nfet_01v8_lvt     1      0.4    1    1    stackn      stackn      vss
    float_p            pfet_01v8_lvt     8      0.35   2    1    ngate       float_p     pgate
    float_n            nfet_01v8_lvt     6      0.5    2    1    pgate       float_n     ngate
    out_p              pfet_01v8_lvt     8      0.35   4    2    psource     pgate       vdd
    out_pcas           pfet_01v8_lvt     12     0.35   8    2    x           pcas        psource
    out_ncas           nfet_01v8_lvt     4      0.15   4    2    x           ncas        nsource
    out_n              nfet_01v8_lvt     4      0.4    4    2    nsource     ngate       vss
    copy_p             pfet_01v8_lvt     8      0.35   4    2    pcopy       pgate       vdd
    copy_pcas          pfet_01v8_lvt     12     0.35   8    2    nmirror     pcas        pcopy
    copy_ncas          nfet_01v8_lvt     4      0.15   4    2    pmirror     ncas        ncopy
    copy_n             nfet_01v8_lvt     4      0.4    4    2    ncopy       ngate       vss
    nmirror_in         nfet_01v8         4      1      2    1    nmid_in     nmirror     vss
    nmirror_icas       nfet_01v8_lvt     4      0.5    2    2    nmirror     zncas       nmid_in
    nmirror_out        nfet_01v8         4      1      2    1    nmid_out    nmirror     vss
    nmirror_ocas       nfet_01v8_lvt     4      0.5    2    2    zn          zncas       nmid_out
    pmirror_in         pfet_01v8         30     0.5    8    4    pmid_in     pmirror     vdd
    pmirror_icas       pfet_01v8_lvt     16     0.5    4    2    pmirror     zpcas       pmid_in
    pmirror_out        pfet_01v8         30     0.5    8    4    pmid_out    pmirror     vdd
    pmirror_ocas       pfet_01v8_lvt     16     0.5    4    2    zn          zpcas       pmid_out
    comp_miller        cap_mim_m3_1      15     15     1    1    rzero       -           s1
    comp_zero          res_high_po_0p35  0.35   6.5    1    1    rzero       -           ngate
}
foreach {name type w l nf split drain gate source} $devices {
    set size($name) [list $type $w $l $nf $split $drain $gate $source]
    set placed($name) 0
}

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

# Each group is a row of cells, and each cell lists its units in order, one
# diffusion a cell. The input pairs share one row in common centroid, each
# pair's units and the other pair's mirrored about the row's middle, with a
# dummy finger at each end of every diffusion. The range pairs and the
# constant-gm core, native like the pairs, share their row and its rails.
# Devices that share a source are interdigitated in one diffusion, and
# matched devices that do not are placed ABBA as separate cells.
set group(p_outsrc)  {{dummy out_p copy_p copy_p out_p dummy} {float_p} {stackp_top stackp_float}}
set group(p_outcas)  {{out_pcas} {copy_pcas} {copy_pcas} {out_pcas}}
set group(p_cas)     {{fold_cas_a} {fold_cas_b} {fold_cas_b} {fold_cas_a} {bias_refcas} {nref_source_cas}}
set group(p_source)  {{dummy fold_source_a fold_source_b fold_source_b fold_source_a fold_source_a fold_source_b fold_source_b
                       fold_ref fold_source_a fold_source_a fold_source_b fold_source_b fold_source_a fold_source_a fold_source_b dummy}}
set group(p_bias)    {{bias_ref nref_source ncas_source} {zncas_source} {stackn_source} {pcas_diode} {zpcas_diode}
                      {fcas_diode} {cgm_mirror_in} {tail_ref_source} {cgm_mirror_out} {start_sense} {start_inject}}
set group(p_driver)  {{dummy driver_source dummy}}
set group(p_zmirror) {{dummy pmirror_in pmirror_out pmirror_out pmirror_in pmirror_in pmirror_out pmirror_out pmirror_in dummy}
                      {pmirror_icas} {pmirror_ocas} {pmirror_ocas} {pmirror_icas}}

set group(n_outsrc)  {{dummy out_n copy_n copy_n out_n dummy} {float_n} {stackn_float} {stackn_bottom}}
set group(n_outcas)  {{out_ncas} {copy_ncas} {copy_ncas} {out_ncas}}
set group(n_zmirror) {{dummy nmirror_in nmirror_out dummy} {nmirror_icas} {nmirror_ocas} {nmirror_ocas} {nmirror_icas}}
set group(n_mirror)  {{dummy mirror_in mirror_out dummy} {mirror_in_cas} {mirror_out_cas} {mirror_out_cas} {mirror_in_cas}}
set group(n_driver)  {{driver} {driver_cas} {nref_cas}}
set group(n_pair)    {{dummy pair1_y1 pair2_y3 pair2_y3 pair1_y1 dummy} {dummy pair1_y2 pair2_xs pair2_xs pair1_y2 dummy}
                      {dummy pair1_y2 pair2_xs pair2_xs pair1_y2 dummy} {dummy pair1_y1 pair2_y3 pair2_y3 pair1_y1 dummy}}
set group(n_range)   {{dummy range1_y1 range2_y3 dummy} {dummy range1_y2 range2_xs dummy} {cgm_wide} {cgm_unit} {cgm_wide}}
set group(n_tail)    {{dummy tail1 tail2 tail2 tail1 tail_ref_diode dummy} {fold_ref_sink fcas_sink}
                      {range1_tail_a range1_tail_b} {range2_tail_a range2_tail_b}}
set group(n_bias)    {{nref_diode} {stackp_sink} {ncas_diode pcas_sink} {zpcas_sink zncas_diode} {start_pull}}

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
# Bias nets lie between the tracks of the folded nodes, s1, x, ngate and
# pgate, because coupling between them adds a Miller capacitance across the
# driver and the output stage.
set ports {y1 y2 y3 x xs zn ib vdd vss}
set order {
    vss cgm_rs cgm_n cgm_p src1 src2 range1_a range1_b range2_a range2_b y1 y2 y3
    start nref_low mirror_a mirror_b driver_low nmid_in nmid_out nmirror stackn
    nsource ncopy ntail fold_b ncas fold_a nbias xs x zncas s1 fold_ref ngate
    float_n rzero float_p pgate zpcas mirror_in fcas zn pmirror pmid_in pmid_out
    pcopy psource stackp nref_mid ref_mid pcas ib vdd
}

# A net on a single rail stays there and gets no track.
table_nets $devices $order used count
# Resistors and the capacitor reach their nets through tracks of their own.
foreach {name type w l nf split drain gate source} $devices {
    if {![string match *fet* $type]} {
        incr count($drain)
        incr count($source)
    }
}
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
    {p_outsrc p_driver p_cas}
    {p_outcas p_source}
    {p_zmirror}
    {p_bias}
}
set n_rows {
    {n_outsrc n_driver n_outcas}
    {n_pair}
    {n_mirror n_zmirror n_range}
    {n_tail n_bias}
}
set x_devices 15.0

# Rows and guard rings
regions $p_rows $n_rows

# ------------------------------------------------------------------------------
# Range pair and constant-gm resistors
# ------------------------------------------------------------------------------

# Side by side in one orientation, left of the rings
set middle [expr {($channel_y0 + $channel_y1) / 2.0}]
set x 1.5
foreach name {range2_res range1_res cgm_res} {
    lassign $size($name) type w l nf split upper gate lower
    resistor $name $type $l $x $middle $upper $lower
    set x [expr {$x + 3.0}]
}

# ------------------------------------------------------------------------------
# Miller capacitor and zero resistor
# ------------------------------------------------------------------------------

# Right of the rings above the channel, its lower edge 1.7 um above the top
# track. The bottom plate (metal3) drops straight to its track, and the top
# plate leaves in metal4 to the left of the bottom plate before it drops,
# clear of it by the 1.34 um that unrelated metal3 keeps from a MIM capacitor.
lassign $size(comp_miller) type w l nf split top gate bottom
set cap_x [expr {$ring_x2 + 4.5 + $w / 2.0}]
set cap_y [expr {$channel_y1 + 1.7 + $l / 2.0}]
device comp_miller sky130_fd_pr__$type $cap_x $cap_y w $w l $l nx 1 ny 1
set plate_y [expr {$cap_y - $l / 2.0 - 0.2}]
stub $bottom [expr {$cap_x}] $plate_y m3
set drop_x [expr {$cap_x - $w / 2.0 - 3.0}]
set rise_y [expr {$cap_y + $l / 2.0 + 1.2}]
rect m4 [expr {$cap_x - 1.0}] [expr {$cap_y}] [expr {$cap_x - 0.6}] [expr {$rise_y + 0.2}]
rect m4 [expr {$drop_x - 0.2}] [expr {$rise_y - 0.2}] [expr {$cap_x - 0.6}] [expr {$rise_y + 0.2}]
stub $top $drop_x $rise_y m4
set cap_right [expr {$cap_x + $w / 2.0}]

# Zero resistor right of the capacitor, across the channel
lassign $size(comp_zero) type w l nf split upper gate lower
set x [expr {$cap_right + 3.0 + $w / 2.0}]
resistor comp_zero $type $l $x $middle $upper $lower

# ------------------------------------------------------------------------------
# Stubs, tracks and port labels
# ------------------------------------------------------------------------------

rail_stubs $local
ring_stubs vdd $p_ring_y $ring_x1 $ring_x2
ring_stubs vss $n_ring_y $ring_x1 $ring_x2
tracks $nets $ports

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "ddcc: [box width] x [box height] internal units"
file mkdir build/layout
gds write build/layout/ddcc.gds
quit -noprompt
