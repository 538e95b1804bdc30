gunquench selectivity at 20 MHz offset

* ==============================================================================
* select.sp    Peak envelope on channel and 20 MHz off channel
* ==============================================================================

* Tones at -75 dBm from 50 ohm, noise off, three periods each. The reference
* tone is 915.0 MHz, not the tank's own frequency, so trim error counts too.

.include bench/receiver.spice

.control
set tstep = 50p
let rx_dbm = -75
.endc

.include bench/search_trim.spice
.include bench/search_gain.spice

.control

* ------------------------------------------------------------------------------
* Receive-mode frequency against the test-mode one
* ------------------------------------------------------------------------------

setplot const
let receive_freq = 1
let peaks        = vector(3)
let tone         = 0
let measured     = 1

* A kick at the QCLK edge with RF off leaves a free ring through the first
* crossing to count. Before the edge the tank decays on the core's whole G0,
* and a kick at power-up gave no count at tt.
alterparam dbm     = -200
alterparam ook     = 0
alterparam noise   = 0
alterparam kick    = 0.1
alterparam kick_at = 20n
reset
tran $tstep 260n 0 $tstep
let vd = v(tankp) - v(tankn)
let cross_a = -1
let cross_b = -1
meas tran cross_a when vd=0 rise=1 td=30n
meas tran cross_b when vd=0 rise=61 td=30n
if cross_a gt 0 and cross_b gt cross_a
  let receive_freq = 60/(cross_b - cross_a)
end
if receive_freq = 1
  let measured = 0
end
let offset_pct  = 100*(receive_freq - trim_freq)/trim_freq
let receive_pct = 100*(receive_freq - 915e6)/915e6
let receive_mhz = receive_freq/1e6
if measured = 0 or search_ok = 0
  let receive_pct = 99
end
echo "receive_freq_mhz = $&receive_mhz"
echo "receive_error_pct = $&receive_pct"
echo "test_to_receive_pct = $&offset_pct"

* ------------------------------------------------------------------------------
* On and off channel
* ------------------------------------------------------------------------------

alterparam kick    = 0
alterparam kick_at = 0.5n
alterparam dbm     = $&rx_dbm
foreach offset 0 -20e6 20e6
  let frequency = 915e6 + $offset
  alterparam fin = $&frequency
  reset
  tran $tstep 1.22u 0 $tstep
  let vd = v(tankp) - v(tankn)
  let peak = -1
  meas tran peak max vd from=820n to=1.22u
  if peak le 0
    let measured = 0
    let peak = 1
  end
  let peaks[tone] = peak
  let tone = tone + 1
end

let low_db  = 20*log10(peaks[0]/peaks[1])
let high_db = 20*log10(peaks[0]/peaks[2])
let rejection = low_db
if high_db lt low_db
  let rejection = high_db
end
if measured = 0 or search_ok = 0
  let rejection = -99
end
let on_channel_mv = 1000*peaks[0]
echo "on_channel_mv = $&on_channel_mv"
echo "rejection_low_db = $&low_db"
echo "rejection_high_db = $&high_db"
echo "rejection_db = $&rejection"
.endc

.end
