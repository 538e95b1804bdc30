envdet threshold, held difference, ripple, first valid instant and current

* ==============================================================================
* envdet.sp    Detector and holds of envdet at one corner
* ==============================================================================

.include circuit/bias.spice
.include circuit/envdet.spice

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
* BASE and PEAK are the same pulse, 28 ns between the 50% points.
VRESET   RESETIN  0        pulse({vdd} 0 {start} 1n 1n 149n {period})
VBASE    BASEIN   0        pulse(0 {vdd} {start} 1n 1n {window} {period})
VCLEAR   CLEARIN  0        pulse(0 {vdd} {start + 29n} 1n 1n 69n {period})
VPEAK    PEAKIN   0        pulse(0 {vdd} {start + 100n} 1n 1n {window} {period})
RRESET   RESETIN  RESET    100
RBASE    BASEIN   BASE     100
RCLEAR   CLEARIN  CLEAR    100
RPEAK    PEAKIN   PEAK     100

* ------------------------------------------------------------------------------
* Block and slicer gates
* ------------------------------------------------------------------------------

XDUT     TANKP TANKN BASE PEAK CLEAR RESET BASEP BASEN PEAKP PEAKN IBIAS PB
+        VDDBLOCK 0 envdet
CBASEP   BASEP    0        30f
CBASEN   BASEN    0        30f
CPEAKP   PEAKP    0        30f
CPEAKN   PEAKN    0        30f

* Held difference and baseline quantity as the slicer sums them
BHELD    HELD     0        V=v(PEAKP) - v(PEAKN) - v(BASEP) + v(BASEN)
BQUIET   QUIET    0        V=v(BASEP) - v(BASEN)

.control
set num_threads=1

setplot const
let periods   = 12
let phases    = 2
let limit     = 20e-3
let figure    = vector(12)*0
let amplitude = vector(8)*0
let held      = vector(8)*0

* ------------------------------------------------------------------------------
* No RF, ripple off and on
* ------------------------------------------------------------------------------

* The held difference is read 140 ns into every period, after PEAK ends and
* before RESET. A period is 7.6 ripple periods, so the windows step by 0.6 of
* a ripple period from one period to the next and 12 periods visit 5 phases.
* The second ripple run is delayed by a tenth of a ripple period, which makes
* 10 phases 36 degrees apart.
let run = 0
while run le phases
  if run = 0
    alterparam ripple = 0
    alterparam phase = 0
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
  let k = 0
  while k lt const.periods
    let sample = v(held)[floor((100n + k*400n + 140n)/step + 0.5)]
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

    let at     = floor((100n + 11*400n + 140n)/step + 0.5)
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
* Threshold
* ------------------------------------------------------------------------------

* One period with a build-up of a given crest, read 140 ns into the period.
* Trials 0 and 1 are 4 and 8 mV, trials 2 and 3 are secant steps on the
* square root of the held difference, which is near linear in the crest, and
* trials 4 and 5 bracket the estimate by 8% for the threshold and the slope.
alterparam ripple = 0
alterparam phase = 0
let amplitude[0] = 4e-3
let amplitude[1] = 8e-3
let trial = 0
while trial lt 6
  let crest_v = amplitude[trial]
  alterparam peak = $&crest_v
  reset
  save held
  tran 25p 245n 0 25p
  linearize held
  let const.held[trial] = v(held)[floor(240n/(time[1] - time[0]) + 0.5)]
  setplot const
  if trial ge 1 and trial lt 4
    let rooth = sqrt(abs(held[trial]))
    let rootl = sqrt(abs(held[trial - 1]))
    let next  = 2*amplitude[trial]
    if rooth gt rootl
      let next = amplitude[trial] + (sqrt(limit) - rooth)*(amplitude[trial] - amplitude[trial - 1])/(rooth - rootl)
    end
    let next = min(max(next, 1e-3), 40e-3)
    if trial lt 3
      let amplitude[trial + 1] = next
    else
      let amplitude[4] = 0.92*next
      let amplitude[5] = 1.08*next
    end
  end
  let trial = trial + 1
end

let rooth = sqrt(abs(held[5]))
let rootl = sqrt(abs(held[4]))
let figure[3] = amplitude[4] + (sqrt(limit) - rootl)*(amplitude[5] - amplitude[4])/(rooth - rootl)
let figure[8] = (held[5] - held[4])/(amplitude[5] - amplitude[4])

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let threshold_tank_mv     = figure[3]*1e3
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

echo "threshold_tank_mv = $&threshold_tank_mv"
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
