* ==============================================================================
* search_gain.spice    GAIN search in reception from DOUT alone
* ==============================================================================

* GAIN is chosen after TRIM, as a tester does: the receiver leaves test mode
* at a QCLK falling edge, and every code is then read from DOUT at the end of
* a steady period of one transient, which pauses after each strobe to set the
* next code and the tone. A noise-free tone at cal_dbm is applied, and a
* six-step successive approximation finds the lowest code whose strobe
* returns DOUT high from DOUT low. Every trial follows a carrier-off period
* at its own code. The chosen code must then read the tone high after a
* carrier-off period. The lowest high code sits within a step of the tone's
* threshold, so a failed check raises the code by one, at most twice, as a
* tester would.

* Period n starts at 20 ns + n 400 ns. TEST falls at 220 ns, the update of
* period 1 is the first after TEST falls and is not read, and period 2 has no
* carrier, so its DOUT must be low (test_exit_errors). The kick starts the
* tank at about its test-mode amplitude.

.control
setplot const
let cal_dbm          = -86
let below            = 0
let weight           = 32
let trial            = 32
let gain_code        = 32
let recovery_ok      = 0
let test_exit_errors = 99
let mode             = 0
let raised           = 0
let next             = 0
let period           = 2
let periods          = 0
let decision         = -1
let rail             = -1

* ------------------------------------------------------------------------------
* Start in test mode
* ------------------------------------------------------------------------------

alterparam test      = 1
alterparam stepped   = 0
alterparam test_fall = 220n
alterparam kick      = 0.05
alterparam gated     = 1
alterparam noise     = 0
alterparam ook       = 0
alterparam gain      = 32
alterparam dbm       = $&cal_dbm
reset

* ------------------------------------------------------------------------------
* One transient, paused 300 ns into every period from period 2 on
* ------------------------------------------------------------------------------

let pause = 20e-9 + 400e-9*period + 300e-9
stop when time = $&pause
tran $tstep 12.82u 0 $tstep

* mode of the period that has just run: 0 the carrier-off period after
* test mode, 1 a trial, 2 carrier off between trials, 3 carrier off and 4
* the tone, both at the chosen code
while periods lt 30
  let read = pause - 1e-9
  let decision = -1
  let rail = -1
  meas tran decision find v(dout) at=$&read
  meas tran rail find v(vdd) at=$&read
  if decision lt -0.5 or rail lt 0
    let search_ok = 0
    let periods = 99
  end
  let high = 0
  if decision gt rail/2
    let high = 1
  end

  echo "search period $&period mode $&mode code $&trial dout $&high"

  * reading
  if mode = 0
    let test_exit_errors = high
  end
  if mode = 1
    if high = 0
      let below = trial
    end
    let weight = floor(weight/2)
  end
  if mode = 3 and high = 1
    let periods = 99
  end
  if mode = 4
    if high = 1 or raised ge 2 or gain_code ge 63
      let recovery_ok = high
      let periods = 99
    else
      let raised = raised + 1
      let gain_code = gain_code + 1
      let trial = gain_code
    end
  end

  * next period: every trial follows a carrier-off period at its own code,
  * so it starts from DOUT low, a settled tail and an empty tank, as the
  * recovery check does
  if mode = 1
    if weight lt 1
      let gain_code = below + 1
      if gain_code gt 63
        let gain_code = 63
      end
      let trial = gain_code
      let next = 3
    else
      let trial = below + weight
      if trial gt 63
        let trial = 63
      end
      let next = 2
    end
  end
  if mode = 0 or mode = 2
    let next = 1
    if high = 1
      let next = 2
    end
  end
  if mode = 3
    let next = 4
  end
  if mode = 4
    let next = 3
  end
  let mode = next
  let tone = 0
  if mode = 1 or mode = 4
    let tone = 1
  end
  let bit = 0
  while bit lt 6
    let level = rail*(floor(trial/2^bit) - 2*floor(trial/2^(bit + 1)))
    set source = vgain$&bit
    alter $source dc = $&level
    let bit = bit + 1
  end
  alter vgate dc = $&tone

  let period = period + 1
  let periods = periods + 1
  if periods lt 30
    let pause = 20e-9 + 400e-9*period + 300e-9
    stop when time = $&pause
    resume
  end
end
delete all

if below = 0 or below + 1 gt 63 or recovery_ok = 0 or test_exit_errors = 99
  let search_ok = 0
end
alterparam gain      = $&gain_code
alterparam test      = 0
alterparam test_fall = 1
alterparam kick      = 0
alterparam gated     = 0

echo "gain_code = $&gain_code"
echo "gain_raised = $&raised"
echo "recovery_ok = $&recovery_ok"
echo "test_exit_errors = $&test_exit_errors"
echo "search_ok = $&search_ok"
.endc
