# ------------------------------------------------------------------------------
# trimarray.tcl   Trimmed ladder strings, switches and gate drivers
# ------------------------------------------------------------------------------

drc off
snap internal
cellname create trimarray
load trimarray

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Devices from the generated netlist
# ------------------------------------------------------------------------------

# netlist/trimarray.py decides every size, so the layout reads them from the
# netlist that it types out instead of a table of its own.
set netlist [file join [file dirname [info script]] .. netlist trimarray.spice]
set handle [open $netlist]
set resistors {}
set switches {}
foreach line [split [read $handle] "\n"] {
    set line [lindex [split $line "$"] 0]
    if {![string match X* $line]} continue
    set words [regexp -all -inline {\S+} $line]
    set name [string range [lindex $words 0] 1 end]
    set model [lsearch -inline -glob $words sky130_fd_pr__*]
    set nets [lrange $words 1 [expr {[lsearch $words $model] - 1}]]
    set params {}
    foreach word [lrange $words [expr {[lsearch $words $model] + 1}] end] {
        lassign [split $word =] key value
        dict set params $key $value
    }
    if {[string match *res_high_po $model]} {
        set body_width [format %.2f [dict get $params w]]
        set kind res_high_po_[string map {. p} [format %04.2f $body_width]]
        set device($name) [list $kind $body_width [dict get $params l] {*}[lrange $nets 0 1]]
        lappend resistors $name
    } elseif {[string match *nfet_03v3_nvt $model]} {
        lassign $nets drain gate source
        set device($name) [list [dict get $params w] [dict get $params l] [dict get $params nf] $drain $gate $source]
        lappend switches $name
    }
}
close $handle

# ------------------------------------------------------------------------------
# Resistor arrays
# ------------------------------------------------------------------------------

# Every resistor stands vertical in one row a ladder section. Both strings run
# from their ladder nodes at the left end to the x node at the right end, one
# bit after the other, so that each bit's R1 and R2 resistors lie side by side.
# Within a bit the R1 and R2 pairs nest, and the nesting turns round from one
# bit to the next, so that a gradient along the row leaves each R1/R2 ratio
# nearly unmoved at every code. A dummy of the end device's size closes each
# end, both its heads on the net beside it, which LVS drops as a shorted device.
set gap      2.2
set x_array  40.0

# Devices of one string's segment, shunt or fixed part
proc element {string role} {
    global resistors
    return [lsearch -all -inline -glob $resistors R${string}_${role}_*]
}

# The second list split round the first, the first half of it on the left
proc straddle {outer inner} {
    set half [expr {[llength $outer] / 2}]
    return [concat [lrange $outer 0 [expr {$half - 1}]] $inner [lrange $outer $half end]]
}

proc array_plan {section first second} {
    global device gap x_array placement array_end
    set names {}
    for {set bit 0} {$bit <= 5} {incr bit} {
        if {$bit == 5} {
            set pairs [list [list [element $first tail] [element $second tail]]]
        } else {
            set pairs [list [list [element $first s$bit] [element $second s$bit]] \
                            [list [element $first r$bit] [element $second r$bit]]]
        }
        set turn [expr {$bit % 2}]
        foreach pair $pairs {
            lassign $pair one two
            if {[llength $one] == [llength $two]} {
                set group [expr {$turn ? [concat $two $one] : [concat $one $two]}]
            } elseif {[llength $one] > [llength $two]} {
                set group [straddle $one $two]
            } else {
                set group [straddle $two $one]
            }
            lappend names {*}$group
            set turn [expr {!$turn}]
        }
    }
    set left [lindex $names 0]
    set right [lindex $names end]
    set device(${section}_dummy_left) [lreplace $device($left) 3 4 {*}[lrepeat 2 [lindex $device($left) 3]]]
    set device(${section}_dummy_right) [lreplace $device($right) 3 4 {*}[lrepeat 2 [lindex $device($right) 4]]]
    set names [list ${section}_dummy_left {*}$names ${section}_dummy_right]

    set x $x_array
    set previous ""
    foreach name $names {
        set width [lindex $device($name) 1]
        if {$previous ne ""} {
            set x [expr {$x + ([lindex $device($previous) 1] + $width) / 2.0 + $gap}]
        } else {
            set x [expr {$x + $width / 2.0}]
        }
        set placement($name) $x
        set previous $name
    }
    set array_end($section) [expr {$x + [lindex $device($previous) 1] / 2.0}]
    return $names
}

