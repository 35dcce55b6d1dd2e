Design failures
===============

Each failure met while designing islquad, with its cause and fix. The runs named are the
schematic benches of ``signoff/islquad.toml``.

Hold pair too strong at ff_hot
------------------------------

With 100 ohm in each hold-pair emitter the ``latch`` bench gave a sample-to-hold transconductance
ratio of 1.96 at ff_hot, under its floor of 2.0. The base and emitter resistance of the sample pair
already cut its transconductance to about 10.4 mS (not the 15.4 mS of 0.4 mA over kT/q), and they
cut the degenerated hold pair's far less. The hold resistors were raised to 150 ohm, which gives a
ratio of 2.45 at ff_hot and 2.87 at ss_cold while the latch still swings 0.27 to 0.33 V per side
in both phases.

Race-through at 0.5 GHz, ff_hot
-------------------------------

The ``divider`` bench at ff_hot and 0.5 GHz counted 1.34 LO periods per divider period. A 0 dBm
sine at 0.5 GHz left the single-ended-to-differential pair with clock edges of only 2.0 V/ns at
the latches, so at each falling edge a master opened while its slave had not yet closed, and the
new state ran through both. Less hold degeneration (100 or 50 ohm) and a larger input-pair load
did not cure it. A limiting stage (1.0 mA, 250 ohm loads) now sits between the input pair and
the clock followers, which raises the edge to 5.7 V/ns at 0.5 GHz and restores division by four.

Latch swing read at the clock crossing
--------------------------------------

The first ``divider`` measurement read each latch's swing 2 ps before the clock crossing that
ends a phase, and gave 0.07 V for the hold phase at 0.5 GHz. With slow LO edges the handover is
well under way at the crossing. The swing is now read in the middle of each phase.

Division counted past the end of the run
----------------------------------------

At 1.0 and 2.4 GHz the ``divider`` measurement stopped with no figure, because the last divider
edge of the run came after the last LO edge, outside the counted LO periods. Only divider edges
inside the LO's edges are now counted. The ``ramp`` measurement had the same fault and gave no
start-up figure at tt and ss_cold in the first whole sign-off run; it was mended the same way, and
a test of each now ends the run just after a divider edge.

No current source from VCC in the bias
--------------------------------------

The bias was planned to mirror IREF up into a stronger VBND diode, which needs a device that
sources current from VCC. The kit's blocks here use no PMOS, so VBND and VBNM are instead driven
by nFET follower copies of the reference core, open loop, which keeps each line's capacitance out
of the IREF loop (step time constants of 5 to 7 ns). VBNM's copy swaps the two gate geometries and
uses four followers into five diodes to hold its unit current within 1.5% of 100 uA at tt,
ss_cold and ff_hot; that ratio rests on simulation and has not been run over mismatch.

Start-up noise set the pace of the supply ramp
----------------------------------------------

The supply-ramp run took about 28 minutes a corner. ngspice breaks its time step at every sample
of a noise source, and the start-up noise at the latch output had a sample every 10 ps for the
whole microsecond, so a 240 ns ramp took 107,000 time points, against 30,000 with the noise in bursts. The
noise now comes from ``benches/kick.py`` as a seeded PWL current in 1 ns bursts every 20 ns,
and the ramp takes about 8 minutes. At ff_hot every lag moved by under 0.3 mV and the largest
collector to emitter voltage by under 0.1 mV. The phasor bench was already held to its 4 ps step
limit, which a larger limit did not relieve (8 ps gave more time points, not fewer).

Loop gain read by voltage injection alone
-----------------------------------------

A first ``bias_loop`` deck broke the reference loop with a plain voltage source at the helper's
gate and read 94 degrees of phase margin. The broken gate no longer loaded the reference node, so
the loop looked faster than it is. A replica of the helper (and of the core load) now keeps that
load in place, and the margin reads 82.3 degrees at tt, within 0.1 degree of Middlebrook's double
injection on the same circuit.

Mirrored npn13G2 refused by DRC
-------------------------------

Drawing the S1 and M2 latches as mirrored copies failed the kit's deck (CntB.h1, CntB.g2) at
every npn13G2. The mirrored latches now place each npn13G2 upright at its mirrored position,
which draws the same device since it is symmetric in x.

