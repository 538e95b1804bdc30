gunquench quench tail at DC

* ==============================================================================
* quench_dc.sp    Delivered tail, supply response and headroom
* ==============================================================================

* QCLK is held low. Each case is an operating point at GAIN 0, 32 or 63, at the
* pedestal (TEST low) or in test mode (TEST high), at 1.08 and 1.32 V, and
* 10 mV inside each. The tail is the current into IQ over IBIAS.

.include circuit/application/coil.spice
.include circuit/application/lmatch.spice

.param trim = 16

* ------------------------------------------------------------------------------
* Supply, clock and bias
* ------------------------------------------------------------------------------

VSUPPLY  VDD    0      {vdd}
VCLOCK   CLOCK  0      0
RCLOCK   CLOCK  QCLK   50
BBIAS    0      BIASIN I={10u*(temper+273.15)/300.15}
VBIAS    BIASIN IBIAS  0

* ------------------------------------------------------------------------------
* Blocks, tank and loads
* ------------------------------------------------------------------------------

XBIAS    IBIAS  PB     VDD 0 bias
XLNA     RFIN   COREP  COREN PB VDD 0 lna
XOSC     COREP  COREN  IQ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PB VDD 0 osc_core
XDUT     QCLK   TEST   GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 GAIN5 TAIL BASE PEAK
+        CLEAR  STROBE RESET IBIAS PB VDD 0 quench

* tail current probe
VTAIL    TAIL   IQ     0

* tank routing, as in the top cell
XRW1     TANKP  COREP  Rparasitic r=0.13
XRW2     TANKN  COREN  Rparasitic r=0.13
XCW1     COREP  0      cparasitic c=20f
XCW2     COREN  0      cparasitic c=20f
XCW3     IQ     0      cparasitic c=10f

* envdet input and phase loads
CENVP    COREP  0      20f
CENVN    COREN  0      20f
CBASE    BASE   0      30f
CPEAK    PEAK   0      30f
CCLEAR   CLEAR  0      30f
CSTROBE  STROBE 0      30f
CRESET   RESET  0      30f

XCOIL    TANKP  TANKN  VDD coil
RSOURCE  PORT   0      50
XMATCH   PORT   RFIN   0 lmatch

* ------------------------------------------------------------------------------
* Codes, through 10 ohm
* ------------------------------------------------------------------------------

VTRIM0   TRIM0S 0      {vdd*(floor(trim)    - 2*floor(trim/2))}
VTRIM1   TRIM1S 0      {vdd*(floor(trim/2)  - 2*floor(trim/4))}
VTRIM2   TRIM2S 0      {vdd*(floor(trim/4)  - 2*floor(trim/8))}
VTRIM3   TRIM3S 0      {vdd*(floor(trim/8)  - 2*floor(trim/16))}
VTRIM4   TRIM4S 0      {vdd*floor(trim/16)}
VGAIN0   GAIN0S 0      0
VGAIN1   GAIN1S 0      0
VGAIN2   GAIN2S 0      0
VGAIN3   GAIN3S 0      0
VGAIN4   GAIN4S 0      0
VGAIN5   GAIN5S 0      0
VTEST    TESTS  0      0
RTRIM0   TRIM0S TRIM0  10
RTRIM1   TRIM1S TRIM1  10
RTRIM2   TRIM2S TRIM2  10
RTRIM3   TRIM3S TRIM3  10
RTRIM4   TRIM4S TRIM4  10
RGAIN0   GAIN0S GAIN0  10
RGAIN1   GAIN1S GAIN1  10
RGAIN2   GAIN2S GAIN2  10
RGAIN3   GAIN3S GAIN3  10
RGAIN4   GAIN4S GAIN4  10
RGAIN5   GAIN5S GAIN5  10
RTEST    TESTS  TEST   10

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------

* The design's tail is a count of 8 um fingers of the reference diode, which
* carries IBIAS (101 + GAIN)/101: 8 fingers at the pedestal, 27 in test mode.
let codes    = vector(3)
let codes[0] = 0
let codes[1] = 32
let codes[2] = 63
let supplies    = vector(2)
let supplies[0] = 1.08
let supplies[1] = 1.32

