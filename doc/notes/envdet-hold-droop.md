# envdet: hold droop and small-signal response

ENVP-ENVN droops 10 to 14% from 230 to 260 ns with a 20 mV burst, against a budget of 5%, and a 5 mV burst raises it by only about 0.3 mV. Both come from the followers, which work in subthreshold. With no bias sink the replica pair keeps charging ENVN by about 5 mV over those 30 ns, while the ENVP pair is cut off by the held peak. Any sink large enough to let the followers track a 15 ns envelope at 25 mV per side would discharge the hold far faster.

A follower hold of this kind meets the droop budget only when each stage 2 output swings by about 300 mV, which is a burst of about 60 mV at the tank at 20 dB (ss_cold, with 24 dB, reaches 4.7% at 40 mV). It was left as it is. Meeting the budget near the 5 mV threshold needs either a hold strobe from the quench block at about 232 ns, so that a tracking detector can be sampled, or baseband gain between a square-law detector and the hold.