Via spacing at the ground rail
------------------------------

The ground rail's Via1 arrays overlapped those of the tail source straps (rule V1.b). The straps
now join the rail on Metal2 only.

Wire loads refused by LVS
-------------------------

``signoff run`` took the divider's ``cparasitic`` wire loads as ideal elements, although
``signoff extract`` had matched. They were removed from ``cells/divider.spice`` once the
extraction gave the divider's wiring capacitance.

Collector-emitter check lost after extraction
---------------------------------------------

The whole-circuit benches failed on their vce figure once the divider was extracted, because the
save lists named the schematic's nodes (``xdut.xdiv.xs1.sample``) and the extraction flattens
them (``xs1_sample``). The save lists now carry both names.

Extracted divider 2.4 times slower
----------------------------------

Magic writes every finger of the divider's nFETs as its own device (112 in all), and the phasor
and divider runs took 2.4 times as long as on the schematic. ``layout/merge_fingers.py`` joins
each transistor's fingers back into one device, signoff checks that netlist against the schematic
and against Magic's capacitance, and the runs now take 1.15 to 1.35 times as long as the
schematic's.

Race-through at -6 dBm, ff_hot
------------------------------

With one limiting stage, a 0.5 GHz LO at -6 dBm gave 2.8 V/ns at the clock pairs at ff_hot, and
the counter divided by 1.34. A second limiting stage (1.0 mA, 250 ohm loads) raises that edge to
6.8 V/ns, and the row ``lo_margin`` now holds the case at every corner.

Input device saturated at +6 dBm
--------------------------------

With a load under the LO-side collector of the input pair, its base rose 0.58 to 0.74 V above
its collector at the LO peak of +6 dBm. That collector now goes to VCC, and the unused side's
single 500 ohm load is compared with a reference half a swing below VCC (the same resistor on
half the input tail), which leaves 0.32 V of forward bias at +6 dBm.

Tail kick in the single-ended limiter
-------------------------------------

Driven from one side, the first limiting stage lifts its emitters by 0.3 V at each edge, and the
current that charges the tail's capacitance overshot the collectors to 0.41 V of forward
base-collector bias (ss_cold, 3.2 GHz). A 500 ohm rppd between the emitters and the tail holds it
to 0.34 V.

Divider bench stopped at ff_hot after the burst noise
-----------------------------------------------------

Once the start-up noise came in bursts, the ``divider`` bench at ff_hot stopped on a time step
too small in an npn13G2 at 0.5 to 2.4 GHz, on the schematic divider. Continuous noise had broken
the step every 10 ps, which kept ngspice's integration at first order. Capping the step at 10 ps
cured the 0.5 GHz case, and first-order integration (``maxord=1``) the others, but it doubled the
bench's run time. On the extracted divider every run of the bench (0.5 to 6 GHz, 0 and -6 dBm,
all three corners) completes at the default order with the 10 ps cap, so ``maxord=1`` was taken
out again. CI and the records now run only the extracted divider.

Mixer transfer expanded at 1.3 V peak
-------------------------------------

With 1 mA tails of 60/2 um units and 1.3 kohm of degeneration, 1.3 V peak baseband left the low
side of the pair 0.10 mA at ss_cold and its source at 0.11 V, half the tails' saturation voltage.
The low tail gave up current, the output from 1.3 V was 1.37 times that from 1.0 V, and the
third-order sideband was 32.5 dBc. The pairs now run at 0.5 mA a side on tails near weak
inversion with 3.2 kohm of degeneration (``doc/linearity.rst``), and the sideband is 49.6 dBc at
ss_cold.

More degeneration alone made it worse
-------------------------------------

Doubling the degeneration with the tails unchanged kept more current in the low side, so its
source sat 30 mV lower and its tail went deeper into triode. The quasi-static sideband at ss_cold
fell from 32.0 to 20.3 dBc. The tails had to come out of triode first.

Wide baseband pair cost image suppression
-----------------------------------------

A 3200/0.6 um pair kept the tails saturated with the most margin, but the image at tt fell from
75.4 to 53.3 dBc, with 0.009 dB of Q over I gain error that the first circuit did not have. At
1600/0.6 um it is 63.0 dBc and the sideband still meets 45 dBc at every corner.

