* ------------------------------------------------------------------------------
* ddcc_start.sp   Start-up and overload recovery of the DDCC
* ------------------------------------------------------------------------------

.param vmid = {vdd/2}

* ------------------------------------------------------------------------------
* Supply ramp, bias and inputs
* ------------------------------------------------------------------------------

* The supply ramps in 1 us. At 3 us y1 steps 0.4 V above y2 for 2 us, and at
* 1 us x is pulled to a rail for 0.5 us, high in the first copy and low in the
* second, then released.
Vsupply   vdd      0        pwl(0 0 1u {vdd})
Vmid      mid      0        pwl(0 0 1u {vmid})
Ibias     ib       0        pwl(0 0 1u 10u)
Vstep     y1       mid      pwl(0 0 3u 0 3.01u 0.4 5u 0.4 5.01u 0)
Ry2       mid      y2       2k
Ry3       mid      y3       2k
Xhigh     y1 y2 y3 xh xh znh ib vdd 0 ddcc
Rloadh    xh       mid      1.5k
Vznh      znh      mid      0
Sholdh    vdd      xh       hold 0 switch
Xlow      y1 y2 y3 xl xl znl ibl vdd 0 ddcc
Ibiasl    ibl      0        pwl(0 0 1u 10u)
Rloadl    xl       mid      1.5k
Vznl      znl      mid      0
Sholdl    xl       0        hold 0 switch
Vhold     hold     0        pwl(0 1 1.5u 1 1.51u 0)
.model switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
set num_threads=1
tran 2n 8u
meas tran x_high_held find v(xh) at=1.4u
meas tran x_high_rest find v(xh) at=2.9u
meas tran x_low_rest find v(xl) at=2.9u
meas tran x_high_step find v(xh) at=4.9u
meas tran x_low_step find v(xl) at=4.9u
meas tran x_high_end find v(xh) at=7.9u
meas tran x_low_end find v(xl) at=7.9u
meas tran mid_end find v(mid) at=7.9u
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
