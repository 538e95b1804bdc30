* ==============================================================================
* coil.spice    Lumped 5 nH centre-tapped tank coil
* ==============================================================================

* Two uncoupled 2.5 nH halves of Q 20 at 915 MHz, centre tap to VDD.
* The kit has no inductor model, so the coil is an application part.

.subckt coil TANKP TANKN CENTER
L1 CENTER SIDEP 2.5n
R1 SIDEP  TANKP 0.72
L2 CENTER SIDEN 2.5n
R2 SIDEN  TANKN 0.72
.ends coil
