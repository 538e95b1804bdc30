* ==============================================================================
* search_trim.spice    TRIM search in test mode
* ==============================================================================

* TRIM is chosen in test mode from two codes interpolated in 1/f^2, a check and
* the check's neighbour toward 915.0 MHz, keeping the nearer, with GAIN at 32.
* A tester can run the same procedure. Each code runs from power-up, because
* a count 20 ns after a code change within one transient read 4 to 7 MHz low
* (the bank's inner nodes settle through weak pulls).

.control
set num_threads=1

* Vectors made before any analysis live in the constant plot and survive
* later runs, so every value kept across a run is declared here.
setplot const
let target    = 915e6
let search_ok = 1
let step      = 0
let code      = 8
let trim_fs   = vector(4)
let trim_cs   = vector(4)
let frequency = 0
let x8        = 0
let x24       = 0
let trim_code = 16
let trim_freq = 0

* ------------------------------------------------------------------------------
* TRIM
* ------------------------------------------------------------------------------

alterparam test   = 1
alterparam noise  = 0
alterparam ripple = 0
alterparam ook    = 0
alterparam gated  = 0
alterparam dbm    = -200
alterparam kick   = 0.05
alterparam gain   = 32

while step lt 4
  alterparam trim = $&code
  reset
  tran $tstep 150n 0 $tstep
  let vd = v(tankp) - v(tankn)
  let cross_a = -1
  let cross_b = -1
  meas tran cross_a when vd=0 rise=30
  meas tran cross_b when vd=0 rise=110
  if cross_a lt 0 or cross_b le cross_a
    let search_ok = 0
    let frequency = 1
  else
    let frequency = 80/(cross_b - cross_a)
  end
  let trim_fs[step] = frequency
  let trim_cs[step] = code
  if step = 0
    let code = 24
  end
  if step = 1
    let x8  = 1/trim_fs[0]^2
    let x24 = 1/trim_fs[1]^2
    let code = floor(8 + 16*(1/target^2 - x8)/(x24 - x8) + 0.5)
  end
  if step = 2
    if frequency gt target
      let code = code + 1
    else
      let code = code - 1
    end
  end
  if code lt 0
    let code = 0
  end
  if code gt 31
    let code = 31
  end
  let step = step + 1
end

* keep the nearer of the check and its neighbour
let trim_code = trim_cs[2]
let trim_freq = trim_fs[2]
if abs(trim_fs[3] - target) lt abs(trim_fs[2] - target)
  let trim_code = trim_cs[3]
  let trim_freq = trim_fs[3]
end
if trim_code lt 1 or trim_code gt 30
  let search_ok = 0
end
alterparam trim = $&trim_code

echo "trim_code = $&trim_code"
let trim_freq_mhz = trim_freq/1e6
echo "test_freq_mhz = $&trim_freq_mhz"
let trim_freq_error_pct = 100*(trim_freq - target)/target
echo "test_freq_error_pct = $&trim_freq_error_pct"
echo "search_ok = $&search_ok"
.endc
