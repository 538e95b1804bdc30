# envdet: supply ripple through the stage 2 common mode

The replica detector gate takes its ripple from VDD through a capacitor, while the main gates take it from the stage 2 outputs. With the first averaging devices (0.15 um by 2 um) the output common mode lagged a supply edge by several nanoseconds, the main gates saw spikes of 10 mV against the replica, and the held difference with ripple was 2.9 mV at tt (hand run of the bench in build/work/envdet).

Averaging devices of 1 um length settle the common mode within a nanosecond, which brought tt to 1.4 mV. At ss_cold the held difference was still 8.6 mV, because the stage 2 tail sat 36 mV from the edge of saturation, and its output conductance turned the ripple on its source into 10 mV peak to peak of output common mode against VDD. Loads of 16 um and a higher gate level give the tail 75 mV there, and the figure fell to 3.0 mV (signoff sim at ss_cold).

This is not closed. A larger coupling cap on the detector gates raises the gain, but the same residual then reaches the gates with a longer time constant. Plates of 9 um brought the tt threshold to 5.8 mV and the ss_cold ripple figure to 4.8 mV, and plates of 14 um gave 5.1 mV and 7.5 mV.
