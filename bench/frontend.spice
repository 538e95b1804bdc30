* ==============================================================================
* frontend.spice    Front end and tank with the tail set by the bench
* ==============================================================================

* The quench is replaced by a bench current into IQ, so the tank can be held at
* any point of its conductance ramp for .op, .ac and .noise. Envdet and the
* divider load the tank as in reception (TEST low). The deck
* includes the coil and the L-match.

.param tail_ua  = 0
.param fe_trim  = 16
.param probe    = 0

VFSUPPLY FVDD   0      {vdd}
BFBIAS   0      FIBIAS I={10u*(temper+273.15)/300.15}
IFTAIL   FVDD   FIQ    {tail_ua*1e-6}

VFSOURCE FEMF   0      dc 0 ac {1-probe}
RFSOURCE FEMF   FPORT  50 noisy=0
XFMATCH  FPORT  FRFIN  0 lmatch
XFCOIL   FTANKP FTANKN FVDD coil

XFBIAS   FIBIAS FPB FVDD 0 bias
XFLNA    FRFIN FCOREP FCOREN FPB FVDD 0 lna
XFOSC    FCOREP FCOREN FIQ FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FPB FVDD 0 osc_core
XFENVDET FCOREP FCOREN 0 0 0 0 FBASEP FBASEN FPEAKP FPEAKN FIBIAS FPB FVDD 0
+        envdet
XFDIV    FCOREP FCOREN 0 FDIVOUT FIBIAS FPB FVDD 0 divider

* wire loads of the top cell
XFRW1    FTANKP FCOREP Rparasitic r=0.13
XFRW2    FTANKN FCOREN Rparasitic r=0.13
XFCW1    FCOREP 0      cparasitic c=20f
XFCW2    FCOREN 0      cparasitic c=20f

VFTRIM0  FTRIM0 0      {vdd*(floor(fe_trim)    - 2*floor(fe_trim/2))}
VFTRIM1  FTRIM1 0      {vdd*(floor(fe_trim/2)  - 2*floor(fe_trim/4))}
VFTRIM2  FTRIM2 0      {vdd*(floor(fe_trim/4)  - 2*floor(fe_trim/8))}
VFTRIM3  FTRIM3 0      {vdd*(floor(fe_trim/8)  - 2*floor(fe_trim/16))}
VFTRIM4  FTRIM4 0      {vdd*floor(fe_trim/16)}

* differential test current for the tank admittance
IFTEST   FTANKN FTANKP dc 0 ac {probe}
