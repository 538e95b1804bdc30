gunquench quench figures

* ==============================================================================
* quench.sp    Zero crossings, slope and negative area of G(t)
* ==============================================================================

* With RF and noise off, a kick rings the tank and its free envelope E obeys
* d(ln E)/dt = -G(t)/2C. E is least at t1, where G falls through zero, and
* greatest at t2, where it returns, so A- = 2C ln(E(t2)/E(t1)) exactly, and the
* curvature of ln E at t1 gives G'(t1). ln E is averaged over one cycle to take
* out its ripple. C comes from the ring frequency and the 5 nH coil. TRIM and
* GAIN stay at 16. Times count from the QCLK edge at 20 ns.

.include bench/receiver.spice

.control
set num_threads=1
set tstep = 50p

alterparam dbm   = -200
alterparam ook   = 0
alterparam noise = 0
alterparam kick  = 0.15
reset
tran $tstep 440n 0 $tstep

let measured = 1
let vd = v(tankp) - v(tankn)

* ring frequency over the plateau, then the quadrature envelope less the
* tank's small DC offset
let cross_a = -1
let cross_b = -1
meas tran cross_a when vd=0 rise=1 td=120n
meas tran cross_b when vd=0 rise=61 td=120n
let omega = 1
if cross_a gt 0 and cross_b gt cross_a
  let omega = 6.283185307*60/(cross_b - cross_a)
else
  let measured = 0
end
let cycle    = 6.283185307/omega
let offset   = 0
meas tran offset avg vd from=380n to=420n
let ring     = vd - offset
let tank_c   = 1/(omega^2*5e-9)
let envelope = sqrt(ring^2 + (deriv(ring)/omega)^2)
let log_env  = ln(envelope + 1e-15)

* ln E averaged over one cycle, every 2 ns from the QCLK edge
let averages = vector(200)
let index = 0
while index lt 200
  let from = 20e-9 + 2e-9*index
  let to   = from + cycle
  let mean = 0
  meas tran mean avg log_env from=$&from to=$&to
  let averages[index] = mean
  let index = index + 1
end

* t1 at the least envelope before QCLK falls, t2 at the greatest after
let first = 3
let index = 4
while index lt 95
  if averages[index] lt averages[first]
    let first = index
  end
  let index = index + 1
end
let second = 95
let index = 96
while index lt 150
  if averages[index] gt averages[second]
    let second = index
  end
  let index = index + 1
end
if first le 3 or first ge 94 or second le 95 or second ge 149
  let measured = 0
end

* an envelope near round-off at t1 is no ringing tank
if exp(averages[first]) lt 1e-7
  let measured = 0
end

* curvature of ln E over 6 ns each side of t1
let curvature = (averages[first - 3] + averages[first + 3] - 2*averages[first])/36e-18

* conductance at rest and on the plateau from the slope of ln E
let rest_a = 0
let rest_b = 0
let rest_to_a = 3e-9 + cycle
let rest_to_b = 13e-9 + cycle
meas tran rest_a avg log_env from=3n to=$&rest_to_a
meas tran rest_b avg log_env from=13n to=$&rest_to_b

let t1_ns      = 2*first + 1e9*cycle/2
let t2_ns      = 2*second + 1e9*cycle/2
let g_slope_ks = 2*tank_c*curvature/1e3
let area_pf    = 1e12*2*tank_c*(averages[second] - averages[first])
let g_rest_ms  = -1e3*2*tank_c*(rest_b - rest_a)/10e-9
let plateau_ms = 1e3*2*tank_c*(averages[80] - averages[50])/60e-9
let tank_c_pf  = 1e12*tank_c
if measured = 0
  let t1_ns   = -1
  let t2_ns   = -1
  let area_pf = -1
end
echo "tank_c_pf = $&tank_c_pf"
echo "g_rest_ms = $&g_rest_ms"
echo "plateau_ms = $&plateau_ms"
echo "t1_ns = $&t1_ns"
echo "t2_ns = $&t2_ns"
echo "g_slope_ks = $&g_slope_ks"
echo "area_pf = $&area_pf"
.endc

.end
