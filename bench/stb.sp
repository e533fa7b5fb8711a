* stb bench: loop gain of every follower loop
* ------------------------------------------------------------------------------
* stb.sp   Phase margins by two-run loop injection
* ------------------------------------------------------------------------------
* Each loop is broken between its output and its sense pin by a zero-volt
* source and a current source (Middlebrook's two injections). Tv comes from the
* voltage run, Ti from the current run, and T = (Tv*Ti - 1)/(Tv + Ti + 2).

.include netlist/garlowpass.spice
.include bench/harness.spice

.param code = 13
.param ramp = 0

Xdut     iin iout vmid iref t4 t3 t2 t1 t0 vdd 0 x1 xs1 x2 xs2 n3 xs3 fb garlowpass_core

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
set out_1 = x1
set sense_1 = xs1
set out_2 = x2
set sense_2 = xs2
set out_3 = n3
set sense_3 = xs3
set out_4 = vmid
set sense_4 = fb

foreach loop 1 2 3 4
  set out = $out_{$loop}
  set sense = $sense_{$loop}

  * Voltage run, then current run
  alter vprobe$loop ac = 1
  ac dec 40 10k 10g
  set voltage_run = $curplot
  alter vprobe$loop ac = 0
  alter iprobe$loop ac = 1
  ac dec 40 10k 10g
  alter iprobe$loop ac = 0

  * Loop gain and its margin
  let tv = -{$voltage_run}.v($out)/{$voltage_run}.v($sense)
  let j = i(vprobe$loop)
  let ti = j/(1 - j)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0 fall=1
  meas ac phase_ugf find tph at=ugf
  let pm_$loop = 180 + phase_ugf
  let ugf_$loop = ugf/1e6
  let dc_$loop = tdb[0]
  set pm_value_$loop = $&pm_$loop
  set ugf_value_$loop = $&ugf_$loop
end

* A DDCC margin is the smaller of the two inductors'
let pm_ddcc = $pm_value_1
if $pm_value_2 < $pm_value_1
  let pm_ddcc = $pm_value_2
end
echo "pm_ddcc1_deg = $pm_value_1"
echo "pm_ddcc2_deg = $pm_value_2"
echo "pm_ddcc_deg = $&pm_ddcc"
echo "pm_cf_deg = $pm_value_3"
echo "pm_midrail_deg = $pm_value_4"
echo "ugf_ddcc1_mhz = $ugf_value_1"
echo "ugf_cf_mhz = $ugf_value_3"
echo "ugf_midrail_mhz = $ugf_value_4"
.endc
.end
