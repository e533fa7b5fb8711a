# ------------------------------------------------------------------------------
# cf.tcl   Current-follower hard macro from the kit's device generators
# ------------------------------------------------------------------------------

drc off
snap internal
cellname create cf
load cf

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# Every coordinate is in um and is rounded to the 5 nm grid.
proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# li to metal1, with 0.06 um of metal1 beyond the cut along the given axis
proc mcon {x y axis} {
    square mcon $x $y 0.085
    if {$axis eq "x"} {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }
}

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.2
    square m3 $x $y 0.2
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.2
    square m4 $x $y 0.2
    square via3 $x $y 0.16
}

# Place a generator cell with its origin at x, y.
proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# One straight tap on its centre line, drawn as the kit draws guard rings
proc tap {contact diffusion x1 y1 x2 y2 {end 0.3}} {
    set inset [expr {$x1 == $x2 ? "0 $end" : "$end 0"}]
    rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect $diffusion [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect $contact [expr {$x1 - 0.085 + [lindex $inset 0]}] [expr {$y1 - 0.085 + [lindex $inset 1]}] \
        [expr {$x2 + 0.085 - [lindex $inset 0]}] [expr {$y2 + 0.085 - [lindex $inset 1]}]
}

proc ring {contact diffusion x1 y1 x2 y2} {
    tap $contact $diffusion $x1 $y1 $x1 $y2
    tap $contact $diffusion $x2 $y1 $x2 $y2
    tap $contact $diffusion $x1 $y1 $x2 $y1
    tap $contact $diffusion $x1 $y2 $x2 $y2
}

# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------

# Every net runs on one metal4 track of the channel between the PMOS and NMOS
# regions. Metal3 stubs join the device rails to the tracks.
set nets {vss nmi nmo nm pmc xn cm pgate b az a ref xs x tail ib xp nmc pm pmi pmo z vdd}
set pitch      0.8
set channel_y0 0.0
set index 0
foreach net $nets {
    set track($net) [expr {$channel_y0 + 0.6 + $pitch * $index}]
    incr index
}
set channel_y1 [expr {$channel_y0 + 0.4 + $pitch * [llength $nets]}]

set stubs {}
set rails {}

# Join a point of metal2, metal3 or metal4 at x, y to the track of net.
proc stub {net x y {from m2}} {
    global track stubs
    if {$from eq "m2"} { via2 $x $y }
    if {$from eq "m4"} { via3 $x $y }
    via3 $x $track($net)
    rect m3 [expr {$x - 0.2}] [expr {min($y, $track($net)) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $track($net)) + 0.2}]
    lappend stubs [list $net $x [expr {min($y, $track($net))}] [expr {max($y, $track($net))}]]
}

proc free {x y1 y2} {
    global stubs
    foreach one $stubs {
        lassign $one net sx sy1 sy2
        if {abs($sx - $x) < 0.799 && $sy1 < $y2 + 0.6 && $y1 < $sy2 + 0.6} { return 0 }
    }
    return 1
}

# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------

