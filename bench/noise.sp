gunquench front-end noise at the zero crossing

* ==============================================================================
* noise.sp    Noise figure with the pair at its zero crossing
* ==============================================================================

* Source 50 ohm (noiseless here, so .noise refers only the receiver's own noise
* to the port), L-match and coil of Q 20, envdet and divider as loads. The tail
* current is searched until the tank's net conductance at resonance is zero.

.include circuit/application/coil.spice
.include circuit/application/lmatch.spice
.include bench/frontend.spice

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Tail current at the zero crossing
* ------------------------------------------------------------------------------

alterparam probe = 1
let low  = 0
let high = 800
let step = 0
let measured = 1
while step lt 14
  let middle = (low + high)/2
  alterparam tail_ua = $&middle
  reset
  ac lin 141 860e6 1000e6
  let admittance = 1/(v(ftankp) - v(ftankn))
  let susceptance = imag(admittance)
  let conductance = real(admittance)
  let resonance = -1
  meas ac resonance when susceptance=0
  if resonance lt 0
    let measured = 0
    let step = 99
  else
    let net = -1
    meas ac net find conductance at=$&resonance
    if net gt 0
      let low = middle
    else
      let high = middle
    end
  end
  let step = step + 1
end
let crossing_ua = (low + high)/2
echo "crossing_iq_ua = $&crossing_ua"
let f0_mhz = resonance/1e6
echo "crossing_f0_mhz = $&f0_mhz"

* ------------------------------------------------------------------------------
* Noise referred to the 50 ohm port
* ------------------------------------------------------------------------------

alterparam probe = 0
alterparam tail_ua = $&crossing_ua
reset
let band_low  = resonance - 1e6
let band_high = resonance + 1e6
noise v(ftankp,ftankn) vfsource lin 3 $&band_low $&band_high
setplot previous
let density = inoise_spectrum[1]
let f = 1 + density^2/(4*1.380649e-23*290*50)
let nf = 10*log10(f)
let density_nv = 1e9*density
if measured = 0
  let nf = 99
end
echo "nf_db = $&nf"
echo "input_density_nv = $&density_nv"
let tank_density_nv = 1e9*onoise_spectrum[1]
echo "tank_density_nv = $&tank_density_nv"
.endc

.end
