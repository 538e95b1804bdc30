divider bench: tank drive, test-mode start-up, DIVOUT into 50 fF

* ==============================================================================
* divider.sp    Division, start-up, supply current and tank load
* ==============================================================================

* The bias cell has a supply of its own, so IDD is the divider alone.

.include ../circuit/bias.spice
.include ../circuit/divider.spice

.param fin=915e6 vpk=0.06

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VSUP  vsup  0     {vdd}
VIDD  vsup  vddd  0
VBIAS vddb  0     {vdd}
IREF  vddb  nb    10u
XBIAS nb pb vddb 0 bias

* ------------------------------------------------------------------------------
* Stimulus and load
* ------------------------------------------------------------------------------

* Each tank side drives through 15 ohm, the reactance of its 12 pF half of the
* tank at 915 MHz.
VTP   srcp   0 dc {vdd} ac 0.5     sin({vdd} {vpk/2}  {fin})
VTN   srcn   0 dc {vdd} ac 0.5 180 sin({vdd} {-vpk/2} {fin})
RTP   srcp   tankp 15
RTN   srcn   tankn 15
* TEST from a logic output
VTEST srct   0 pulse(0 {vdd} 50n 200p 200p 1 2)
RTEST srct   test  200
CL    divout 0 50f

XDUT tankp tankn test divout nb pb vddd 0 divider

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Tank load at 915 MHz
* ------------------------------------------------------------------------------

* TEST low comes from the pulse's first value, TEST high from a pulse held at
* VDD. Figures and loop state are kept in the const plot, because a vector made
* in one analysis plot cannot be seen from the next.
op
let vs = v(vsup)
let fin = @vtp[sin][2]
let vpk = 2*@vtp[sin][1]
setplot const
let vs = op1.vs
let fin = op1.fin
let vpk = op1.vpk
ac lin 1 915e6 915e6
let yoff = (i(vtn) - i(vtp))/2
alter @vtest[pulse] = [ $&vs $&vs 50n 200p 200p 1 2 ]
ac lin 1 915e6 915e6
let yon = (i(vtn) - i(vtp))/2
alter @vtest[pulse] = [ 0 $&vs 50n 200p 200p 1 2 ]
setplot const
let cload_off_ff = imag(ac1.yoff)/(2*pi*915e6)*1e15
let cload_on_ff = imag(ac2.yon)/(2*pi*915e6)*1e15
let cload_change_ff = cload_on_ff - cload_off_ff
let gload_off_us = real(ac1.yoff)*1e6
let gload_on_us = real(ac2.yon)*1e6
echo "cload_off_ff = $&cload_off_ff"
echo "cload_on_ff = $&cload_on_ff"
echo "cload_change_ff = $&cload_change_ff"
echo "gload_off_us = $&gload_off_us"
echo "gload_on_us = $&gload_on_us"

* ------------------------------------------------------------------------------
* Transient runs
* ------------------------------------------------------------------------------

* Run 0 is the long start-up run at fin and vpk. The rest sweep frequency and
* amplitude in shorter runs. Crossings are found with vector arithmetic instead
* of meas, so a point that does not divide prints a failing figure rather than
* an old value.
compose freqs values $&fin 850e6 915e6 1000e6 850e6 915e6 1000e6
compose amps  values $&vpk 0.04  0.04  0.04   0.08  0.08  0.08
compose stops values 600n  200n  200n  200n   200n  200n  200n
set tags = ( main ratio_850_40 ratio_915_40 ratio_1000_40 ratio_850_80 ratio_915_80 ratio_1000_80 )

