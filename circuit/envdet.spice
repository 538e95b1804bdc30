* ==============================================================================
* envdet.spice    915 MHz gain stage and full-wave peak hold
* ==============================================================================

.subckt envdet TANKP TANKN DETON RESET ENVP ENVN NB PB VDD VSS

* ------------------------------------------------------------------------------
* Control buffers
* ------------------------------------------------------------------------------

* DETONB drives the stage 2 headers, 42.5 um of PMOS gate
XMI1N  DETONB    DETON     VSS       VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMI1P  DETONB    DETON     VDD       VDD  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMI2N  DETONBUF  DETONB    VSS       VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMI2P  DETONBUF  DETONB    VDD       VDD  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XCW1   DETONB    VSS       cparasitic c=3f
XCW2   DETONBUF  VSS       cparasitic c=3f

* ------------------------------------------------------------------------------
* Gate and cascode bias
* ------------------------------------------------------------------------------

* Two PMOS units, 5 uA
XMB1   BIASC     PB        VDD       VDD  sg13_lv_pmos w=4u    l=2u    ng=2  as=1.36p ad=0.76p ps=9.36u  pd=4.76u
* cascode gate 0.2 V above the pair gates
XRB1   BIASC     BIASG     VSS       rppd w=0.5u  l=77u
* pair replica at the pair's current density
XMB2   BIASG     BIASG     BIASMID   VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1  as=0.51p ad=0.51p ps=3.68u  pd=3.68u
* tail headroom, 0.2 V
XRB2   BIASMID   VSS       VSS       rppd w=0.5u  l=77u
XCW3   BIASG     VSS       cparasitic c=5f
XCW4   BIASC     VSS       cparasitic c=5f

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------

* 250 fF, 6x the pair's gate load
XC1P   TANKP     IN1P      cap_cmim   w=12.9u l=12.9u
XC1N   TANKN     IN1N      cap_cmim   w=12.9u l=12.9u
* 20 kohm, tank loading under 0.03 mS
XR1P   IN1P      BIASG     VSS       rppd w=0.5u  l=40u
XR1N   IN1N      BIASG     VSS       rppd w=0.5u  l=40u

* The pair's gate capacitance drops by about 20 fF when its tail is off. These
* MOS capacitors invert only while DETON is low, so the tank sees the same load.
XMKP   DETONBUF  IN1P      DETONBUF  VSS  sg13_lv_nmos w=4u    l=0.5u  ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMKN   DETONBUF  IN1N      DETONBUF  VSS  sg13_lv_nmos w=4u    l=0.5u  ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XCW5   IN1P      VSS       cparasitic c=2f
XCW6   IN1N      VSS       cparasitic c=2f

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------

* Input pair, gm/Id near 17
XM1P   CAS1N     IN1P      TAIL1     VSS  sg13_lv_nmos w=20u   l=0.13u ng=4  as=5.3p  ad=3.8p  ps=32.12u pd=21.52u
XM1N   CAS1P     IN1N      TAIL1     VSS  sg13_lv_nmos w=20u   l=0.13u ng=4  as=5.3p  ad=3.8p  ps=32.12u pd=21.52u
* Cascodes, Miller load off the tank
XMC1P  OUT1N     BIASC     CAS1N     VSS  sg13_lv_nmos w=10u   l=0.13u ng=2  as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
XMC1N  OUT1P     BIASC     CAS1P     VSS  sg13_lv_nmos w=10u   l=0.13u ng=2  as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
* Loads, 4.3 kohm
XRL1P  VDD       OUT1P     VSS       rppd w=1u    l=16.5u
XRL1N  VDD       OUT1N     VSS       rppd w=1u    l=16.5u
* DETON switch
XMS1   TAIL1     DETONBUF  SINK1     VSS  sg13_lv_nmos w=10u   l=0.13u ng=2  as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
* Tail, 72 units
XMT1   SINK1     NB        VSS       VSS  sg13_lv_nmos w=72u   l=2u    ng=72 as=13.98pad=13.68pps=101.96upd=99.36u
XCW7   OUT1P     VSS       cparasitic c=2f
XCW8   OUT1N     VSS       cparasitic c=2f

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------

