# murquadmix

murquadmix is a four-path passive I/Q downconversion mixer for the receive chain of a 433.92 MHz ISM-band radio,
designed at transistor level in SKY130 for a 1.8 V supply (1.62 V to 1.98 V, -40 C to 125 C). Four nfet_01v8
switches connect the RF input, driven from a 50 ohm source, to four cap_mim_m3_1 baseband capacitors in four
non-overlapping 25% phases of the LO. Each capacitor holds the window average of the input, so the mixer works as
a switched-series-RC kernel in its mixing region. Four-phase combining cancels the even LO harmonics, and I + jQ
separates the wanted upper sideband from the image. Two source-degenerated PMOS buffers with res_high_po loads,
biased by a constant-g_m cell built on the same resistor, set the gain by a resistor ratio.

```
             EN ──────────────┬──────────────────────┬──────────────┐
                              │                      │              │
 CK_P ──┐  ┌─────────┐ I,IB  ┌┴──────────┐ P0..P3  ┌─┴────────┐    ┌┴────┐
 CK_N ──┴──│ divider │──────►│ phase_gen │────────►│lo_driver │x4  │bias │
           │ 2 latch │ Q,QB  │  4 x NOR3 │         └────┬─────┘    └──┬──┘
           └─────────┘       └───────────┘              │ L0B..L3B    │ VBP
                                            ┌───────────▼──────────┐  │
 RF ──── 50 ohm source ─────────────────────│     switch_core      │  │
                                            │ last driver, switch, │  │
                                            │ 66 pF MIM per path   │  │
                                            └──┬──────┬─────┬──────┘  │
                                             B0,B2         B3,B1      │
                                           ┌───▼────┐    ┌──▼─────┐   │
                                           │if_buffer│   │if_buffer│◄──┘
                                           └──┬──┬───┘   └──┬──┬───┘
                                             IP  IN        QP  QN
```

## Results

RESULTS

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 V to 1.98 V), ground and substrate |
| EN | input | static enable, active high; low resets the divider, opens every switch and turns the bias off |
| CK_P, CK_N | input | complementary 2xLO clock at 863.84 MHz, rail to rail, 50% duty |
| RF | input | single-ended RF from a 50 ohm source at VSS DC level, 20 kohm bleed to VSS inside |
| IP, IN | output | differential I baseband, each pin loaded by 1 pF |
| QP, QN | output | differential Q baseband (Q = B3 - B1), each pin loaded by 1 pF |

## Running

```
python3 -m pip install -r requirements.txt
make && make test && make signoff
```

`make` netlists the xschem leaf cells into build/, `make test` runs the measurement tests (the test command that CI
runs), and `make signoff` runs `signoff run` on both configurations in signoff/. One bench at one corner runs with
`signoff sim signoff/mixer.toml tone --corner tt --samples 0`. CI (.ci/run) installs what it needs, runs the same
commands and prints signoff/pending.

The tools are ngspice, xschem, Magic, netgen and KLayout with the sky130A PDK under $PDK_ROOT, Python 3 with
numpy and scipy, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | xschem schematics and symbols of the six leaf cells, and the scripts in cells/draft/ that write them |
| spice/ | mixer.spice, the top level |
| benches/ | ngspice testbenches, one a bench, and the stimulus files that they share |
| quadmix/ | raw-file reader and the FFT, response, two-tone and start-up measurements |
| signoff/ | configurations, the copies of the locked limits, and the pending list |
| tests/ | pytest tests, tests/cases (own inputs), tests/faults (planted faults) |
| doc/ | design review table, cell notes, design notes |

## Pending

PENDING
