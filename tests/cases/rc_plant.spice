* ------------------------------------------------------------------------------
* rc_plant.spice   First-order RC plant on the filter's ports, for tests
* ------------------------------------------------------------------------------
* Cplant follows the trim law, so the corner falls as the code rises. With the
* harness's 20 kOhm source, 1 kOhm load and 3 pF, the corner reaches 4.0 MHz at
* code 16.3 at 27 C. Rplant carries 1 %/K, so a deck left at the header's 0 C
* trims elsewhere.

.param plant_unit = {(2.05m/(2*3.14159265358979*4meg) - 3p)/(0.63 + 0.0275*16.3)}

.subckt garlowpass iin iout vmid iref t4 t3 t2 t1 t0 vdd vss

* mid-rail and bias sink
Vmid     vmid  vss   {vdd/2}
Rsink    iref  vss   10k

* plant
Rlink    iin   iout  1m
Rplant   iout  vmid  1k  tc1=0.01
Cplant   iout  vmid  {plant_unit*(0.63 + 0.0275*code)}

.ends garlowpass
