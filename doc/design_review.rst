Design review
=============

The plan of islquad was read against the specification before design, and again later. Each
finding below names its failing case, its severity, the fix (or why there is none) and the test or
run that covers it, with that cover's state in this revision. Runs are named as the signoff bench
and corner that make them. The runs simulate the divider, the mixers and the LO input as
extracted from their layouts and the bias and the top as schematics; figures named as the CI run
come from the whole run of ``.ci/run`` named in ``README.md``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - DR-1
     - The image formula took the upper sideband as wanted, so a correct modulator (Q lags I) read
       about -45 dBc and the LO-swap fault would have passed.
     - Serious
     - The lower sideband is wanted: image_dbc = 20 log10(\|P_I + jP_Q\| / \|P_I - jP_Q\|), in the
       measurement and the datasheet alike.
     - ``tests/test_measure.py`` (Q lagging gives over 60 dBc, Q leading under -60 dBc): passes.
       The LO-swap fault (``tests/faults/q_lo_swapped.patch``) fails
       ``model_image_suppression``: the model bench's transistor image turns to -53 dBc at tt and
       the model fitted to it follows.
   * - DR-2
     - A divider that never starts, or divides by two, read a settling time of 0 ns.
     - Serious
     - The settled window must hold 8 divider periods of exactly 4 LO periods and 0.2 V per side,
       or ``measure.ramp`` prints no figure and the run fails.
     - ``tests/test_measure.py`` (flat output, divide-by-two, small swing): passes.
   * - DR-3
     - The unused S2D base lagged the supply ramp, raising the LO-side device's Vce and adding an
       input offset.
     - Serious
     - VBLO = VCC - 0.30 V from 0.71 kohm, both bases on 8 ns time constants (4 kohm with 2 pF,
       0.8 kohm with 10 pF), VQB and VBLO decoupled to VCC.
     - ``ramp`` prints ``s2d_lag_mv`` and ``vce_max_v``: at ss_cold the unused base lags by
       -3.2 mV at the end of the ramp and the largest Vce is 1.31 V (limit 1.5 V).
   * - DR-4
     - Fixed tails with rppd loads moved the latch swing out of its window, and unequal sample and
       hold currents overstressed the followers.
     - Serious
     - Both phases share one 0.8 mA tail, and the hold pair is weakened by 150 ohm of emitter
       degeneration instead.
     - ``divider`` prints every latch's swing in both phases (``swing_*_v``), and the row
       ``latch_swing`` holds the least of them at 0.27 V from 0.5 to 3.2 GHz at every corner. The
       wiring capacitance of the layout took the ff_hot swing up to 6 mV under that floor from
       1.52 GHz up, so the loads were lengthened from 2.6 to 2.7 um. In the CI run named in
       ``README.md`` the least swing is 0.279 to 0.283 V at ff_hot, 0.302 to 0.307 V at tt and
       0.309 to 0.324 V at ss_cold. At ss_cold the data pairs' forward base-collector bias is
       0.34 V between edges and 0.36 V at its peak (read from the latch waveforms of a ``divider``
       run), and ``vce_divider`` holds at every corner (1.30 V at ss_cold).
   * - DR-5
     - The IF VGA input pair kept a full supply while VCC ramped from 0 V.
     - Serious
     - VCCL and IREFL follow VCC and IREF in every bench.
     - ``benches/ramp.sp``; ``vce_ramp`` (the IF VGA input pair's devices are in its list).
   * - DR-6
     - A fault patched into the divider's SPICE stops acting once its layout is simulated.
     - Serious
     - Circuit faults go into the top (the Q mixer's LO pair swapped) and the bias, which stay
       schematic; each drawn block's layout fault patches its layout script.
     - ``q_lo_swapped_image`` fails ``image``, ``q_lo_swapped_model`` fails
       ``model_image_suppression`` and ``bias_vbnd_diode_wide`` fails ``bias_lo_tail`` in
       ``signoff/islquad.toml``; ``divider_hold_swap``, ``lo_input_limiter_crossed`` and
       ``mixer_quad_bases_swapped`` fail ``lvs`` in the drawn blocks' configurations. All six are
       caught in the CI run.
   * - DR-7
     - At 5 mV offset per path the worst of 30 samples fell below 35 dBc in 5 to 8% of seed sets.
     - Serious
     - 3.5 mV sigma per mixer: each tail is six separate 1,200 um2 units (m would share one
       draw), 3.2 kohm degeneration, quad devices as separate instances. The extracted mixer
       merges each side's six units into one device of their whole area. The kit scales an hv
       nFET's threshold mismatch with 1/sqrt(m w l), which gives that device the sigma of the
       mean of six units.
     - ``phasor`` prints ``offset_i_mv`` and ``offset_q_mv`` (sigma 2.8 and 2.8 mV over 30
       samples at tt, referred to the pins, since the level shift of R-15 scales the signal by
       0.84 and adds its own mismatch); ``leakage_mismatch`` worst of 30 samples 42.1 dBc
       (41.7 dBc at ss_cold and 42.8 dBc at ff_hot in ``make mismatch-corners``).
   * - DR-8
     - Long-gate tails on one bias line gave a 125 ns time constant, so the divider swing lagged
       the ramp.
     - Serious
     - VBND feeds the LO tails alone from an open-loop copy of the reference core (about 6 ns),
       VBNM the mixers.
     - ``startup`` at every corner: 0 ns at tt, ss_cold and ff_hot.
   * - DR-9
     - The ramp bench costs about 8 phasor runs and can stall at -40 C.
     - Serious
     - Gear integration and reltol=1e-4 for every bench, ``minutes`` set on the ramp bench, and the
       ramp run at ss_cold first.
     - ``ramp`` runs without a stall at every corner, in about 9 minutes a corner on one thread
       since the start-up noise comes in bursts (R-3); ``minutes`` is 50.
   * - DR-10
     - The baseband pair's headroom was taken at the LO peak, where the quad emitters are
       highest.
     - Minor
     - VQB = VCC - 0.35 V, and the phasor bench prints the pair's least Vds - Vdsat over the LO
       cycle.
     - ``phasor`` prints ``pair_headroom_1v0_v`` at 1.0 V DC and ``tone`` prints
       ``pair_headroom_v`` at its 1.3 V peaks (0.32 and 0.21 V at ss_cold), with the tails' least
       Vds (0.44 and 0.34 V at ss_cold, 0.27 V at 1.3 V with the common mode at 1.4 V). The tails
       run near weak inversion, so 0.12 V would still hold them
       in saturation (R-2).
   * - DR-11
     - The 1 pF coupling into the quad bases left less LO than budgeted.
     - Minor
     - The budget is set at the quad bases: at least 0.23 V peak differential and 10 V/ns.
     - ``phasor`` prints ``lo_amp_*_v`` and ``lo_slew_*_vns``. With the extracted divider the
       least are 0.308 V (ff_hot) and 10.5 V/ns (ss_cold) on the drawn mixers, so the edge keeps 5% over its budget.
   * - DR-12
     - Counting any crossing let an inverted Q LO read 0 degrees, and loose T and f allowed a
       factor of 4 in the output.
     - Minor
     - Rising crossings only, f = 380 MHz, T the whole four-period window.
     - ``tests/test_measure.py`` (inverted Q reads 180 degrees, a 100 mV output reads 100 mV):
       passes.
   * - DR-13
     - The model counted carrier leakage twice.
     - Minor
     - The model adds only the residual leakage phasor.
     - The model is not built yet; listed in ``signoff/pending``.
   * - DR-14
     - A divider bench without the summing loads saturated the quads.
     - Minor
     - Every bench builds on the whole top and the IF VGA input.
     - ``divider``.
   * - DR-15
     - A failed operating point silently became a transient one with uncharged coupling
       capacitors.
     - Minor
     - Each measurement fails when the run log shows ngspice's transient fallback.
     - ``tests/test_measure.py`` (a log with the fallback fails): passes.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - 2-1
     - A hold pair of half the emitter area at equal current has the same gm as the sample pair,
       so the asymmetric latch could be built without its asymmetry and no row would notice.
     - Serious
     - The hold pair is degenerated (150 ohm per emitter), never shrunk, and the sample-to-hold
       transconductance ratio is held at 2.0 or more at every corner.
     - Row ``latch_asymmetry`` of ``signoff/islquad.toml`` (bench ``latch``): 2.65 at tt, 2.87 at
       ss_cold, 2.45 at ff_hot.

Found in simulation
-------------------

The whole-circuit runs changed the architecture in two places. Each change is entered here with
its failing case; neither has yet been read by a review of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - S-1
     - At ff_hot and 0.5 GHz the input pair alone gave 2.0 V/ns clock edges, master and slave
       were open together at each falling edge, and the counter divided by 1.34.
     - Serious
     - ``lo_input`` gains a limiting stage (1.0 mA, 250 ohm rppd loads) between the input pair and
       the clock followers; the edge is 5.7 V/ns at 0.5 GHz. Its devices sit at about one Vbe of
       collector to emitter, and its forward base-collector bias is at most the input pair's swing
       (0.25 to 0.29 V). The supply budget grows by 1.0 mA.
     - ``divider`` at ff_hot, 0.5 GHz: ratio 4.000; ``vce_divider`` at every corner.
   * - S-2
     - The mixer's level shift (R-15) draws about 0.5 mA from VCC through each baseband pin into
       the baseband driver, 2 mA in all at tt. With the enable of the next revision it would keep
       drawing that current with EN low, far over the 10 uA standby budget, and a driver that
       cannot sink it moves the common mode.
     - Serious for the enable
     - The datasheet states the pin current. The enable must open each lift's VCC end (a series
       pFET) or the standby row cannot be met.
     - Not covered yet: the enable is not built (``signoff/pending``).

Review of the first circuit
---------------------------

The first whole circuit departed from the plan in the bias (nFET follower copies around a looped
reference) and in the LO input (a limiting stage). One further read of the netlists, benches and
results checked those changes by hand calculation, and runs outside the benches added single
sideband tones, weaker and stronger LO levels, crossed corners and integration settings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - R-1
     - The bias reference closes a loop (reference node, helper xmhelp, reference device xmref,
       back through the cascode) whose stability nothing showed.
     - Serious
     - Row ``stability``: the loop is broken at the helper's gate in a bench copy of the bias, a
       replica of the helper keeps the gate's load on the reference node, and .ac gives the phase
       margin. A 5% reference step on the closed loop checks it.
     - ``bias_loop`` at every corner: 82.6, 83.1 and 82.6 degrees at tt, ss_cold and ff_hot
       (crossover 52, 57 and 47 MHz), overshoot 1.4%. ``tests/test_bias_loop.py``: passes.
   * - R-2
     - At 1.3 V peak baseband the transistors' third-order sideband was 32.3 dBc at ss_cold,
       because the transfer expands before it clips, and a tanh fit would have hidden it.
     - Serious
     - The model's compression is an odd polynomial fitted to the DC transfer at its corner
       (c3 and c5 of either sign). The mixer pairs run at 0.5 mA a side on tails near weak
       inversion with 3.2 kohm of degeneration, so the tails stay saturated at ss_cold and 1.3 V
       gives 0.33 mA of signal current (``doc/linearity.rst``, three recorded attempts).
     - Project row ``sideband3`` on the ``tone`` bench (10 MHz, 1.3 V peak, every corner): 53.4,
       54.1 and 51.5 dBc at tt, ss_cold and ff_hot with the level shift of R-15. Stretch row
       ``model_sideband3`` on the model: 57.8, 67.5 and 53.9 dBc. ``tests/test_tone.py`` and ``tests/test_model.py`` (a known
       cubic term gives its sideband, either sign): pass.
   * - R-3
     - A whole CI run took 167 CPU minutes, more than a 2-core machine can run in 120 minutes.
     - Serious
     - The start-up noise comes in 1 ns bursts every 20 ns (ngspice broke its step at each 10 ps
       noise sample), the phasor windows settle for 5 ns after a 12 ns start, and the whole
       circuit simulates the extracted divider with each transistor's fingers merged into one
       device (one device a finger ran 2.4 times slower).
     - ``.ci/run`` prints the CPU minutes: 119 on 8 cores for the whole run before the model,
       135 after it (budget 170). Adding the tone and model benches and the model fault first
       took 171, so the phasor bench dropped its 1.3 V window (the ``tone`` bench covers 1.3 V)
       and the model fault runs its row at tt alone. A later run of the same commit took 172, so
       the LO-swap fault now fails the model's row alone (one model run in place of three phasor
       runs) and the divider bench starts counting at 12 ns, as the phasor bench does. The ramp at ff_hot moved by under 0.3 mV in every lag
       and 0.0001 V in ``vce_max_v``; two mismatch samples of the phasor bench moved by 0.02 dB
       in image and leakage and 0.001 degree in quadrature. With the mixers and the LO input drawn
       and extracted, the image fault back on the phasor bench (R-9), the common-mode row and the
       two new configurations, the budget is 200 CPU minutes and the whole run took 163.
   * - R-4
     - signoff's LVS does not compare resistor bodies, so a layout fault of a wrong resistor
       length would pass it.
     - Serious
     - The layout fault exchanges the two base connections of one latch's hold pair.
     - ``tests/faults/divider_hold_swap.patch`` in ``signoff/divider.toml`` (fails ``lvs``).
   * - R-5
     - The ramp bench pushed the reference current from an ideal source, which charged the
       reference node ahead of the supply.
     - Minor
     - IREF and IREFL come through kit hv PMOS mirrors from VCC and VCCL, and the ramp prints
       each bias line's lag at the end of the ramp.
     - ``ramp``: settle 0 ns at every corner. VBND lags by 0.3 mV, VBNM by 0.1 mV and VQB and
       VBLO by 16 to 19 mV, the last two set by their decoupling to VCC.
   * - R-6
     - The reference pin sits at two gate drops, which leaves the chip's reference source little
       room at 2.7 V.
     - Minor
     - ``phasor`` prints ``iref_v``, and the port table gives its range.
     - ``iref_v`` 2.02 V at tt, 2.19 V at ss_cold, 1.86 V at ff_hot.
   * - R-7
     - With the LO absent the divider oscillates on its own near 5.8 GHz.
     - Minor
     - None in the circuit. Since the limiting stages of R-8, the S2D's own offset holds the
       clock at one level with the LO absent. The datasheet states what the divider does.
     - ``make lo-absent`` (``build/records/lo_absent``): the divider stands still at tt and
       ss_cold and runs free at 1.45 GHz at ff_hot, where 155 mV of it reaches the IF output (extracted blocks).
   * - R-8
     - At ff_hot and 0.5 GHz the counter divided by 2 at -4.5 dBm and by 1.3 at -6 dBm.
     - Serious
     - ``lo_input`` takes its output from the unused side alone (the LO-side collector goes to
       VCC), compares it with a reference half a swing below VCC, and squares it in two limiting
       stages. The clock edge at ff_hot, 0.5 GHz and -6 dBm rose from 2.8 to 6.8 V/ns, and the
       supply current from 13.8 to 15.4 mA.
     - Row ``lo_margin`` (0.5 GHz at -6 dBm, every corner). ``make lo-sweep`` divides by four at
       all 45 points of -6, 0 and +6 dBm, 0.5 to 3.2 GHz and the three corners, on the three
       extracted blocks, where the clock edge at ff_hot, 0.5 GHz and -6 dBm is 5.8 V/ns
       (``doc/lo_level.rst``).

