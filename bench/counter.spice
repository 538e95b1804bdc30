* ==============================================================================
* counter.spice    gq_counter under d_cosim with its bridges
* ==============================================================================

* in_low equals in_high on every bridge into the counter. A band between them
* gives an unknown level, and Icarus takes 0 to x and x to 1 as two rising
* edges, so each QCLK edge would count twice.
.model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model counter  d_cosim simulation="ivlng" sim_args=["build/cosim/gq_counter.vvp"]
.model to_level dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

ALOGIC   [DIVOUT QCLK RESETN START] [LDIV LQCLK LRESETN LSTART] to_logic
ACOUNTER [LDIV LQCLK LRESETN LSTART]
+        [L10 L9 L8 L7 L6 L5 L4 L3 L2 L1 L0 LDONE] counter
ALEVEL   [L10 L9 L8 L7 L6 L5 L4 L3 L2 L1 L0 LDONE]
+        [C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 DONE] to_level

* reset, then START ahead of the QCLK edge at 420 ns, which opens the gate
VRESETN  RESETN 0 pwl(0 {vdd} 5n {vdd} 6n 0 10n 0 11n {vdd})
VSTART   START  0 pwl(0 0 300n 0 301n {vdd} 500n {vdd} 501n 0)