# A group is a row of generator cells of one type that share metal2 rails:
# source and drain rails below the diffusion, gate rails above it. Each cell
# is given by its finger count and the net of each diffusion stripe. A finger
# between two stripes of one net is a dummy, its gate tied to that net, and
# gates maps each drain net to its gate net.
proc group {name type w l cells gates x0 dbot} {
    global rails width height
    set p [expr {$l + 0.29}]
    if {[string match *pfet* $type]} {
        set offset -0.18
        set pad 0.235
    } else {
        set offset -0.155
        set pad 0.19
    }
    set dtop [expr {$dbot + $w}]
    set pad_y [expr {$dtop + $pad + 0.085}]

    # stripes and fingers of every cell
    set stripes {}
    set fingers {}
    set x $x0
    set count 0
    foreach {nf nets} $cells {
        set cx [expr {$x + 0.145 + $nf * $p / 2.0}]
        device ${name}_$count sky130_fd_pr__$type $cx [expr {$dbot + $w / 2.0 - $offset}] \
            w $w l $l nf $nf guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
        for {set k 0} {$k <= $nf} {incr k} {
            lappend stripes [list [expr {$cx + ($k - $nf / 2.0) * $p}] [lindex $nets $k]]
        }
        for {set f 0} {$f < $nf} {incr f} {
            set left [lindex $nets $f]
            set right [lindex $nets [expr {$f + 1}]]
            set xg [expr {$cx + ($f + 0.5 - $nf / 2.0) * $p}]
            if {$left eq $right} {
                lappend fingers [list $xg dummy $left [expr {$f == 0 ? -1 : 1}]]
            } elseif {[dict exists $gates $left]} {
                lappend fingers [list $xg gate [dict get $gates $left] 0]
            } else {
                lappend fingers [list $xg gate [dict get $gates $right] 0]
            }
        }
        set x [expr {$cx + $nf * $p / 2.0 + 0.145 + 1.0}]
        incr count
    }
    set x1 [expr {$x - 1.0}]
    set x1 [expr {max($x1, $x0 + 0.4 + 0.8 * [plan_rails $cells $gates])}]

    # source and drain rails below the diffusion
    set order {}
    foreach stripe $stripes {
        if {[lsearch $order [lindex $stripe 1]] < 0} { lappend order [lindex $stripe 1] }
    }
    foreach stripe $stripes {
        lassign $stripe xs net
        set y [expr {$dbot - 0.6 - 0.6 * [lsearch $order $net]}]
        rect li [expr {$xs - 0.085}] [expr {$y - 0.085}] [expr {$xs + 0.085}] $dbot
        mcon $xs $y y
        via1 $xs $y
    }
    set index 0
    foreach net $order {
        set y [expr {$dbot - 0.6 - 0.6 * $index}]
        rect m2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
        lappend rails [list $net $x0 $x1 $y]
        incr index
    }
    set bottom [expr {$dbot - 0.6 * [llength $order] - 0.2}]

    # gate rails above, dummies tied to their outer stripe
    set gate_order {}
    foreach finger $fingers {
        lassign $finger xg kind net side
        if {$kind eq "gate" && [lsearch $gate_order $net] < 0} { lappend gate_order $net }
    }
    foreach finger $fingers {
        lassign $finger xg kind net side
        if {$kind eq "dummy"} {
            set xs [expr {$xg + $side * $p / 2.0}]
            rect li [expr {$xs - 0.085}] [expr {$dtop - 0.1}] [expr {$xs + 0.085}] [expr {$pad_y + 0.085}]
            rect li [expr {min($xs, $xg) - 0.085}] [expr {$pad_y - 0.085}] [expr {max($xs, $xg) + 0.085}] [expr {$pad_y + 0.085}]
            continue
        }
        set y [expr {$pad_y + 0.8 + 0.6 * [lsearch $gate_order $net]}]
        mcon $xg $pad_y x
        rect m1 [expr {$xg - 0.145}] $pad_y [expr {$xg + 0.145}] $y
        via1 $xg $y
    }
    set index 0
    foreach net $gate_order {
        set y [expr {$pad_y + 0.8 + 0.6 * $index}]
        rect m2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
        lappend rails [list $net $x0 $x1 $y]
        incr index
    }
    set top [expr {$pad_y + 0.8 + 0.6 * ([llength $gate_order] - 1) + 0.2}]
    set width($name) [expr {$x1 - $x0}]
    set height($name) [list [expr {$dbot - $bottom}] [expr {$top - $dbot}]]
}

proc plan_rails {cells gates} {
    set nets {}
    foreach {nf stripes} $cells {
        foreach net $stripes { if {[lsearch $nets s.$net] < 0} { lappend nets s.$net } }
    }
    foreach net [dict values $gates] { if {[lsearch $nets g.$net] < 0} { lappend nets g.$net } }
    return [llength $nets]
}

