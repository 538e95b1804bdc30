# The bench's tank .ic kicked every run

The receive benches started the tank from `.ic v(tankp)={vdd+kick}
v(tankn)={vdd-kick}`, also with kick at zero. The .ic holds both tank nodes at
VDD through the operating point and releases them at t = 0. The two coil
halves carry different DC currents (the common-source branch draws twice the
common-gate current), so the true operating point has about 0.2 mV across the
tank, and releasing the nodes rang the tank by that much in every run. The
first window then regenerated it (2.2 mV at GAIN 32 and 11.7 mV at GAIN 48
with no input, tt, schematic of the revised receiver), and the GAIN search,
which reads the first strobe after power-up, chose too low a code.

The kick is now a 1 ns differential current pulse (IKICK, 12.1 mA per volt of
kick) and the tank nodes carry no .ic, so a run with kick at zero starts from
the true operating point.
