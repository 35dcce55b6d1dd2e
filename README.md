# islquad

islquad is a 380 MHz I/Q modulator for the transmit path of a W-CDMA handset radio in IHP SG13G2.
A 1.52 GHz LO at 0 dBm is made differential by one npn13G2 pair, squared by two limiting stages
and divided by four into quadrature by a Johnson counter of asymmetric CML latches. Emitter
followers carry the two 380 MHz phases to two Gilbert cells, whose degenerated sg13_hv nFET
pairs take balanced I and Q at 1.5 V common mode. Both cells share one pair of rsil loads, so
their collector currents sum into one differential IF output. A mirror bias tree fed by a 100 uA
reference current sets every tail.

Each latch steers one tail between a strong sample pair and a hold pair that is weakened by
emitter degeneration, so the hold-to-sample handover is fast while both phases swing alike.

EN turns the IP on and off, and a 7-bit current DAC on each mixer's split tail trims the carrier
leakage (TI and TQ, two's complement). All three come from the chip's 1.2 V logic (VDDD), either
directly or through `islquad_ctrl`, a 3-wire serial register taken through the kit's OpenROAD flow.

```
            +----------+  CKP/CKN  +--------------------------+  LOI  +-----------+
 LO (50R) ->| lo_input |---------->| divider                  |------>| mixer (I) |--+
            +----------+           | 4 asymmetric latches,    |  LOQ  +-----------+  |  IFP/IFN
                                   | Johnson /4, EF buffers   |------>| mixer (Q) |--+---------> IF VGA
            +----------+           +--------------------------+       +-----------+  |
 IREF ----->| bias     |--- VBND (LO tails), VBNM (mixer tails), VQB, VBLO   BBI, BBQ   rsil loads
 EN ------->| + enable |--- VCCBB (the mixers' level-shift supply)   TI, TQ --> trim_dac (I), (Q)
            +----------+
```

## Results

Every figure below comes from one whole run of `.ci/run` on a clean clone (the run recorded under
Status), which runs `signoff run` on `signoff/islquad.toml`, `signoff/divider.toml`,
`signoff/mixer.toml` and `signoff/lo_input.toml`. The divider, the mixers and the LO input are
simulated as extracted from their layouts (capacitance only, each transistor's fingers merged), and
the bias with its enable, the trim DACs and the top with its summing loads from their schematics.
The control register's figures come from its RTL, its flow and its final netlist. Model figures come
from the real-number model, fitted at each corner to its own transistor run. The mismatch figures
are over 30 fixed-seed samples at tt. The corners are tt (3.0 V, 27 C), ss_cold (ss, 2.7 V, -40 C,
wcs passives and HBTs) and ff_hot (ff, 3.3 V, 85 C, bcs).

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Output from 1.0 V differential DC on I (mV peak differential) | at least 50 | 136.6 | 117.0 | 148.9 | `phasor` |
| Image suppression (dBc) | at least 35 | 65.0 | 63.9 | 64.4 | `phasor` |
| Image suppression, worst of 30 samples (dBc) | at least 35 | 47.3 | | | `phasor` |
| Carrier leakage before trim, worst of 30 samples (dBc) | at least 35 | 43.2 | | | `phasor` |
| Quadrature error (degrees) | at most 0.7 | 0.068 | 0.062 | 0.053 | `phasor` |
| Quadrature error sigma over 30 samples (degrees) | at most 0.3 | 0.101 | | | `phasor` |
| Supply current, LO running (mA) | at most 20 at tt | 15.85 | 15.00 | 16.75 | `phasor` |
| Third-order sideband, 10 MHz tones at 1.3 V peak (dBc) | at least 45 | 53.3 | 53.8 | 51.7 | `tone` |
| The same with the baseband common mode at 1.4 V (dBc) | at least 45 | 53.3 | 53.2 | 51.8 | `tone` |
| Division, 0.5 to 3.2 GHz input | 3.99 to 4.01 | 4.000 | 4.000 | 4.000 | `divider` |
| Division at 6 GHz input (stretch) | 3.99 to 4.01 | 4.000 | | | `divider` |
| Division at 0.5 GHz and -6 dBm | 3.99 to 4.01 | 4.000 | 4.000 | 4.000 | `divider` |
| Least latch swing, 0.5 to 3.2 GHz (V) | at least 0.27 | 0.302 | 0.309 | 0.279 | `divider` |
| Divider settling after a 1 us supply ramp (ns) | at most 10 | 0 | 0 | 0 | `ramp` |
| Phase margin of the bias reference loop (degrees) | at least 45 | 84.0 | 84.5 | 83.9 | `bias_loop` |
| LO tail current from VBND (mA) | 0.6 to 1.0 | 0.811 | 0.781 | 0.833 | `bias_loop` |
| Largest npn13G2 collector to emitter voltage, any bench (V) | at most 1.5 | 1.38 | 1.34 | 1.26 | every bench |
| Sample over hold transconductance of the latch | at least 2 | 2.65 | 2.87 | 2.45 | `latch` |
| Model image less the transistors' (dB) | at most 1.5 | 0.0003 | 0.005 | 0.0003 | `model` |
| Model image suppression (dBc) | at least 35 at tt | 64.9 | 63.9 | 64.4 | `model` |
| Model third-order sideband, 500 kHz tones at 1.3 V peak (dBc, stretch) | at least 45 | 58.7 | 71.2 | 54.9 | `model` |
| Division by the divider alone at 3.2 GHz (`signoff/divider.toml`) | 3.99 to 4.01 | 4.000 | 4.000 | 4.000 | `divider_alone` |
| Output of the mixer alone, 1.0 V DC (mV, `signoff/mixer.toml`) | at least 50 | 136.5 | 116.7 | 149.0 | `mixer_alone` |
| Least clock edge of the LO input alone, 0.5 GHz at -6 dBm (V/ns, `signoff/lo_input.toml`) | at least 5.0 | 7.71 | 9.46 | 6.06 | `lo_input_alone` |
| Standby current, EN low: VCC plus the reference mirror's output (uA) | at most 10 | 1.65 | 1.51 | 1.49 | `enable` |
| EN rising to the output within 0.5 dB, bias within 1% and the divider counting (ns) | at most 1000 | 153 | 183 | 138 | `enable` |
| VDDD lost with EN high, 239 ns after EN rises, to the supply current under 100 uA (ns) | at most 1000 | 51 | 47 | 53 | `enable` |
| Largest fall of VBLO or VQB through both EN edges (mV) | at most 100 | 7.5 | 11.7 | 6.6 | `enable` |
| Largest rise of VBLO or VQB above VCC (mV) | at most 100 | 19.9 | 11.4 | 31.8 | `enable` |
| Trim range, input-referred, the lesser sign (mV) | at least 20 | 26.3 | 26.6 | 25.1 | `trim_dc` |
| Trim step, input-referred (mV) | at most 0.5 | 0.418 | 0.422 | 0.398 | `trim_dc` |
| Trim step error, worst of 10 samples at tt (steps) | at most 0.5 | 0.23 | | | `trim_dc` |
| Current of one trim DAC (uA) | at most 50 | 36.6 | 34.6 | 38.0 | `trim_dc` |
| DAC sources' least Vds - Vdsat at full scale (V) | at least 0 | 0.43 | 0.32 | 0.54 | `trim_dc` |
| Carrier leakage after the trim search (dBc; tt: worst of 10 samples) | at least 60 | 69.1 | 77.5 | 76.6 | `trim` |
| Control register: failed checks of its testbench, RTL and final netlist | 0 | 0 | | | `ctrl_bench`, `ctrl_flow` |
| Control register at 50 MHz SCLK: setup and hold slack, slow and fast cells (ns) | at least 0 | 1.97, 0.42, 2.64, 0.15 | | | `ctrl_flow` |
| Control register: router, DRC and LVS violations | 0 | 0 | | | `ctrl_flow` |

The image figures without mismatch are set by the drawn mixers and divider, and the model follows
them within 0.006 dB. The largest collector to emitter voltage is the IF VGA input pair's in every
case: 1.38 V in a trim run of one mismatch sample at tt, 1.34 V in the model's transistor run at
ss_cold and 1.26 V in the phasor run at ff_hot. Each drawn block also passes DRC and LVS in its own
configuration, where LVS catches its planted wiring fault. A part enabled for longer than the
enable bench's 239 ns takes longer to turn off than the table gives (`doc/datasheet.rst`, Enable).

Other figures of the same run, at tt unless named:

| Figure | Value |
|---|---|
| Wanted sideband at 1.3 V peak (10 MHz tones) | 181.6 mV (156.5 mV at ss_cold, 196.9 mV at ff_hot) |
| LO at the quad bases, peak differential, and its edge at the crossing | 0.326 V, 11.1 V/ns (ss_cold 0.340 V, 10.4 V/ns) |
| Clock edge at the latches, 0.5 GHz and -6 dBm | 7.6 V/ns (ss_cold 9.3 V/ns, ff_hot 5.8 V/ns) |
| Largest forward base-collector bias in the LO input, 0.5 to 3.2 GHz | 0.36 V (ss_cold 0.39 V, ff_hot 0.32 V) |
| Baseband pair's least Vds - Vdsat, 1.0 V DC and 1.3 V peak tones | 0.55 V and 0.44 V (ss_cold 0.31 V and 0.20 V) |
| Mixer tails' least Vds, 1.0 V DC and 1.3 V peak tones | 0.56 V and 0.46 V (ss_cold 0.43 V and 0.34 V, and 0.27 V with the common mode at 1.4 V) |
| Input-referred offset sigma over 30 samples, I and Q mixers | 2.5 mV and 2.6 mV |
| Q over I gain sigma over 30 samples | 0.024 dB |
| Fitted model at tt: quadrature error, Q over I gain, c3 and c5 of I | -0.065 degrees, +0.0004 dB, -0.0028 and -0.000003 per V^2 and V^4 |
| Bias loop crossover, DC loop gain and overshoot of a 5% reference step | 45.6 MHz, 32.3 dB, 0.83% |
| Mixer tail unit current from VBNM | 84.9 uA (83.2 uA at ss_cold, 86.6 uA at ff_hot) |
| Lag at the end of the supply ramp: S2D unused base, VBND, VBNM, VQB, VBLO, IREF | -3.2, -0.1, -0.2, -17.3, -17.8 and -0.4 mV |
| Drawn area and wiring capacitance: divider, mixer, LO input | 11,508, 51,386 and 17,001 um2; 538, 3,074 and 408 fF |
| Standby current with VDDD absent and EN low | 1.56 uA (1.42 uA at ss_cold, 1.35 uA at ff_hot) |
| Enable, last to settle: output, VBND, VBNM, VQB, VBLO, divider counting | 137, 97, 153, 135, 136 and 74 ns |
| Trim codes found, 10 samples at tt with +8 mV on I and -8 mV on Q | I from -27 to -11, Q from 12 to 26 |
| Leakage before the search in the trim runs, 10 samples at tt | 36.2 to 41.7 dBc |
| Input capacitance change of the mixer's baseband pins over all trim codes | 4.8 fF of 320 fF |
| Fitted trim step of the model, I and Q | 0.417 and 0.418 mV |

The supply current includes about 2 mA that the mixers' level shift sources through the four
baseband pins into the baseband driver.

The datasheet (`doc/datasheet.rst`) adds the main curves, the noise estimate and the behaviour
with the LO absent. The LO level sweep (`make lo-sweep`, `doc/lo_level.rst`), the crossed
corners and the mismatch samples at ss_cold and ff_hot (`make crossings`, `make
mismatch-corners`, `doc/crossings.rst`), the mixer's linearity and common-mode attempts
(`doc/linearity.rst`) and the datasheet's records (`make datasheet`, `make noise`,
`make lo-absent`) are made outside CI; each document names its run.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Icarus Verilog, Python 3 with NumPy,
pytest and matplotlib, KLayout's Python module (`$PYTHON_EXE`), Magic and netgen, the OpenROAD-flow-
scripts under `$FLOW_HOME` with Yosys and OpenROAD, and `signoff`, the sign-off command installed on
the design machines. The project signs off only what `signoff run` ends with a last line of SIGNOFF
PASS; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Run the modulator at the typical corner and print its figures:

    make sim

Run the tests of the measurement scripts and the model's self-checking testbench:

    make test

`make model-check` runs that testbench alone in Icarus. `make ctrl-check` runs the control
register's testbench, and `make ctrl-flow` takes the register through the OpenROAD flow and prints
its slack, DRC and LVS figures (about five CPU minutes).

`make signoff` runs the whole sign-off of the modulator (every bench at every corner, with 30
mismatch samples). `.ci/run` does that after the build and the tests, and also runs
`signoff/divider.toml`, `signoff/mixer.toml` and `signoff/lo_input.toml`, which check the drawn
divider, mixer and LO input (DRC, LVS, extraction) and run each alone. `make all` draws the three
(`build/gds/divider.gds`, `build/gds/mixer.gds`, `build/gds/lo_input.gds`) and extracts them, so
it needs KLayout's Python module and Magic as `signoff extract` calls it. `make layout-png`
redraws `doc/divider_layout.png`, `doc/mixer_layout.png` and `doc/lo_input_layout.png`.

The records outside CI are make targets: `make lo-sweep` (LO level from -6 to +6 dBm), `make
crossings` (crossed corners of `records/crossings.toml`), `make mismatch-corners` (30 samples at
ss_cold and ff_hot), `make datasheet` (the datasheet's curves, among them the tone bench at 0.5,
0.8, 1.0 and 1.3 V peak), `make noise` (the noise estimate) and `make lo-absent`, and `make common-
mode` (the tone bench with the baseband common mode at 1.4 and 1.6 V). `make trim-corners` runs the
trim search over 30 samples at tt, ss_cold and ff_hot (about three CPU hours), `make trim-
temperature` runs it on the same samples of the typical part at -40 and 85 C and checks there the
codes found at 27 C (about four CPU hours), and `make chain` writes EN and a trim code through the
control register in ngspice's d_cosim with Icarus and checks the carrier step against the pins
driven directly (about 40 CPU minutes). All three use `records/trim.toml` or `records/chain.toml`.
`make noise` and `make lo-absent` use `records/datasheet.toml`. Each takes `JOBS=N` for its cores.

| Path | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block: `islquad` (top), `lo_input`, `divider`, `mixer`, `bias`, `trim_dac`, and the bench load `ifvga_input` |
| `benches/` | ngspice decks: `phasor`, `tone`, `divider`, `ramp`, `enable`, `latch`, `trim_dc`, `divider_alone`, `lo_input_alone`, `mixer_alone`, `lo_absent`, the mode pins of the other whole-circuit decks (`modes.inc`), the bias loop's and the noise estimate's circuits, and `kick.py`, which writes the start-up noise |
| `measure/` | The benches' measurement scripts, which read each run's raw file, the trim search's arithmetic (`trim.py`), and the command benches `bias_loop`, `model`, `noise`, `trim_bench`, `trim_drift`, `ctrl_bench` and `ctrl_flow` |
| `rtl/` | The control register `islquad_ctrl` and its self-checking testbench |
| `flow/` | The control register's OpenROAD configuration, constraints and timing script |
| `model/` | The real-number SystemVerilog model `islquad.sv`, its self-checking testbench and the tone top that the model bench runs |
| `layout/` | The klayout.db scripts of the divider, the mixer and the LO input with their shared drawing primitives (`draw.py`), their plot, and the finger merge of their extractions |
| `tests/` | Known-answer tests of the scripts, and the planted faults (`tests/faults/`) |
| `signoff/` | The sign-off configurations, the locked limits and the list of open items |
| `records/` | The crossed corners, the datasheet's extra benches and the trim records, for runs outside CI |
| `doc/` | Datasheet and its plots (`plots.py` makes them), design review, design failures, the LO level sweep, the crossed corners and the mixer's linearity |

## Ports

| Port | Level |
|---|---|
| VCC, GND | 2.7 to 3.3 V, rising from 0 V over at least 1 us; -40 to 85 C |
| LO | 0.5 to 3.2 GHz sine from 50 ohm, 0 dBm; 1.52 GHz in use |
| BBIP, BBIN, BBQP, BBQN | 1.5 V common mode (1.4 to 1.6 V), 1.0 V differential nominal, 1.3 V peak; each pin sources about 0.5 mA into the driver |
| IFP, IFN | 380 MHz differential, common mode VCC - 0.25 V, into the IF VGA input pair |
| IREF | 100 uA pushed into the pin, which sits at 2.06 V at tt (2.21 V at ss_cold, 1.90 V at ff_hot); open and pulled to VCC by the mirror while EN is low |
| VDDD | the chip's 1.2 V logic supply (1.08 to 1.32 V); the benches set it to 0.4 VCC |
| EN | VDDD logic, high to enable; 200 kohm inside holds it low while its driver is unpowered or floating |
| TI[6:0], TQ[6:0] | VDDD logic, the trim codes of the I and Q paths in two's complement, 0 for no trim |

## Benches and figures

The `phasor`, `tone`, `divider`, `ramp`, `enable` and `trim` benches and the `model` bench's
transistor run simulate the whole top with a copy of the IF VGA input pair as load, VDDD at 0.4 VCC
(1.08, 1.2 and 1.32 V at the three corners), EN high through 1 kohm and zero trim, unless the bench
drives them itself. The LO comes from a 50 ohm source and each baseband pin through 100 ohm. A
seeded noise current at one latch output starts the counter, in 1 ns bursts every 20 ns
(`benches/kick.py`), and each of their measurements fails when ngspice fell back to a transient
operating point. Each prints `vce_max_v`, the largest collector to emitter voltage of any npn13G2
of the netlist that the run simulated. The `latch` bench is a DC sweep of the divider's two latch
pairs alone, each on a real tail from the bias block. `bias_loop` is a command bench on the bias
alone, fed through a kit hv PMOS mirror and loaded by real copies of the tails it feeds.

| Bench | Stimulus | Figures |
|---|---|---|
| `phasor` | LO at 1.52 GHz; baseband windows zero, +I, -I, +Q, -Q at 1.0 V differential DC, stepped in 1 ns and settled for 8 ns | `out_mv`, `image_dbc`, `leakage_dbc`, `lo_error_deg`, `idd_ma`, each mixer's input-referred offset, LO amplitude and edge rate at the quad bases, the baseband pair's headroom, `iref_v` |
| `tone` | LO at 1.52 GHz; I = cos and Q = sin at 10 MHz and `peak` (1.3 V peak differential) about `common` (1.5 V, and 1.4 V for row `sideband3_common_low`), one tone period from 12 ns | `wanted_mv`, `image_dbc`, `sideband3_dbc` (at f_LO/4 + 3 f_bb), `carrier_dbc`, the baseband pair's headroom at the tone's peaks |
| `model` | The transistors through the phasor bench's five windows and DC steps of 0.5 and 1.3 V on I and on Q, then trim code +32 on I and on Q, each from its own operating point in the same session; then the fitted model in Icarus with 500 kHz tones at 1.0 and 1.3 V peak | `image_error_db`, `model_image_dbc`, `sideband3_dbc`, the fitted parameters (`trim_step_i_mv` and `trim_step_q_mv` among them), `vce_max_v` of its transistor run |
| `enable` | Standby from an operating point with EN low and VDDD up, VDDD removed at 9 ns and returned at 20 ns with EN low, EN up at 31 ns from a core inverter on VDDD, VDDD removed again at 270 ns with EN high, so that EN falls with its driver, LO running, 1.0 V differential DC on I, the reference through a kit PMOS mirror with 2 pF on the pin | `standby_ua` (the worst of `standby_en_low_ua`, `standby_vddd_off_ua` and `standby_vddd_return_ua`, each the IP's VCC current plus the mirror's output over 12 LO periods), `enable_ns` (the latest of the output within 0.5 dB, each bias line within 1% and the divider counting, each printed), `disable_ns` (from 270 ns until that current stays under 100 uA over whole LO periods to the end), `bias_dip_mv` (through both edges), `bias_rise_mv`, `vce_max_v` |
| `trim` | The trim search: offsets of +8 mV on I and -8 mV on Q at the driver; the zero-input carrier at codes (0, 0), (+32, 0) and (0, +32), codes solved and rounded (`measure/trim.py`), then the rounded codes at zero input and at 1.0 V on I, every run from its own operating point over two IF periods, in two ngspice sessions of one mismatch draw | `leakage_trimmed_dbc`, `leakage_untrimmed_dbc`, `code_i`, `code_q`, `vce_max_v` |
| `trim_dc` | The extracted mixer alone on the summing loads and the IF VGA input, with its bias and one trim DAC on its tails through ammeters, quads held switched, baseband at common mode through 100 ohm; every code from -63 to 63, then full scale at 1.0 V DC of either sign, and two more DACs probed at 10 MHz | `trim_range_mv`, `trim_step_mv`, `trim_step_error_lsb`, `dac_current_ua`, `dac_saturation_margin_v` (the least Vds - Vdsat of the conducting sources), `trim_cap_ff`, `trim_cap_change_ff` |
| `ctrl_bench` | The control register's self-checking testbench in Icarus (no corners) | `failures`, `unknown_after_reset` |
| `chain` (`make chain`, outside CI) | Two write frames at 25 MHz SCLK through the register in ngspice's d_cosim with Icarus, each output through a core buffer on VDDD to its pin: EN with code 0, then code +32 on I; the same codes on pins driven directly, each from its own operating point | `chain_step_ratio` and `chain_step_phase_deg` (the serial carrier step over the direct one, each referred to its own divider), `standby_before_write_ua`, `enable_after_write_ns`, `pin_errors` |
| `ctrl_flow` | The register through the kit's OpenROAD flow, timed at the slow and fast Liberty corners with extracted parasitics and 5% derates; the kit's KLayout DRC and LVS on its GDS; the testbench on its final netlist (no analog corners) | setup and hold slack at both corners, `route_violations`, `drc_violations`, `lvs_errors`, `final_netlist_failures` |
| `divider` | LO at 0.5 to 3.2 GHz (6 GHz at tt) and at `lo_dbm` (0 dBm, and -6 dBm at 0.5 GHz), baseband at common mode | `ratio`, every latch's swing in its sample and hold phases and the least of them (`swing_min_v`), the clock edge at the latches (`clock_edge_vns`), the LO input's largest forward base-collector bias (`vbc_lo_input_v`) |
| `ramp` | VCC, the reference currents (through hv PMOS mirrors from the ramping supply) and the baseband rise from zero in 1 us with the LO running | `settle_ns`, the lag of the S2D base and of every bias line at the end of the ramp |
| `latch` | Sample and hold pairs on their own 0.8 mA tails | `gm_ratio`, sample over hold transconductance |
| `bias_loop` | The reference loop broken at the helper's gate in a copy of the bias, .ac; a 5% reference step on the closed loop | `phase_margin_deg`, `crossover_mhz`, `loop_gain_db`, `step_overshoot_pct`, `lo_tail_ma`, `mixer_tail_ua` |
| `divider_alone` | The extracted divider alone, clocked at 3.2 GHz through 50 ohm at the clock followers' levels, VBND from a diode, the mixers' LO inputs as load | `ratio`, `vce_max_v` |
| `lo_input_alone` | The extracted LO input alone, a 0.5 GHz sine at -6 dBm from 50 ohm, VBND and VBLO from the bias block on 100 uA, the extracted divider and both mixers as load | `edge_v_per_ns`, the least of `edge_rise_v_per_ns` and `edge_fall_v_per_ns` (CKP - CKN at its zero crossings), `vce_max_v` |
| `mixer_alone` | The extracted mixer alone on the summing loads and the IF VGA input, bias from the bias block, LO at 380 MHz from copies of the LO followers driven at the latch outputs' levels through the latch load; 1.0 V differential DC baseband of each sign through 100 ohm per pin | `out_mv` (from the two windows' difference, so that the LO feedthrough cancels), `feedthrough_mv`, `lo_amp_v`, `vce_max_v` |

