# envdet: follower detector too weak and inverted

The second cut first used an NMOS follower pair on the stage outputs, a coupling capacitor and a PMOS common-source amplifier into the holds. At tt it gave -0.5 mV/mV at 5 mV and -1.7 mV/mV at 20 mV of tank (hand runs at tt in build/h-envdet/dev). The follower output rises by UT ln I0(a/nUT), only 1.6 mV at 5 mV of tank with an RF gain of 7, and the PMOS stage inverts it, so ENVP fell below ENVN.

The detector is now a pair of PMOS devices in weak inversion with AC-coupled gates and their drains on one rppd to VSS. The summed drain current rises as I0(a/nUT), so the output moves by the bias drop I R (0.44 V at tt) times a^2/(4 nUT)^2, about 15 times the follower's UT scale, and it rises with the signal. A third RF stage brought the gain at 5 mV to 3.4 mV/mV at tt (build/h-envdet/tt).

```
 OUT3P --||-- GATEP --[29k]-- BIASP --[29k]-- GATEN --||-- OUT3N
               |                 |                 |
              PMOS              PMOS diode        PMOS
               |   (source VDD)  + NB unit         |
               +------------- DETECT --------------+
                                 |
                               14.4k, 0.8 pF to VSS
```