let run = 0
while run lt 7
  let f = freqs[run]
  let a = amps[run]/2
  let an = -a
  let ts = stops[run]
  let period = 2/f
  let index = run + 1
  set tag = $tags[$&index]
  alter @vtp[sin] = [ $&vs $&a $&f ]
  alter @vtn[sin] = [ $&vs $&an $&f ]
  tran 20p $&ts 0 20p

  * Rising crossings of DIVOUT at VDD/2, 1 s where there is none
  let vo = v(divout)
  let n = length(vo)
  let t1 = time[0,n-2]
  let t2 = time[1,n-1]
  let v1 = vo[0,n-2]
  let v2 = vo[1,n-1]
  let half = vs/2
  let up = (v1 lt half)*(v2 ge half)
  let slope = (t2 - t1)/(abs(v2 - v1) + 1e-9)
  let tx = t1 + abs(half - v1)*slope
  let edges = up*tx + (1 - up)*1

  * Output frequency over the second half of the run
  let from = ts/2
  let to = ts - 5n
  let inside = (edges gt from)*(edges lt to)
  let count = floor(mean(inside)*length(inside) + 0.5)
  let first = vecmin(edges + (1 - inside)*1)
  let last = vecmax(edges*inside)
  let fdiv = 0
  let ratio = 99
  if count gt 2
    let fdiv = (count - 1)/(last - first)
    let ratio = f/fdiv
  end

  if run eq 0
    let div_freq_mhz = fdiv/1e6
    let div_ratio = ratio
    echo "div_freq_mhz = $&div_freq_mhz"
    echo "div_ratio = $&div_ratio"

    * Start-up: the fourth edge of the first train whose periods all hold
    let tup = v(test) gt half
    let ttest = vecmin(time + (1 - tup)*1)
    let train = vector(24)
    let edge = ttest
    let k = 0
    while k lt 24
      let edge = vecmin(edges + (edges le edge)*1)
      let train[k] = edge
      let k = k + 1
    end
    let good = 23
    let k = 22
    while k ge 0
      let gap = train[k+1] - train[k]
      if (abs(gap - period) lt 0.05*period) & (good eq k + 1) & (train[k+1] lt 1)
        let good = k
      end
      let k = k - 1
    end
    let startup_ns = 9999
    if good lt 20
      let startup_ns = (train[good+3] - ttest)*1e9
    end
    echo "startup_ns = $&startup_ns"

    * Supply current, mean over whole steps
    let iv = i(vidd)
    let slices = (iv[0,n-2] + iv[1,n-1])/2*(t2 - t1)
    let span = (t1 ge 10n)*(t2 le 45n)
    let idd_off_ua = mean(slices*span)*length(slices)/35n*1e6
    let span = (t1 ge from)*(t2 le to)
    let idd_test_ua = mean(slices*span)*length(slices)/(to - from)*1e6
    echo "idd_off_ua = $&idd_off_ua"
    echo "idd_test_ua = $&idd_test_ua"

    * DIVOUT before TEST, and its 10-90% edges late in the run
    let early = (time gt 5n)*(time lt 45n)
    let divout_off_mv = vecmax(vo*early)*1e3
    echo "divout_off_mv = $&divout_off_mv"
    let low = 0.1*vs
    let high = 0.9*vs
    let rise10 = vecmin(t1 + abs(low - v1)*slope + (1 - (v1 lt low)*(v2 ge low)*(t1 gt from))*1)
    let rise90 = vecmin(t1 + abs(high - v1)*slope + (1 - (v1 lt high)*(v2 ge high)*(t1 gt rise10))*1)
    let fall90 = vecmin(t1 + abs(high - v1)*slope + (1 - (v1 gt high)*(v2 le high)*(t1 gt from))*1)
    let fall10 = vecmin(t1 + abs(low - v1)*slope + (1 - (v1 gt low)*(v2 le low)*(t1 gt fall90))*1)
    let divout_rise_ps = 9999
    let divout_fall_ps = 9999
    if rise90 lt 1
      let divout_rise_ps = (rise90 - rise10)*1e12
    end
    if fall10 lt 1
      let divout_fall_ps = (fall10 - fall90)*1e12
    end
    echo "divout_rise_ps = $&divout_rise_ps"
    echo "divout_fall_ps = $&divout_fall_ps"
  else
    echo "$tag = $&ratio"
  end

  setplot const
  let run = run + 1
end
.endc

.end
