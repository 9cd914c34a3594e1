* strongarm_offset.sp  StrongARM systematic offset by bisection
*-----------------------------------------------------------------------
* Both inputs are driven alike, each through 100 Ohm with 5 pF to ground
* about the threshold's common mode, and both outputs carry the same load.
* A trial holds one differential input over four strobes from the
* operating point and reads the latch before the fifth. Twelve halvings
* of +-10 mV leave a bracket of 5 uV. Each trial prints a "trial" line
* (input difference, q, qb), and meas.post checks them and prints vos_mv.

.param vcm=1.265
.csparam vcm={vcm}

* supply and clock, 0.1 ns edges as from the clock buffer
Vdd     vdd   0     {vdd}
Vclk    clks  0     pulse(0 {vdd} 2n 100p 100p 3.025n 6.25n)
Rclk    clks  clk   50

* inputs
Vinp    inps  0     {vcm}
Rinp    inps  inp   100
Cinp    inp   0     5p
Vinn    inns  0     {vcm}
Rinn    inns  inn   100
Cinn    inn   0     5p

* device under test, outputs loaded as by a buf_2 input
Xdut    inp inn clk q qb vdd 0  strongarm
Cq      q     0     2.5f
Cqb     qb    0     2.5f

.control
set num_threads=1
save v(q) v(qb)
let low = -10e-3
let high = 10e-3
let trial = 0
while trial < 12
  let vd = (low + high) / 2
  let vp = vcm + vd / 2
  let vn = vcm - vd / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 20p 26.5n
  let last = length(v(q)) - 1
  let qv = v(q)[last]
  let qbv = v(qb)[last]
  echo "trial $&vd $&qv $&qbv"
  if qv > qbv
    let high = vd
  else
    let low = vd
  end
  destroy all
  let trial = trial + 1
end
.endc
.end