* Interstage coupling, 200 fF and 20 kohm
* it keeps the stage 1 offset, times its gain, off the detector
XC2P   OUT1P     IN2P      cap_cmim   w=11.5u l=11.5u
XC2N   OUT1N     IN2N      cap_cmim   w=11.5u l=11.5u
XR2P   IN2P      BIASG     VSS       rppd w=0.5u  l=40u
XR2N   IN2N      BIASG     VSS       rppd w=0.5u  l=40u

* Input pair, eight fingers so the replica is one
XM2P   CAS2N     IN2P      TAIL2     VSS  sg13_lv_nmos w=10u   l=0.13u ng=8  as=2.275pad=1.9pps=16.14upd=13.04u
XM2N   CAS2P     IN2N      TAIL2     VSS  sg13_lv_nmos w=10u   l=0.13u ng=8  as=2.275pad=1.9pps=16.14upd=13.04u
* Cascodes
XMC2P  OUT2N     BIASC     CAS2N     VSS  sg13_lv_nmos w=10u   l=0.13u ng=8  as=2.275pad=1.9pps=16.14upd=13.04u
XMC2N  OUT2P     BIASC     CAS2P     VSS  sg13_lv_nmos w=10u   l=0.13u ng=8  as=2.275pad=1.9pps=16.14upd=13.04u
* Loads, 7 kohm, outputs 0.38 V below VDD
XRL2P  HEAD2     OUT2P     VSS       rppd w=1u    l=27u
XRL2N  HEAD2     OUT2N     VSS       rppd w=1u    l=27u
* Tail, 48 units
XMT2   TAIL2     NB        VSS       VSS  sg13_lv_nmos w=48u   l=2u    ng=48 as=9.42p ad=9.12p ps=68.84u pd=66.24u

* The header, not the tail, is switched here. With DETON low the tail pulls both
* outputs to VSS, so the followers are off and the hold is kept.
* 40 um, 5 mV drop
XMH2   HEAD2     DETONB    VDD       VDD  sg13_lv_pmos w=40u   l=0.13u ng=8  as=9.1p  ad=7.6p  ps=53.64u pd=43.04u
XCW9   OUT2P     VSS       cparasitic c=3f
XCW10  OUT2N     VSS       cparasitic c=3f

* ------------------------------------------------------------------------------
* Replica of one stage 2 output
* ------------------------------------------------------------------------------

* One finger of each device, one sixteenth of the header
XMR    CASR      BIASG     TAILR     VSS  sg13_lv_nmos w=1.25u l=0.13u ng=1  as=0.425pad=0.425pps=3.18upd=3.18u
XMCR   OUTR      BIASC     CASR      VSS  sg13_lv_nmos w=1.25u l=0.13u ng=1  as=0.425pad=0.425pps=3.18upd=3.18u
* Tail, 3 units
XMTR   TAILR     NB        VSS       VSS  sg13_lv_nmos w=3u    l=2u    ng=3  as=0.72p ad=0.72p ps=5.44u  pd=5.44u
XMHR   HEADR     DETONB    VDD       VDD  sg13_lv_pmos w=2.5u  l=0.13u ng=1  as=0.85p ad=0.85p ps=5.68u  pd=5.68u

* Load, eight copies of the stage 2 load in series
* one long resistor would lose the contact resistance ratio, 3 mV at OUTR
XRLR1  HEADR     LOADR1    VSS       rppd w=1u    l=27u
XRLR2  LOADR1    LOADR2    VSS       rppd w=1u    l=27u
XRLR3  LOADR2    LOADR3    VSS       rppd w=1u    l=27u
XRLR4  LOADR3    LOADR4    VSS       rppd w=1u    l=27u
XRLR5  LOADR4    LOADR5    VSS       rppd w=1u    l=27u
XRLR6  LOADR5    LOADR6    VSS       rppd w=1u    l=27u
XRLR7  LOADR6    LOADR7    VSS       rppd w=1u    l=27u
XRLR8  LOADR7    OUTR      VSS       rppd w=1u    l=27u
XCW11  OUTR      VSS       cparasitic c=2f

