midrail block bench
* ------------------------------------------------------------------------------
* midrail.sp   Mid-rail buffer bench, level, impedance and margin
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd      vdd   0     dc {vdd} pwl(0 0 1u {vdd})
Vhalf    half  0     dc {vdd/2} pwl(0 0 1u {vdd/2})
Ibias    ib    0     dc 10u pwl(0 0 1u 10u)

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

* The feedback pin is joined to vmid through the probe source, so the loop
* can be broken there for the margin run.
Xdut     vmid  fb    ib  vdd 0 midrail
Vprobe   vmid  fb    dc 0 ac 0

* ------------------------------------------------------------------------------
* In-circuit loads
* ------------------------------------------------------------------------------

* ladder shunt capacitors, far plates on low-impedance ladder nodes
Cshunt_a vmid  half  6.2p
Cshunt_b vmid  half  17.4p

* Source and load returns. Their far ends are current-driven nodes in the
* filter, so each is closed by 1 MOhm and carries no static current.
Rsource  vmid  nsrc  20k
Csource  vmid  nsrc  1p
Rsrc_far nsrc  half  1meg
Rload    vmid  nout  1k
Cload    vmid  nout  2p
Rout_far nout  half  1meg

* ref gate of the current follower, about 0.1 pF
Cref     vmid  0     0.1p

* test current, 1 A AC for impedance
Itest    0     vmid  dc 0 ac 0

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Level and idle current
* ------------------------------------------------------------------------------

tran 10n 20u
let idd_all = -i(vdd)
let vmid_err = v(vmid) - v(half)
meas tran idd_avg avg idd_all from=15u to=20u
meas tran err_avg avg vmid_err from=15u to=20u
let idd_ua = idd_avg*1e6
let vmid_err_mv = err_avg*1e3
print vmid_err_mv idd_ua

* ------------------------------------------------------------------------------
* Output impedance
* ------------------------------------------------------------------------------

* The sweep starts at 1 Hz, so the worst figure covers the budget's band
* from DC to 20 MHz and not only the loop's roll-off.
alter @Itest[acmag] = 1
ac dec 40 1 100meg
let zmag = abs(v(vmid))
let zout_ohm = -1
let zout_20m_ohm = -1
let zout_max_ohm = -1
meas ac zout_ohm find zmag at=100k
meas ac zout_20m_ohm find zmag at=20meg
meas ac zout_max_ohm max zmag from=1 to=20meg
if zout_ohm < 0 or zout_20m_ohm < 0 or zout_max_ohm < 0
  echo "midrail bench: impedance measurement failed"
else
  print zout_ohm zout_20m_ohm zout_max_ohm
end

* ------------------------------------------------------------------------------
* Loop gain at the feedback gate
* ------------------------------------------------------------------------------

* The feedback pin is a bare gate, so a series voltage injection there
* reads the loop gain without loading error.
alter @Itest[acmag] = 0
alter @Vprobe[acmag] = 1
ac dec 40 10k 1g
let loop = -v(vmid)/v(fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let dc_loop_db = loop_db[0]
let ugf_hz = -1
let ph_ugf = -1000
meas ac ugf_hz when loop_db=0 fall=1
meas ac ph_ugf find loop_deg when loop_db=0 fall=1
let pm_midrail_deg = 180 + ph_ugf
let ugf_mhz = ugf_hz/1e6

if ugf_hz < 0 or ph_ugf < -900
  echo "midrail bench: loop-gain measurement failed"
else
  print dc_loop_db ugf_mhz pm_midrail_deg
end
.endc
.end
