* ------------------------------------------------------------------------------
* ddcc_start.sp   Start-up and overload recovery of the DDCC
* ------------------------------------------------------------------------------

.param vmid = {vdd/2}
.param ramp = 10n
.csparam ramp = {ramp}

* ------------------------------------------------------------------------------
* Supply ramp, bias and inputs
* ------------------------------------------------------------------------------

* The supply, vmid and every ib rise together in ramp. Xfree starts alone with
* x loaded and sets the settling time. In the other two copies x is pulled to
* a rail until 0.5 us after the ramp, high in Xhigh and low in Xlow, and 2 us
* after the ramp y1 steps 0.4 V above y2 for 2 us.
Vsupply   vdd      0        pwl(0 0 {ramp} {vdd})
Vmid      mid      0        pwl(0 0 {ramp} {vmid})
Ibias     ib       0        pwl(0 0 {ramp} 10u)
Vstep     y1       mid      pwl(0 0 {ramp + 2u} 0 {ramp + 2.01u} 0.4 {ramp + 4u} 0.4 {ramp + 4.01u} 0)
Ry2       mid      y2       2k
Ry3       mid      y3       2k

* Free copy
Ibiasf    ibf      0        pwl(0 0 {ramp} 10u)
Ry1f      mid      y1f      2k
Ry2f      mid      y2f      2k
Ry3f      mid      y3f      2k
Xfree     y1f y2f y3f xf xf znf ibf vdd 0 ddcc
Rloadf    xf       mid      1.5k
Vznf      znf      mid      0

* Overload copies
Xhigh     y1 y2 y3 xh xh znh ib vdd 0 ddcc
Rloadh    xh       mid      1.5k
Vznh      znh      mid      0
Sholdh    vdd      xh       hold 0 switch
Xlow      y1 y2 y3 xl xl znl ibl vdd 0 ddcc
Ibiasl    ibl      0        pwl(0 0 {ramp} 10u)
Rloadl    xl       mid      1.5k
Vznl      znl      mid      0
Sholdl    xl       0        hold 0 switch
Vhold     hold     0        pwl(0 1 {ramp + 0.5u} 1 {ramp + 0.51u} 0)
.model switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
set num_threads=1
save v(vdd) v(mid) v(xf) v(xfree.ntail) v(xh) v(xl)
let ramp_s = ramp
let stop = ramp_s + 7u
tran 2n $&stop 0 20n

* ------------------------------------------------------------------------------
* Settling of the free copy after the ramp
* ------------------------------------------------------------------------------

* The tail gate ntail stands for the tail current. At the tails' gm/Id of
* about 6.5 per volt, 1 mV on ntail is 0.65 % of the current, inside the 1 %.
let last = length(time) - 1
let x_final = v(xf)[last]
let tail_final = v(xfree.ntail)[last]
let x_late = abs(v(xf) - x_final) gt 1m
let tail_late = abs(v(xfree.ntail) - tail_final) gt 1m
let late = x_late or tail_late
let late_time = time*late
let settled = vecmax(late_time) - ramp_s
if settled < 0
  let settled = 0
end
let settle_us = 1e6*settled
let tail_mv = 1e3*tail_final
let ramp_us = 1e6*ramp_s
echo "start_ramp_us = $&ramp_us"
echo "start_settle_us = $&settle_us"
echo "start_ntail_mv = $&tail_mv"

* ------------------------------------------------------------------------------
* Recovery of the overload copies
* ------------------------------------------------------------------------------

let t_held = ramp_s + 0.4u
let t_rest = ramp_s + 1.9u
let t_step = ramp_s + 3.9u
let t_end = ramp_s + 6.9u
meas tran x_high_held find v(xh) at=$&t_held
meas tran x_high_rest find v(xh) at=$&t_rest
meas tran x_low_rest find v(xl) at=$&t_rest
meas tran x_high_step find v(xh) at=$&t_step
meas tran x_low_step find v(xl) at=$&t_step
meas tran x_high_end find v(xh) at=$&t_end
meas tran x_low_end find v(xl) at=$&t_end
meas tran mid_end find v(mid) at=$&t_end
let high_rest_mv = 1000*(x_high_rest - mid_end)
let low_rest_mv = 1000*(x_low_rest - mid_end)
let high_step_mv = 1000*(x_high_step - mid_end)
let low_step_mv = 1000*(x_low_step - mid_end)
let high_end_mv = 1000*(x_high_end - mid_end)
let low_end_mv = 1000*(x_low_end - mid_end)
echo "start_high_rest_mv = $&high_rest_mv"
echo "start_low_rest_mv = $&low_rest_mv"
echo "start_high_step_mv = $&high_step_mv"
echo "start_low_step_mv = $&low_step_mv"
echo "start_high_end_mv = $&high_end_mv"
echo "start_low_end_mv = $&low_end_mv"
.endc

.end