set array(a) [array_plan a r1a r2a]
set array(b) [array_plan b r1b r2b]

# ------------------------------------------------------------------------------
# Switch rows
# ------------------------------------------------------------------------------

# Each switch sits under the resistors of its own bit, so bit 0 lies next to
# the ladder node, and the switches of one section share a row.
proc switch_cells {name} {
    global device
    lassign $device($name) w l nf drain gate source
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} { lappend stripes [expr {$k % 2 ? $source : $drain}] }
    set gates [lrepeat $nf $gate]
    return [list [list nfet_03v3_nvt [format %.3f [expr {$w / $nf}]] $l $stripes $gates]]
}

proc switch_plan {section strings} {
    global switches placement switch_x switch_end territory spec
    set wanted {}
    foreach string $strings {
        foreach name [lsearch -all -inline -glob $switches M${string}_b*] {
            set bit [string index $name end]
            set xs [lmap one [array names placement R${string}_*${bit}_*] { set placement($one) }]
            set spec($name) [switch_cells $name]
            set width [lindex [row_plan $spec($name)] 0]
            lappend wanted [list [expr {[tcl::mathop::+ {*}$xs] / [llength $xs] - $width / 2.0}] $name $width]
        }
    }
    set names {}
    set x -1e9
    foreach one [lsort -real -index 0 $wanted] {
        lassign $one x0 name width
        set x0 [expr {max($x0, $x + 1.6)}]
        set switch_x($name) $x0
        set switch_end($name) [expr {$x0 + $width}]
        set x $switch_end($name)
        lappend names $name
    }

    # Each switch's rails run on to halfway to its neighbours, which leaves
    # its stubs room between the resistors' own. The ends keep to the 5 nm
    # grid, since Magic wrote no cut for a via2 centred between grid points.
    foreach name $names previous [list {} {*}[lrange $names 0 end-1]] next [list {*}[lrange $names 1 end] {}] {
        set left [expr {$previous eq "" ? $switch_x($name) - 3.0 : ($switch_end($previous) + $switch_x($name)) / 2.0 + 0.25}]
        set right [expr {$next eq "" ? $switch_end($name) + 3.0 : ($switch_end($name) + $switch_x($next)) / 2.0 - 0.25}]
        set territory($name) [list [expr {round($left * 200.0) / 200.0}] [expr {round($right * 200.0) / 200.0}]]
    }
    return $names
}

set row(a) [switch_plan a {r1a r2a}]
set row(b) [switch_plan b {r1b r2b}]

# ------------------------------------------------------------------------------
# Section tracks
# ------------------------------------------------------------------------------

# The tracks of a section pack into as few levels as their spans allow, in
# the order in which they start. The ladder nodes take no level of their own,
# since their straps find a way past the levels below them.
proc section_levels {section} {
    global array row device placement territory level levels
    foreach name $array($section) {
        lassign $device($name) kind width l upper lower
        lappend reach($upper) [expr {$placement($name) - 1.1}] [expr {$placement($name) - 0.7}]
        lappend reach($lower) [expr {$placement($name) + 0.7}] [expr {$placement($name) + 1.1}]
    }
    foreach name $row($section) {
        lassign $device($name) w l nf drain gate source
        lappend reach($drain) {*}$territory($name)
        lappend reach($source) {*}$territory($name)
    }
    set spans {}
    foreach net [array names reach] {
        lappend spans [list [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)] $net]
    }
    set ends {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x1 x2 net
        set chosen -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {$x1 > [lindex $ends $k] + 1.0} { set chosen $k; break }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $x2
        } else {
            lset ends $chosen $x2
        }
        set level($net) $chosen
    }
    set levels($section) [llength $ends]
    return [lmap span $spans { lindex $span 2 }]
}

