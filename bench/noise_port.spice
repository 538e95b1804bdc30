* ==============================================================================
* noise_port.spice    Noise figure at the bench's corner for the port noise
* ==============================================================================

* The quench rests with its tail dumped at the operating point, so a bench
* current into IQ holds the pair at the zero crossing of the tank's net
* conductance. The source resistor is noiseless here, so the input-referred
* density is the receiver's own, and nf_db sets the port noise of every later
* transient. ngspice's devices make no noise in a transient, so this is an
* estimate from .noise at one bias point.

.control
set num_threads=1

setplot const
let noise_ok = 1
let nf_value = 99

* ------------------------------------------------------------------------------
* Tail current at the zero crossing
* ------------------------------------------------------------------------------

alterparam test  = 0
alterparam ook   = 0
alterparam dbm   = -200
alterparam kick  = 0
alterparam probe = 1
let low  = 0
let high = 400
let step = 0
while step lt 12
  let middle = (low + high)/2
  alterparam extra_ua = $&middle
  reset
  ac lin 141 860e6 1000e6
  let admittance  = 1/(v(tankp) - v(tankn))
  let susceptance = imag(admittance)
  let conductance = real(admittance)
  let resonance = -1
  meas ac resonance when susceptance=0
  if resonance lt 0
    let noise_ok = 0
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
let crossing_iq_ua = (low + high)/2
if high gt 399 or low lt 1
  let noise_ok = 0
end
let noise_f0_mhz = resonance/1e6
echo "crossing_iq_ua = $&crossing_iq_ua"
echo "noise_f0_mhz = $&noise_f0_mhz"

* ------------------------------------------------------------------------------
* Input-referred density at resonance
* ------------------------------------------------------------------------------

alterparam probe    = 0
alterparam extra_ua = $&crossing_iq_ua
reset
let band_low  = resonance - 1e6
let band_high = resonance + 1e6
noise v(tankp,tankn) vinput lin 3 $&band_low $&band_high
setplot previous
let density   = inoise_spectrum[1]
let nf_found  = 10*log10(1 + density^2/(4*1.380649e-23*290*50))
set nf_string = "$&nf_found"
setplot const
let nf_value = $nf_string
if noise_ok = 0
  let nf_value = 99
end
let nf_db = nf_value
echo "nf_db = $&nf_db"

* back to the transient settings
alterparam extra_ua = 0
alterparam nf_db    = $&nf_db
.endc
