* ==============================================================================
* search_gain.spice    GAIN search in reception from DOUT alone
* ==============================================================================

* GAIN is chosen after TRIM, in reception. A noise-free tone at cal_dbm is
* applied, DOUT starts low, and a five-step successive approximation finds the
* lowest code at which the first strobe returns DOUT high. A tester can run the
* same procedure, since it reads DOUT alone.

.control
setplot const
let cal_dbm   = -87
let below     = 0
let weight    = 16
let trial     = 0
let gain_code = 16

* ------------------------------------------------------------------------------
* GAIN
* ------------------------------------------------------------------------------

alterparam test = 0
alterparam kick = 0
alterparam dbm  = $&cal_dbm

* successive approximation for the highest code that leaves DOUT low
while weight ge 1
  let trial = below + weight
  alterparam gain = $&trial
  reset
  tran $tstep 300n 0 $tstep
  let decision = -1
  let rail = -1
  meas tran decision find v(dout) at=295n
  meas tran rail find v(vdd) at=295n
  if decision lt -0.5 or rail lt 0
    let search_ok = 0
  end
  if decision lt rail/2
    let below = trial
  end
  let weight = floor(weight/2)
end
let gain_code = below + 1
if gain_code gt 31
  let gain_code = 31
end
if below = 0 or gain_code = 31
  let search_ok = 0
end
alterparam gain = $&gain_code

echo "gain_code = $&gain_code"
echo "search_ok = $&search_ok"
.endc
