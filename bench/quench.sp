gunquench quench figures

* ==============================================================================
* quench.sp    Conductance window, phases and tail of the quench
* ==============================================================================

* With RF off, a kick rings the tank and its free envelope E obeys
* d(ln E)/dt = -G(t)/2C, so G(t) follows from the slope of ln E. C comes from
* the ring frequency and the 5 nH coil. Times count from the QCLK edge at 20 ns.
* The same transient runs a second period with no input for the tail at t1.

.include circuit/application/coil.spice
.include circuit/application/lmatch.spice

.param trim = 16
.param gain = 32
.param kick = 0.15

* ------------------------------------------------------------------------------
* Supply, clock and bias
* ------------------------------------------------------------------------------

VSUPPLY  VDD    0      {vdd}
VCLOCK   CLOCK  0      pulse(0 {vdd} 20n 1n 1n 199n 400n)
RCLOCK   CLOCK  QCLK   50
BBIAS    0      IBIAS  I={10u*(temper+273.15)/300.15}

* ------------------------------------------------------------------------------
* Blocks, tank and loads
* ------------------------------------------------------------------------------

XBIAS    IBIAS  PB     VDD 0 bias
XLNA     RFIN   COREP  COREN PB VDD 0 lna
XOSC     COREP  COREN  IQ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PB VDD 0 osc_core
XDUT     QCLK   TEST   GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 GAIN5 TAIL BASE PEAK
+        CLEAR  STROBE RESET IBIAS PB VDD 0 quench

* tail current probe
VTAIL    TAIL   IQ     0

* tank routing, as in the top cell
XRW1     TANKP  COREP  Rparasitic r=0.13
XRW2     TANKN  COREN  Rparasitic r=0.13
XCW1     COREP  0      cparasitic c=20f
XCW2     COREN  0      cparasitic c=20f
XCW3     IQ     0      cparasitic c=10f

* envdet input and phase loads
CENVP    COREP  0      20f
CENVN    COREN  0      20f
CBASE    BASE   0      30f
CPEAK    PEAK   0      30f
CCLEAR   CLEAR  0      30f
CSTROBE  STROBE 0      30f
CRESET   RESET  0      30f

XCOIL    TANKP  TANKN  VDD coil
RSOURCE  PORT   0      50
XMATCH   PORT   RFIN   0 lmatch

* ------------------------------------------------------------------------------
* Codes, through 10 ohm
* ------------------------------------------------------------------------------

VTRIM0   TRIM0S 0      {vdd*(floor(trim)    - 2*floor(trim/2))}
VTRIM1   TRIM1S 0      {vdd*(floor(trim/2)  - 2*floor(trim/4))}
VTRIM2   TRIM2S 0      {vdd*(floor(trim/4)  - 2*floor(trim/8))}
VTRIM3   TRIM3S 0      {vdd*(floor(trim/8)  - 2*floor(trim/16))}
VTRIM4   TRIM4S 0      {vdd*floor(trim/16)}
VGAIN0   GAIN0S 0      {vdd*(floor(gain)    - 2*floor(gain/2))}
VGAIN1   GAIN1S 0      {vdd*(floor(gain/2)  - 2*floor(gain/4))}
VGAIN2   GAIN2S 0      {vdd*(floor(gain/4)  - 2*floor(gain/8))}
VGAIN3   GAIN3S 0      {vdd*(floor(gain/8)  - 2*floor(gain/16))}
VGAIN4   GAIN4S 0      {vdd*(floor(gain/16) - 2*floor(gain/32))}
VGAIN5   GAIN5S 0      {vdd*floor(gain/32)}
VTEST    TESTS  0      0
RTRIM0   TRIM0S TRIM0  10
RTRIM1   TRIM1S TRIM1  10
RTRIM2   TRIM2S TRIM2  10
RTRIM3   TRIM3S TRIM3  10
RTRIM4   TRIM4S TRIM4  10
RGAIN0   GAIN0S GAIN0  10
RGAIN1   GAIN1S GAIN1  10
RGAIN2   GAIN2S GAIN2  10
RGAIN3   GAIN3S GAIN3  10
RGAIN4   GAIN4S GAIN4  10
RGAIN5   GAIN5S GAIN5  10
RTEST    TESTS  TEST   10