Fast baseband steps pulled the IF common mode down
--------------------------------------------------

With the resized pairs, the phasor bench's 200 ps steps of 1 V charged the pairs' source
capacitance through the quads, which dipped IFP by 0.5 V and put 1.46 V across the IF VGA input
pair at tt. The baseband now steps in 1 ns, which moves no phasor figure (image 62.99 against
62.84 dBc), and the model bench orders its DC windows so that no pin steps by more than 0.65 V;
its largest Vce fell from 1.39 to 1.29 V at tt.

Icarus and the model
--------------------

Icarus 13 returned 1 for ``$isunknown`` of a concatenation of known signals, so the model's
output stayed NaN after reset. The model tests each signal for X on its own. Icarus also takes a
``-P`` value that it cannot read with only an error line and an exit code of 0, and keeps the
default. The model bench fails on any error line, and the tone top prints every parameter, which
the bench compares with what it passed.

Offset from the chord slope
---------------------------

The first offset fit divided the zero-input pair current by the chord slope between -0.5 and
+0.5 V, which was 2.5% off on the curved current of a degenerated pair. The offset is now the
zero crossing of a polynomial through all seven levels.

CI over its CPU budget with the model
-------------------------------------

The first whole run of ``.ci/run`` with the tone and model benches and the model fault took 171
CPU minutes, one over the budget of 170. The phasor bench's +I window at 1.3 V fed only printed
figures, so it was dropped (the ``tone`` bench now prints the pair's headroom at its 1.3 V peaks),
and the model's own image suppression row runs at tt alone, which its fault reruns. The model
bench at 5 ps instead of 4 ps saved under 3% and was not kept.

The same commit took 172 CPU minutes on a second clean clone, so the budget had no margin. The
LO-swap fault now fails only the model's image row, whose model bench prints the faulty
transistors' image as well, in place of also rerunning the phasor bench at three corners. The
divider bench starts counting at 12 ns instead of 20 ns, which moved its ratios by at most
0.0002 and its least swings by at most 0.2 mV (tt, ss_cold and ff_hot at 0.5 and 3.2 GHz, 0 and
-6 dBm). The next whole run on a clean clone took 135 CPU minutes.

Third-order sideband at a low baseband common mode
--------------------------------------------------

With the baseband common mode 0.1 V low, 1.3 V peak tones gave a third-order sideband of
30.6 dBc at ss_cold (``tone``, ``--at common=1.4``). The low gate at 0.75 V sat at the pair's
threshold, so its source and its tail's drain fell to 0.05 V, where the tail gives up a fifth of
its current. A resistive network now lifts each gate toward VCC by an eighth of the pin's
distance from it, and the sideband is 54.8 dBc there (``doc/linearity.rst``).

Level shift too slow for the phasor windows
-------------------------------------------

The first level-shift network (1.5 kohm from each pin, 9.9 kohm to VCC) met the sideband rows, but
its 1.3 kohm at the gates settled a baseband step with a 1.8 ns time constant into about 1.3 pF of
gate. The phasor and model windows, which settle 5 ns, then read each level up to 8% short, and
the model's image at ss_cold missed the transistors' by 2.7 dB (``model``). The network is now
375 ohm and 2.5 kohm, which settles the gates to 0.07% in 4 ns and brought the model within
0.03 dB at every corner, for about 0.5 mA from each pin.

Drawn mixer slowed the phasor windows
-------------------------------------

With the mixer extracted, the phasor bench read the image 10 dB low at tt (53.8 against
64.3 dBc). The wiring of the pair's sources and gates made the sources overshoot a 1 V baseband
step by 1.2% at 5 ns, where each window's integration began, and the -I and -Q windows, which
follow a step of twice that size, came out 1% and 0.3 degrees off. The windows now settle for
8 ns, which costs the phasor run 5% of its time.

Resistor bodies slowed the extracted blocks
-------------------------------------------

Magic extracts each poly resistor's body as a net of its own, held to ground only by a 1e15 ohm
resistor, with its capacitance to the wires around it. With the mixer extracted, those nets ran
the phasor bench at tt in 185 s against 125 s on the schematic mixer. The finger merge now folds
each wire's coupling to a body into a capacitance to ground and drops the bodies' own capacitance
to ground, which coupled nothing through the small coupling capacitors, and the run takes 100 s.
These times come from single runs beside other simulations on the same machine, so they are
rough; the phasor figures moved by under 0.01 dB.

The 10 pF capacitor over the kit's largest MIM
----------------------------------------------

The LO input's 10 pF was one 81.6 um square of cap_cmim, 6,659 um2, over the 5,625 um2 that the
kit's deck allows for one MIM (MIM.g). It is now two 40.8 by 81.6 um halves in parallel. Their
bottom plates first sat 0.8 um apart and LVS saw the left half's ground as a net of its own, so a
Metal5 bridge joins them. The kit draws a large capacitor's TopMetal1 plate 0.48 um inside the
MIM edge, unlike a small one's, and the connecting tab left a 0.28 um notch (TM1.b) until it was
started inside the plate.

Spacing and notches in the drawn LO input and mixer
---------------------------------------------------

The LO input's follower VCC rail sat 0.1 um from the tails' drain straps (M2.b) and was raised by
0.5 um. In the mixer, the tap-row connectors met the long ptap1, whose Metal1 is inset 0.23 um
rather than 0.08 um, in notches (M1.b); they now overlap it at its height. The mixer's VCC via
stack overlapped the rail's Via1 array (V1.b) and now starts at Metal2.

Latch loads too long at 2.8 um
------------------------------

The first mend of the ff_hot latch swing lengthened the loads from 2.6 to 2.8 um, which gave
0.289 V at ff_hot but raised the data pairs' forward base-collector bias at ss_cold to 0.376 V at
its peak. At 2.7 um the least swing is 0.277 V at ff_hot and the peak forward bias 0.363 V.
``signoff extract`` compared the drawn and the schematic load lengths, so both changed together.

Mixer alone: LO start-up step and track coupling
------------------------------------------------

The mixer-alone bench first started its LO sources at one level, so the operating point charged
the coupling capacitors to it. The LO's start then put a 0.55 V step on the quad bases and 1.43 V
of collector to emitter on the IF VGA input pair. Both sources now start from the middle of their
swing. In the first layout the qbp track ran beside OUTN alone, an imbalance of 0.7 fF that put
0.085 mV of LO on the output of the mixer alone and read 61 dBc of carrier leakage in the whole
circuit. A VCC track now shields the outputs from the bases, and the feedthrough is 0.010 mV.

Enable bench: operating point with every tail off
-------------------------------------------------

The first enable bench started with VDDD absent and EN low. Its operating point failed in gmin and
source stepping, with the LO input's npn13G2 at zero current, which the kit's self-heating model
stalls on. A start with VDDD up and EN low converges (dynamic gmin stepping), so the bench now starts
there and removes VDDD later.

Standby read while the mixers still charged
-------------------------------------------

A version of the enable bench that started enabled and let EN fall read 27 uA of standby 100 ns
later and 11 uA at 160 ns, still falling. With the tails off, each mixer's source and drain nodes
(about 12 pF a mixer) charge up through the quads, whose current falls off slowly as they turn off.
Started in standby, the same circuit draws 2.0 uA at tt. Standby is a static figure, so the bench
measures it from a standby operating point, over whole LO periods.

VBLO string copy at 0.46 mA
---------------------------

The string's own copy, four LO tail units on VBND at 21 um, carried 0.46 mA rather than 0.42 mA,
which put VQB 20 mV low and took 33 mV of headroom from the baseband pair at tt. At 19.2 um it
carries 0.42 mA.

Trim DAC: step, replica and current
-----------------------------------

The first LSB was sized from dI x Rdeg / 2 at the gate and gave 0.556 mV at tt. Referred to the
baseband pins, the level shift's gain of 0.84 and the pair's body effect raise the step by about
1.37, so the units were narrowed to 4.8 um on 10.4 um (0.418 mV at tt). The first replica of the
summing node had its gates grounded and read 6 fF under the node it copies, because the drain
overlap capacitance follows the gate voltage; its gate now sits on VBNM. An ammeter in the DAC's
ground read nothing, because ngspice takes a node named GND as ground; the DAC's current is read
as the rise of the VCC current.

Trim code changes kick VBNM
---------------------------

Switching a bit on pulls its source's foot from about 0.47 V to ground, and the source's gate
capacitance takes VBNM with it: code 0 to 63 dips VBNM by 31 mV and takes 45 ns to settle to
0.1 mV (0 to 16: 20 mV and 46 ns). A search with three code pairs in one transient would need
about 50 ns after each change. The trim bench instead runs each code pair from its own operating
point in one ngspice session, which keeps the sample's mismatch.

Mode blocks tripled the whole circuit's run time
------------------------------------------------

With fifteen level shifters, the detector and both DACs (232 transistors on a circuit of about 40),
the phasor bench took 8.2 CPU minutes at tt instead of 2.4. The kit's MOS models are compiled PSP
models, evaluated in full at every step whether the device moves or not: a 30 ns run spent 93 s
loading the matrix against 28 s without the mode blocks, over the same 7,518 timepoints. The trim
magnitudes now switch the DACs' feet with core nFETs straight from VDDD, so only EN and the two sign
bits keep level shifters, and the DAC's replica is one copy of its six sources (79 transistors in
all, 59 s for the same run). The phasor, model and trim runs are capped at 8 ps and the tone run at
10 ps, where 4 ps and 5 ps had set the step count without moving any figure.