set section_ports(a) {n1 x1 m1}
set section_ports(b) {n2 x2 m2}
set section_nets(a) [section_levels a]
set section_nets(b) [section_levels b]

# ------------------------------------------------------------------------------
# Gate drivers
# ------------------------------------------------------------------------------

# One inverter a bit, the PMOS above the middle channel and the NMOS below it.
# Each stands alone with room for its stubs, since both reach the same tracks
# from opposite sides.
set drive_pitch 6.0
for {set bit 0} {$bit < 5} {incr bit} {
    set spec(p_drive$bit) [list [list pfet_01v8 4 0.15 [list gate$bit vdd] [list t$bit]]]
    set spec(n_drive$bit) [list [list nfet_01v8 2 0.15 [list gate$bit vss] [list t$bit]]]
}

# ------------------------------------------------------------------------------
# Heights, bottom up
# ------------------------------------------------------------------------------

# Array b, its tracks and its switches lie below the middle channel, and
# array a mirrors them above it.
proc longest {section} {
    global array device
    return [tcl::mathfunc::max {*}[lmap name $array($section) { lindex $device($name) 2 }]]
}
proc switch_height {section} {
    global row spec
    set below 0.0
    set above 0.0
    foreach name $row($section) {
        lassign [row_plan $spec($name)] w b a
        set below [expr {max($below, $b)}]
        set above [expr {max($above, $a)}]
    }
    return [list $below $above]
}

set pitch 0.8
set head  2.3

set array_y(b)   [expr {0.5 + [longest b] / 2.0 + $head}]
set levels_y0(b) [expr {$array_y(b) + [longest b] / 2.0 + $head + 1.2}]
set levels_y1(b) [expr {$levels_y0(b) + $pitch * $levels(b)}]
lassign [switch_height b] below above
set switch_dbot(b) [expr {$levels_y1(b) + 1.2 + $below}]
set tap_y(b)     [expr {$switch_dbot(b) + $above + 1.5}]

set middle_nets {vss gate0 gate1 gate2 gate3 gate4 t0 t1 t2 t3 t4 vdd}
set middle_y0    [expr {$tap_y(b) + 1.2}]

# channel clears the stub and rail lists, so it runs before anything is drawn.
set middle_y1    [channel $middle_nets $middle_y0 $pitch]

set tap_y(a)     [expr {$middle_y1 + 1.2}]
lassign [switch_height a] below above
set switch_dbot(a) [expr {$tap_y(a) + 1.5 + $below}]
set levels_y0(a) [expr {$switch_dbot(a) + $above + 1.2}]
set levels_y1(a) [expr {$levels_y0(a) + $pitch * $levels(a)}]
set array_y(a)   [expr {$levels_y1(a) + 1.2 + [longest a] / 2.0 + $head}]
set top          [expr {$array_y(a) + [longest a] / 2.0 + $head + 0.5}]

