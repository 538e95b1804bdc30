# Operating point lost at ss with a cold die

At ss devices and -20 C the receiver's operating point does not converge:
gmin stepping and source stepping both fail, and ngspice goes on from a
transient start. That start drops every .ic, so the quench bench's tank kick
and the slicer latch's start state are lost without an error. make crossings
shows it as a failed noise bench at ss with 1.32 V and -20 C and as a quench
bench with no figures at ss devices and bcs passives.

A 1 Gohm shunt on every node (ngspice option rshunt) lets source stepping
complete at ss_cold on the receiver drawn up for the triangle window, and its
quench bench then measures at ss_cold. The shunt is not yet in this
configuration, because it changes every corner's runs and was not run whole
here. The case stays in the open items until it is.
