gunquench reception at -82 dBm

* ==============================================================================
* rx82.sp    Errors at -82 dBm and supply current
* ==============================================================================

.include bench/receiver.spice

.control
set tstep = 50p
let rx_dbm         = -82
let rx_ripple      = 0
let rx_supply      = 1
let rx_compression = 1
.endc

.include bench/noise_port.spice
.include bench/search_trim.spice
.include bench/search_gain.spice
.include bench/reception.spice

.end