Level shifter output during the supply ramp
-------------------------------------------

The first VDDD detector released the shifters only once VCC passed about 1.5 V, because its long
pull-up could not follow a 1 us ramp, and OUT rose to 0.39 V on the way. A 24 fF MIM from the
detector's node to VCC brings CLR up with the ramp; OUT now peaks at 0.17 to 0.27 V at VCC of 0.6 to
1.1 V, below the bias inverter's threshold at that supply. A set input also beat CLR while VDDD rose
(OUT high at VDDD 0.78 V with CLR released at 0.88 V), so the output stage became NOR(latch, CLR) and
the detector's sense device was widened to release CLR at 0.54 to 0.75 V. The bench first never
tested the clear device; VDDD now returns with every input low after falling with OUT high.

Control register: testbench and flow
------------------------------------

Icarus raises no edge for a variable that gets its value in its declaration, so the first
testbench never reset the register; the inputs now start unknown and RESETN falls at 1 ns. A frame
counter that wrapped passed a 20-bit frame, so the long frames are 48 bits. The flow's own DRC deck
gave 15 density and fill markers on the bare block, which belong to the chip's fill; the flow script
runs the kit's deck without density rules. The kit's LVS in its flat mode turned standard-cell pin
labels into net names and reported a mismatch; its deep mode matches, and fails on two flops with
their D inputs exchanged.

