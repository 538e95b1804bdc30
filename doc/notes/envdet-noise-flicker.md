# envdet: flicker noise in the noise figure

The bench first integrated the noise density of ENVP from 1 kHz to 10 GHz and multiplied it by the square root of two, which read 465 uV at ff_cold, nearly the 0.5 mV budget. Almost all of it was flicker noise of the detector's reference PMOS and of the bias diode, below 1 MHz (noise contributions at tt, build/h-envdet/dev).

The slicer compares two samples of the same path 103 ns apart, which rejects such slow noise. The bench now weights the density by 2 (1 - cos(2 pi f 103 ns)) before integrating, and refers the result to the tank through the slope at 5 mV, which is twice the gain for a square law. The figure is 71 to 175 uV over the corners (build/h-envdet).