Review of the third circuit
---------------------------

The specification stood signed off with the divider drawn. One read of the netlists, the layout,
the model, the fault patches and the phasor waveforms, a clean-clone CI run and runs outside the
benches found the cases below, which this revision mends along with drawing the mixer and the LO
input.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - R-9
     - The LO-swap fault failed only the model's image row, so a slip in the phasor bench's own
       image figure (a sign, a window, a sideband) would have gone uncaught.
     - Serious
     - The LO swap is planted twice: ``q_lo_swapped_image`` fails ``spec:image`` and
       ``q_lo_swapped_model`` fails ``spec:model_image_suppression``.
     - The faults check of ``signoff/islquad.toml``: both caught in the CI run named in ``README.md``. The phasor bench's image turns to -63.1 to -65.5 dBc at the three corners, and the model's to -64.1 dBc at tt.
   * - R-10
     - With the layout's wiring the least latch swing at ff_hot was 0.264 V from 1.52 GHz up,
       under the 0.27 V floor of the swing budget, and no row held it.
     - Serious
     - The latch loads are 2.7 um long instead of 2.6 um, in the schematic and the layout.
     - Project row ``latch_swing`` (``divider.swing_min_v`` at least 0.27 V, 0.5 to 3.2 GHz, every
       corner): 0.302 V at tt, 0.309 V at ss_cold and 0.279 V at ff_hot, each the least of 0.5 to 3.2 GHz, in the CI run.
   * - R-11
     - Two fault patches applied only through patch's fuzz, so an edit near them could have made
       them land elsewhere.
     - Minor
     - Every patch is regenerated against the current sources.
     - ``tests/test_fault_patches.py`` applies each planted patch with ``--fuzz=0`` and checks that
       every patch in ``tests/faults`` is planted: passes.
   * - R-12
     - ``measure/model.py`` and ``measure/noise.py`` took their simulation helpers from the bias
       loop's bench script.
     - Minor
     - ``deck``, ``simulate``, ``inputs`` and the failure pattern live in ``measure/bench.py``. The
       clock edge measured by the divider and the LO input benches is one function in
       ``measure/signal.py``.
     - The tests of ``make test``: pass.
   * - R-13
     - ``doc/lo_level.rst`` took its edge and forward-bias figures from a run on the schematic
       divider.
     - Minor
     - The ``divider`` bench prints the clock edge (``clock_edge_vns``) and the LO input's largest
       forward base-collector bias (``vbc_lo_input_v``), and the sweep is rerun on the three
       extracted blocks.
     - ``make lo-sweep``: all 45 points of -6, 0 and +6 dBm, 0.5 to 3.2 GHz and three corners divide by four on the three extracted blocks (``doc/lo_level.rst``).
   * - R-14
     - The 1 pF LO coupling into 3.9 kohm let the LO at the quad bases sag from 0.33 V to 0.21 V
       within each half period.
     - Minor
     - 7.8 kohm base resistors. The quads' own base current now sets most of the droop, and a
       larger capacitor would slow the followers' edges, so the capacitor stays at 1 pF.
     - ``phasor`` in the CI run: the LO at the quad bases holds 0.25 V of 0.33 V before each edge at
       tt (0.26 V of 0.34 V at ss_cold), read from the run's waveforms, and
       ``lo_amp_*_v`` and ``lo_slew_*_vns`` stand at 0.325 V and 11.1 V/ns at tt, 0.340 V and 10.5 V/ns at ss_cold in the CI run, above the 0.23 V and 10 V/ns of DR-11.
   * - R-15
     - With the baseband common mode 0.1 V low, 1.3 V peak tones gave a third-order sideband of
       30.6 dBc at ss_cold, because the low gate left its tail 0.05 V.
     - Serious
     - A resistive network (375 ohm from each pin, 2.5 kohm to VCC) lifts each gate by an eighth of
       the pin's distance from VCC. The first network, at four times the impedance, settled too
       slowly for the phasor windows (``doc/linearity.rst``, ``doc/failures.rst``).
     - Project row ``sideband3_common_low`` (``tone`` at 1.4 V common mode, every corner):
       53.2, 53.6 and 51.3 dBc at tt, ss_cold and ff_hot in the CI run (53.4, 54.1 and 51.5 dBc at 1.5 V, row ``sideband3``).

