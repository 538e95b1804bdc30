# Divider with 29 MOS devices and 4 rppd

## 1 Design

The tank drives the divider's clock lines through two 100 fF cap_cmim capacitors, with no buffer in between. Each clock line is the gate of a PMOS diode fed with 5 uA from two NB units through a switch on TEST, and the tails of two PMOS CML latches hang from these lines at four diode widths (20 uA). The tank swing modulates the tail currents directly, and the latch pair, which runs free near half of 960 MHz at tt (880 MHz at ss_hot, 1040 MHz at ff_cold), locks to it and divides by two. A five-transistor converter reads latch B, and a NAND with TEST and an inverter drive DIVOUT.

The tank nodes sit at VDD, which leaves an NMOS pair on the tank without headroom under PMOS diodes (divider-input-headroom.md). Coupling the tank onto the tail gates removed that stage together with the gate bias resistors, so the four rppd all serve as latch loads.

## 2 Ports

The port order is that of the former cell, so the top cell is unchanged.

| Port | Use |
|---|---|
| TANKP, TANKN | tank nodes, coupled through 100 fF each |
| TEST | enables the clock line feeds and the NAND |
| DIVOUT | CMOS output, low while TEST is low |
| NB | bias cell NMOS line, 2.5 uA a unit at 27 C |
| PB | not used |
| VDD, VSS | supply |

## 3 Devices

The device count by group is given below.

| Group | MOS | rppd |
|---|---|---|
| Clock line feeds, switches and diodes | 6 | 0 |
| Latch A and latch B | 12 | 4 |
| Converter | 5 | 0 |
| NAND and driver | 6 | 0 |
| Total | 29 | 4 |

The former cell had 43 MOS devices and 8 rppd.

## 4 Operation

While TEST is low, the switches leave the diodes without current, so every tail is off and DIVOUT is held low by the NAND. The clock lines then float near VDD behind the coupling caps. When TEST rises, the NB units pull the clock lines down to their bias in about 8 ns, and DIVOUT starts to toggle some 3 ns later.

The converter's output rises only to the common source of its PMOS pair, about 0.75 V. The NAND therefore has 2 um NMOS against 1 um PMOS, which puts its threshold near 0.45 V (divider-converter-swing.md). The converter tail hangs from CKP alone, so CKP carries 13 um of gate against 9 um on CKN.

## 5 Results

The results below come from bench/divider.sp on the schematic, run with `signoff sim build/work/divider/dividerw.toml divider --corner CORNER`, and with `--at fin=850e6,1000e6` for the other two frequencies. The tank is driven at 60 mV differential peak through 15 ohm a side.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Tank load change (fF) | 3.23 | 3.16 | 3.30 | 3.30 |
| Tank conductance in test mode (uS) | 24.3 | 23.1 | 26.5 | 25.5 |
| Start-up after TEST, 915 MHz (ns) | 19.6 | 23.1 | 18.7 | 18.4 |
| Supply current in test mode, 915 MHz (uA) | 160 | 137 | 126 | 194 |
| Supply current in standby (uA) | 0.23 | 0.17 | 0.14 | 0.31 |
| DIVOUT rise or fall, 10 to 90%, slower edge (ps) | 127 | 174 | 163 | 102 |

The division ratio is 2 at every corner at 850, 915 and 1000 MHz with 40 and 80 mV, and start-up stays between 15.7 and 23.1 ns over the three frequencies. Short transients with 30 mV also divide by 2 at every corner at both band edges, and 25 mV fails only at ff_cold and 850 MHz, where the latch loop runs free near 1040 MHz.

## 6 Limits

The tank sees about 25 uS in test mode, against 20 uS for the former cell, which lowers the test-mode amplitude slightly. Over one output period the converter pair and mirror leave saturation while X sits at either end of its swing, which is expected of a comparator stage. Every tail, diode and latch pair keeps at least 90 mV of saturation margin at 1.08 V over a period.
