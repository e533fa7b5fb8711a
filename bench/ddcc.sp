* ------------------------------------------------------------------------------
* ddcc.sp   Block bench of the minus-type DDCC
* ------------------------------------------------------------------------------

.param vmid = {vdd/2}
.param tone = 24m

* ------------------------------------------------------------------------------
* Supply, bias and reference
* ------------------------------------------------------------------------------

Vsupply   vdd      0        {vdd}
Ibias     ib       0        10u
Vmid      mid      0        {vmid}

* ------------------------------------------------------------------------------
* Inputs through ladder-node source impedances
* ------------------------------------------------------------------------------

Vy1       source1  tone1    dc 0 ac 0
Vtone     tone1    mid      dc 0 sin(0 {tone} 1meg)
Ry1       source1  y1       2k
Vy2       source2  mid      dc 0 ac 0
Ry2       source2  y2       2k
Vy3       source3  mid      dc 0 ac 0
Ry3       source3  y3       2k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

* Vxsense reads the current into the x pin, Vprobe joins xs to x, and Vzn
* reads the zn current.
Xdut      y1 y2 y3 xpin xs zn ib vdd 0 ddcc
Vxsense   x        xpin     0
Vprobe    xs       x        0
Vzn       zn       mid      dc 0 ac 0

* In-circuit x load
Rload     x        mid      1.5k
Cwire     x        0        50f                    $ wire-load estimate of the x net
Iprobe    0        x        dc 0 ac 0

* ------------------------------------------------------------------------------
* Device current replicas
* ------------------------------------------------------------------------------

* An extracted cell renames its devices, so the currents of the pull device,
* a tail, the core and a pair device are read from bench copies held at the
* cell's own node voltages. Each copy repeats its device's size in
* netlist/ddcc.spice.
Erep_pull_g  rep_pull_g  0  xdut.ngate    0  1
Erep_pull_d  rep_pull_d  0  xdut.nsource  0  1
Xrep_pull    rep_pull_d  rep_pull_g  0  0  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.4 nf=4 ad=0.87 as=0.87 pd=7.74 ps=7.74
Erep_tail_g  rep_tail_g  0  xdut.ntail    0  1
Erep_tail_d  rep_tail_d  0  xdut.src1     0  1
Xrep_tail    rep_tail_d  rep_tail_g  0  0  sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74
Erep_core_g  rep_core_g  0  xdut.cgm_n    0  1
Erep_core_d  rep_core_d  0  xdut.cgm_p    0  1
Erep_core_s  rep_core_s  0  xdut.cgm_rs   0  1
Xrep_core    rep_core_d  rep_core_g  rep_core_s  0  sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9
Erep_pair_g  rep_pair_g  0  y1            0  1
Erep_pair_d  rep_pair_d  0  xdut.fold_a   0  1
Erep_pair_s  rep_pair_s  0  xdut.src1     0  1
Xrep_pair    rep_pair_d  rep_pair_g  rep_pair_s  0  sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74

* ------------------------------------------------------------------------------
* Loop probe copies
* ------------------------------------------------------------------------------

* Two further copies with their own supply take the voltage and the current
* injection of the loop probe in one analysis.
Vsupply_loop vddloop 0      {vdd}
Iloop_v   ibv      0        10u
Ry1v      mid      y1v      2k
Ry2v      mid      y2v      2k
Ry3v      mid      y3v      2k
Xloop_v   y1v y2v y3v xv xsv znv ibv vddloop 0 ddcc
Vinject_v xsv      xv       dc 0 ac 1
Rloadv    xv       mid      1.5k
Cwirev    xv       0        50f                    $ wire-load estimate of the x net
Vznv      znv      mid      0
Iloop_i   ibi      0        10u
Ry1i      mid      y1i      2k
Ry2i      mid      y2i      2k
Ry3i      mid      y3i      2k
Xloop_i   y1i y2i y3i xi xsi zni ibi vddloop 0 ddcc
Vinject_i xsi      xi       0
Iinject_i 0        xi       dc 0 ac 1
Rloadi    xi       mid      1.5k
Cwirei    xi       0        50f                    $ wire-load estimate of the x net
Vzni      zni      mid      0

.control
set num_threads=1
set specwindow=none
let twopi = 2*pi

* ------------------------------------------------------------------------------
* Voltage gains and input capacitances
* ------------------------------------------------------------------------------

* Input y1
alter @vy1[acmag] = 1
ac dec 50 10k 10g
let gain = v(x)/v(y1)
let gain_mag = mag(gain)
let gain_dc = gain_mag[0]
let ratio = gain_mag/gain_dc
let pole = -1
meas ac pole when ratio=0.70711 fall=1
let mag_4m = -1
meas ac mag_4m find gain_mag at=4e6
let gain_phase = 180/pi*cph(gain)
let phase_4m = 1e9
meas ac phase_4m find gain_phase at=4e6
let admittance = -i(vy1)/v(y1)
let susceptance = imag(admittance)
let b_10m = -1e30
meas ac b_10m find susceptance at=10e6
echo "beta1_dc = $&gain_dc"
if pole > 0
  let pole_mhz = pole/1e6
  echo "beta1_pole_mhz = $&pole_mhz"
