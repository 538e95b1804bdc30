envdet threshold, held difference, ripple, first valid instant and current

* ==============================================================================
* envdet.sp    Detector and holds of envdet at one corner
* ==============================================================================

.include circuit/bias.spice
.include circuit/envdet.spice
.include circuit/slicer.spice

.param peak   = 0
.param ripple = 0
.param phase  = 0
.param fc     = 915e6
.param start  = 100n
.param period = 400n
.param crest  = 100n
.param spread = 25n
.param window = 27n
.param cycle  = {1/19e6}

* ------------------------------------------------------------------------------
* Supply with 50 mV p-p square ripple at 19 MHz
* ------------------------------------------------------------------------------

VSUPPLY  RAIL     0        {vdd - 0.025*ripple}
VRIPPLE  VDD      RAIL     pulse(0 {0.05*ripple} {phase} 1n 1n {cycle/2 - 1n} {cycle})
VMETER   VDD      VDDBLOCK 0
BBIAS    0        IBIAS    I={10u*(temper+273.15)/300.15}
XBIAS    IBIAS    PB       VDD 0 bias

* ------------------------------------------------------------------------------
* Tank drive, 100 ohm a side about VDD
* ------------------------------------------------------------------------------

* ENVELOPE is the differential peak: 1% of the crest, and a Gaussian
* build-up that reaches the crest 100 ns into each period.
BENV     ENVELOPE 0        V={peak*(0.01 + 0.99*exp(-0.5*pow((time - start
+                            - period*floor((time - start)/period) - crest)/spread, 2)))}
BSIDEP   SOURCEP  0        V=v(VDD) + 0.5*v(ENVELOPE)*sin(2*pi*fc*time)
BSIDEN   SOURCEN  0        V=v(VDD) - 0.5*v(ENVELOPE)*sin(2*pi*fc*time)
RTANKP   SOURCEP  TANKP    100
RTANKN   SOURCEN  TANKN    100

* ------------------------------------------------------------------------------
* Phases, 1 ns edges through 100 ohm
* ------------------------------------------------------------------------------

* Periods start at 100 ns + k 400 ns. RESET is high at the operating point.
* BASE and PEAK are the same pulse, 28 ns between the 50% points. STROBE
* follows PEAK by 2 ns for 15 ns, as the quench makes it.
VRESET   RESETIN  0        pulse({vdd} 0 {start} 1n 1n 149n {period})
VBASE    BASEIN   0        pulse(0 {vdd} {start} 1n 1n {window} {period})
VCLEAR   CLEARIN  0        pulse(0 {vdd} {start + 29n} 1n 1n 69n {period})
VPEAK    PEAKIN   0        pulse(0 {vdd} {start + 100n} 1n 1n {window} {period})
VSTROBE  STROBEIN 0        pulse(0 {vdd} {start + 130n} 1n 1n 14n {period})
RRESET   RESETIN  RESET    100
RBASE    BASEIN   BASE     100
RCLEAR   CLEARIN  CLEAR    100
RPEAK    PEAKIN   PEAK     100
RSTROBE  STROBEIN STROBE   100

* ------------------------------------------------------------------------------
* Block and slicer
* ------------------------------------------------------------------------------

* The slicer's own trip point at the corner sets the threshold, so it sits on
* the holds and draws from VDD outside the meter.
XDUT     TANKP TANKN BASE PEAK CLEAR RESET BASEP BASEN PEAKP PEAKN IBIAS PB
+        VDDBLOCK 0 envdet
XSLICER  PEAKP PEAKN BASEP BASEN STROBE DOUT PB VDD 0 slicer
CDOUT    DOUT     0        20f
.ic v(xslicer.heldb)={vdd} v(xslicer.held)=0

* Held difference and baseline quantity as the slicer sums them
BHELD    HELD     0        V=v(PEAKP) - v(PEAKN) - v(BASEP) + v(BASEN)
BQUIET   QUIET    0        V=v(BASEP) - v(BASEN)

.control
set num_threads=1

setplot const
let periods   = 12
let phases    = 2
let limit     = 20e-3
let measured  = 1
let verdict   = -1
let figure    = vector(12)*0
let amplitude = vector(8)*0
let held      = vector(8)*0

* ------------------------------------------------------------------------------
* Threshold
* ------------------------------------------------------------------------------

* One period with a build-up of a given crest. DOUT starts low and is read
* after the strobe, and a bisection on the crest finds the slicer's trip.
alterparam ripple = 0
alterparam phase = 0
let low  = 1e-3
let high = 16e-3
let step = 0
while step lt 9
  let crest_v = (low + high)/2
  alterparam peak = $&crest_v
  reset
  save dout
  tran 25p 250n 0 25p
  let decision = -1
  meas tran decision find v(dout) at=248n
  let const.verdict = decision
  setplot const
  if verdict lt -0.5
    let measured = 0
  end
  if verdict gt 0.5
    let high = crest_v
  else
    let low = crest_v
  end
  let step = step + 1
end
let figure[3] = (low + high)/2
if figure[3] lt 1.1e-3 or figure[3] gt 15.9e-3
  let measured = 0
end

* Two crests 8% either side give the slope of the held difference, and its
* value at the trip is the slicer threshold at the holds. Both are read just
* after PEAK ends, ahead of the strobe kick.
let amplitude[0] = 0.92*figure[3]
let amplitude[1] = 1.08*figure[3]
let trial = 0
while trial lt 2
  let crest_v = amplitude[trial]
  alterparam peak = $&crest_v
  reset
  save held
  tran 25p 235n 0 25p
  linearize held
  let const.held[trial] = v(held)[floor(229.5n/(time[1] - time[0]) + 0.5)]
  setplot const
  let trial = trial + 1