* ------------------------------------------------------------------------------
* Follower supply
* ------------------------------------------------------------------------------

* FOLLOW rises about 40 ns after DETON, once stage 2 has settled. Stage 2 comes
* up with a 0.3 V overshoot that the replica does not share, and the hold would
* keep it as an offset. FOLLOW stays high from STROBE until the next DETON, so
* no follower can conduct backwards out of a held cap.

* Delay ramp, one unit into 200 fF
XMD1   DELAY     DETONBUF  VDD       VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMD2   DELAY     DETONBUF  DELAYMID  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMD3   DELAYMID  NB        VSS       VSS  sg13_lv_nmos w=1u    l=2u    ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XCD    DELAY     VSS       cap_cmim   w=11.5u l=11.5u

* Ramp detector, long channels against crowbar current
* trips near 0.65 V, about 40 ns after DETON
XMD4N  ENABLE    DELAY     VSS       VSS  sg13_lv_nmos w=0.5u  l=2u    ng=1  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMD4P  ENABLE    DELAY     VDD       VDD  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMD5N  ENABLEB   ENABLE    VSS       VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMD5P  ENABLEB   ENABLE    VDD       VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* Second ramp from ENABLE, one unit into 100 fF
* SETTLED follows ENABLE by about 25 ns
XMD6   DELAY2    ENABLE    VDD       VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMD7   DELAY2    ENABLE    DELAY2MID VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMD8   DELAY2MID NB        VSS       VSS  sg13_lv_nmos w=1u    l=2u    ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XCD2   DELAY2    VSS       cap_cmim   w=8.2u  l=8.2u
XMD9N  SETTLED   DELAY2    VSS       VSS  sg13_lv_nmos w=0.5u  l=1u    ng=1  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMD9P  SETTLED   DELAY2    VDD       VDD  sg13_lv_pmos w=1u    l=0.5u  ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* FOLLOW = not (ENABLEB and DETON)
* weak pull-up, limits the inrush into the holds and the current against RESET
XMG1P  FOLLOW    ENABLEB   VDD       VDD  sg13_lv_pmos w=1u    l=0.5u  ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMG2P  FOLLOW    DETONBUF  VDD       VDD  sg13_lv_pmos w=1u    l=0.5u  ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMG1N  FOLLOW    ENABLEB   FOLLOWMID VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMG2N  FOLLOWMID DETONBUF  VSS       VSS  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XCW12  FOLLOW    VSS       cparasitic c=3f

* ------------------------------------------------------------------------------
* Peak hold
* ------------------------------------------------------------------------------

* Followers, one from each output onto ENVP
* 4 um sets the hold level inside the slicer's input range
XMFP   FOLLOW    OUT2P     ENVP      VSS  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMFN   FOLLOW    OUT2N     ENVP      VSS  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
* Replica pair onto ENVN
XMFR1  FOLLOW    OUTR      ENVN      VSS  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMFR2  FOLLOW    OUTR      ENVN      VSS  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* Holds, 0.5 pF
* No bias sink is fitted. The followers charge the holds in subthreshold, and
* ENVN creeps up about 5 mV from 230 to 260 ns.
XCHP   ENVP      VSS       cap_cmim   w=18.3u l=18.3u
XCHN   ENVN      VSS       cap_cmim   w=18.3u l=18.3u

* Reset to VSS, under 10 ns for 0.5 pF
XMRP   ENVP      RESET     VSS       VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMRN   ENVN      RESET     VSS       VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* The holds are tied together until SETTLED, some 25 ns after the followers
* start. The replica output sits on 56 kohm and is kicked harder by the
* follower start-up than the stage 2 outputs, and without this ENVN would keep
* a 1 mV lead through the build-up.
* EQUAL = DETON and not SETTLED
XMQ1P  EQUALMID  DETONB    VDD       VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMQ2P  EQUAL     SETTLED   EQUALMID  VDD  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMQ1N  EQUAL     DETONB    VSS       VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMQ2N  EQUAL     SETTLED   VSS       VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
* 2 um, 1 ns to equalize 0.5 pF
XMEQ   ENVP      EQUAL     ENVN      VSS  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

.ends envdet
