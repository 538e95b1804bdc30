gunquench slicer threshold and hysteresis

* ==============================================================================
* slicer.sp    Trip point of the slicer with DOUT low and high
* ==============================================================================

* PEAKN and both baseline inputs sit at a hold level and PEAKP steps above
* it. Each trial runs two strobes: the first, with PEAKP 60 mV below or above
* PEAKN, sets DOUT low or high, and the second, at the trial difference, is
* read. A bisection finds the trip point from either state.

.include circuit/bias.spice
.include circuit/slicer.spice

.param level    = 0.3
.param preset   = -0.06
.param trial_mv = 0

VSUPPLY  VDD     0       {vdd}
BBIAS    0       IBIAS   I={10u*(temper+273.15)/300.15}
XBIAS    IBIAS   PB      VDD 0 bias

* the first strobe sees the preset, the second the trial
VHOLD    HOLD    0       {level}
VPEAKP   PEAKP   0       pwl(0 {level+preset} 60n {level+preset} 61n {level+trial_mv*1e-3})
VSTROBE  STROBE  0       pulse(0 {vdd} 30n 1n 1n 20n 60n)
RSTROBE  STROBE  STROBEIN 50
XDUT     PEAKP   HOLD    HOLD    HOLD    STROBEIN DOUT PB VDD 0 slicer
CDOUT    DOUT    0       20f

.control
set num_threads=1

setplot const
let trips    = vector(2)
let state    = 0
let measured = 1

while state lt 2
  let preset = -0.06 + 0.12*state
  alterparam preset = $&preset
  let low  = -40
  let high = 60
  let step = 0
  while step lt 10
    let middle = (low + high)/2
    alterparam trial_mv = $&middle
    reset
    tran 50p 120n 0 50p
    let decision = -1
    let before   = -1
    meas tran before find v(dout) at=85n
    meas tran decision find v(dout) at=115n
    if decision lt -0.5 or before lt -0.5
      let measured = 0
    end
    if abs(before - vdd*state) gt vdd/4
      let measured = 0
    end
    if decision gt vdd/2
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trips[state] = (low + high)/2
  let state = state + 1
end

let threshold_mv  = trips[0]
let threshold_high_mv = trips[1]
let hysteresis_mv = trips[0] - trips[1]
let hysteresis_pct = 100*hysteresis_mv/threshold_mv
if measured = 0
  let threshold_mv   = -99
  let hysteresis_pct = 99
end
echo "threshold_mv = $&threshold_mv"
echo "threshold_high_mv = $&threshold_high_mv"
echo "hysteresis_pct = $&hysteresis_pct"
.endc

.end
