# islquad

islquad is a 380 MHz I/Q modulator for the transmit path of a W-CDMA handset radio in IHP SG13G2.
A 1.52 GHz LO at 0 dBm is made differential by one npn13G2 pair, squared by a limiting stage
and divided by four into quadrature by a Johnson counter of asymmetric CML latches. Emitter
followers carry the two 380 MHz phases to two Gilbert cells, whose degenerated sg13_hv nFET
pairs take balanced I and Q at 1.5 V common mode. Both cells share one pair of rsil loads, so
their collector currents sum into one differential IF output. A mirror bias tree fed by a 100 uA
reference current sets every tail.

Each latch steers one tail between a strong sample pair and a hold pair that is weakened by
emitter degeneration, so the hold-to-sample handover is fast while both phases swing alike.

```
            +----------+  CKP/CKN  +--------------------------+  LOI  +-----------+
 LO (50R) ->| lo_input |---------->| divider                  |------>| mixer (I) |--+
            +----------+           | 4 asymmetric latches,    |  LOQ  +-----------+  |  IFP/IFN
                                   | Johnson /4, EF buffers   |------>| mixer (Q) |--+---------> IF VGA
            +----------+           +--------------------------+       +-----------+  |
 IREF ----->| bias     |--- VBND (LO tails), VBNM (mixer tails), VQB, VBLO   BBI, BBQ   rsil loads
            +----------+
```

## Results at the typical corner

Every figure below is from the schematic (no layout is extracted yet), made by one whole run of
`signoff run signoff/islquad.toml` as CI runs it; the mismatch figures are over its 30 fixed-seed
samples at tt. The corners are tt (3.0 V, 27 C), ss_cold (ss, 2.7 V, -40 C, wcs passives and
HBTs) and ff_hot (ff, 3.3 V, 85 C, bcs).

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Output from 1.0 V differential DC on I (mV peak differential) | at least 50 | 190.1 | 163.8 | 206.2 | `phasor` |
| Image suppression (dBc) | at least 35 | 108.3 | 101.0 | 103.9 | `phasor` |
| Image suppression, worst of 30 samples (dBc) | at least 35 | 47.1 | | | `phasor` |
| Carrier leakage before trim, worst of 30 samples (dBc) | at least 35 | 46.1 | | | `phasor` |
| Quadrature error (degrees) | at most 0.7 | 0.0001 | 0.0002 | 0.0001 | `phasor` |
| Quadrature error sigma over 30 samples (degrees) | at most 0.3 | 0.094 | | | `phasor` |
| Supply current, LO running (mA) | at most 20 | 13.78 | 13.48 | 14.01 | `phasor` |
| Division, 0.5 to 3.2 GHz input | 3.99 to 4.01 | 4.000 | 4.000 | 4.000 | `divider` |
| Division at 6 GHz input (stretch) | 3.99 to 4.01 | 4.000 | | | `divider` |
| Divider settling after a 1 us supply ramp (ns) | at most 10 | 0 | 0 | 0 | `ramp` |
| Largest npn13G2 collector to emitter voltage (V) | at most 1.5 | 1.22 | 1.31 | 1.13 | `phasor`, `divider`, `ramp` |
| Sample over hold transconductance of the latch | at least 2 | 2.65 | 2.87 | 2.45 | `latch` |

The supply ramp takes about 28 minutes a corner on one thread, and did not stall at ss_cold. The
divider is already at 90% of its settled swing when the ramp ends, because every tail follows the
reference current up.

Other figures of the same run, at tt unless named:

| Figure | Value |
|---|---|
| Output at 1.3 V differential DC on I | 249.7 mV (224.2 mV at ss_cold) |
| LO at the quad bases, peak differential, and its edge at the crossing | 0.35 V, 12.7 V/ns (ss_cold 0.36 V, 11.9 V/ns) |
| Latch swing per side, both phases, 0.5 to 3.2 GHz | 0.296 to 0.309 V (ss_cold 0.314 to 0.33 V, ff_hot 0.272 to 0.29 V) |
| Baseband pair's least Vds - Vdsat over the LO cycle, 1.0 V and 1.3 V | 0.66 V and 0.53 V (ss_cold 0.37 V and 0.24 V) |
| Mixer tails' least Vds, 1.0 V and 1.3 V | 0.26 V and 0.18 V (ss_cold 0.19 V and 0.11 V) |
| Input-referred offset sigma over 30 samples, I and Q mixers | 2.07 mV and 1.80 mV |
| Q over I gain sigma over 30 samples | 0.038 dB |
| S2D unused-base lag at the end of the supply ramp | -3.0 mV (ss_cold -3.0 mV) |

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Python 3 with NumPy and pytest, and
`signoff`, the sign-off command installed on the design machines. The project signs off only what
`signoff run` ends with a last line of SIGNOFF PASS; SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

