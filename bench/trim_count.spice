* ==============================================================================
* trim_count.spice    Counted run in test mode from rest
* ==============================================================================

* TEST steps high at test_at with no tank kick and the port noise on, so the
* oscillator starts from noise. This transient must be the only analysis of
* its ngspice process, because the counter's Icarus image under d_cosim works
* only in the first one.

.control
set num_threads=1
tran $tstep 2.83u 0 $tstep

let vd = v(tankp) - v(tankn)
let va = abs(vd)
let measured = 1

* ------------------------------------------------------------------------------
* Frequency over the gate, 1800 cycles
* ------------------------------------------------------------------------------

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

* ------------------------------------------------------------------------------
* Counter reading once DONE is up
* ------------------------------------------------------------------------------

* DIVOUT is half the tank frequency, so 2.000 us of gate counts f x 1 us
let low_bits  = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5)
let high_bits = 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10)
let count = low_bits + high_bits
let done_at = -1
let reading = -1
meas tran done_at when v(done)=0.5 rise=1
if done_at gt 0
  let read_at = done_at + 1n
  meas tran reading find count at=$&read_at
end
if done_at lt 0 or reading lt 0
  let measured = 0
end
let expected = frequency*1e-6
let count_error = abs(reading - expected)

* ------------------------------------------------------------------------------
* Start-up: tank within 10% of its final amplitude, and the fourth DIVOUT edge
* ------------------------------------------------------------------------------

let final = -1
let rail = -1
let entered = -1
let grown = -1
let divided = -1
meas tran final max va from=2.6u to=2.8u
meas tran rail find v(vdd) at=2.8u
let level = 0.9*final
let half_rail = rail/2
meas tran entered when v(test)=$&half_rail rise=1
meas tran grown when va=$&level rise=1 td=$&entered
meas tran divided when v(divout)=$&half_rail rise=4 td=$&entered
* a tank under 1 mV at the end has not started, whatever its crossings say
if final lt 1e-3 or entered lt 0 or grown lt 0 or divided lt 0
  let measured = 0
end
let startup = grown
if divided gt grown
  let startup = divided
end
let startup_ns = 1e9*(startup - entered)

* ------------------------------------------------------------------------------
* Leakage: the port voltage at the oscillator frequency by quadrature sums
* ------------------------------------------------------------------------------

let in_phase   = v(port)*cos(6.283185307*frequency*time)
let quadrature = v(port)*sin(6.283185307*frequency*time)
let sum_i = 0
let sum_q = 0
meas tran sum_i integ in_phase from=1u to=2.8u
meas tran sum_q integ quadrature from=1u to=2.8u
let amplitude = 2*sqrt(sum_i^2 + sum_q^2)/1.8e-6
let leak_dbm = 10*log10(amplitude^2/(2*50)/1e-3)

* a failed reading is a failed figure, never a pass
if measured = 0
  let count_error = 99
  let startup_ns  = 9999
  let leak_dbm    = 99
end
let gate_freq_mhz = frequency/1e6
echo "gate_freq_mhz = $&gate_freq_mhz"
echo "count = $&reading"
echo "count_error = $&count_error"
echo "startup_ns = $&startup_ns"
echo "leak_dbm = $&leak_dbm"
.endc