# Width, depth below the diffusion and height above it, as group draws them
proc plan {type w l cells gates} {
    set p [expr {$l + 0.29}]
    set pad [expr {[string match *pfet* $type] ? 0.235 : 0.19}]
    set width -1.0
    set stripe_nets {}
    foreach {nf stripes} $cells {
        set width [expr {$width + $nf * $p + 0.29 + 1.0}]
        foreach net $stripes { if {[lsearch $stripe_nets $net] < 0} { lappend stripe_nets $net } }
    }
    set width [expr {max($width, 0.4 + 0.8 * [plan_rails $cells $gates])}]
    set gate_nets [lsort -unique [dict values $gates]]
    return [list $width [expr {0.6 * [llength $stripe_nets] + 0.2}] \
        [expr {$w + $pad + 0.085 + 0.8 + 0.6 * ([llength $gate_nets] - 1) + 0.2}]]
}

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

# The pair is two rows in common centroid, ABBAABBA over BAABBAAB, with a dummy
# finger at each end. Mirrors and replicas are interdigitated in one diffusion
# where they share a source, and placed ABBA as separate cells where they do not.
set pair_top    {tail tail a tail b tail b tail a tail a tail b tail b tail a tail tail}
set pair_bottom {tail tail b tail a tail a tail b tail b tail a tail a tail b tail tail}
set spec(pair_top)    [list pfet_01v8_lvt 6.25 0.5 [list 18 $pair_top]    {a ref b xs}]
set spec(pair_bottom) [list pfet_01v8_lvt 6.25 0.5 [list 18 $pair_bottom] {a ref b xs}]
set spec(bias)        {pfet_01v8_lvt 5 1 {12 {vdd vdd tail vdd tail vdd ib vdd tail vdd tail vdd vdd}} {tail ib ib ib}}
set spec(source_p)    {pfet_01v8 3.75 0.3 {18 {vdd vdd xp vdd nmc vdd nmc vdd xp vdd xp vdd nmc vdd nmc vdd xp vdd vdd}} {xp pgate nmc pgate}}
set spec(drive_p)     {pfet_01v8 3 0.3 {1 {vdd pgate}} {pgate pgate}}
set spec(cascode_p)   {pfet_01v8_lvt 5 0.35 {4 {xp x xp x xp} 4 {nmc nm nmc nm nmc} 4 {nmc nm nmc nm nmc} 4 {xp x xp x xp}} {x ref nm ref}}
set spec(mirror_lo_p) {pfet_01v8_lvt 2 1 {10 {vdd vdd pmi vdd pmo vdd pmo vdd pmi vdd vdd}} {pmi pm pmo pm}}
set spec(mirror_hi_p) {pfet_01v8_lvt 8 1 {4 {pmi pm pmi pm pmi} 4 {pmo z pmo z pmo} 4 {pmo z pmo z pmo} 4 {pmi pm pmi pm pmi}} {pm pm z pm}}

