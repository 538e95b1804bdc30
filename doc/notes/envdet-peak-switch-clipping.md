# envdet: NMOS switch clipped the peak path

A pair of NMOS switches gated by DETON and RESET was placed between the ENVP filter resistor and its capacitor, so that an earlier DETON edge could hold the peak. DETECT reaches 0.8 V at 20 mV of tank, and an NMOS with its gate at VDD stops passing near VDD - Vt. At ss_cold the gain at 20 mV fell from 15.4 to 5.0 mV/mV and the linearity figure read 0.77 (hand runs at ss_cold in build/h-envdet/dev).

The switches were removed. ENVP now follows DETECT through 9.8 kohm into 1 pF in every phase, which with the brief's timing is what the switches did anyway. A hold edge for ENVP would need a transmission gate and its inverter.

```
 DETECT --[9.8k]--+-- ENVP          DETECT --+-- BASE  switch --+-- ENVN
                  |                          +-- RESET switch --+
                 1 pF                                           1 pF
```