* A 1 ns differential charge of kick times the tank's 6.05 pF starts the ring.
IKICK    TANKN  TANKP  pulse(0 {12.1m*kick} 0.5n 0.1n 0.1n 0.9n 1)

.control
set num_threads=1
set tstep = 50p
save v(tankp) v(tankn) i(vtail) v(base) v(peak) v(clear) v(strobe) v(reset)

* ------------------------------------------------------------------------------
* Kick sized to the build-up
* ------------------------------------------------------------------------------

* A run whose tank swings above 10 mV after the ramp has started is repeated
* with the kick scaled to 8 mV there, so the pair stays linear while a weak
* corner still rings far above the solver's noise.
let kick_now = 0.15
let runs     = 0
let repeat   = 1
while repeat = 1
  alterparam kick = $&kick_now
  reset
  tran $tstep 830n 0 $tstep
  let vd = v(tankp) - v(tankn)
  let offset = 0
  meas tran offset avg vd from=380n to=420n
  let swing = vecmax(abs(vd - offset)*(time gt 40e-9)*(time lt 400e-9))
  let runs = runs + 1
  let repeat = 0
  if swing gt 10e-3 and runs lt 2
    let kick_now = kick_now*8e-3/swing
    let repeat = 1
  end
end

let measured = 1

* ------------------------------------------------------------------------------
* Ring frequency
* ------------------------------------------------------------------------------

let ring    = vd - offset
let cross_a = -1
let cross_b = -1
meas tran cross_a when ring=0 rise=1 td=2n
meas tran cross_b when ring=0 rise=13 td=2n
let omega = 1
if cross_a gt 0 and cross_b gt cross_a
  let omega = 6.283185307*12/(cross_b - cross_a)
else
  let measured = 0
end
let cycle  = 6.283185307/omega
let tank_c = 1/(omega^2*5e-9)
let square = vd^2 + (deriv(vd)/omega)^2

* ------------------------------------------------------------------------------
* Envelope and conductance
* ------------------------------------------------------------------------------

