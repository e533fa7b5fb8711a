* ------------------------------------------------------------------------------
* rc_header.spice   Run condition of the RC trim-deck case
* ------------------------------------------------------------------------------
* The trim decks must override both lines with 27 C and 1.8 V. The test puts
* the kit's typical models ahead of them, for the register's buffers.

.temp 0
.param vdd=1.62