Review of the drawn mixers and LO input
---------------------------------------

Every configuration stood signed off with the divider, the mixers and the LO input drawn. One read
of their netlists, layouts and extractions, the phasor waveforms at ss_cold and the kit's mismatch
models, with a clean-clone CI run and runs outside the benches, found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - R-16
     - The level shift (375 ohm from each pin, 2.5 kohm to VCC) was sized for the benches' 8 ns
       windows, so each baseband pin sources 0.52 mA into the driver and the gain depends on the
       driver's impedance.
     - Serious
     - At most 0.15 mA a pin at every corner and the output within 1 dB up to 20 MHz, by a
       compensated divider or a higher-impedance lift with longer windows; the datasheet states pin
       current, input impedance, flatness and the gain from 0, 100 and 500 ohm.
     - Open: ``baseband_inputs`` in ``signoff/pending``. The enable already opens the lift's VCC end
       in standby (S-2).
   * - R-17
     - The worst image of 30 samples (46.4 to 47.2 dBc on three drawn blocks) rests on a 2 x 24.5 um
       degeneration resistor, whose sheet resistance mismatch sets two thirds of the image power.
     - Serious
     - Widen the degeneration four times in area, find what sets the phase sigma, aim at 50 dBc.
     - Open: ``image_margin`` in ``signoff/pending``. In the CI run the worst of 30 is 47.3 dBc
       (limit 35).
   * - R-18
     - The output's LO harmonics (3 f_LO/4 +- f_bb, about 10 dB under the wanted sideband for a
       near-square output) are not stated.
     - Minor
     - A datasheet figure from a tone run's spectrum.
     - Open: not yet in the datasheet.
   * - R-19
     - The extraction merges each side's six tail units into one device.
     - Minor
     - None: a merged device keeps its units' threshold statistics (the kit draws them per
       sigma / sqrt(m w l)), and its W and L draws make it slightly pessimistic.
     - Closed by reading the kit's mismatch models.

