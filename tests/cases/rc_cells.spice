* ------------------------------------------------------------------------------
* rc_cells.spice   Empty cell netlist of the RC trim-deck case
* ------------------------------------------------------------------------------