let tail_error_pct      = 0
let supply_pct_per_10mv = 0
let margin_mv           = 1e3
let solved    = 0
let first     = 0
let delivered = 0

let step = 0
while step lt 12
  let code   = codes[floor(step/4)]
  let mode   = floor(step/2) - 2*floor(step/4)
  let supply = supplies[step - 2*floor(step/2)]
  let fingers = 8 + 19*mode
  let coded   = fingers/4*(101 + code)/101

  * the tail at the corner's supply and 10 mV inside it
  let inside = supply - 0.01
  if supply lt 1.2
    let inside = supply + 0.01
  end
  let round = 0
  while round lt 2
    let level = supply
    if round = 1
      let level = inside
    end
    alter vsupply dc = $&level
    let bits = code
    let bit = 0
    while bit lt 6
      let high = level*(bits - 2*floor(bits/2))
      let bits = floor(bits/2)
      if bit = 0
        alter vgain0 dc = $&high
      end
      if bit = 1
        alter vgain1 dc = $&high
      end
      if bit = 2
        alter vgain2 dc = $&high
      end
      if bit = 3
        alter vgain3 dc = $&high
      end
      if bit = 4
        alter vgain4 dc = $&high
      end
      if bit = 5
        alter vgain5 dc = $&high
      end
      let bit = bit + 1
    end
    let testing = level*mode
    alter vtest dc = $&testing
    op
    let delivered = i(vtail)/i(vbias)

    * Between windows RESET passes the pedestal to VSS, so the pedestal case
    * reads the current of its source, which XM39 passes into IQ in a window.
    if mode = 0
      let delivered = abs(@n.xdut.xm15.nsg13_lv_pmos[ids])/i(vbias)
    end
    let solved = solved + 1
    if round = 0
      let first = delivered
      let error = 100*abs(delivered/coded - 1)
      if error gt tail_error_pct
        let tail_error_pct = error
      end
      echo "case gain $&code test $&mode vdd $&level tail $&delivered coded $&coded error_pct $&error"

      * headroom of the output branch and the core's input diode at 1.08 V,
      * the IQ side of the pair only in test mode, as COMMON is held at VSS
      * between windows
      if supply lt 1.2
        let m15 = 1e3*(abs(@n.xdut.xm15.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm15.nsg13_lv_pmos[vdss]))
        let m16 = 1e3*(abs(@n.xdut.xm16.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm16.nsg13_lv_pmos[vdss]))
        let m17 = 1e3*(abs(@n.xdut.xm17.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm17.nsg13_lv_pmos[vdss]))
        * The core is its merged extraction, in which the input diode XM4 and
        * its cascode XM3 are X79 and X117 (build/extracted/osc_core.merged.spice).
        * A redrawn core that renumbers them stops this deck with an error.
        let m3  = 1e3*(abs(@n.xosc.x117.nsg13_lv_nmos[vds]) - abs(@n.xosc.x117.nsg13_lv_nmos[vdss]))
        let m4  = 1e3*(abs(@n.xosc.x79.nsg13_lv_nmos[vds]) - abs(@n.xosc.x79.nsg13_lv_nmos[vdss]))
        echo "margin gain $&code test $&mode pedestal_xm15 $&m15 tail_xm16 $&m16 steer_xm17 $&m17 core_xm3 $&m3 core_xm4 $&m4"
        let least = m15
        if m16 lt least
          let least = m16
        end
        if mode = 1 and m17 lt least
          let least = m17
        end
        if m3 lt least
          let least = m3
        end
        if m4 lt least
          let least = m4
        end
        if least lt margin_mv
          let margin_mv = least
        end
      end
    else
      let slope = 100*abs(delivered/first - 1)
      if slope gt supply_pct_per_10mv
        let supply_pct_per_10mv = slope
      end
    end
    let round = round + 1
  end
  let step = step + 1
end

* a run that skipped a case reports failing figures
if solved lt 24
  let tail_error_pct      = 1e3
  let supply_pct_per_10mv = 1e3
  let margin_mv           = -1e3
end
echo "tail_error_pct = $&tail_error_pct"
echo "supply_pct_per_10mv = $&supply_pct_per_10mv"
echo "margin_mv = $&margin_mv"
.endc

.end
