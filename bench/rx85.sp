gunquench reception at -85 dBm

* ==============================================================================
* rx85.sp    Errors at -85 dBm
* ==============================================================================

.include bench/receiver.spice

.control
set tstep = 50p
let rx_dbm         = -85
let rx_ripple      = 0
let rx_supply      = 0
let rx_compression = 0
.endc

.include bench/noise_port.spice
.include bench/search_trim.spice
.include bench/search_gain.spice
.include bench/reception.spice

.end
