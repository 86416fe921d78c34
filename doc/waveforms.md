# Waveforms of the running mixer

The waveforms below are those of the tone bench at tt with the switch core drawn and extracted, the other five
cells as schematics (the CI run of commit 8f72972), a 433.92 MHz tone at -40 dBm available from 50 ohm with EN
rising at 5 ns. The plot is written by doc/plots/waveforms.py from that run's raw file. The same run gave 15.69 dB
of gain, 93.9 dB of image rejection on identical paths and 5.79 mW.

![Switch gates, baseband capacitors, buffer outputs and bias currents at tt](plots/waveforms_tt.png)

## Switch gates

The gates pulse in the order G0, G1, G2, G3, each 507 ps wide at VDD/2 and above 0.3 V for 23.9% of the period.
Adjacent gates are never both above 0.3 V. The rising edges at 1 µs sit at 0°, 89.99°, 179.97° and 269.99° of the
LO period, so the drawn gate lines, which are alike, add no phase error of their own. Each gate swings from -18 mV
to 1.854 V, because the fast input edge of the last inverter couples through its gate-drain capacitance.

## Baseband capacitors

The four capacitors carry 2 MHz sinusoids of 5.60 mV peak, a quarter period apart, around a DC level of 0.43 mV.
Each carries a ripple of +0.96 mV to -0.31 mV at the LO rate, which is the charge that each switch shares with the
RF node at its edges. With the 6.32 mV open-circuit tone this is a path gain of 0.886, the window average over a
0.239 duty (0.91) less the IF pole's roll-off at 2 MHz.

## Buffer outputs

I leads Q by a quarter of the IF period, so the tone is read at +2 MHz on I + jQ. Each differential output swings
38.5 mV peak, and the outputs rest at 0.361 V, which leaves the input devices 725 mV from the edge of saturation.
The common mode is flat through the measurement window.

## Bias

The loop's reference current (XM1 of the bias cell) rises with EN and peaks at 59.7 µA, 23% above its final
48.4 µA, 29 ns after the clock starts, then settles. The tails follow through the tail reference XM16 and rise
to 1.028 mA with no overshoot. They are within 5% of their final value 79 ns after the start and within 0.1% at
101 ns, long before the window opens at 0.5 µs. VBP rests at 0.661 V, and both buffers carry the same tail
current to within 0.01%. Each input device carries 0.514 mA, half of its tail.
