gunquench trim and test mode

* ==============================================================================
* trim.sp    Trim search, counter under co-simulation, start-up, leakage
* ==============================================================================

* After the search, TEST steps high at 20 ns with no tank kick and the port
* noise on, so the oscillator starts from noise. The counter (Icarus under
* d_cosim) gates DIVOUT over five QCLK periods from the edge at 420 ns.

.include bench/receiver.spice

* ------------------------------------------------------------------------------
* Counter
* ------------------------------------------------------------------------------

VRESETN  RESETN 0 pwl(0 {vdd} 5n {vdd} 6n 0 10n 0 11n {vdd})
VSTART   START  0 pwl(0 0 300n 0 301n {vdd} 500n {vdd} 501n 0)

.model to_logic adc_bridge(in_low=0.5 in_high=0.6 rise_delay=1p fall_delay=1p)
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/gq_counter.vvp"]
.model to_level dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

ALOGIC   [DIVOUT QCLK RESETN START] [LDIV LQCLK LRESETN LSTART] to_logic
ACOUNTER [LDIV LQCLK LRESETN LSTART]
+        [L10 L9 L8 L7 L6 L5 L4 L3 L2 L1 L0 LDONE] counter
ALEVEL   [L10 L9 L8 L7 L6 L5 L4 L3 L2 L1 L0 LDONE]
+        [C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 DONE] to_level

.control
set tstep = 25p
.endc

.include bench/search_trim.spice

.control

* ------------------------------------------------------------------------------
* Test mode from rest
* ------------------------------------------------------------------------------

alterparam test    = 1
alterparam stepped = 1
alterparam test_at = 20n
alterparam kick    = 0
alterparam noise   = 1
alterparam dbm     = -200
alterparam ook     = 0
reset
tran $tstep 2.9u 0 $tstep

let vd = v(tankp) - v(tankn)
let va = abs(vd)
let measured = 1

* frequency over the counter's gate, 1800 cycles
let cross_a = -1
let cross_b = -1
meas tran cross_a when vd=0 rise=10 td=420n
meas tran cross_b when vd=0 rise=1810 td=420n
let frequency = 1
if cross_a gt 0 and cross_b gt cross_a
  let frequency = 1800/(cross_b - cross_a)
else
  let measured = 0
end

* counter reading, DIVOUT is half the tank frequency over 2.000 us
let low_bits  = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5)
let high_bits = 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10)
let count = low_bits + high_bits
let reading = -1
let done = -1
meas tran reading find count at=2.88u
meas tran done find v(done) at=2.88u
if reading lt 0 or done lt 0.5
  let measured = 0
end
let expected = frequency*1e-6
let count_error = abs(reading - expected)

* start-up: tank within 10% of its final amplitude, and the fourth DIVOUT edge
let final = -1
meas tran final max va from=2.7u to=2.9u
let level = 0.9*final
let grown = -1
let divided = -1
let rail = -1
meas tran rail find v(vdd) at=2.8u
let half_rail = rail/2
meas tran grown when va=$&level rise=1 td=20n
meas tran divided when v(divout)=$&half_rail rise=4 td=20n
if final lt 0 or grown lt 0 or divided lt 0
  let measured = 0
end
let startup = grown
if divided gt grown
  let startup = divided
end
let startup_ns = 1e9*(startup - 20e-9)

* leakage: the port voltage at the oscillator frequency, by quadrature sums
let in_phase   = v(port)*cos(6.283185307*frequency*time)
let quadrature = v(port)*sin(6.283185307*frequency*time)
let sum_i = 0
let sum_q = 0
meas tran sum_i integ in_phase from=1u to=2.8u
meas tran sum_q integ quadrature from=1u to=2.8u
let amplitude = 2*sqrt(sum_i^2 + sum_q^2)/1.8e-6
let leak_dbm = 10*log10(amplitude^2/(2*50)/1e-3)

let freq_error_pct = 100*abs(frequency - 915e6)/915e6
if measured = 0 or search_ok = 0
  let freq_error_pct = 99
  let count_error = 99
  let startup_ns = 9999
end
let frequency_mhz = frequency/1e6
echo "free_freq_mhz = $&frequency_mhz"
echo "count = $&reading"
echo "freq_error_pct = $&freq_error_pct"
echo "count_error = $&count_error"
echo "startup_ns = $&startup_ns"
echo "leak_dbm = $&leak_dbm"
.endc

.end