Eight faults are planted in copies of the project by signoff, and each must fail its row:

| Fault | Patch | Fails |
|---|---|---|
| The Q mixer's LO pair swapped at the top | `tests/faults/q_lo_swapped.patch` | `image` (the phasor bench's image turns to -63 to -65 dBc) and, as a second entry, `model_image_suppression` (the model fitted to the faulty transistors follows, -64 dBc at tt) |
| The VBND line's diode in the bias drawn four times too wide | `tests/faults/bias_vbnd_diode_wide.patch` | `bias_lo_tail` (the LO tails fall to about half) |
| One latch's hold-pair bases exchanged in the layout | `tests/faults/divider_hold_swap.patch` | `lvs` of `signoff/divider.toml` |
| The LO input's first limiting stage with its outputs crossed into the second in the layout | `tests/faults/lo_input_limiter_crossed.patch` | `lvs` of `signoff/lo_input.toml` |
| The mixer's OUTN pair with its two bases exchanged in the layout | `tests/faults/mixer_quad_bases_swapped.patch` | `lvs` of `signoff/mixer.toml` |
| The trim DACs' fixed source on TRIMN with its gate on ground, so each DAC pushes one way only | `tests/faults/trim_reference_off.patch` | `leakage_trimmed_corners` (the search's codes fall beyond the range) |
| The gate resistor of the mixers' level-shift supply switch drawn at the minimum length | `tests/faults/enable_supply_fast.patch` | `enable_bias_rise` (the switch's edge lifts VQB far above VCC) |
| The control register loses the last bit of every write frame | `tests/faults/ctrl_lost_bit.patch` | `ctrl_function` (104 failed checks) |

