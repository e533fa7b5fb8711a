# ------------------------------------------------------------------------------
# draw.tcl   Drawing primitives shared by the cell scripts
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Shapes and vias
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

proc via4 {x y} {
    square m4 $x $y 0.6
    square m5 $x $y 0.8
    square via4 $x $y 0.6
}

# ------------------------------------------------------------------------------
# Devices and taps
# ------------------------------------------------------------------------------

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

# A vertical resistor centred at x, y. Each end reaches its track by a stub
# beside the body, the upper end on the left and the lower end on the right.
proc resistor {name type l x y upper lower} {
    device $name sky130_fd_pr__$type $x $y l $l nx 1 guard 0
    foreach {side net dx} [list 1 $upper -0.9 -1 $lower 0.9] {
        set end [expr {$y + $side * ($l / 2.0 + 1.0)}]
        via1 $x $end
        rect m2 [expr {min($x, $x + $dx) - 0.2}] [expr {$end - 0.2}] [expr {max($x, $x + $dx) + 0.2}] [expr {$end + 0.2}]
        stub $net [expr {$x + $dx}] $end
    }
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
proc channel {nets y0 pitch} {
    global track stubs rails
    set index 0
    foreach net $nets {
        set track($net) [expr {$y0 + 0.6 + $pitch * $index}]
        incr index
    }
    set stubs {}
    set rails {}
    return [expr {$y0 + 0.4 + $pitch * [llength $nets]}]
}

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

# The narrowest rails choose first. Each stub takes the first column where no
# other stub crosses its span. Nets that stay on their rail get none.
proc rail_stubs {{local {}}} {
    global rails track
    set ordered [lsort -real -index 0 [lmap rail $rails {
        lassign $rail net x1 x2 y
        if {$net in $local} continue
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
}

# Two stubs from a ring's side nearest the channel
proc ring_stubs {net y x1 x2} {
    global track
    set count 0
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 1.0 && $count < 2} {set x [expr {$x + 0.4}]} {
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

# Each track spans its stubs. A port's track runs on to the cell's left edge,
# where the macro joins it and its label sits.
proc tracks {nets ports} {
    global track stubs
    select top cell
    set edge [expr {[lindex [box values] 0] / 200.0}]
    foreach net $nets {
        set xs [lmap one $stubs { if {[lindex $one 0] eq $net} { lindex $one 1 } else continue }]
        if {[llength $xs] == 0 || ([llength $xs] == 1 && $net ni $ports)} {
            error "net $net has [llength $xs] stubs"
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$net in $ports} { set x1 [expr {$edge + 0.2}] }
        rect m4 [expr {$x1 - 0.2}] [expr {$track($net) - 0.2}] [expr {$x2 + 0.2}] [expr {$track($net) + 0.2}]
        if {$net in $ports} {
            box values [um $x1] [um [expr {$track($net) - 0.2}]] [um [expr {$x1 + 0.4}]] [um [expr {$track($net) + 0.2}]]
            label $net c metal4
            port make
        }
    }
}

# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

# A row is a line of generator cells that share metal2 rails: source and
# drain rails below the diffusion, gate rails above it. The diffusions align
# at the bottom. Each cell is {type w l stripes gates}, with w the finger
# width, the net of each diffusion stripe, and the gate net of each finger.
# An empty gate is a dummy finger, its gate tied to its outer stripe.
proc row {name cells x0 dbot} {
    global rails width height
    set cells [split_short $cells]

    # stripes and fingers of every cell
    set stripes {}
    set fingers {}
    set pad_top $dbot
    set x $x0
    set count 0
    foreach cell $cells {
        lassign $cell type w l nets gates
        set nf [llength $gates]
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
        set pad_top [expr {max($pad_top, $pad_y)}]
        set cx [expr {$x + 0.145 + $nf * $p / 2.0}]
        device ${name}_$count sky130_fd_pr__$type $cx [expr {$dbot + $w / 2.0 - $offset}] \
            w $w l $l nf $nf guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
        for {set k 0} {$k <= $nf} {incr k} {
            lappend stripes [list [expr {$cx + ($k - $nf / 2.0) * $p}] [lindex $nets $k]]
        }
        for {set f 0} {$f < $nf} {incr f} {
            set xg [expr {$cx + ($f + 0.5 - $nf / 2.0) * $p}]
            set gate [lindex $gates $f]
            if {$gate eq ""} {
                set side [expr {$f == 0 ? -1 : 1}]
                lappend fingers [list $xg dummy [lindex $nets [expr {$f + ($side + 1) / 2}]] $side $p $dtop $pad_y]
            } else {
                lappend fingers [list $xg gate $gate 0 $p $dtop $pad_y]
            }
        }
        set x [expr {$cx + $nf * $p / 2.0 + 0.145 + 1.0}]
        incr count
    }
    set x1 [expr {$x - 1.0}]
    set x1 [expr {max($x1, $x0 + 0.4 + 0.8 * [row_rails $cells])}]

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
        lassign $finger xg kind net
        if {$kind eq "gate" && [lsearch $gate_order $net] < 0} { lappend gate_order $net }
    }
    foreach finger $fingers {
        lassign $finger xg kind net side p dtop pad_y
        if {$kind eq "dummy"} {
            set xs [expr {$xg + $side * $p / 2.0}]
            rect li [expr {$xs - 0.085}] [expr {$dtop - 0.1}] [expr {$xs + 0.085}] [expr {$pad_y + 0.085}]
            rect li [expr {min($xs, $xg) - 0.085}] [expr {$pad_y - 0.085}] [expr {max($xs, $xg) + 0.085}] [expr {$pad_y + 0.085}]
            continue
        }
        set y [expr {$pad_top + 0.8 + 0.6 * [lsearch $gate_order $net]}]
        mcon $xg $pad_y x
        rect m1 [expr {$xg - 0.145}] $pad_y [expr {$xg + 0.145}] $y
        via1 $xg $y
    }
    set index 0
    foreach net $gate_order {
        set y [expr {$pad_top + 0.8 + 0.6 * $index}]
        rect m2 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
        lappend rails [list $net $x0 $x1 $y]
        incr index
    }
    set top [expr {$pad_top + 0.8 + 0.6 * ([llength $gate_order] - 1) + 0.2}]
    set width($name) [expr {$x1 - $x0}]
    set height($name) [list [expr {$dbot - $bottom}] [expr {$top - $dbot}]]
}

# Below a gate length of 0.26 um the kit's generator puts the gate contacts of
# a multi-finger device on alternate sides. Such cells are drawn a finger a
# cell, so that every gate has its contact on top.
proc split_short {cells} {
    set out {}
    foreach cell $cells {
        lassign $cell type w l nets gates
        if {$l >= 0.26 || [llength $gates] == 1} {
            lappend out $cell
            continue
        }
        for {set f 0} {$f < [llength $gates]} {incr f} {
            lappend out [list $type $w $l [lrange $nets $f [expr {$f + 1}]] [list [lindex $gates $f]]]
        }
    }
    return $out
}

# Height of a row below and above its diffusion
proc row_size {row} {
    global spec
    set below 0
    set above 0
    foreach name $row {
        lassign [row_plan $spec($name)] w b a
        set below [expr {max($below, $b)}]
        set above [expr {max($above, $a)}]
    }
    return [list $below $above]
}

# Stripe nets and gate nets of a row
proc row_nets {cells} {
    set stripe_nets {}
    set gate_nets {}
    foreach cell $cells {
        lassign $cell type w l nets gates
        foreach net $nets { if {$net ni $stripe_nets} { lappend stripe_nets $net } }
        foreach net $gates { if {$net ne "" && $net ni $gate_nets} { lappend gate_nets $net } }
    }
    return [list $stripe_nets $gate_nets]
}

proc row_rails {cells} {
    lassign [row_nets $cells] stripe_nets gate_nets
    return [expr {[llength $stripe_nets] + [llength $gate_nets]}]
}

# Width, depth below the diffusion and height above it, as row draws them
proc row_plan {cells} {
    set cells [split_short $cells]
    lassign [row_nets $cells] stripe_nets gate_nets
    set width -1.0
    set pad_top 0.0
    foreach cell $cells {
        lassign $cell type w l nets gates
        set p [expr {$l + 0.29}]
        set pad [expr {[string match *pfet* $type] ? 0.235 : 0.19}]
        set width [expr {$width + [llength $gates] * $p + 0.29 + 1.0}]
        set pad_top [expr {max($pad_top, $w + $pad + 0.085)}]
    }
    set width [expr {max($width, 0.4 + 0.8 * [row_rails $cells])}]
    return [list $width [expr {0.6 * [llength $stripe_nets] + 0.2}] \
        [expr {$pad_top + 0.8 + 0.6 * ([llength $gate_nets] - 1) + 0.2}]]
}

# Cells of one type and size given as finger counts and stripe nets. A finger
# between two stripes of one net is a dummy, and gates maps each drain net to
# its gate net.
proc group {type w l cells gates} {
    set out {}
    foreach {nf nets} $cells {
        set fingers {}
        for {set f 0} {$f < $nf} {incr f} {
            set left [lindex $nets $f]
            set right [lindex $nets [expr {$f + 1}]]
            if {$left eq $right} {
                lappend fingers ""
            } elseif {[dict exists $gates $left]} {
                lappend fingers [dict get $gates $left]
            } else {
                lappend fingers [dict get $gates $right]
            }
        }
        lappend out [list $type $w $l $nets $fingers]
    }
    return $out
}

# ------------------------------------------------------------------------------
# Cells of a table-driven row
# ------------------------------------------------------------------------------

# Stripes and gates of units chained in one diffusion, the first unit
# starting on its source or on its drain
proc chain {units first} {
    global size
    set stripes {}
    set gates {}
    foreach unit $units {
        lassign $size($unit) type w l nf split drain gate source
        if {$stripes eq ""} {
            set start [expr {$first eq "source" ? $source : $drain}]
            lappend stripes $start
        } elseif {[lindex $stripes end] eq $source} {
            set start $source
        } elseif {[lindex $stripes end] eq $drain} {
            set start $drain
        } else {
            return ""
        }
        set other [expr {$start eq $source ? $drain : $source}]
        for {set f 1} {$f <= $nf / $split} {incr f} {
            lappend stripes [expr {$f % 2 ? $other : $start}]
            lappend gates $gate
        }
    }
    return [list $stripes $gates]
}

# Cells of a group in the form row draws
proc cells {name} {
    global group size placed
    set out {}
    foreach cell $group($name) {
        set units [lsearch -all -inline -not -exact $cell dummy]
        lassign $size([lindex $units 0]) type w l nf split
        set finger [expr {double($w) / $nf}]
        foreach unit $units {
            lassign $size($unit) utype uw ul unf usplit
            if {$unf % $usplit} { error "$unit: nf $unf is not a multiple of split $usplit" }
            if {$utype ne $type || abs(double($uw) / $unf - $finger) > 1e-9 || $ul != $l} {
                error "cell $cell of $name mixes sizes"
            }
            incr placed($unit)
        }
        set result [chain $units source]
        if {$result eq ""} { set result [chain $units drain] }
        if {$result eq ""} { error "units $units of $name share no diffusion net" }
        lassign $result stripes gates
        if {[lindex $cell 0] eq "dummy"} {
            set stripes [linsert $stripes 0 [lindex $stripes 0]]
            set gates [linsert $gates 0 ""]
        }
        if {[lindex $cell end] eq "dummy"} {
            lappend stripes [lindex $stripes end]
            lappend gates ""
        }
        lappend out [list $type $finger $l $stripes $gates]
    }
    return $out
}

# Each row spreads over the width of the widest, which leaves every stub a
# column of its own.
proc row_width {row} {
    global spec
    set total 0.0
    foreach name $row {
        set total [expr {$total + [lindex [row_plan $spec($name)] 0]}]
    }
    return $total
}

proc row_start {row} {
    global span x_devices
    set spare [expr {$span - [row_width $row]}]
    if {[llength $row] == 1} { return [list [expr {$x_devices + $spare / 2.0}] 0.0] }
    return [list $x_devices [expr {$spare / ([llength $row] - 1)}]]
}

# Rows stacked from y, upwards (direction 1) or downwards (-1), with a tap
# strip between every two rows. Returns the region's far edge and the
# strips' centre lines.
proc stack {rows y direction} {
    global spec width
    set taps {}
    foreach row $rows {
        lassign [row_size $row] below above
        lassign [row_start $row] x gap
        set base [expr {$direction > 0 ? $y + $below : $y - $above}]
        foreach name $row {
            row $name $spec($name) $x $base
            set x [expr {$x + $width($name) + $gap}]
        }
        set y [expr {$y + $direction * ($below + $above + 2.4)}]
        lappend taps [expr {$y - $direction * 1.2}]
    }
    return [list [expr {$y - $direction * 0.9}] $taps]
}

# Guard ring of a PMOS (p) or NMOS (n) region and its tap strips, whose
# contacts stop short of the ring's. The strips keep every diffusion within
# 15 um of a tap of the other kind (LU.3 on the PMOS side).
proc guard {kind x1 y1 x2 y2 taps} {
    if {$kind eq "p"} {
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
        lassign {nsc nsd} contact diffusion
    } else {
        lassign {psc psd} contact diffusion
    }
    ring $contact $diffusion $x1 $y1 $x2 $y2
    foreach y [lrange $taps 0 end-1] {
        tap $contact $diffusion $x1 $y $x2 $y 0.5
    }
}

# PMOS rows upwards from the channel and NMOS rows downwards, each region in
# its guard ring, the rows as wide as the widest and x_devices their left
# edge. Sets the regions' edges for the script's later steps.
proc regions {p_rows n_rows} {
    global span x_devices x_right channel_y0 channel_y1 p_ring_y n_ring_y p_top n_bottom ring_x1 ring_x2
    set span 0.0
    foreach row [concat $p_rows $n_rows] {
        set span [expr {max($span, [row_width $row] + 2.0 * ([llength $row] - 1))}]
    }
    set x_right [expr {$x_devices + $span}]
    set p_ring_y [expr {$channel_y1 + 1.2}]
    lassign [stack $p_rows [expr {$p_ring_y + 1.5}] 1] p_top p_taps
    set n_ring_y [expr {$channel_y0 - 1.2}]
    lassign [stack $n_rows [expr {$n_ring_y - 1.5}] -1] n_bottom n_taps
    set ring_x1 [expr {$x_devices - 1.5}]
    set ring_x2 [expr {$x_right + 1.5}]
    guard p $ring_x1 $p_ring_y $ring_x2 $p_top $p_taps
    guard n $ring_x1 $n_bottom $ring_x2 $n_ring_y $n_taps
}

# Nets of the device table, checked against the track order, and how many
# rows each reaches
proc table_nets {devices order used_name count_name} {
    global spec
    upvar $used_name used $count_name count
    set used {vdd vss}
    foreach {name type w l nf split drain gate source} $devices {
        foreach net [list $drain $gate $source] {
            if {$net ne "-" && $net ni $used} { lappend used $net }
        }
    }
    if {[lsort $used] ne [lsort $order]} { error "the track order does not match the nets of the table" }
    foreach net $used { set count($net) 0 }
    foreach name [array names spec] {
        foreach net [concat {*}[row_nets $spec($name)]] { incr count($net) }
    }
}

# ------------------------------------------------------------------------------
# Edge tracks of the mid-rail and bias cells
# ------------------------------------------------------------------------------

# As tracks, but every port's track runs on to the cell's left edge and is
# labelled there, so a metal5 wire of the level above can land on it from
# outside the cell. A port with no stub gets a short track at the edge.
proc edge_tracks {nets ports x_edge} {
    global track stubs
    foreach net $nets {
        set xs [lmap one $stubs { if {[lindex $one 0] eq $net} { lindex $one 1 } else continue }]
        if {$net in $ports} {
            lappend xs [expr {$x_edge + 0.2}]
        } elseif {[llength $xs] < 2} {
            error "net $net has [llength $xs] stubs"
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$x2 - $x1 < 1.6} { set x2 [expr {$x1 + 1.6}] }
        rect m4 [expr {$x1 - 0.2}] [expr {$track($net) - 0.2}] [expr {$x2 + 0.2}] [expr {$track($net) + 0.2}]
        if {$net in $ports} {
            box values [um $x_edge] [um [expr {$track($net) - 0.2}]] [um [expr {$x_edge + 0.4}]] [um [expr {$track($net) + 0.2}]]
            label $net c metal4
            port make
        }
    }
}
