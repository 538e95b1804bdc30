# envdet: follower detector needs too much RF gain

The first plan for the replacement put source followers with no sink straight on the AC-coupled RF, one pair for the main path and one for the replica. Such a follower moves its hold by UT ln I0(A/nUT) for an RF amplitude A on its gate, so a 20 mV held difference needs about 67 mV a side at the gates, about 27 times the 2.5 mV a side of a 5 mV tank. Three resistor-loaded stages drawing 0.2 mA gave a gain of 8 to the follower gates at tt (hand AC runs in build/work/envdet), a third of what was needed.

The detector is now a PMOS pair in weak inversion into a resistor over a diode, AC-coupled to the RF, with the followers behind it. Its output moves by I R (A/2nUT)^2, and I R is about 0.5 V against the follower's UT, so a gain of 10 to 15 is enough. The followers keep their part: they hold, and they give each window the same UT ln(t) creep in the main and the replica path.
