# ------------------------------------------------------------------------------
# io.tcl   Fixed pin places of the trim register's routed block
# ------------------------------------------------------------------------------

# The macro's script joins its top-level wires to these pins, so they are
# fixed here rather than left to the placer. The serial port and stored code
# leave from the bottom edge, which is the macro's digital edge, and the code
# lines from the top edge towards the routing channel. Every x is on a metal2
# track.

set serial_pins {rst_n sclk sdi le sdo stored[4] stored[3] stored[2] stored[1] stored[0]}
set code_pins   {code[4] code[3] code[2] code[1] code[0]}

# Bottom edge
set x 7.59
foreach pin $serial_pins {
    place_pin -pin_name $pin -layer met2 -location [list $x 0.0] -force_to_die_boundary
    set x [expr {$x + 4.6}]
}

# Top edge
set x 16.79
foreach pin $code_pins {
    place_pin -pin_name $pin -layer met2 -location [list $x 60.0] -force_to_die_boundary
    set x [expr {$x + 6.44}]
}