Review of the plan for the modes
--------------------------------

The plan for the enable, the trim and the control register was read against the circuit as built,
twice, for faults between the parts, at mode changes and against the budgets. The fixes are in the
circuit as described under S-3 to S-6 and M-1 to M-3 below; the findings stand as written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - E-1
     - At enable VBND rises in nanoseconds while VBNM's 60 to 100 pF charge through the copy that
       hung from the VBLO/VQB string, pulling VBLO down 0.7 to 1.4 V under the LO input's running
       tail.
     - Serious
     - VBNM's copy hangs from VCC and the string has its own 0.42 mA copy on VBND (E-10).
     - Rows ``enable_bias_dip`` and ``vce_enable`` (bench ``enable``, every corner): the largest dip
       of
       VBLO or VQB under its enabled level through both EN edges is 11.7 mV (limit 100) and the
       largest Vce 1.27 V.
   * - E-2, E-11
     - Grounding the IREF pin takes the mirror's 100 uA, a clamp near its working level does too,
       and opening it lifts the followers' gates.
     - Serious
     - A series pFET opens the pin, which rises to VCC where the mirror delivers nothing; the
       follower-gate net, VBND and VBNM are held at ground. At enable the pFET closes at once and
       the holds release about 40 to 80 ns later, so the pin's charge drains into the held net.
       The bench states 2 pF on the pin.
     - Row ``standby`` (every corner): 1.65 uA of VCC current plus the mirror's output at
       worst (limit 10), the mirror's part 0.000 uA.
   * - E-3
     - Circuit faults in the bias and the top stop acting once those blocks are drawn.
     - Serious
     - When the bias and the top are drawn, each fault becomes one patch to both the SPICE and the
       layout script.
     - Open until the bias and the core are drawn (``bias_layout``, ``core``); both are schematic
       now, so the faults still act.
   * - E-4, E-14
     - The trim search and the enable window did not fit the CI budget.
     - Serious
     - One session a sample, every code pair and the check from its own operating point over two IF
       periods (S-4); 10 samples at tt and the two extreme corners in CI; the enable bench spans
       350 ns; step caps where they move no figure (S-5).
     - The CPU line of ``.ci/run``: 222 CPU minutes and 39 minutes of wall time on 8 cores
       (budget 240 CPU minutes and about 40 minutes).
   * - E-5, E-12
     - A range of +-15 mV is only 2.3 times the worst untrimmed sample, and the DAC's range is least
       where rppd is lowest.
     - Minor
     - +-20 mV at every corner, 0.5 mV step at most.
     - Rows ``trim_range`` and ``trim_step`` (bench ``trim_dc``, every corner): 25.1 mV at worst
       and 0.422 mV at worst.
   * - E-6
     - LSB units near 0.3 uA in weak inversion mismatch by 10 to 15%, so a rounded code can land
       a step or two off.
     - Minor
     - Sources of 4.8 um on 10.4 um per LSB, one instance a bit.
     - Row ``trim_step_error`` (10 samples at tt): 0.23 of a step at worst (limit 0.5).
   * - E-7
     - A latching shifter powers up in either state when VCC rises before VDDD.
     - Minor
     - EN crosses to VCC through a ratioed inverter, which holds no state, behind a 200 kohm
       pull-down on the pin (the weak pull-down of the fix), so EN reads low while its driver is
       unpowered or floating (S-7). The trim codes need no shifters (S-3).
     - Row ``standby`` over its windows with VDDD removed and returned with EN low:
       1.56 uA at worst.
   * - E-8
     - The plan's trim fault, a DAC with its sign bit inverted, flips the measured step and the
       solved code alike, so the trimmed leakage would still read 60 dBc.
     - Serious
     - The trim's fault pushes one way only: the DAC's fixed source on TRIMN left off
       (``tests/faults/trim_reference_off.patch``), aimed at the corners' trim row, which reruns two
       search runs.
     - The faults check of the CI run.
   * - E-9
     - 1 mV of ground between a bias diode and its tails moves them 3%.
     - Serious
     - A quiet ground line or a local diode per block, with the drops reckoned and recorded.
     - Open until the core is drawn (``core``).
   * - E-10
     - VBNM's charge through the string pulls VBLO and VQB down whatever the order of release.
     - Serious
     - As E-1. The string's copy is 19.2 um on 1 um, four units (0.42 mA).
     - As E-1.
   * - E-13
     - Once the core is the listed cell, a command bench that lists the bias alone may simulate its
       schematic.
     - Minor
     - Each such bench says which netlist it simulates.
     - Open until the core is drawn (``core``).