`tests/test_fault_patches.py` checks that every patch applies to the current sources with no fuzz.

A phasor is (2/T) times the integral of v(IFP) - v(IFN) times exp(-j w t) over four IF periods,
with t counted from the LO source. With P_I = (P(+I) - P(-I))/2 and P_Q alike, the image figure is
20 log10(|P_I + jP_Q| / |P_I - jP_Q|): Q lags I, so the lower sideband is wanted and a correct
modulator gives a large positive figure. Leakage is 20 log10(|P(+I)| / |P(zero)|).

## Control register

`islquad_ctrl` (`rtl/islquad_ctrl.sv`) is a 3-wire serial register at VDDD on the kit's standard
cells. It holds EN, TI and TQ. The chip's digital core can instead drive the 15 pins directly and
leave the register out.

| Port | Direction | Function |
|---|---|---|
| RESETN | in | asynchronous, active low; clears EN, TI, TQ and the frame |
| SCLK | in | serial clock, at most 50 MHz, 50% duty |
| CSB | in | low frames a transfer; high clears the frame at once |
| SDI | in | data, sampled on SCLK rising edges, MSB first |
| SDO | out | read-back, launched on SCLK rising edges; low while CSB is high and in a write |
| EN, TI[6:0], TQ[6:0] | out | registered; they change only on the 16th edge of a write, or on reset |

