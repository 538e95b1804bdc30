envdet testbench
* ==============================================================================
* envdet.sp    Gain, tank load, noise and peak hold of envdet
* ==============================================================================

* Tank nodes driven by ideal sources (0 ohm) about VDD with a 915 MHz burst
* Burst envelope rises with 15 ns to its peak at 220 ns, then falls with 6 ns
* DETON high 0 to 260 ns, RESET high 300 to 395 ns, period 400 ns, 1 ns edges
* ENVP and ENVN each loaded with 20 fF for the slicer input
* IBIAS fed with 10 uA, bias cell on its own supply

.include ../circuit/bias.spice
.include ../circuit/envdet.spice

.param fc=915e6 tpeak=220n trise=15n tfall=6n period=400n

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd    vdd    0  {vdd}
Vddb   vddb   0  {vdd}
Vtank  vtank  0  {vdd}
Iref   0      nb 10u
Xbias  nb pb vddb 0 bias

* ------------------------------------------------------------------------------
* Tank drive
* ------------------------------------------------------------------------------

* the burst amplitude is set by Vamp, and Vin carries the small-signal drive
Vamp   namp   0  dc 0
Bsig   nsig   0  V = v(namp) * sin(2*pi*fc*time)
+ * exp(-abs(time - period*floor(time/period) - tpeak)
+ / (time - period*floor(time/period) < tpeak ? trise : tfall))
Vin    nin    nsig dc 0 ac 1
Etp    tankp  vtank nin 0  0.5
Etn    tankn  vtank nin 0 -0.5

* ------------------------------------------------------------------------------
* Controls, block and load
* ------------------------------------------------------------------------------

Vdet   deton  0  dc {vdd} pulse(0 {vdd} 0    1n 1n 259n {period})
Vrst   reset  0  dc 0     pulse(0 {vdd} 300n 1n 1n 94n  {period})

Xdut   tankp tankn deton reset envp envn nb pb vdd 0 envdet
Cenvp  envp   0  20f
Cenvn  envn   0  20f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Gain and input admittance, DETON high
* ------------------------------------------------------------------------------

op
ac dec 50 1meg 10g
let gain = vdb(xdut.out2p, xdut.out2n)
let yin  = -i(etp)
let cin  = imag(yin) / (2*pi*frequency) * 1e15
let gin  = real(yin) * 1e6
meas ac rf_gain_db find gain at=915e6
meas ac cin_on_ff  find cin  at=915e6
meas ac gin_us     find gin  at=915e6
meas ac gain_peak  max  gain
let gain_edge = gain_peak - 3
meas ac band_low   when gain=gain_edge rise=1
meas ac band_high  when gain=gain_edge fall=last
set band_low_hz  = "$&band_low"
set band_high_hz = "$&band_high"
let gain_ac = 10^(rf_gain_db/20)
set gain_lin = "$&gain_ac"

* ------------------------------------------------------------------------------
* Noise, referred to the tank
* ------------------------------------------------------------------------------

* the band figure integrates over the 3 dB band, the wide one from 1 MHz to 10 GHz
noise v(xdut.out2p, xdut.out2n) vin dec 50 $band_low_hz $band_high_hz
let noise_band = inoise_total * 1e6
echo "noise_in_uv = $&noise_band"
noise v(xdut.out2p, xdut.out2n) vin dec 50 1meg 10g
let noise_wide = onoise_total / $gain_lin * 1e6
echo "noise_wide_uv = $&noise_wide"
noise v(xdut.out2p, xdut.out2n) vin lin 3 914e6 916e6
setplot previous
let density = inoise_spectrum * 1e9
let density_at = density[1]
echo "noise_nv = $&density_at"

* ------------------------------------------------------------------------------
* Input capacitance, DETON low
* ------------------------------------------------------------------------------

alter vdet dc = 0
op
ac dec 50 1meg 10g
let yin = -i(etp)
let cin = imag(yin) / (2*pi*frequency) * 1e15
meas ac cin_off_ff find cin at=915e6

* ------------------------------------------------------------------------------
* Peak hold, two periods for each amplitude (mV differential peak)
* ------------------------------------------------------------------------------

* DETON stays low at the operating point, as the pulse starts, so the first
* period begins from a settled off state

foreach mv 0 2 5 10 20 40
  let amplitude = $mv / 1000
  alter vamp dc = amplitude
  tran 25p 800n
  let env = (v(envp) - v(envn)) * 1000
  let env_at = -999
  meas tran env_at find env at=655n
  echo "env_mv_$mv = $&env_at"
  if $mv = 0
    let common = (v(envp) + v(envn)) / 2
    let cm = -1
    meas tran cm find common at=655n
    echo "env_cm_v = $&cm"
  end
  if $mv = 20
    let env_hold = -999
    let env_late = 999
    meas tran env_hold find env at=630n
    meas tran env_late find env at=660n
    let droop = (env_hold - env_late) / env_hold * 100
    echo "droop_pct = $&droop"
    let idd_all = 1
    let idd_high = 1
    meas tran idd_all  avg i(vdd) from=400n to=800n
    meas tran idd_high avg i(vdd) from=450n to=650n
    let idd_avg = -idd_all * 1e6
    let idd_on  = -idd_high * 1e6
    echo "idd_avg_ua = $&idd_avg"
    echo "idd_on_ua = $&idd_on"
  end
  if $mv = 40
    let env_hold = -999
    let env_late = 999
    meas tran env_hold find env at=630n
    meas tran env_late find env at=660n
    let droop = (env_hold - env_late) / env_hold * 100
    echo "droop_40_pct = $&droop"
    let residue = 999
    meas tran residue find env at=799n
    echo "reset_residue_mv = $&residue"
  end
end
.endc

.end
