* ------------------------------------------------------------------------------
* serial_idle.spice   Serial port of the filter held idle
* ------------------------------------------------------------------------------

Vsclk    sclk_drive 0    0
Vsdi     sdi_drive  0    0
Vle      le_drive   0    0