Found in building the modes
---------------------------

Building the modes changed the plan in the places below. Each change was read by the independent
review of the modes that follows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - S-3
     - Fifteen level shifters, the detector and two sign-magnitude DACs added 232 transistors to a
       circuit of about 40, and the kit's compiled MOS models cost a full evaluation at every step:
       the phasor bench took 8.2 CPU minutes at tt instead of 2.4.
     - Serious for CI
     - The trim DACs are two's complement. Seven binary sources on TRIMP are switched in their feet
       by core nFETs straight from VDDD (the feet stay under 0.5 V), bit 6 through a core inverter,
       against a fixed 64-unit source and its replica on TRIMN. No trim bit needs a level shifter.
       Code 0, the register's reset value and pins held low, is zero trim. The fixed source has no
       switch of its own, which offsets code 0 by about half a step, and the replica's source sits
       on its gate, so no node of it floats.
     - ``trim_dc`` (every corner and 10 samples) and ``trim`` rows; the CPU line of ``.ci/run``.
   * - S-4
     - A code change pulls VBNM down by up to 31 mV through the DAC sources' feet, which takes
       45 ns to settle, so three code pairs in one transient would each need 50 ns.
     - Minor
     - The search runs each code pair from its own operating point in one ngspice session, which
       keeps the sample's mismatch; the zero-input carrier holds within 0.1% from 8 ns on, read over
       two IF periods. The model's trim step is fitted the same way.
     - Rows ``leakage_trimmed`` and ``leakage_trimmed_corners``: 69.1 dBc at worst over 10 samples
       at tt, and 77.5 and 76.6 dBc at ss_cold and ff_hot (limit 60).
   * - S-5
     - The phasor, model and trim runs were capped at 4 ps, the tone at 5 ps and the ramp and the
       enable at 10 ps, which set their step counts.
     - Minor
     - 8 ps, 10 ps and 20 ps, which moved no figure beyond its numerical scatter (phasor at tt:
       image 63.0 to 64.3 dBc at 4, 6 and 8 ps; tone at ss_cold: 0.05 dB; ramp and enable at tt:
       equal). 12 ps on the phasor saved 8% and was not taken.
     - Every row of the CI run.
   * - S-7
     - EN's latching level shifter and its VDDD detector (17 transistors) cost about 12% of every
       whole-circuit run, and with the other mode blocks CI took 270 CPU minutes.
     - Serious for CI
     - A ratioed input stage in the bias: EN's 200 kohm pull-down, an hv nFET of 4/0.5 um against
       an hv pFET of 0.3/10 um sized for 1 to 3 uA, and an inverter. The pull-up draws only while
       EN is high, and the stage holds no state, so no detector is needed.
     - Rows ``standby`` and ``enable_time``.
   * - S-6
     - With VDDD absent and every tail off, the operating point stalled on the LO input's HBTs at
       zero current; started enabled, standby read 27 uA 100 ns after EN fell, while the mixers'
       inner nodes still charged through the quads.
     - Minor
     - The enable bench starts in standby with VDDD up and takes standby over whole LO periods
       before EN rises.
     - Row ``standby``.
   * - S-8
     - Left to the 400 kohm gate resistor, the level-shift supply switch took 300 ns to open, and
       2 mA still flowed 80 ns after EN fell. A direct pull-up on the switch's gate opened it in a
       nanosecond but pulled VQB 0.2 V down.
     - Minor
     - The switch opens through its own 40 kohm path (about 20 ns), and a pFET sets the holds'
       delay node at once on disable while their release keeps its delay.
     - Row ``disable_time`` (every corner): from the loss of VDDD with EN high until the VCC
       current and the mirror's output stay under 100 uA, 53.3 ns at worst (limit 1000).