end
let figure[8] = (held[1] - held[0])/(amplitude[1] - amplitude[0])
let figure[10] = (held[0] + held[1])/2
if measured = 1 and figure[10] gt 1e-3
  let limit = figure[10]
end

* ------------------------------------------------------------------------------
* No RF, ripple off and on
* ------------------------------------------------------------------------------

* The held difference is read 129.5 ns into every period, after PEAK ends and
* before the strobe. A period is 7.6 ripple periods, so the windows step by 0.6
* of a ripple period from one period to the next and 12 periods visit 5 phases.
* The second ripple run is delayed by a tenth of a ripple period, which makes
* 10 phases 36 degrees apart. The first period is skipped, because its strobe
* is the first after power-up and makes no decision, and its phase comes back
* in periods 5 and 10.
let run = 0
while run le phases
  if run = 0
    alterparam ripple = 0
    alterparam phase = 0
    alterparam peak = 0
  else
    let delay = (run - 1)/19e6/10
    alterparam ripple = 1
    alterparam phase = $&delay
  end
  reset
  save held quiet basep basen peakp peakn vmeter#branch
  save @n.xdut.xm3.nsg13_lv_nmos[ids] @n.xdut.xm10.nsg13_lv_nmos[ids]
  tran 0.1n 4.9u 0 0.5n
  if run = 0
    let tails = @n.xdut.xm3.nsg13_lv_nmos[ids] + @n.xdut.xm10.nsg13_lv_nmos[ids]
    let const.figure[4] = mean(tails)
  end
  linearize held quiet basep basen peakp peakn vmeter#branch
  let step  = time[1] - time[0]
  let worst = 0
  let k = 1
  while k lt const.periods
    let sample = v(held)[floor((100n + k*400n + 129.5n)/step + 0.5)]
    if abs(sample) gt worst
      let worst = abs(sample)
    end
    let k = k + 1
  end
  if run = 0
    let const.figure[0] = worst

    * baseline quantity within 10% of the threshold of its held value,
    * scanned back from the end of BASE in the last period
    let last  = floor((100n + 11*400n)/step + 0.5)
    let index = floor((100n + 11*400n + 30n)/step + 0.5)
    let final = v(quiet)[index]
    while index gt last
      if abs(v(quiet)[index - 1] - final) gt 0.1*const.limit
        break
      end
      let index = index - 1
    end
    let const.figure[2] = (index - last)*step

    * the same for BASEP alone, which creeps as UT ln(t)
    let index = floor((100n + 11*400n + 30n)/step + 0.5)
    let final = v(basep)[index]
    while index gt last
      if abs(v(basep)[index - 1] - final) gt 0.1*const.limit
        break
      end
      let index = index - 1
    end
    let const.figure[9] = (index - last)*step

    let at     = floor((100n + 11*400n + 129.5n)/step + 0.5)
    let levels = vector(4)
    let levels[0] = v(basep)[at]
    let levels[1] = v(basen)[at]
    let levels[2] = v(peakp)[at]
    let levels[3] = v(peakn)[at]
    let const.figure[6] = vecmin(levels)
    let const.figure[7] = vecmax(levels)

    let drawn = vmeter#branch[floor(500n/step), length(vmeter#branch) - 1]
    let const.figure[5] = mean(drawn)
  else
    if worst gt const.figure[1]
      let const.figure[1] = worst
    end
  end
  setplot const
  let run = run + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let threshold_tank_mv     = figure[3]*1e3
let threshold_hold_mv     = limit*1e3
let gain_mv_per_mv        = figure[8]
let held_diff_mv          = figure[0]*1e3
let held_diff_ripple_mv   = figure[1]*1e3
let held_diff_pct         = max(figure[0], figure[1])/limit*100
let first_valid_ns        = figure[2]*1e9
let first_valid_margin_ns = 35 - first_valid_ns
let offset_tank_mv        = figure[0]/figure[8]*1e3
let rf_stage_ma           = figure[4]*1e3
let supply_ma             = figure[5]*1e3
let hold_min_v            = figure[6]
let hold_max_v            = figure[7]
let first_valid_hold_ns   = figure[9]*1e9
if measured = 0
  let threshold_tank_mv = 99
  let held_diff_pct     = 99
  let offset_tank_mv    = 99
end

echo "threshold_tank_mv = $&threshold_tank_mv"
echo "threshold_hold_mv = $&threshold_hold_mv"
echo "gain_mv_per_mv = $&gain_mv_per_mv"
echo "held_diff_mv = $&held_diff_mv"
echo "held_diff_ripple_mv = $&held_diff_ripple_mv"
echo "held_diff_pct = $&held_diff_pct"
echo "first_valid_ns = $&first_valid_ns"
echo "first_valid_margin_ns = $&first_valid_margin_ns"
echo "first_valid_hold_ns = $&first_valid_hold_ns"
echo "offset_tank_mv = $&offset_tank_mv"
echo "rf_stage_ma = $&rf_stage_ma"
echo "supply_ma = $&supply_ma"
echo "hold_min_v = $&hold_min_v"
echo "hold_max_v = $&hold_max_v"
.endc

.end
