* ------------------------------------------------------------------------------
* rc_cells.spice   Cell netlist of the RC trim-deck case
* ------------------------------------------------------------------------------
* The test types in the register's netlist and the kit's standard cells.