Review of the modes
-------------------

One reviewer who had no part in the modes read the bias, the top, the shifters, the DACs, their
benches, the model, the register and its flow, and ran cheap scratch simulations (``trim_dc``,
``level_shift`` and the whole top with the LO off, to 420 ns and to 5 us).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - M-1
     - The mixers decouple VQB to their VCC port, which the enable switches: VCCBB rose from 1.5 V
       to VCC in 2 ns, lifting VQB 0.6 V above VCC at ff_hot on every enable (3.9 V on the string's
       copy, 0.55 V of forward base-collector bias on the quads), and no row could see it.
     - Serious
     - 400 kohm of rhigh into the switch's gate, so VCCBB turns over tens of nanoseconds; the
       enable bench prints the rise of VBLO and VQB above VCC.
     - Row ``enable_bias_rise`` (every corner): 31.8 mV at worst (limit 100). The fault
       ``enable_supply_fast`` draws the gate resistor at its minimum length and fails the row in
       the CI run.
   * - M-2
     - Two fault patches had stale context after the last edits of the top and the DAC, so
       ``make test`` failed and CI stopped before sign-off.
     - Serious
     - Regenerated against the current sources.
     - ``tests/test_fault_patches.py``: passes.
   * - M-3
     - The enable bench had no falling EN edge, though two rows claimed one; at disable VCCBB
       collapsed in 3 ns and dipped VQB 0.17 V.
     - Minor
     - The bench's falling edge is the loss of VDDD with EN high, so EN falls with its driver. The
       supply switch turns on through 400 kohm and off through 40 kohm (S-8), which keeps the dip
       to a few millivolts.
     - Rows ``enable_bias_dip``, ``disable_time`` and ``vce_enable``: 11.7 mV of dip at worst.