Model trim step read inside a transient
---------------------------------------

The model bench first measured its two trim codes as windows of its one transient, 8 ns after each
code change. The VBNM kick of the change was still settling, and the fitted step read 0.408 mV at
tt against 0.418 mV from the DC bench. Each code now runs from its own operating point in the same
session, and the fitted step is 0.417 mV.

VQB lifted above VCC at every enable
------------------------------------

The mixers decouple VQB to their VCC port, which now carries the level-shift supply that the
enable switches. The switch turned on in 2 ns, and 1.5 V of edge through 2 pF lifted VQB 0.54 V above
VCC at tt and 0.60 V at ff_hot, putting 3.9 V on the string's copy and 0.55 V of forward bias on the
quads' base-collector junctions. The enable bench's dip figure looked only below the settled level
and could not see it. The switch's gate now charges through 400 kohm of rhigh (200 kohm still left
83 mV at ff_hot), and the bench prints the rise above VCC. The same fast edge at disable had
dipped VQB 0.17 V, which the bench did not see either, because EN never fell in it.

Stale fault patches stopped CI
------------------------------

Two planted patches kept context lines of the top and the DAC from before their last edits, so
``tests/test_fault_patches.py`` failed and ``make test`` would have stopped CI before any sign-off.
Both were regenerated; each edit of a cell that a fault patches is now followed by that test.

DAC headroom read on stopped sources
------------------------------------

