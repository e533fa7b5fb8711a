* stb bench: loop gain of every follower loop
* ------------------------------------------------------------------------------
* stb.sp   Phase margins by two-run loop injection
* ------------------------------------------------------------------------------
* Each loop is broken between its output and its sense pin by a zero-volt
* source and a current source (Middlebrook's two injections). Tv comes from the
* voltage run, Ti from the current run, and T = (Tv*Ti - 1)/(Tv + Ti + 2).

.include netlist/garlowpass.spice
.include bench/harness.spice
.include bench/serial_idle.spice

.param code = 13
.param ramp = 0
.param hold_reset = 1

Xdut     iin iout vmid iref rst_n sclk sdi le sdo stored4 stored3 stored2 stored1 stored0 vdd 0
+        x1 xs1 x2 xs2 n3 xs3 fb garlowpass_core

* Probes, sense pin on the plus side
Vprobe1  xs1 x1   dc 0 ac 0
Iprobe1  0   xs1  dc 0 ac 0
Vprobe2  xs2 x2   dc 0 ac 0
Iprobe2  0   xs2  dc 0 ac 0
Vprobe3  xs3 n3   dc 0 ac 0
Iprobe3  0   xs3  dc 0 ac 0
Vprobe4  fb  vmid dc 0 ac 0
Iprobe4  0   fb   dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set outs   = ( x1  x2  n3  vmid )
set senses = ( xs1 xs2 xs3 fb   )

foreach loop 1 2 3 4
  set out = $outs[$loop]
  set sense = $senses[$loop]

  * Voltage run, then current run
  alter vprobe$loop ac = 1
  ac dec 40 10k 10g
  set voltage_run = $curplot
  alter vprobe$loop ac = 0
  alter iprobe$loop ac = 1
  ac dec 40 10k 10g
  alter iprobe$loop ac = 0

  * Loop gain
  let tv = -{$voltage_run}.v($out)/{$voltage_run}.v($sense)
  let j = i(vprobe$loop)
  let ti = j/(1 - j)
  let loop_gain = (tv*ti - 1)/(tv + ti + 2)

  * python3 -m trim.post stb reads the margin from this file
  wrdata stb_loop{$loop}.txt loop_gain
end
.endc
.end
