# envdet: charge injection at the end of BASE

With 0.5 pF holds, the BASE switch put -0.76 mV on ENVN as it opened, and ENVP, which is driven through its filter resistor, kept nothing of it. The offset referred to the tank was 280 to 520 uV over the corners (hand runs in build/h-envdet/dev), most of the 0.5 mV budget.

Both holds are now 1 pF. The step at the end of BASE is 0.4 mV and the offset is 82 to 233 uV (build/h-envdet/ss_cold and ff_cold). The larger ENVN cap also halves the slicer's kickback onto the held baseline, which is 1.7 mV at tt.

```
 DETECT --+-- 0.5 um NMOS, gate BASE  --+-- ENVN
          +-- 0.5 um NMOS, gate RESET --+
                                       1 pF
```