After the DAC became two's complement, ``trim_dc`` read its least Vds as 0.05 V at ss_cold, out of
saturation. At code -63 most bits are off, and a stopped source's foot floats up toward its gate.
The figure now counts only the sources that conduct at each code: 0.44 V at ss_cold.

Sign-magnitude DAC kept the run time up
---------------------------------------

With only EN and the two sign bits on level shifters, the whole circuit's runs still cost about
55% more than without the mode blocks, and the sign path (a shifter, four hv switches, a replica and
an inverter a DAC) was most of it. The DACs became two's complement, with every switch at VDDD, and
the sign shifters went: the 30 ns speed test of the phasor bench fell to 50 s against 36 s for the
circuit without mode blocks, with three runs sharing the machine.

Latching EN shifter and its detector cost a tenth of every run
--------------------------------------------------------------

With the trim bits off the shifters, EN's latching level shifter and the VDDD detector that cleared
it (17 transistors) still cost about 12% of every whole-circuit run, and CI took 270 CPU minutes
against its 240. EN now crosses to VCC through a ratioed stage in the bias (a 200 kohm pull-down on
the pin, an hv nFET against a long hv pFET, and an inverter), which holds no state and so needs no
detector. Its pull-up draws only while EN is high.

Standby operating point stalled
-------------------------------

With every tail off, the enable bench's operating point stalled on the LO input's HBTs at zero
current. The bench now takes its start from a settle run with EN low and nodesets on the bias
lines, and reads standby only once the mixers' inner nodes have charged.

Mismatch sample 25 stalled in every stepping
--------------------------------------------

After the DACs went onto the tails, one phasor sample's operating point failed in gmin and source
stepping. The DACs' stopped feet are held only by leakage and move exponentially with VBNM, so a
start far from VBNM's level lost them. Every whole-circuit bench now sets a nodeset on VBNM near
its level (``benches/modes.inc``).

Trim search stopped on codes beyond the range
---------------------------------------------

The trim fault (the DAC's fixed source left off) pushed the solved codes to -83 and -45 at ss_cold,
and the bench exited there, so the fault's row had no value and the faults check failed in CI. The
bench now brings such codes into the range, checks the leakage there and prints how many it had to
bring in (``codes_beyond_range``), which its own rows hold at 0.

Step caps that moved a figure
-----------------------------

A 30 ps cap on the ramp bench failed at ff_hot, so the ramp and the enable keep 20 ps. An earlier
start of the phasor window moved the untrimmed leakage of a sample by 3 dB, so the window still
starts at 12 ns.

Disable too slow, then too hard
-------------------------------

Left to its 400 kohm gate resistor, the level-shift supply switch took 300 ns to open, and 2 mA
still flowed 80 ns after EN fell. A direct pull-up on the switch's gate opened it in a nanosecond
and pulled VQB 0.2 V down. The switch now opens through its own 40 kohm path (about 20 ns) while
it still turns on through 400 kohm, and a pFET sets the holds' delay node at once on disable; in
the enable bench, EN falling 239 ns after it rose, the supply current falls under 100 uA in about
50 ns.

Noise operating point at ff_hot
-------------------------------

With the DACs and the enable in the circuit, the operating point of the held-divider noise deck
fails at ff_hot: the first Newton step drives an HBT's temperature to NaN, gmin and source stepping
fail, and the transient fallback ends with the bias off. Larger gmin, a shunt on every node, more
steps, and nodesets on fewer nodes did not help. The ff_hot noise figure stays the one without the
modes, and the datasheet says so.

Control register timed at half its clock
----------------------------------------

The register's constraints first set a 40 ns SCLK period, so its slack rows held at 25 MHz rather
than the 50 MHz that the modes call for. At 20 ns the routed register still meets timing, with
1.97 ns of setup slack at the slow cells.

Operating point of one sample at 85 C
-------------------------------------

In the trim records, mismatch sample 7 gave no figure at ff_hot and at 85 C on the typical part:
the operating point of a check run failed in gmin and source stepping and in the transient
fallback, on the LO input's HBTs. A nodeset on VBNM at its level there did not help, nor did
starting from the operating point at code 0. Sample 28 gave none at 85 C, where a check run
stopped on a singular matrix at VBLO. The same samples converge at 27 C and -40 C, CI does not run
them, and the records list them as missing.