end
if mag_4m > 0
  let err = 100*abs(mag_4m - 1)
  echo "beta1_4m_err_pct = $&err"
end
if phase_4m < 1e8
  echo "beta1_4m_phase_deg = $&phase_4m"
end
if b_10m > -1e29
  let cy_ff = 1e15*b_10m/(twopi*10e6)
  echo "cy1_ff = $&cy_ff"
end
alter @vy1[acmag] = 0

* Input y2
alter @vy2[acmag] = 1
ac dec 50 10k 10g
let gain = -v(x)/v(y2)
let gain_mag = mag(gain)
let gain_dc = gain_mag[0]
let ratio = gain_mag/gain_dc
let pole = -1
meas ac pole when ratio=0.70711 fall=1
let mag_4m = -1
meas ac mag_4m find gain_mag at=4e6
let gain_phase = 180/pi*cph(gain)
let phase_4m = 1e9
meas ac phase_4m find gain_phase at=4e6
let admittance = -i(vy2)/v(y2)
let susceptance = imag(admittance)
let b_10m = -1e30
meas ac b_10m find susceptance at=10e6
echo "beta2_dc = $&gain_dc"
if pole > 0
  let pole_mhz = pole/1e6
  echo "beta2_pole_mhz = $&pole_mhz"
end
if mag_4m > 0
  let err = 100*abs(mag_4m - 1)
  echo "beta2_4m_err_pct = $&err"
end
if phase_4m < 1e8
  echo "beta2_4m_phase_deg = $&phase_4m"
end
if b_10m > -1e29
  let cy_ff = 1e15*b_10m/(twopi*10e6)
  echo "cy2_ff = $&cy_ff"
end
alter @vy2[acmag] = 0

* Input y3
alter @vy3[acmag] = 1
ac dec 50 10k 10g
let gain = v(x)/v(y3)
let gain_mag = mag(gain)
let gain_dc = gain_mag[0]
let ratio = gain_mag/gain_dc
let pole = -1
meas ac pole when ratio=0.70711 fall=1
let mag_4m = -1
meas ac mag_4m find gain_mag at=4e6
let gain_phase = 180/pi*cph(gain)
let phase_4m = 1e9
meas ac phase_4m find gain_phase at=4e6
let admittance = -i(vy3)/v(y3)
let susceptance = imag(admittance)
let b_10m = -1e30
meas ac b_10m find susceptance at=10e6
echo "beta3_dc = $&gain_dc"
if pole > 0
  let pole_mhz = pole/1e6
  echo "beta3_pole_mhz = $&pole_mhz"
end
if mag_4m > 0
  let err = 100*abs(mag_4m - 1)
  echo "beta3_4m_err_pct = $&err"
end
if phase_4m < 1e8
  echo "beta3_4m_phase_deg = $&phase_4m"
end
if b_10m > -1e29
  let cy_ff = 1e15*b_10m/(twopi*10e6)
  echo "cy3_ff = $&cy_ff"
end
alter @vy3[acmag] = 0

* ------------------------------------------------------------------------------
* Current gain and x resistance
* ------------------------------------------------------------------------------

alter @iprobe[acmag] = 1
ac dec 50 10k 10g
let gain = i(vzn)/i(vxsense)
let gain_mag = mag(gain)
let gain_dc = gain_mag[0]
let ratio = gain_mag/gain_dc
let pole = -1
meas ac pole when ratio=0.70711 fall=1
let mag_4m = -1
meas ac mag_4m find gain_mag at=4e6
let gain_phase = 180/pi*cph(gain)
let phase_4m = 1e9
meas ac phase_4m find gain_phase at=4e6
let zx = mag(v(x)/i(vxsense))
let rx_100k = -1
meas ac rx_100k find zx at=100e3
let rx_4m = -1
meas ac rx_4m find zx at=4e6
echo "gamma_dc = $&gain_dc"
if pole > 0
  let pole_mhz = pole/1e6
  echo "gamma_pole_mhz = $&pole_mhz"
end
if mag_4m > 0
  let err = 100*abs(mag_4m - 1)
  echo "gamma_4m_err_pct = $&err"
end
if phase_4m < 1e8
  echo "gamma_4m_phase_deg = $&phase_4m"
end
if rx_100k > 0
  echo "rx_ohm = $&rx_100k"
end
if rx_4m > 0
  echo "rx_4m_ohm = $&rx_4m"