set spec(load_n)      {nfet_01v8 3 0.5 {10 {vss vss a vss b vss b vss a vss vss}} {a cm b cm}}
set spec(drive_n)     {nfet_01v8 2 0.5 {1 {vss pgate}} {pgate b}}
set spec(sink_n)      {nfet_01v8 2.5 0.5 {18 {vss vss xn vss pmc vss pmc vss xn vss xn vss pmc vss pmc vss xn vss vss}} {xn a pmc a}}
set spec(cascode_n)   {nfet_01v8_lvt 5 0.15 {1 {xn x} 1 {pmc pm} 1 {pmc pm} 1 {xn x} 1 {xn x} 1 {pmc pm} 1 {pmc pm} 1 {xn x}} {x ref pm ref}}
set spec(mirror_hi_n) {nfet_01v8 5 0.5 {2 {nmi nm nmi} 2 {nmo z nmo} 2 {nmo z nmo} 2 {nmi nm nmi}} {nm nm z nm}}
set spec(mirror_lo_n) {nfet_01v8 1.25 1 {10 {vss vss nmi vss nmo vss nmo vss nmi vss vss}} {nmi nm nmo nm}}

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
    set below 0
    set above 0
    foreach name $row {
        lassign [plan {*}$spec($name)] w b a
        set below [expr {max($below, $b)}]
        set above [expr {max($above, $a)}]
    }
    set x [expr {$x_devices + $offset}]
    foreach name $row {
        group $name {*}$spec($name) $x [expr {$y + $below}]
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
    set below 0
    set above 0
    foreach name $row {
        lassign [plan {*}$spec($name)] w b a
        set below [expr {max($below, $b)}]
        set above [expr {max($above, $a)}]
    }
    set x [expr {$x_devices + $offset}]
    foreach name $row {
        group $name {*}$spec($name) $x [expr {$y - $above}]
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

# Each end reaches its track by a stub beside the body, the upper end on the
# left and the lower end on the right.
set middle [expr {($channel_y0 + $channel_y1) / 2.0}]
set x 1.5
foreach {name l upper lower} {sense_a 70 a cm  sense_b 70 b cm  comp_r 4 a az} {
    device $name sky130_fd_pr__res_high_po_0p35 $x $middle l $l nx 1 guard 0
    foreach {side net dx} [list 1 $upper -0.9 -1 $lower 0.9] {
        set y [expr {$middle + $side * ($l / 2.0 + 1.0)}]
        via1 $x $y
        rect m2 [expr {min($x, $x + $dx) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $x + $dx) + 0.2}] [expr {$y + 0.2}]
        stub $net [expr {$x + $dx}] $y
    }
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

# The narrowest rails choose first. Each stub takes the first column where no
# other stub crosses its span.
set ordered [lsort -real -index 0 [lmap rail $rails {
    lassign $rail net x1 x2 y
    list [expr {$x2 - $x1}] {*}$rail
}]]
foreach rail $ordered {
    lassign $rail span net x1 x2 y
    set placed 0
    for {set x [expr {$x1 + 0.4}]} {$x <= $x2 - 0.4 + 1e-6} {set x [expr {$x + 0.4}]} {
        if {[free $x [expr {min($y, $track($net))}] [expr {max($y, $track($net))}]]} {
            stub $net $x $y
            set placed 1
            break
        }
    }
    if {!$placed} { error "no room for the stub of $net at y $y between x $x1 and $x2" }
}

# two stubs from each ring
foreach {net y} [list vdd $p_ring_y vss $n_ring_y] {
    set count 0
    for {set x [expr {$ring_x1 + 1.0}]} {$x < $ring_x2 - 1.0 && $count < 2} {set x [expr {$x + 0.4}]} {
        if {[free $x [expr {min($y, $track($net))}] [expr {max($y, $track($net))}]]} {
            mcon $x $y x
            via1 $x $y
            stub $net $x $y
            incr count
            set x [expr {$x + 10.0}]
        }
    }
    if {$count < 2} { error "no room for the ring stubs of $net" }
}

# ------------------------------------------------------------------------------
# Tracks and port labels
# ------------------------------------------------------------------------------

foreach net $nets {
    set xs [lmap one $stubs { if {[lindex $one 0] eq $net} { lindex $one 1 } else continue }]
    if {[llength $xs] < 2} { error "net $net has [llength $xs] stubs" }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    rect m4 [expr {$x1 - 0.2}] [expr {$track($net) - 0.2}] [expr {$x2 + 0.2}] [expr {$track($net) + 0.2}]
    if {$net in {x xs ref z ib vdd vss}} {
        box values [um $x1] [um [expr {$track($net) - 0.2}]] [um [expr {$x1 + 0.4}]] [um [expr {$track($net) + 0.2}]]
        label $net c metal4
        port make
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "cf: [box width] x [box height] internal units"
file mkdir build/layout
gds write build/layout/cf.gds
quit -noprompt
