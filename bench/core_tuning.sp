osc_core tuning range with the tank coil

* ==============================================================================
* core_tuning.sp    Ring frequency at TRIM 0 and TRIM 31
* ==============================================================================

* The coil's centre tap is VDD. IQ takes 90 uA from a bench source, well above
* the 63 uA crossing at tt, so the tank grows to its limit from a 1 ns kick.
* PB comes from a diode fed with 10 uA, as in the bias cell. Each tank node
* carries 0.1 pF for the rest of the receiver. TRIM is driven from 0 ohm.

.include ../circuit/osc_core.spice
.include ../circuit/application/coil.spice

.param trim = 0

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

VDD    VDD    0     {vdd}
IIQ    VDD    IQ    90u
IPB    PB     0     10u
XMPB   PB     PB    VDD VDD sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* ------------------------------------------------------------------------------
* Core, coil, load and codes
* ------------------------------------------------------------------------------

XDUT   TANKP  TANKN IQ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PB VDD 0 osc_core
XCOIL  TANKP  TANKN VDD coil
CLP    TANKP  0     0.1p
CLN    TANKN  0     0.1p

VTRIM0 TRIM0  0     {vdd*(floor(trim)    - 2*floor(trim/2))}
VTRIM1 TRIM1  0     {vdd*(floor(trim/2)  - 2*floor(trim/4))}
VTRIM2 TRIM2  0     {vdd*(floor(trim/4)  - 2*floor(trim/8))}
VTRIM3 TRIM3  0     {vdd*(floor(trim/8)  - 2*floor(trim/16))}
VTRIM4 TRIM4  0     {vdd*floor(trim/16)}

* 1 ns of 6 mA across the tank, about 1 V differential on its 6 pF
IKICK  TANKN  TANKP pulse(0 6m 0.5n 0.1n 0.1n 0.9n 1)

.control
set num_threads=1
set tstep = 10p

* ------------------------------------------------------------------------------
* Ring frequency over 40 periods, late in each run
* ------------------------------------------------------------------------------

* A run that does not oscillate leaves a crossing unmeasured, and its figure
* prints 0, which fails both rows.
compose codes values 0 31
set names  = ( f_high_mhz f_low_mhz )
set swings = ( swing_high_mv swing_low_mv )
let run = 0
while run lt 2
  let code = codes[run]
  alterparam trim = $&code
  reset
  tran $tstep 300n 0 $tstep
  let vd = v(tankp) - v(tankn)
  let cross_a = -1
  let cross_b = -1
  meas tran cross_a when vd=0 rise=1 td=240n
  meas tran cross_b when vd=0 rise=41 td=240n
  let f_mhz = 0
  if cross_a gt 0 and cross_b gt cross_a
    let f_mhz = 40/(cross_b - cross_a)/1e6
  end
  let index = run + 1
  set name = $names[$&index]
  echo "$name = $&f_mhz"
  set swing = $swings[$&index]
  let swing_mv = vecmax(abs(vd))*1e3
  echo "$swing = $&swing_mv"
  setplot const
  let run = run + 1
end
.endc

.end
