# Divider latch gain

The first latches used 2 um sample and hold pairs at 10 uA/um with 8.5 kohm loads. With a 400 mV tank swing at 915 MHz the latch outputs moved by only 0.14 V and DIVOUT ran at a quarter of the input frequency.

The cause was a hold loop gain of about 1.3. At that current density the pairs reach a gm/Id near 14, so the cross-coupled pair barely regenerated and the loop did not settle to a defined state each half period.

The pairs were widened to 10 um (about 1.7 uA/um, gm/Id near 20) and the loads set for a 0.3 V swing, which gives a hold gain above 2. The same change lowered the free-running frequency, and the tail ratio was then set to five fingers over three so that the loop runs near half of 945 MHz at tt.