A frame is 16 bits. The first is 1 for a write and 0 for a read, and the other 15 are EN,
TI[6:0] and TQ[6:0]. A write loads all 15 outputs together on the 16th edge. CSB rising earlier
aborts the frame with no change, and edges after the 16th are ignored until CSB rises. A read
leaves the outputs alone and launches EN on the first edge and TQ[0] on the 15th, so you sample
SDO on edges 2 to 16.

| Edge | SDI sampled | SDO launched in a read |
|---|---|---|
| 1 | 1 write, 0 read | EN |
| 2 | EN | TI[6] |
| 3 to 9 | TI[6] to TI[0] | TI[5] to TQ[6] |
| 10 to 15 | TQ[6] to TQ[1] | TQ[5] to TQ[0] |
| 16 | TQ[0]; a write loads the outputs | low |

The timing assumes a master on the same chip that moves SDI, CSB and RESETN on SCLK's falling edge
(as an SPI mode 0 master does) and samples SDO on the rising edge, each within a third of the
period.

## Status

The whole circuit is transistors and works at every corner that CI runs, with the divider, the
mixers and the LO input as extracted from their layouts, and the real-number model agrees with it
at every corner. Every row of the specification and every project row is met, the modes' among
them: the enable, the carrier-leakage trim and the control register through the OpenROAD flow.
`signoff/pending` lists the parts not built yet: the layouts of the bias and the trim DACs, the
baseband inputs that a baseband filter drives with ease, the wider image margin, and the core
assembled and extracted whole with its abstract. It also lists the trim's drift with temperature:
a code found at 27 C leaves the carrier at 39.1 dBc at -40 C in the worst of 29 samples of the
typical part (`make trim-temperature`, `doc/datasheet.rst`), so the part must be trimmed at the
temperature of use.

CI (`.ci/run`) installs its packages, builds the layouts, the extractions and the bench files,
runs the tests, runs `signoff run` whole on every configuration in `signoff/` (the three drawn
blocks' own configurations beside the modulator's), and prints `signoff/pending` and the time it
used. The whole run on a clean clone that made the figures above (commit 812d308) took 39 minutes
of wall time and 222 CPU minutes on 8 cores, within the budget of 240 CPU minutes and about 40
minutes of wall time, and every configuration ended SIGNOFF PASS. An earlier whole run on commit
b207e22, with the register timed at 25 MHz and the blocks' configurations run after the
modulator's, gave every other figure the same. The 33 phasor runs (30 of them mismatch samples)
take about a third of the simulation time, the three supply ramps about a sixth, the divider runs
a ninth, the trim search (10 samples at tt and the two extreme corners) and the model runs about a
tenth each, and the tone and enable runs, the faults and the three drawn blocks' own
configurations the rest. The rows that cost time past the 30 minutes that the specification aims
at are the mismatch samples of the phasor and the trim search and the supply ramps. A run costs
more CPU time with all 8 cores busy than alone, so the printed CPU minutes vary from run to run.