# Level 0 lies next to the array
foreach net $section_nets(b) {
    set track($net) [expr {$levels_y0(b) + 0.4 + $pitch * $level($net)}]
}
foreach net $section_nets(a) {
    set track($net) [expr {$levels_y1(a) - 0.4 - $pitch * $level($net)}]
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

foreach section {a b} {
    foreach name $array($section) {
        lassign $device($name) kind w l upper lower
        resistor $name $kind $l $placement($name) $array_y($section) $upper $lower
    }
    foreach name $row($section) {
        row $name $spec($name) $switch_x($name) $switch_dbot($section)
        set origin($name) $switch_x($name)
        set bounds [list $tap_y($section) $levels_y0($section) $levels_y1($section)]
        lappend territory($name) [tcl::mathfunc::min {*}$bounds] [tcl::mathfunc::max {*}$bounds]
    }
}

# Substrate taps between the switch rows and the middle channel
set switch_x1 [tcl::mathfunc::min {*}[lmap name [concat $row(a) $row(b)] { lindex $territory($name) 0 }]]
set switch_x2 [tcl::mathfunc::max {*}[lmap name [concat $row(a) $row(b)] { lindex $territory($name) 1 }]]
set tap_x1 [expr {$switch_x1 - 1.0}]
set tap_x2 [expr {$switch_x2 + 1.0}]
foreach section {a b} {
    tap psc psd $tap_x1 $tap_y($section) $tap_x2 $tap_y($section)
}

# Drivers left of the switches, each region in its own ring
lassign [row_plan $spec(p_drive0)] drive_width p_below p_above
lassign [row_plan $spec(n_drive0)] drive_width n_below n_above
set ring_x1 2.0
set ring_x2 [expr {$ring_x1 + 1.5 + 5 * $drive_pitch - 1.0}]
if {$ring_x2 + 3.0 > $tap_x1} { error "the drivers reach the switch taps" }

set p_ring_y1 [expr {$middle_y1 + 1.2}]
set p_ring_y2 [expr {$p_ring_y1 + 1.5 + $p_below + $p_above + 1.5}]
set n_ring_y2 [expr {$middle_y0 - 1.2}]
set n_ring_y1 [expr {$n_ring_y2 - 1.5 - $n_above - $n_below - 1.5}]
set drivers {}
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {$ring_x1 + 1.5 + $bit * $drive_pitch}]
    row p_drive$bit $spec(p_drive$bit) $x [expr {$p_ring_y1 + 1.5 + $p_below}]
    row n_drive$bit $spec(n_drive$bit) $x [expr {$n_ring_y2 - 1.5 - $n_above}]
    foreach name [list p_drive$bit n_drive$bit] {
        set origin($name) $x
        set territory($name) [list [expr {$x - ($bit ? 1.0 : 0.5)}] [expr {$x + $drive_pitch - 1.5}]]
        lappend territory($name) {*}[expr {[string match p* $name] ? "$p_ring_y1 $p_ring_y2" : "$n_ring_y1 $n_ring_y2"}]
        lappend drivers $name
    }
}
rect nwell [expr {$ring_x1 - 0.4}] [expr {$p_ring_y1 - 0.4}] [expr {$ring_x2 + 0.4}] [expr {$p_ring_y2 + 0.4}]
ring nsc nsd $ring_x1 $p_ring_y1 $ring_x2 $p_ring_y2
ring psc psd $ring_x1 $n_ring_y1 $ring_x2 $n_ring_y2

# ------------------------------------------------------------------------------
# Stubs, tracks and ports
# ------------------------------------------------------------------------------

# A switch's stubs search its whole territory on a fine step, since the
# resistors' stubs above leave only narrow columns free. Each takes the free
# column nearest its own rail, and the rail runs on only that far, because
# every micron of rail inside an R1 string loads the string.
proc territory_stubs {names} {
    global rails origin territory track
    foreach name $names {
        foreach rail $rails {
            lassign $rail net x1 x2 y
            lassign $territory($name) left right low high
            if {abs($x1 - $origin($name)) > 1e-6 || $y < $low || $y > $high} continue
            set columns {}
            for {set x [expr {$left + 0.4}]} {$x <= $right - 0.4 + 1e-6} {set x [expr {$x + 0.05}]} {
                set reach [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0.0)}]
                lappend columns [list $reach $x]
            }
            set placed 0
            foreach column [lsort -real -index 0 $columns] {
                set x [lindex $column 1]
                if {[free $x [expr {min($y, $track($net))}] [expr {max($y, $track($net))}]]} {
                    rect m2 [expr {min($x, $x1) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $x2) + 0.2}] [expr {$y + 0.2}]
                    stub $net $x $y
                    set placed 1
                    break
                }
            }
            if {!$placed} { error "no room for the stub of $net from $name" }
        }
    }
}

territory_stubs [concat $row(a) $row(b) $drivers]
ring_stubs vdd $p_ring_y1 $ring_x1 $ring_x2
ring_stubs vss $n_ring_y2 $ring_x1 $ring_x2
foreach section {a b} {
    ring_stubs vss $tap_y($section) $tap_x1 $tap_x2
}
tracks [concat $middle_nets $section_nets(a) $section_nets(b)] {}