Second review of the modes
--------------------------

A second read of the bias, the DACs and the benches after the first review's fixes found the cases
below. The architecture's level shifters and sign-magnitude DACs are superseded by S-3 and S-7;
its text is left as written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover and state
   * - N-1
     - A code written while the IP runs pulls VBNM through the DAC sources' feet, so the carrier
       moves before it settles at its new level.
     - Minor
     - None in the circuit. The datasheet states that a full-scale code change (-64 to +63 at tt)
       moves VBNM by up to about 9 mV and settles in about 0.3 us, from a scratch run of the whole
       top at tt.
     - The datasheet's trim section.
   * - N-2
     - The DAC's own budget had no row: its current out of the tails, the headroom of its sources
       and its noise.
     - Minor
     - Rows ``trim_dac_current`` (at most 50 uA) and ``trim_dac_saturation`` (the least Vds -
       Vdsat of the conducting sources at least 0 V), bench ``trim_dc``. The noise estimate
       (``make noise``) runs with both DACs at code 0.
     - 38.0 uA and 0.32 V at worst in the CI run. ``make noise``: the IF estimate rises 0.16 dB at
       tt and 0.15 dB at ss_cold over the circuit without the modes; its operating point at ff_hot
       does not converge (``doc/failures.rst``).
   * - N-3
     - The benches of the blocks alone and the bias loop tied EN to VCC, so the ratioed stage never
       saw the logic level that drives it.
     - Minor
     - Every bench drives EN at 0.4 VCC through 1 kohm.
     - Rows ``latch_asymmetry``, ``bias_lo_tail`` and the three blocks' own rows.
   * - N-4
     - The trim records show that a code found at 27 C does not hold over temperature. On the same
       samples of the typical part it leaves the carrier at 39.1 to 78.1 dBc (13 of 29 samples
       under 60 dBc) at -40 C and 49.8 to 76.8 dBc (7 of 29 under 60 dBc) at 85 C, and the codes
       that the search finds there differ by up to 26.6 steps (11 mV input-referred) in one sample
       at -40 C.
     - Serious
     - None yet. The datasheet tells the user to trim at the temperature of use. The source of the
       offsets' drift in that sample is not found.
     - Open: ``trim_drift`` in ``signoff/pending``; records ``make trim-temperature``.
   * - N-5
     - Scratch runs: ramps faster than 1 us overstress the LO input's npn13G2; the turn-off figure
       holds only for the bench's sequence.
     - Minor
     - Datasheet and README name a 1 us least ramp and the turn-off's sequence.
     - Documents alone.