Run the modulator at the typical corner and print its figures:

    make sim

Run the tests of the measurement scripts:

    make test

`make signoff` runs the whole sign-off (every bench at every corner, with 30 mismatch samples),
which is what `.ci/run` does after the build and the tests.

| Path | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block: `islquad` (top), `lo_input`, `divider`, `mixer`, `bias`, and the bench load `ifvga_input` |
| `benches/` | ngspice decks: `phasor`, `divider`, `ramp`, `latch` |
| `measure/` | The benches' measurement scripts, which read each run's raw file |
| `tests/` | Known-answer tests of the measurement scripts |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review and design failures |

## Ports

| Port | Level |
|---|---|
| VCC, GND | 2.7 to 3.3 V, -40 to 85 C |
| LO | 0.5 to 3.2 GHz sine from 50 ohm, 0 dBm; 1.52 GHz in use |
| BBIP, BBIN, BBQP, BBQN | 1.5 V common mode, up to 1.0 V differential DC (1.3 V peak) |
| IFP, IFN | 380 MHz differential, common mode VCC - 0.25 V, into the IF VGA input pair |
| IREF | 100 uA pushed into the pin |

## Benches and figures

The `phasor`, `divider` and `ramp` benches simulate the whole top with a copy of the IF VGA
input pair as load. The LO comes from a 50 ohm source and each baseband pin through 100 ohm. A
seeded noise current at one latch output starts the counter, and each of their measurements fails
when ngspice fell back to a transient operating point. Each prints `vce_max_v`, the largest
collector to emitter voltage of any npn13G2 of the netlist that the run simulated. The `latch`
bench is a DC sweep of the divider's two latch pairs alone, each on a real tail from the bias
block.

| Bench | Stimulus | Figures |
|---|---|---|
| `phasor` | LO at 1.52 GHz; baseband windows zero, +I, -I, +Q, -Q at 1.0 V differential DC, then +I at 1.3 V | `out_mv`, `image_dbc`, `leakage_dbc`, `lo_error_deg`, `idd_ma`, each mixer's input-referred offset, LO amplitude and edge rate at the quad bases, the baseband pair's headroom |
| `divider` | LO at 0.5 to 3.2 GHz (6 GHz at tt), baseband at common mode | `ratio`, every latch's swing in its sample and hold phases |
| `ramp` | VCC, the reference currents and the baseband rise from zero in 1 us with the LO running | `settle_ns`, the S2D base lag at the end of the ramp |
| `latch` | Sample and hold pairs on their own 0.8 mA tails | `gm_ratio`, sample over hold transconductance |

A phasor is (2/T) times the integral of v(IFP) - v(IFN) times exp(-j w t) over four IF periods,
with t counted from the LO source. With P_I = (P(+I) - P(-I))/2 and P_Q alike, the image figure is
20 log10(|P_I + jP_Q| / |P_I - jP_Q|): Q lags I, so the lower sideband is wanted and a correct
modulator gives a large positive figure. Leakage is 20 log10(|P(+I)| / |P(zero)|).

## Status

The whole circuit is transistors (schematic) and works at every corner that CI runs. What is not
met or not built yet is listed in `signoff/pending`: the divider layout, the real-number model and
its bench, the planted faults and the datasheet. The baseband offset-trim DAC with its
carrier-leakage search is a later extension.

CI (`.ci/run`) installs its Python packages, builds the bench files, runs the tests, runs
`signoff run signoff/islquad.toml` whole and prints `signoff/pending`. A whole CI run takes 40 to 44 minutes on
8 cores, most of it the three supply-ramp runs of about 29 minutes each.
