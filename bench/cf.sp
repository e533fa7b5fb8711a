cf block bench
* ------------------------------------------------------------------------------
* cf.sp   Current-follower bench, gain, impedances, copy distortion, margin
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies, bias and reference
* ------------------------------------------------------------------------------

* The DDCC has a supply of its own, so idd is the follower's alone.
.include netlist/ddcc.spice

Vdd      vdd      0     dc {vdd}   pwl(0 0 1u {vdd})
Vhalf    half     0     dc {vdd/2} pwl(0 0 1u {vdd/2})
Ibias    ib       0     dc 10u pwl(0 0 1u 10u)
Vdd2     vdd2     0     dc {vdd}   pwl(0 0 1u {vdd})
Iddcc    ib_ddcc  0     dc 10u pwl(0 0 1u 10u)

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

* Zero-volt sources read the pin currents. xs is joined to x through the probe
* source, so the loop can be broken there for the margin run.
Xdut     x     xs    half  z   ib  vdd 0 cf
Vx_pin   n3    x     dc 0
Vprobe   x     xs    dc 0 ac 0
Vz_pin   z     nout  dc 0 ac 0

* ------------------------------------------------------------------------------
* Second DDCC and its ladder elements at n3
* ------------------------------------------------------------------------------

* The second DDCC's y3 and zn sit on n3 as in the filter. Its zn returns most
* of the current that R1b and R2b draw from x2, so n3 sees a few kilohms and
* the ladder's capacitance, not the 1.08 kOhm of the two resistors alone.
Xddcc    n2    m2    n3    x2  x2  n3  ib_ddcc vdd2 0 ddcc
Rr1b     x2    n2    1.69k
Rr2b     x2    m2    2.97k

* C2 3.56 pF at n3, kit units as in the ladder
XC2_1    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=21.10 l=21.10
XC2_2    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=21.10 l=21.10
XC2_3    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=21.10 l=21.10
XC2_4    m2    n3    sky130_fd_pr__cap_mim_m3_1 w=21.10 l=21.10

* C_B 13 pF holds n2 above a few megahertz. The first DDCC's zn drives n2 in
* the filter, and 1 MOhm stands in for its resistance at DC.
XCb_1    n2    half  sky130_fd_pr__cap_mim_m3_1 w=26.83 l=26.83
XCb_2    n2    half  sky130_fd_pr__cap_mim_m3_1 w=26.83 l=26.83
XCb_3    n2    half  sky130_fd_pr__cap_mim_m3_1 w=26.83 l=26.83
XCb_4    n2    half  sky130_fd_pr__cap_mim_m3_1 w=26.83 l=26.83
XCb_5    n2    half  sky130_fd_pr__cap_mim_m3_1 w=26.83 l=26.83
XCb_6    n2    half  sky130_fd_pr__cap_mim_m3_1 w=26.83 l=26.83
XCb_7    n2    half  sky130_fd_pr__cap_mim_m3_1 w=26.83 l=26.83
XCb_8    n2    half  sky130_fd_pr__cap_mim_m3_1 w=26.83 l=26.83
XCb_9    n2    half  sky130_fd_pr__cap_mim_m3_1 w=26.83 l=26.83
Rn2      n2    half  1meg

* wire loads as in the filter
Cw_n2    n2    0     241f
Cw_n3    n3    0     52f
Cw_m2    m2    0     20f
Cw_x2    x2    0     20f

* test current into n3
Isig     half  n3    dc 0 ac 0 sin(0 16.1u 1meg 0 0)

* ------------------------------------------------------------------------------
* Load at z
* ------------------------------------------------------------------------------

Rload    nout  half  1k
Cload    nout  half  2p

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Idle current
* ------------------------------------------------------------------------------

alter @Isig[sin] = [ 0 0 1meg 0 0 ]
tran 10n 20u
let idd_all = -i(vdd)
meas tran idd_avg avg idd_all from=15u to=20u
meas tran vx_avg avg v(x) from=15u to=20u
meas tran vh_avg avg v(half) from=15u to=20u
let idd_ua = idd_avg*1e6
let x_offset_mv = (vx_avg - vh_avg)*1e3
print idd_ua x_offset_mv

* ------------------------------------------------------------------------------
* Gain and input impedance
* ------------------------------------------------------------------------------

