* ------------------------------------------------------------------------------
* rc_plant.spice   First-order RC plant on the filter's ports, for tests
* ------------------------------------------------------------------------------
* Cplant and the switched capacitors follow the trim law through the filter's
* own register, so the corner falls as the code rises. With the
* harness's 20 kOhm source, 1 kOhm load and 3 pF, the corner reaches 4.0 MHz at
* code 16.3 at 27 C. Rplant carries 1 %/K, so a deck left at the header's 0 C
* trims elsewhere.

.param plant_unit = {(2.05m/(2*3.14159265358979*4meg) - 3p)/(0.63 + 0.0275*16.3)}

.subckt rc_filter iin iout vmid iref t4 t3 t2 t1 t0 vdd vss

* mid-rail and bias sink
Vmid     vmid  vss   {vdd/2}
Rsink    iref  vss   10k

* plant, with one switched capacitor a bit
Rlink    iin   iout  1m
Rplant   iout  vmid  1k  tc1=0.01
Cplant   iout  vmid  {plant_unit*0.63}
Cbit4    iout  c4    {plant_unit*0.0275*16}
Cbit3    iout  c3    {plant_unit*0.0275*8}
Cbit2    iout  c2    {plant_unit*0.0275*4}
Cbit1    iout  c1    {plant_unit*0.0275*2}
Cbit0    iout  c0    {plant_unit*0.0275}
* ngspice's switch element stays open in an ac analysis, so each bit closes
* through a resistor that reads its code line.
Rbit4    c4    vmid  r = {v(t4) > vdd/2 ? 1m : 1e12}
Rbit3    c3    vmid  r = {v(t3) > vdd/2 ? 1m : 1e12}
Rbit2    c2    vmid  r = {v(t2) > vdd/2 ? 1m : 1e12}
Rbit1    c1    vmid  r = {v(t1) > vdd/2 ? 1m : 1e12}
Rbit0    c0    vmid  r = {v(t0) > vdd/2 ? 1m : 1e12}

.ends rc_filter

* ------------------------------------------------------------------------------
* Plant behind the filter's own trim register
* ------------------------------------------------------------------------------

.subckt garlowpass iin iout vmid iref rst_n sclk sdi le sdo stored4 stored3 stored2 stored1 stored0 vdd vss
Xregister rst_n sclk sdi le sdo stored4 stored3 stored2 stored1 stored0 t4 t3 t2 t1 t0 vdd vss trim_register
Xplant    iin iout vmid iref t4 t3 t2 t1 t0 vdd vss rc_filter
.ends garlowpass

