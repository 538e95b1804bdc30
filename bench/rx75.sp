gunquench reception at -75 dBm

* ==============================================================================
* rx75.sp    Errors at -75 dBm, clean and under supply ripple
* ==============================================================================

.include bench/receiver.spice

.control
set tstep = 50p
let rx_dbm         = -75
let rx_ripple      = 1
let rx_supply      = 0
let rx_compression = 1
.endc

.include bench/noise_port.spice
.include bench/search_trim.spice
.include bench/search_gain.spice
.include bench/reception.spice

.end
