gunquench reception at -75 dBm with zero ripple

* ==============================================================================
* rx75_ripple_zero.sp    rx75 whose second run has no ripple
* ==============================================================================

* The second run of rx75 repeats the first with the ripple source at 0 mV, so
* the two runs see the same noise and must agree: ripple_shift_db reads 0.0 and
* ripple_errors equals errors.

.include bench/receiver.spice
.param ripple_mv = 0

.control
set tstep = 50p
let rx_dbm         = -75
let rx_ripple      = 1
let rx_supply      = 0
let rx_compression = 0
.endc

.include bench/search_trim.spice
.include bench/search_gain.spice
.include bench/reception.spice

.end
