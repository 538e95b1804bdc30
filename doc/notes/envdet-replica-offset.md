# envdet: replica output above the stage 2 outputs

The replica of one stage 2 output sat 6.4 mV above the real outputs at tt, so ENVN held above ENVP with no signal. Its load was one resistor eight times the stage 2 load in length, which does not scale the contact resistance, and its header was not a clean sixteenth of the stage 2 header.

The replica load is now eight copies of the stage 2 load in series, and the stage 2 header was widened to 40 um (5 mV drop) with a 2.5 um replica header. The two outputs now agree within 0.2 mV.