# The code, supply and ground tracks run on to the left edge.
foreach net {t4 t3 t2 t1 t0 vdd vss} {
    rect m4 0.0 [expr {$track($net) - 0.2}] 1.0 [expr {$track($net) + 0.2}]
    set x2 [tcl::mathfunc::min {*}[lmap one $stubs { if {[lindex $one 0] eq $net} { lindex $one 1 } else continue }]]
    rect m4 0.0 [expr {$track($net) - 0.2}] $x2 [expr {$track($net) + 0.2}]
    box values [um 0.0] [um [expr {$track($net) - 0.2}]] [um 0.4] [um [expr {$track($net) + 0.2}]]
    label $net c metal4
    port make
}

# Each ladder node rises in metal4 over its array to the top or bottom edge,
# from the end of its track that lies outside the array's middle. A strap may
# not cross the track of a level nearer the array, so where one lies in its
# way the strap moves out along its own level and its track runs on to it.
# Straps keep 4 um apart, room for the macro's metal5 wire to each.
proc stub_span {net} {
    global stubs
    set xs [lmap one $stubs { if {[lindex $one 0] eq $net} { lindex $one 1 } else continue }]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

proc strap_x {section net preferred} {
    global section_nets level straps
    set own {}
    set below {}
    foreach other $section_nets($section) {
        if {$other eq $net} continue
        lassign [stub_span $other] x1 x2
        if {$level($other) < $level($net)} { lappend below [list [expr {$x1 - 1.0}] [expr {$x2 + 1.0}]] }
        if {$level($other) == $level($net)} { lappend own [list [expr {$x1 - 1.0}] [expr {$x2 + 1.0}]] }
    }
    lassign [stub_span $net] x1 x2
    for {set step 0} {$step < 400} {incr step} {
        foreach x [list [expr {$preferred + 0.1 * $step}] [expr {$preferred - 0.1 * $step}]] {
            set reach [list [expr {min($x, $x1)}] [expr {max($x, $x2)}]]
            set clear 1
            foreach span $below {
                if {$x > [lindex $span 0] && $x < [lindex $span 1]} { set clear 0 }
            }
            foreach span $own {
                if {[lindex $reach 0] < [lindex $span 1] && [lindex $span 0] < [lindex $reach 1]} { set clear 0 }
            }
            foreach other $straps($section) {
                if {abs($x - $other) < 4.0} { set clear 0 }
            }
            if {$clear} {
                lappend straps($section) $x
                return $x
            }
        }
    }
    error "no room for the strap of $net"
}

foreach {section edge} [list a $top b 0.0] {
    set straps($section) {}
    foreach net $section_ports($section) {
        lassign [stub_span $net] x1 x2
        set preferred [expr {[string match x* $net] ? ($x1 + $x2) / 2.0 : $x1}]
        if {[string match m* $net]} { set preferred $x2 }
        set x [strap_x $section $net $preferred]
        if {$x < $x1 || $x > $x2} {
            rect m4 [expr {min($x, $x1) - 0.2}] [expr {$track($net) - 0.2}] [expr {max($x, $x2) + 0.2}] [expr {$track($net) + 0.2}]
        }
        set y1 [expr {min($edge, $track($net))}]
        set y2 [expr {max($edge, $track($net))}]
        rect m4 [expr {$x - 0.3}] [expr {$y1 - ($edge == 0.0 ? 0.0 : 0.2)}] [expr {$x + 0.3}] [expr {$y2 + ($edge == 0.0 ? 0.2 : 0.0)}]
        set y_label [expr {$edge == 0.0 ? 0.0 : $edge - 0.6}]
        box values [um [expr {$x - 0.3}]] [um $y_label] [um [expr {$x + 0.3}]] [um [expr {$y_label + 0.6}]]
        label $net c metal4
        port make
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "trimarray: [box width] x [box height] internal units, box [box values]"
file mkdir build/layout
gds write build/layout/trimarray.gds
quit -noprompt
