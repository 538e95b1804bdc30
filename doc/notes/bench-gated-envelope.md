# A behavioural envelope node stalled the time step

The GAIN search gates its tone between periods, so the carrier's envelope was
first written as a B-source that chose between the OOK pattern and the gate
source. With it, every transient of the stand-in receiver stopped at the first
QCLK edge (20 ns) with 'timestep too small' on the stand-in's tank source,
which reads the envelope node, and the trim search returned code 9 against the
stand-in's 15 (tests/cases/standin_rx.sp). The same deck with the envelope as
a pulse source ran through.

The envelope node is again the pulse source, and the gate multiplies the
carrier inside BCARRIER instead, as (1 - gated + gated v(GATE)), with the gate
source behind a 1 kohm and 1 pF filter for a 1 ns edge. The stand-in reads the
gate as a global node. The unit tests of the search scripts then passed
(TRIM 15, GAIN 20, no errors).
