* trimarray bench: every string at every code
* ------------------------------------------------------------------------------
* trimarray.sp   Trim law of the four resistor strings
* ------------------------------------------------------------------------------

.param vmid = {vdd/2}
.param probe = 5m

Vsupply  vdd  0    {vdd}
* Code swept by a dc source, decoded into the five pins
Vcode    code 0    0
Bt4      t4   0    V = vdd*(floor(v(code)/16 + 1e-6) - 2*floor(v(code)/32 + 1e-6))
Bt3      t3   0    V = vdd*(floor(v(code)/8 + 1e-6)  - 2*floor(v(code)/16 + 1e-6))
Bt2      t2   0    V = vdd*(floor(v(code)/4 + 1e-6)  - 2*floor(v(code)/8 + 1e-6))
Bt1      t1   0    V = vdd*(floor(v(code)/2 + 1e-6)  - 2*floor(v(code)/4 + 1e-6))
Bt0      t0   0    V = vdd*(floor(v(code) + 1e-6)    - 2*floor(v(code)/2 + 1e-6))

* Ends of each string held about vmid, so each switch sees its working bias
Vx1      x1   0    {vmid}
Vx2      x2   0    {vmid}
Vn1      n1   0    {vmid + probe}
Vm1      m1   0    {vmid + probe}
Vn2      n2   0    {vmid + probe}
Vm2      m2   0    {vmid + probe}

Xdut     n1 x1 m1 n2 x2 m2 t4 t3 t2 t1 t0 vdd 0 trimarray

.control
set num_threads=1
dc vcode 0 31 1
let probe = 5m
let r1a = -probe/i(vn1)
let r2a = -probe/i(vm1)
let r1b = -probe/i(vn2)
let r2b = -probe/i(vm2)

* Steps against the mean step of each string
let worst_low = 10
let worst_high = 0
let wrong_way = 0
let law_error = 0
foreach name r1a r2a r1b r2b
  let r = $name
  let mean_step = (r[31] - r[0])/31
  let low = 10
  let high = 0
  let against = 0
  let k = 1
  while k < 32
    let ratio = (r[k] - r[k-1])/mean_step
    if ratio < low
      let low = ratio
    end
    if ratio > high
      let high = ratio
    end
    if ratio <= 0
      let against = against + 1
    end
    let k = k + 1
  end
  echo "{$name}_step_ratio_min = $&low"
  echo "{$name}_step_ratio_max = $&high"
  echo "{$name}_wrong_way_steps = $&against"
  let worst_low = min(worst_low, low)
  let worst_high = max(worst_high, high)
  let wrong_way = wrong_way + against

  let k = 0
  while k < 32
    let expected = r[13]*(0.63 + 0.0275*k)/0.9875
    let error = abs(r[k]/expected - 1)*100
    if error > law_error
      let law_error = error
    end
    let k = k + 1
  end
end

* Ratio of each pair against code 13, since Q rests on it
let ratio_drift = 0
let k = 0
while k < 32
  let drift_a = abs((r1a[k]/r2a[k])/(r1a[13]/r2a[13]) - 1)*100
  let drift_b = abs((r1b[k]/r2b[k])/(r1b[13]/r2b[13]) - 1)*100
  if drift_a > ratio_drift
    let ratio_drift = drift_a
  end
  if drift_b > ratio_drift
    let ratio_drift = drift_b
  end
  let k = k + 1
end

let r1a_13 = r1a[13]
let r2a_13 = r2a[13]
let r1b_13 = r1b[13]
let r2b_13 = r2b[13]
echo "r1a_code13_ohm = $&r1a_13"
echo "r2a_code13_ohm = $&r2a_13"
echo "r1b_code13_ohm = $&r1b_13"
echo "r2b_code13_ohm = $&r2b_13"
let span = r1a[31]/r1a[0]
echo "r1a_span = $&span"
echo "step_ratio_min = $&worst_low"
echo "step_ratio_max = $&worst_high"
echo "wrong_way_steps = $&wrong_way"
echo "law_error_pct = $&law_error"
echo "pair_ratio_drift_pct = $&ratio_drift"
.endc
.end
