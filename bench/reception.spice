* ==============================================================================
* reception.spice    Twelve OOK decisions with noise, error count
* ==============================================================================

* The deck sets rx_dbm, rx_ripple (a second run with supply ripple), rx_supply
* (average supply current) and rx_compression (envelope against a small-signal
* build-up) before this script runs, and search.spice sets TRIM and GAIN. Period 0 settles; periods 1 to 12 decide.
* The expected bit is the OOK envelope at the period's crossing, 35 ns after
* its QCLK edge, and DOUT is read 385 ns after the edge.

.control
set num_threads=1

setplot const
let runs           = 1 + rx_ripple
let run            = 0
let peaks          = vector(26)
let error_runs     = vector(2)
let measured       = 1
let envelope_peaks = vector(2)
let level          = 0


* ------------------------------------------------------------------------------
* Threshold against the noise
* ------------------------------------------------------------------------------

* The calibration tone's peak over the noise sigma in the window's noise
* bandwidth, taken at its typical 11.5 MHz (20 kS/s)
let floor_dbm       = -174 + 10*log10(11.5e6) + nf_db
let threshold_sigma = sqrt(2*10^((cal_dbm - floor_dbm)/10))
echo "threshold_sigma = $&threshold_sigma"

* ------------------------------------------------------------------------------
* Peak envelope and its compression against a build-up 20 dB smaller
* ------------------------------------------------------------------------------

if rx_compression = 1
  alterparam noise = 0
  alterparam ook   = 0
  alterparam kick  = 0
  while level lt 2
    let tone = rx_dbm - 20*level
    alterparam dbm = $&tone
    reset
    tran $tstep 300n 0 $tstep
    let vd = v(tankp) - v(tankn)
    let peak = -1
    meas tran peak max vd from=20n to=300n
    if peak le 0
      let measured = 0
      let peak = 1
    end
    let envelope_peaks[level] = peak
    let level = level + 1
  end
  let envelope_mv = 1000*envelope_peaks[0]
  let compression_db = 20*log10(10*envelope_peaks[1]/envelope_peaks[0])
  echo "envelope_mv = $&envelope_mv"
  echo "compression_db = $&compression_db"
end

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------

alterparam dbm   = $&rx_dbm
alterparam ook   = 1
alterparam noise = 1
alterparam kick  = 0

while run lt runs
  alterparam ripple = $&run
  reset
  tran $tstep 5.22u 0 $tstep
  let vd = v(tankp) - v(tankn)
  let errors = 0
  let period = 1
  while period le 12
    let start    = 20e-9 + 400e-9*period
    let crossing = start + 35e-9
    let read     = start + 385e-9
    let stop     = start + 400e-9
    let sent     = -1
    let received = -1
    let rail     = -1
    let peak     = -1
    meas tran sent find v(envelope) at=$&crossing
    meas tran received find v(dout) at=$&read
    meas tran rail find v(vdd) at=$&read
    meas tran peak max vd from=$&start to=$&stop
    if sent lt -0.5 or received lt -0.5 or rail lt 0 or peak lt 0
      let measured = 0
    end
    let bit_sent     = floor(sent + 0.5)
    let bit_received = floor(received/rail + 0.5)
    if bit_sent ne bit_received
      let errors = errors + 1
    end
    let peaks[13*run + period] = peak*bit_sent
    let peak_mv = 1000*peak
    echo "period $&period run $&run sent $&bit_sent received $&bit_received peak_mv $&peak_mv"
    let period = period + 1
  end
  let error_runs[run] = errors
  if run = 0 and rx_supply = 1
    let supply = 1
    meas tran supply avg i(vsupply) from=420n to=5.22u
    let supply_ma = -1000*supply
    if search_ok = 0
      let supply_ma = 99
    end
    echo "supply_ma = $&supply_ma"
  end
  let run = run + 1
end

* a failed search or reading is a failed figure, never a pass
if measured = 0 or search_ok = 0
  let error_runs[0] = 99
  let error_runs[1] = 99
end
let clean_errors = error_runs[0]
echo "errors = $&clean_errors"

* ripple moves the on-channel envelope by the worst ratio of the two runs
if rx_ripple = 1
  let ripple_errors = error_runs[1]
  echo "ripple_errors = $&ripple_errors"
  let shift = 0
  let period = 1
  while period le 12
    if peaks[period] gt 0 and peaks[13 + period] gt 0
      let ratio = abs(20*log10(peaks[13 + period]/peaks[period]))
      if ratio gt shift
        let shift = ratio
      end
    end
    let period = period + 1
  end
  if measured = 0 or search_ok = 0
    let shift = 99
  end
  echo "ripple_shift_db = $&shift"
end
.endc