* E^2 = <vd^2 + (vd'/w)^2> - <vd>^2 over one cycle, which leaves out the
* tank's DC offset and its drift, every 2 ns from the QCLK edge
let points   = 150
let averages = vector(points)
let index = 0
while index lt points
  let from = 20e-9 + 2e-9*index
  let to   = from + cycle
  let offset = 0
  let mean   = 1e-30
  meas tran offset avg vd from=$&from to=$&to
  meas tran mean avg square from=$&from to=$&to
  let averages[index] = 0.5*ln(abs(mean - offset^2) + 1e-30)
  let index = index + 1
end

* G(t) from the centred slope of ln E, at 2k ns plus half a cycle
let conductance = vector(points)*0
let index = 1
while index lt points - 1
  let conductance[index] = -2*tank_c*(averages[index + 1] - averages[index - 1])/4e-9
  let index = index + 1
end
let shift = 1e9*cycle/2

* three-sample mean, for the searches only
let smooth = conductance*1
let index = 2
while index lt points - 2
  let smooth[index] = (conductance[index - 1] + conductance[index] + conductance[index + 1])/3
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Turnaround and crossings
* ------------------------------------------------------------------------------

* t1 and t2 bound the first stretch of negative G that lasts over 10 ns and
* over which ln E grows by more than 0.1. A shorter dip, or the step that
* the tank takes when the blocks switch off at the window's end, is passed
* over.
let first  = -1
let second = -1
let start  = -1
let index = 3
while index lt points - 2
  if smooth[index - 1] gt 0 and smooth[index] le 0
    let start = index - 1 + smooth[index - 1]/(smooth[index - 1] - smooth[index])
  end
  if start gt 0 and smooth[index - 1] lt 0 and smooth[index] ge 0
    let stop = index - 1 + smooth[index - 1]/(smooth[index - 1] - smooth[index])
    let growth = averages[floor(stop + 0.5)] - averages[floor(start + 0.5)]
    if first lt 0 and growth gt 0.1 and stop - start gt 5
      let first  = start
      let second = stop
    end
    let start = -1
  end
  let index = index + 1
end
if first lt 0
  let measured = 0
  let first  = 10
  let second = 20
end

* least G between them
let lowest = floor(first) + 1
let index = lowest
while index lt second
  if smooth[index] lt smooth[lowest]
    let lowest = index
  end
  let index = index + 1
end
if smooth[lowest] ge 0
  let measured = 0
end

* least G refined by a parabola through three points
let left   = smooth[lowest - 1]
let middle = smooth[lowest]
let right  = smooth[lowest + 1]
let bend   = left - 2*middle + right
let offcut = 0
if bend gt 0
  let offcut = 0.5*(left - right)/bend
end
if offcut gt 1 or offcut lt -1
  let offcut = 0
end
let turn  = lowest + offcut
let g_min = middle - 0.25*(left - right)*offcut

* an envelope near round-off at t1 is no ringing tank
if exp(averages[floor(first)]) lt 1e-7
  let measured = 0
end

* ------------------------------------------------------------------------------
* Slopes by least squares over 13 ns
* ------------------------------------------------------------------------------

* slopes holds dG/dt at t1 - sigma, t1 and t1 + sigma, and sigma comes from
* the slope at t1, so the fit is made twice. A window that would start before
* the edge leaves its figure failed.
let slopes  = vector(3)*0
let centres = vector(3)*0 + first
let span  = 3
let round = 0
let fitted = vector(3)*0 + 1
while round lt 2
  let point = 0
  while point lt 3
    let centre = floor(centres[point] + 0.5)
    if centre lt span + 1
      let centre = span + 1
      let fitted[point] = 0
    end
    if centre gt points - span - 2
      let centre = points - span - 2
      let fitted[point] = 0
    end
    let sum_x  = 0
    let sum_y  = 0
    let sum_xx = 0
    let sum_xy = 0
    let index = centre - span
    while index le centre + span
      let sum_x  = sum_x + index
      let sum_y  = sum_y + conductance[index]
      let sum_xx = sum_xx + index^2
      let sum_xy = sum_xy + index*conductance[index]
      let index = index + 1
    end
    let count = 2*span + 1
    let slopes[point] = (count*sum_xy - sum_x*sum_y)/(count*sum_xx - sum_x^2)/2e-9
    let point = point + 1
  end
  let sigma_steps = 1
  if slopes[1] lt 0
    let sigma_steps = sqrt(-2*tank_c/slopes[1])/2e-9
  else
    let measured = 0
  end
  let centres[0] = first - sigma_steps
  let centres[2] = first + sigma_steps
  let round = round + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* A- = 2C ln(E(t2)/E(t1)), ln E read between samples
let low_index  = floor(first)
let high_index = floor(second)
let log_first  = averages[low_index] + (first - low_index)*(averages[low_index + 1] - averages[low_index])
let log_second = averages[high_index] + (second - high_index)*(averages[high_index + 1] - averages[high_index])

* tank loss over 12 ns before the edge, with the tail at rest
let rest_to_a = 4e-9 + cycle
let rest_to_b = 16e-9 + cycle
let offset = 0
let rest_a = 1
meas tran offset avg vd from=4n to=$&rest_to_a
meas tran rest_a avg square from=4n to=$&rest_to_a
let power_a = abs(rest_a - offset^2) + 1e-30
let offset = 0
let rest_b = 1
meas tran offset avg vd from=16n to=$&rest_to_b
meas tran rest_b avg square from=16n to=$&rest_to_b
let power_b = abs(rest_b - offset^2) + 1e-30

let g_rest_ms    = -1e3*tank_c*ln(power_b/power_a)/12e-9
let t1_ns        = 2*first + shift
let turn_ns      = 2*turn + shift
let t2_ns        = 2*second + shift
let g_slope_ks   = -slopes[1]/1e3
let slope_before = slopes[0]/slopes[1]
let slope_after  = slopes[2]/slopes[1]
let g_peak_ms    = -1e3*g_min
let area_pf      = 1e12*2*tank_c*(log_second - log_first)
let tank_c_pf    = 1e12*tank_c
if fitted[1] = 0
  let measured = 0
end
if fitted[0] = 0
  let slope_before = -1
end
if fitted[2] = 0
  let slope_after = -1
end
if measured = 0
  let g_rest_ms    = -1
  let t1_ns        = -1
  let turn_ns      = -1
  let t2_ns        = -1
  let g_slope_ks   = -1
  let slope_before = -1
  let slope_after  = -1
  let g_peak_ms    = -1
  let area_pf      = -1
end

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------

let half = vdd/2
let base_rise = -1
let base_fall = -1
let peak_rise = -1
let peak_fall = -1
let strobe_rise = -1
let strobe_fall = -1
let reset_rise = -1
meas tran base_rise when v(base)=half rise=1 from=15n to=400n
meas tran base_fall when v(base)=half fall=1 from=15n to=400n
meas tran peak_rise when v(peak)=half rise=1 from=15n to=400n
meas tran peak_fall when v(peak)=half fall=1 from=15n to=400n
meas tran strobe_rise when v(strobe)=half rise=1 from=15n to=400n
meas tran strobe_fall when v(strobe)=half fall=1 from=15n to=400n
meas tran reset_rise when v(reset)=half rise=1 from=30n to=400n
let phases = 1
if base_rise lt 0 or base_fall lt base_rise or peak_rise lt base_fall or peak_fall lt peak_rise
  let phases = 0
end
if strobe_rise lt peak_fall or strobe_fall lt strobe_rise or reset_rise lt strobe_fall
  let phases = 0
end
let base_end_ns     = 1e9*(base_fall - 20e-9)
let peak_start_ns   = 1e9*(peak_rise - 20e-9)
let base_len_ns     = 1e9*(base_fall - base_rise)
let peak_len_ns     = 1e9*(peak_fall - peak_rise)
let strobe_ns       = 1e9*(strobe_fall - strobe_rise)
let strobe_delay_ns = 1e9*(strobe_rise - peak_fall)
let reset_delay_ns  = 1e9*(reset_rise - strobe_fall)
let length_pct      = 100*(peak_len_ns/base_len_ns - 1)
let t1_before_ns    = t1_ns - base_end_ns
if phases = 0 or measured = 0
  let t1_before_ns = -1
end
if phases = 0
  let base_end_ns     = -1
  let peak_start_ns   = -1
  let base_len_ns     = -1
  let peak_len_ns     = -1
  let strobe_ns       = -1
  let strobe_delay_ns = -1
  let reset_delay_ns  = -1
  let length_pct      = 1e3
end

* ------------------------------------------------------------------------------
* Tail at t1, first and second period
* ------------------------------------------------------------------------------

let at_first  = 20e-9 + 1e-9*t1_ns
let at_second = at_first + 400e-9
let iq_period1_ua = -1
let iq_period2_ua = -1
meas tran iq_period1_ua find i(vtail) at=$&at_first
meas tran iq_period2_ua find i(vtail) at=$&at_second
let iq_period1_ua = 1e6*iq_period1_ua
let iq_period2_ua = 1e6*iq_period2_ua
let iq_change_pct = 100*(iq_period2_ua/iq_period1_ua - 1)
if measured = 0
  let iq_period1_ua = -1
  let iq_period2_ua = -1
  let iq_change_pct = 1e3
end

echo "tank_c_pf = $&tank_c_pf"
echo "g_rest_ms = $&g_rest_ms"
echo "t1_ns = $&t1_ns"
echo "turn_ns = $&turn_ns"
echo "t2_ns = $&t2_ns"
echo "g_slope_ks = $&g_slope_ks"
echo "slope_before = $&slope_before"
echo "slope_after = $&slope_after"
echo "g_peak_ms = $&g_peak_ms"
echo "area_pf = $&area_pf"
echo "base_end_ns = $&base_end_ns"
echo "t1_before_ns = $&t1_before_ns"
echo "peak_start_ns = $&peak_start_ns"
echo "base_len_ns = $&base_len_ns"
echo "peak_len_ns = $&peak_len_ns"
echo "length_pct = $&length_pct"
echo "strobe_ns = $&strobe_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "reset_delay_ns = $&reset_delay_ns"
echo "iq_period1_ua = $&iq_period1_ua"
echo "iq_period2_ua = $&iq_period2_ua"
echo "iq_change_pct = $&iq_change_pct"
.endc

.end