end
alter @iprobe[acmag] = 0

* ------------------------------------------------------------------------------
* Capacitance at x copied to zn
* ------------------------------------------------------------------------------

* The x load is lifted, so the follower drives only the cell's own x net.
alter rload = 1e12
alter cwire = 1e-21
alter @vy1[acmag] = 1
ac dec 50 1meg 100meg
let copied = mag(i(vzn))/(twopi*frequency*mag(v(x)))
let cx = -1
meas ac cx find copied at=10e6
if cx > 0
  let cx_ff = 1e15*cx
  echo "cx_ff = $&cx_ff"
end
alter @vy1[acmag] = 0
alter rload = 1.5k
alter cwire = 50f

* ------------------------------------------------------------------------------
* zn output impedance
* ------------------------------------------------------------------------------

alter @vzn[acmag] = 1
ac dec 50 100k 100meg
let yzn = -i(vzn)/v(zn)
let gzn = real(yzn)
let bzn = imag(yzn)
let g_1m = -1e30
meas ac g_1m find gzn at=1e6
let b_10m = -1e30
meas ac b_10m find bzn at=10e6
if g_1m > 0
  let rzn = 1e-6/g_1m
  echo "rzn_mohm = $&rzn"
end
if b_10m > -1e29
  let czn = 1e15*b_10m/(twopi*10e6)
  echo "czn_ff = $&czn"
end
alter @vzn[acmag] = 0

* ------------------------------------------------------------------------------
* Loop gain at xs, voltage and current injection
* ------------------------------------------------------------------------------

ac dec 100 100k 10g
let tv = -v(xv)/v(xsv)
let ti = (1 + i(vinject_i))/(-i(vinject_i))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let unity = -1
meas ac unity when loop_mag=1 fall=1
let phase_unity = 1e9
meas ac phase_unity find loop_phase when loop_mag=1 fall=1
let loop_100k = loop_mag[0]
echo "loop_gain_100k = $&loop_100k"
if unity > 0
  let unity_mhz = unity/1e6
  echo "loop_unity_mhz = $&unity_mhz"
end
if phase_unity < 1e8
  let pm = 180 + phase_unity
  echo "pm_x_deg = $&pm"
end

* ------------------------------------------------------------------------------
* Operating point of the output stage and the tails
* ------------------------------------------------------------------------------

op
let iq = -i(erep_pull_d)
let tail = -i(erep_tail_d)
let core = -i(erep_core_d)
let gm_pair = @m.xrep_pair.msky130_fd_pr__nfet_03v3_nvt[gm]
if iq > 0
  let iq_ua = 1e6*iq
  echo "iq_out_ua = $&iq_ua"
end
if tail > 0
  let tail_ua = 1e6*tail
  echo "tail_ua = $&tail_ua"
end
if core > 0
  let core_ua = 1e6*core
  let gmr = gm_pair*v(xdut.cgm_rs)/core
  echo "core_ua = $&core_ua"
  echo "gmr_core = $&gmr"
end

* vdd - |Vgs_push| - Vgs_pull is the floating pair's drain-source voltage
let room = v(xdut.pgate) - v(xdut.ngate)
echo "classab_room_v = $&room"

* ------------------------------------------------------------------------------
* Idle supply current
* ------------------------------------------------------------------------------

alterparam tone = 0
reset
tran 1n 2u 0 2n
let idd = -1
meas tran idd avg i(vsupply) from=1u to=2u
if idd < 0
  let idd_ua = -1e6*idd
  echo "idd_ua = $&idd_ua"
end

* ------------------------------------------------------------------------------
* Copy distortion, 16 uA peak at 1 MHz through x
* ------------------------------------------------------------------------------

alterparam tone = 24m
reset
tran 1n 6u 2u 1n
let ix_peak = -1
meas tran ix_peak pp i(vxsense)
if ix_peak > 0
  let ix_ua = 0.5e6*ix_peak
  echo "copy_ix_peak_ua = $&ix_ua"
end
linearize i(vzn)
let samples = i(vzn)[0,3999]
let phase = 2*pi*1e6*time[0,3999]
let h1 = sqrt(mean(samples*cos(phase))^2 + mean(samples*sin(phase))^2)
let h2 = sqrt(mean(samples*cos(2*phase))^2 + mean(samples*sin(2*phase))^2)
let h3 = sqrt(mean(samples*cos(3*phase))^2 + mean(samples*sin(3*phase))^2)
let h4 = sqrt(mean(samples*cos(4*phase))^2 + mean(samples*sin(4*phase))^2)
let h5 = sqrt(mean(samples*cos(5*phase))^2 + mean(samples*sin(5*phase))^2)
let thd = 20*log10(sqrt(h2^2 + h3^2 + h4^2 + h5^2)/h1)
echo "copy_thd_dbc = $&thd"
.endc

.end
