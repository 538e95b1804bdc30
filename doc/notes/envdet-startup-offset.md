# envdet: offset left by the stage 2 start-up

With the followers fed from VDD, ENVP led ENVN by 105 mV 5 ns after DETON rose. At 255 ns ENVP-ENVN read 21 mV with a 20 mV burst, nearly all of it offset. Stage 2 comes up with an overshoot of about 0.3 V while its input coupling recovers from the stage 1 step, and the replica output does not share it. The holds kept that charge because subthreshold followers forget an early error only as 1/t.

The followers now draw from their own supply net (FOLLOW), which rises about 40 ns after DETON from a unit-current ramp, once stage 2 has settled. That left ENVN 1.3 mV ahead at tt, because the replica output sits on 56 kohm and is kicked harder by the follower start-up. A switch now ties ENVP to ENVN for about 25 ns after FOLLOW rises.

The first equalize window was cut by a second threshold on the same ramp. At ss_cold the two thresholds came within 10 ns of each other and the window closed before the kick had settled, giving a 1.1 mV offset. The window end now comes from a second unit-current ramp started by ENABLE. The offset with no signal is within 0.5 mV at every corner.
