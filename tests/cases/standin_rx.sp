stand-in reception for the bench scripts

* ==============================================================================
* standin_rx.sp    Bench scripts against the behavioural stand-in
* ==============================================================================

.option seed=1
.param vdd = 1.2
.include tests/cases/standin_receiver.spice
.include bench/receiver.spice

.control
set tstep = 50p
let rx_dbm         = -75
let rx_ripple      = 1
let rx_supply      = 1
let rx_compression = 0
.endc

.include bench/noise_port.spice
.include bench/search_trim.spice
.include bench/search_gain.spice
.include bench/reception.spice

.end