alter @Isig[acmag] = 1
ac dec 40 10k 100meg
let gain = i(Vz_pin)/i(Vx_pin)
let gmag = abs(gain)
let zin = abs(v(x)/i(Vx_pin))
let zin_re = real(v(x)/i(Vx_pin))
let lin_uh = imag(v(x)/i(Vx_pin))/(2*pi*frequency)*1e6
let cf_gain = -1
let g4m = -1
let cf_zin_ohm = -1
let cf_zin_16m_ohm = -1
let zin_max = -1
let cf_zin_4m_ohm = -1
let cf_lin_4m_uh = -1000
meas ac cf_gain find gmag at=10k
meas ac g4m find gmag at=4meg
meas ac cf_zin_ohm find zin at=100k
meas ac cf_zin_16m_ohm find zin at=16meg
meas ac zin_max max zin from=10k to=16meg
meas ac cf_zin_4m_ohm find zin_re at=4meg
meas ac cf_lin_4m_uh find lin_uh at=4meg
let cf_gain_4m_err_pct = (g4m - 1)*100
if cf_gain < 0 or g4m < 0 or cf_zin_ohm < 0 or cf_zin_16m_ohm < 0 or zin_max < 0 or cf_lin_4m_uh < -900
  echo "cf bench: gain or impedance measurement failed"
else
  print cf_gain cf_gain_4m_err_pct cf_zin_ohm cf_zin_16m_ohm zin_max
  print cf_zin_4m_ohm cf_lin_4m_uh
end

* ------------------------------------------------------------------------------
* Output impedance at z
* ------------------------------------------------------------------------------

alter @Isig[acmag] = 0
alter @Vz_pin[acmag] = 1
ac dec 40 100k 10meg
let zout = abs(v(z)/i(Vz_pin))
let zout_1m = -1
meas ac zout_1m find zout at=1meg
let cf_zout_mohm = zout_1m/1e6
if zout_1m < 0
  echo "cf bench: output impedance measurement failed"
else
  print cf_zout_mohm
end

* ------------------------------------------------------------------------------
* Loop gain at xs
* ------------------------------------------------------------------------------

* xs is a bare gate, so a series voltage injection there reads the loop gain
* without loading error.
alter @Vz_pin[acmag] = 0
alter @Vprobe[acmag] = 1
ac dec 40 10k 3g
let loop = -v(x)/v(xs)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ugf_hz = -1
let ph_ugf = -1000
meas ac ugf_hz when loop_db=0 fall=1
meas ac ph_ugf find loop_deg when loop_db=0 fall=1
let pm_cf_deg = 180 + ph_ugf
let ugf_mhz = ugf_hz/1e6
if ugf_hz < 0 or ph_ugf < -900
  echo "cf bench: loop-gain measurement failed"
else
  print ugf_mhz pm_cf_deg
end

* ------------------------------------------------------------------------------
* Copy distortion
* ------------------------------------------------------------------------------

* The source is set so that about 16 uA peak enters x. Harmonics come from a
* direct Fourier sum over the last four periods.
alter @Vprobe[acmag] = 0
alter @Isig[sin] = [ 0 16.1u 1meg 0 0 ]
tran 1n 10u 0 1n
linearize i(Vz_pin) i(Vx_pin)
let t = time
let window = (t ge 6e-6) and (t lt 10e-6)
let iz = i(Vz_pin)*window
let ix = i(Vx_pin)*window
let n_win = mean(window)
let w0 = 2*pi*1e6
let c1 = 2*mean(iz*cos(w0*t))/n_win
let s1 = 2*mean(iz*sin(w0*t))/n_win
let fund = sqrt(c1^2 + s1^2)
let harm2 = 0
let h = 2
while h <= 7
  let ch = 2*mean(iz*cos(h*w0*t))/n_win
  let sh = 2*mean(iz*sin(h*w0*t))/n_win
  let harm2 = harm2 + ch^2 + sh^2
  let h = h + 1
end
let cx = 2*mean(ix*cos(w0*t))/n_win
let sx = 2*mean(ix*sin(w0*t))/n_win
let ix_peak_ua = sqrt(cx^2 + sx^2)*1e6
let iz_peak_ua = fund*1e6
let copy_thd_dbc = 10*log10(harm2/fund^2)
print ix_peak_ua iz_peak_ua copy_thd_dbc
.endc
.end
