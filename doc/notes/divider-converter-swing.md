# DIVOUT stopped at ss_cold and 1000 MHz after a mirror change

The converter's NMOS mirror was widened from 1 um to 2 um to give its PMOS pair more drain headroom (saturation margin at ss_cold DC from 39 mV to 82 mV). At ss_cold, 1000 MHz and 30 mV the latches still divided, but DIVOUT no longer toggled and the bench read no ratio (build/work/divider/run_m4_ss_cold_1000e6_0.03).

X rises only to the converter's common source, so its swing is small (0.26 to 0.73 V there). The NAND had a 0.5 um PMOS on X to keep its threshold low, and that PMOS could only lift Z to 0.7 V in half an output period.

The NAND's PMOS on X was set to 1 um and the converter tail was raised from 10 uA to 20 uA. X then swings from 0.12 V to 0.79 V, Z runs rail to rail, and the ratio at that point is 2.0000 (run_m6_ss_cold_1000e6_0.03).
