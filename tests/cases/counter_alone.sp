counter alone under co-simulation

* ==============================================================================
* counter_alone.sp    gq_counter on a square DIVOUT of known frequency
* ==============================================================================

* DIVOUT at fdiv for a 2.000 us gate must count 2 us x fdiv.

.param vdd  = 1.2
.param fdiv = 457.5e6

VDIVOUT DIVOUT 0 pulse(0 {vdd} 3n 20p 20p {0.5/fdiv-20p} {1/fdiv})
VQCLK   QCLK   0 pulse(0 {vdd} 20n 1n 1n 199n 400n)

.include bench/counter.spice

.control
set num_threads=1
tran 50p 2.83u
let low_bits  = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5)
let high_bits = 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10)
let count = low_bits + high_bits
let done_at = -1
let reading = -1
meas tran done_at when v(done)=0.5 rise=1
meas tran reading find count at=2.825u
let done_us = 1e6*done_at
echo "done_us = $&done_us"
echo "count = $&reading"
.endc

.end
