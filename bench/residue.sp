gunquench quench residue

* ==============================================================================
* residue.sp    Tank left at the next ramp start after a large build-up
* ==============================================================================

* GAIN 63, the top code, and a -50 dBm tone during the first period only,
* then RF and noise off. TRIM comes from the test-mode search, because at
* TRIM 16 the ss corners are tuned some 5% away and the tone built up only
* 2 mV there.

.include bench/receiver.spice

.control
set tstep = 50p
.endc

.include bench/search_trim.spice

.control
alterparam test     = 0
alterparam kick     = 0
alterparam gain     = 63
alterparam dbm      = -50
alterparam ook      = 1
alterparam ook_at   = 0
alterparam ook_on   = 300n
alterparam ook_rate = 10u
alterparam noise    = 0
reset
tran $tstep 425n 0 $tstep

* half the peak-to-peak swing, so the tank's DC offset does not count
let vd = v(tankp) - v(tankn)
let build_high = 0
let build_low  = 0
let left_high  = 0
let left_low   = 0
meas tran build_high max vd from=100n to=300n
meas tran build_low min vd from=100n to=300n
meas tran left_high max vd from=410n to=420n
meas tran left_low min vd from=410n to=420n
let build_mv = 1000*(build_high - build_low)/2
let tank_uv  = 1e6*(left_high - left_low)/2
* a build-up under 5 mV tests nothing, so it fails the figure
if build_mv lt 5 or left_high lt left_low or search_ok = 0
  let tank_uv = 1e9
end
echo "build_mv = $&build_mv"
echo "tank_uv = $&tank_uv"
.endc

.end
