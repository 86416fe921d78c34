# Waveforms of the running mixer

The waveforms below are those of the tone bench at tt on the schematic netlists
(`signoff sim signoff/mixer.toml tone --corner tt --samples 0`), a 433.92 MHz tone at -40 dBm available from
50 ohm with EN rising at 5 ns. The plot is written by doc/plots/waveforms.py from that run's raw file. The same run
gave 15.76 dB of gain and 66.6 dB of image rejection. The LO chain, the RF node and the bias were also read from a
copy of the same deck that saved the divider outputs, the driver lines and the RF node.

![Switch gates, baseband capacitors, buffer outputs and bias currents at tt](plots/waveforms_tt.png)

## Switch gates

The gates pulse in the order G0, G1, G2, G3, each 507 ps wide at VDD/2 and above 0.3 V for 23.7% of the period.
Adjacent gates are never both above 0.3 V. The rising edges at 1 µs sit at 0°, 89.98°, 179.97° and 269.99° of the LO
period, so the schematic paths add no phase error of their own. Each gate swings from -21 mV to 1.848 V, because
the fast input edge of the last inverter couples through its gate-drain capacitance, and the driver lines L0B to
L3B show the same 28 mV to 39 mV excursions past the rails.

## Baseband capacitors

The four capacitors carry 2 MHz sinusoids of 5.63 mV peak, a quarter period apart, around a DC level of
-0.15 mV set by the RF bleed resistor. Each carries a ripple of about ±0.5 mV at the LO rate, which is the charge
that each switch shares with the RF node at its edges. With the 6.32 mV open-circuit tone this is a path gain of
0.89, the window average over a 0.237 duty (0.91) less the IF pole's roll-off at 2 MHz. The RF node itself carries spikes of up to 35 mV at
the switch edges, mostly at four times the LO frequency (1.8 mV at 1.728 GHz).

## Buffer outputs

I leads Q by a quarter of the IF period, so the tone is read at +2 MHz on I + jQ. Each differential output swings
±40 mV, and the outputs rest at 0.362 V, which leaves the input devices 716 mV from the edge of saturation. At the
start of the measurement window the common mode is still 8.8 mV above its final value and falls with the bias.
This is common to both sides and does not enter the differential I and Q.

## Bias

VBP stays at VDD for about 15 ns after EN and then falls as the start-up injector pulls it down. The tails peak at
3.2 mA, about three times their final current, 67 ns after EN, and come within 5% of their final 1.032 mA at
0.41 µs. The reference settles at 46.4 µA with VBP at 0.764 V, and both buffers carry the same tail current to
within 0.01%. Each input device carries 0.518 mA, half of its tail.
