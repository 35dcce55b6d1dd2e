islquad: 380 MHz I/Q modulator
==============================

islquad is the I/Q modulator of a W-CDMA handset transmitter in IHP SG13G2. You drive it with a
1.52 GHz LO at 0 dBm from 50 ohm and with balanced I and Q baseband at 1.5 V common mode. It
divides the LO by four into quadrature and delivers the modulated 380 MHz carrier as one
differential current into the input pair of the following IF VGA. Image suppression and carrier
leakage before trim are both better than 35 dBc over process, supply, temperature and mismatch.
EN turns it off to a few microamperes, and a 7-bit current DAC on each mixer trims the carrier
leakage to 60 dBc, both from the chip's 1.2 V logic directly or through ``islquad_ctrl``, a 3-wire
serial register on the kit's standard cells.

The LO is made differential by one npn13G2 pair whose unused input is tied to ground through
10 pF, squared by two limiting stages, and divided by four by a Johnson counter of asymmetric CML
latches. In each latch a strong sample pair and a hold pair weakened by emitter degeneration share
one tail, so the hold-to-sample handover is fast while both phases swing alike. Emitter followers
carry the two 380 MHz phases to two double-balanced Gilbert cells. Each cell takes its baseband
on a degenerated sg13_hv nFET pair, and both cells share one pair of rsil loads, so their
collector currents sum into one IF output. A mirror bias tree fed by a 100 uA reference sets
every tail.

Block diagram
-------------

::

               +----------+  CKP/CKN  +-------------------------+  LOI  +-----------+
    LO (50R) ->| lo_input |---------->| divider                 |------>| mixer (I) |--+
               +----------+           | 4 asymmetric latches,   |  LOQ  +-----------+  |  IFP/IFN
                                      | Johnson /4, EF buffers  |------>| mixer (Q) |--+---------> IF VGA
               +----------+           +-------------------------+       +-----------+  |
    IREF ----->| bias     |--- VBND (LO tails), VBNM (mixer tails), VQB, VBLO  BBI, BBQ  rsil loads
    EN ------->| + enable |--- VCCBB (level-shift supply)       TI, TQ --> trim_dac (I), (Q)
               +----------+

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
   * - VCC, GND
     - Supply
     - 2.7 to 3.3 V
   * - LO
     - Input
     - Sine from 50 ohm, 0 dBm (-6 to +6 dBm), 1.52 GHz in use (0.5 to 3.2 GHz divide by four)
   * - BBIP, BBIN
     - Input
     - I baseband, 1.4 to 1.6 V common mode, up to 1.3 V peak differential (100 ohm a pin in
       every bench); each pin sources about 0.5 mA into the driver
   * - BBQP, BBQN
     - Input
     - Q baseband, as I
   * - IFP, IFN
     - Output
     - 380 MHz differential, common mode VCC - 0.25 V, into the IF VGA input pair
   * - IREF
     - Input
     - 100 uA pushed into the pin, which sits at 2.06 V at tt (2.21 V at ss_cold, 1.90 V at ff_hot);
       opened by a series pFET while EN is low
   * - VDDD
     - Supply
     - The chip's 1.2 V logic supply (1.08 to 1.32 V), which the trim DACs' switches and EN's
       input stage take their levels from
   * - EN
     - Input
     - VDDD logic, high to enable; 200 kohm to GND inside holds it low while its driver is
       unpowered or floating
   * - TI[6:0], TQ[6:0]
     - Input
     - VDDD logic, the trim codes of the I and Q paths in two's complement (TI6 and TQ6 are the
       signs); 0 is no trim

The reference source must deliver 100 uA up to 2.25 V, about 0.45 V below a 2.7 V supply, and
must stand its pin at VCC while EN is low.
Each baseband pin sees 375 ohm into its gate, which 2.5 kohm pulls toward VCC, so the pin sources
(VCC - V(pin)) / 2.9 kohm, 0.41 mA at 2.7 V and 0.62 mA at 3.3 V with the pin at 1.5 V, and the
baseband driver must sink it. A driver with 100 ohm of output resistance sees its gain scaled by
0.84 and its common mode raised by about 50 mV at tt. Every bench sets the baseband common mode
at the driver, behind that 100 ohm.
Q lags I: with I = cos and Q = sin the lower sideband, at f_LO/4 - f_bb, is the wanted one.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 2.7 to 3.3 V
   * - Supply ramp
     - VCC rises from 0 V over 1 us or longer
   * - Temperature
     - -40 to 85 C
   * - LO input
     - 0.5 to 3.2 GHz at -6 to +6 dBm from 50 ohm; 1.52 GHz at 0 dBm in use
   * - Baseband
     - 1.5 V common mode (1.4 to 1.6 V), DC to a few MHz, 1.0 V differential nominal and 1.3 V peak
   * - Reference
     - 100 uA into IREF
   * - Logic
     - VDDD 1.08 to 1.32 V; EN, TI and TQ at VDDD levels
   * - Load
     - The IF VGA input pair (npn13G2 pair, 300 ohm emitter degeneration, 100 uA reference)

A much faster supply ramp takes the LO input's LO-side npn13G2 above 1.5 V collector to emitter,
because the input pair's bases lag VBLO through their 8 ns time constants. The ``ramp`` bench runs
the 1 us ramp at every corner.

Performance
-----------

The corners are tt (3.0 V, 27 C), ss_cold (ss, 2.7 V, -40 C, wcs passives and HBTs) and ff_hot (ff,
3.3 V, 85 C, bcs passives and HBTs). Every figure comes from the whole run of ``.ci/run`` named
under Status in ``README.md``. The divider, the mixers and the LO input are simulated as extracted
from their layouts (capacitance only), and the bias with its enable, the trim DACs and the top as
their schematics ("extracted blocks" below). Model figures come from the real-number model fitted at
each corner to its own transistor run. Mismatch figures are over 30 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Output from 1.0 V differential DC on I (mV peak differential)
     - at least 50
     - 136.6
     - 117.0
     - 148.9
     - ``phasor``, extracted blocks
   * - Image suppression (dBc)
     - at least 35
     - 65.0
     - 63.9
     - 64.4
     - ``phasor``, extracted blocks
   * - Image suppression, worst of 30 samples (dBc)
     - at least 35
     - 47.3
     -
     -
     - ``phasor``, extracted blocks
   * - Carrier leakage before trim, worst of 30 samples (dBc)
     - at least 35
     - 43.2
     -
     -
     - ``phasor``, extracted blocks
   * - Quadrature error (degrees)
     - at most 0.7
     - 0.068
     - 0.062
     - 0.053
     - ``phasor``, extracted blocks
   * - Quadrature error sigma over 30 samples (degrees)
     - at most 0.3
     - 0.101
     -
     -
     - ``phasor``, extracted blocks
   * - Supply current, LO running (mA)
     - at most 20 at tt
     - 15.85
     - 15.00
     - 16.75
     - ``phasor``, extracted blocks
   * - Third-order sideband, 10 MHz tones at 1.3 V peak (dBc)
     - at least 45
     - 53.3
     - 53.8
     - 51.7
     - ``tone``, extracted blocks
   * - The same with the baseband common mode at 1.4 V (dBc)
     - at least 45
     - 53.3
     - 53.2
     - 51.8
     - ``tone``, extracted blocks
   * - Division, 0.5 to 3.2 GHz input
     - 3.99 to 4.01
     - 4.000
     - 4.000
     - 4.000
     - ``divider``, extracted blocks
   * - Division at 0.5 GHz and -6 dBm
     - 3.99 to 4.01
     - 4.000
     - 4.000
     - 4.000
     - ``divider``, extracted blocks
   * - Division at 6 GHz input (stretch)
     - 3.99 to 4.01
     - 4.000
     -
     -
     - ``divider``, extracted blocks
   * - Least latch swing, 0.5 to 3.2 GHz (V)
     - at least 0.27
     - 0.302
     - 0.309
     - 0.279
     - ``divider``, extracted blocks
   * - Divider settling after a 1 us supply ramp (ns)
     - at most 10
     - 0
     - 0
     - 0
     - ``ramp``, extracted blocks
   * - Largest npn13G2 collector to emitter voltage, any bench (V)
     - at most 1.5
     - 1.38
     - 1.34
     - 1.26
     - every bench, extracted blocks
   * - Phase margin of the bias reference loop (degrees)
     - at least 45
     - 84.0
     - 84.5
     - 83.9
     - ``bias_loop``, schematic
   * - LO tail current from VBND (mA)
     - 0.6 to 1.0
     - 0.811
     - 0.781
     - 0.833
     - ``bias_loop``, schematic
   * - Sample over hold transconductance of the latch
     - at least 2
     - 2.65
     - 2.87
     - 2.45
     - ``latch``, schematic
   * - Model image less the transistors' (dB)
     - at most 1.5
     - 0.0003
     - 0.005
     - 0.0003
     - ``model``, model against extracted blocks
   * - Model image suppression (dBc)
     - at least 35 at tt
     - 64.9
     - 63.9
     - 64.4
     - ``model``, model
   * - Model third-order sideband, 500 kHz tones at 1.3 V peak (dBc, stretch)
     - at least 45
     - 58.7
     - 71.2
     - 54.9
     - ``model``, model
   * - Division by the drawn divider alone at 3.2 GHz
     - 3.99 to 4.01
     - 4.000
     - 4.000
     - 4.000
     - ``divider_alone``, extracted divider
   * - Output of the drawn mixer alone from 1.0 V DC (mV)
     - at least 50
     - 136.5
     - 116.7
     - 149.0
     - ``mixer_alone``, extracted mixer
   * - Least clock edge of the drawn LO input alone, 0.5 GHz at -6 dBm (V/ns)
     - at least 5.0
     - 7.71
     - 9.46
     - 6.06
     - ``lo_input_alone``, extracted LO input

The image figures without mismatch are set by the drawn mixers and divider, and the model
follows them within 0.006 dB. Its fitted quadrature error is -0.065 degrees at tt and its Q over I
gain +0.0004 dB. The supply current includes about 2 mA that the level shift sources through the
baseband pins into the driver.

Modes
-----

EN turns the IP on and off, and TI and TQ trim the carrier leakage of the I and Q paths. All 15
pins are at VDDD logic levels. The chip's digital core can drive them directly, or you can place
``islquad_ctrl`` (the 3-wire register below) between them and your processor.

Enable
~~~~~~

With EN low every tail and bias line is off. A series pFET opens the reference pin, which rises to
VCC, where the PMOS mirror feeding it delivers nothing. The bias lines and the follower gates are
held at ground, the mixers' level shift is cut from VCC, and the IF outputs sit at VCC through the
summing loads. The divider stands still. EN crosses to VCC through a ratioed input stage that
holds no state, behind 200 kohm to ground on the pin, so EN reads low while its driver is
unpowered or floating and the IP stays off whatever order the supplies come up in. EN high draws
6 uA from its driver through the pull-down, and the input stage draws 1 to 3 uA from VCC, only
while EN is high.

When EN rises, the pin switch closes at once and the held lines are released 40 to 80 ns later,
after the pin's own charge has drained into the held gate net. The level-shift supply turns on
over some tens of nanoseconds through a 400 kohm gate resistor, because the mixers decouple their
quad bases to it. When EN falls, the holds close at once and the supply switch opens through its
own 40 kohm path. The supply current takes longer to fall the longer the part has been on: once
enabled, the switch's gate settles to ground through the 400 kohm resistor, so at disable the
pull-up has further to take it before the switch opens, and the level shift flows from VCC into the
baseband pins until it does.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Standby current, EN low: VCC plus the reference mirror's output (uA)
     - at most 10
     - 1.65
     - 1.51
     - 1.49
   * - From EN rising to the output within 0.5 dB, the bias lines within 1% and the divider
       counting (ns)
     - at most 1000
     - 153
     - 183
     - 138
   * - From VDDD lost with EN high, 239 ns after EN rises, until the supply current stays under
       100 uA (ns)
     - at most 1000
     - 51
     - 47
     - 53
   * - Largest fall of VBLO or VQB under their enabled levels, both edges (mV)
     - at most 100
     - 7.5
     - 11.7
     - 6.6
   * - Largest rise of VBLO or VQB above VCC (mV)
     - at most 100
     - 19.9
     - 11.4
     - 31.8

The turn-off figure holds for the bench's sequence: a part enabled for longer than 239 ns takes
longer to turn off, because its supply switch's gate has settled further toward ground.

The figures come from the ``enable`` bench of the CI run, with the divider, the mixers and the LO
input extracted and the bias and the top as schematics. The bench starts in standby with VDDD up,
removes VDDD at 9 ns and returns it at 20 ns with EN low, raises EN at 31 ns, and removes VDDD
again at 270 ns with EN's driver high, so EN falls with its driver. The LO runs throughout, with
1.0 V differential DC on I and 2 pF on the reference pin. The standby current with VDDD absent is
1.56 uA at worst. The IF VGA copy that loads the output draws its base current through the
summing loads, and that current is part of the figure.

Carrier-leakage trim
~~~~~~~~~~~~~~~~~~~~

Each mixer has a 7-bit current DAC on its split tail. The code is two's complement (TI6 and TQ6
are the signs), from -64 to +63, and code 0 is no trim, which is also what the register resets
to. A positive code acts as a positive offset on the path's BBIP or BBQP pin. Every bit is switched
at VDDD level. Each DAC draws at most 38 uA from its mixer's tails, and with both codes at 0
the DACs add about 0.16 dB to the IF noise estimate (below).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Trim range, input-referred, the lesser of either sign (mV)
     - at least 20
     - 26.3
     - 26.6
     - 25.1
   * - Trim step, input-referred (mV)
     - at most 0.5
     - 0.418
     - 0.422
     - 0.398
   * - Largest step error (steps)
     - at most 0.5
     - 0.23 (worst of 10 samples)
     - 0.002
     - 0.001
   * - Carrier leakage after the search (dBc)
     - at least 60
     - 69.1 (worst of 10 samples)
     - 77.5
     - 76.6

To trim a part, measure the 380 MHz output with zero baseband at codes (0, 0), (+32, 0) and
(0, +32). The two steps give each path's complex response per code, and the codes that cancel the
carrier at (0, 0) solve a real 2 x 2 system. Round them to the nearest code. The ``trim`` bench
does this on the transistors, with offsets of +8 mV on I and -8 mV on Q added at the driver so
that both signs are needed, and then checks the rounded codes. The range, step and step error
come from ``trim_dc`` (the DAC through the extracted mixer at DC) and the leakage from ``trim``,
both in the CI run.

Over 30 mismatch samples at each corner (``make trim-corners``, run ``build/records/trim_corners``,
extracted blocks), the search leaves the carrier at 69.1 dBc or better at tt, 69.4 dBc at ss_cold
and 70.4 dBc at ff_hot, from 35.2 to 45.3 dBc before it with the bench's offsets, and no code falls
beyond the range. The codes run from -37 to -8 on I and from 6 to 35 on Q. At ff_hot one sample
(7) gave no figure, because the operating point of its check run did not converge.

The trim drifts with temperature, so trim the part at the temperature of use and again when it
moves. With the codes found at 27 C, 29 of the same 30 samples of the typical part leave the
carrier at 39.1 to 78.1 dBc at -40 C (13 of them under 60 dBc) and at 49.8 to 76.8 dBc at 85 C
(7 under 60 dBc), in run ``build/records/trim_drift`` of ``make trim-temperature``. Searched again
there (run ``build/records/trim_temperature``), they reach 70.3 dBc or better at -40 C and 71.0 dBc
or better at 85 C, with codes that differ from those at 27 C by up to 26.6 steps on I (one sample)
and 7.6 on Q at -40 C, and by up to 5.1 and 6.5 steps at 85 C. Two samples (7 and 28) gave no
figure at 85 C, because a check run did not converge.

A code written while the IP runs moves the mixers' tail bias through the DAC sources: a
full-scale change (-64 to +63 at tt) lifts VBNM by up to about 9 mV, and the carrier settles at
its new level within about 0.3 us (a scratch run of the whole top at tt). Measure after that.

Control register
~~~~~~~~~~~~~~~~

``islquad_ctrl`` is a 3-wire serial register at VDDD on the kit's standard cells, taken through
the kit's OpenROAD flow. It holds EN, TI and TQ.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - RESETN
     - Input
     - Asynchronous, active low; clears EN, TI, TQ and the frame
   * - SCLK
     - Input
     - Serial clock, at most 50 MHz, 50% duty
   * - CSB
     - Input
     - Low frames a transfer; high clears the frame at once
   * - SDI
     - Input
     - Data, sampled on SCLK rising edges, MSB first
   * - SDO
     - Output
     - Read-back, launched on SCLK rising edges; low while CSB is high and in a write
   * - EN, TI[6:0], TQ[6:0]
     - Output
     - Registered; they change only on the 16th edge of a write, or on reset

A frame is 16 bits. The first is 1 for a write and 0 for a read, and the other 15 are EN, TI[6:0]
and TQ[6:0]. A write loads all 15 outputs together on the 16th edge. CSB rising earlier aborts the
frame with no change, and edges after the 16th are ignored until CSB rises. A read leaves the
outputs alone and launches EN on the first edge and TQ[0] on the 15th, so you sample SDO on
edges 2 to 16.

.. list-table::
   :header-rows: 1

   * - Edge
     - SDI sampled
     - SDO launched in a read
   * - 1
     - 1 write, 0 read
     - EN
   * - 2
     - EN
     - TI[6]
   * - 3 to 9
     - TI[6] to TI[0]
     - TI[5] to TQ[6]
   * - 10 to 15
     - TQ[6] to TQ[1]
     - TQ[5] to TQ[0]
   * - 16
     - TQ[0]; a write loads the outputs
     - Low

The timing assumes a master on the same chip that moves SDI, CSB and RESETN on SCLK's falling
edge (as an SPI mode 0 master does) and samples SDO on the rising edge, each within a third of the
period. Routed on the sg13g2 cells at 1.2 V (148 cells, 3,146 um2 of cells on a 14,536 um2 block),
it meets a 50 MHz SCLK with 1.97 ns of setup and 0.42 ns of hold slack at the slow corner
(1.08 V, 125 C) and 2.64 ns and 0.15 ns at the fast corner (1.32 V, -40 C), with extracted
parasitics and 5% derates. The kit's DRC and LVS decks find no error on its GDS, and its
testbench passes on the final netlist (``ctrl_flow`` in the CI run).

In one mixed-signal run at tt (``make chain``, run ``build/records/chain``, the register in
ngspice's d_cosim with Icarus, each output through a core buffer on VDDD, extracted blocks), two
write frames at 25 MHz SCLK enable the part and then write code +32 on I. The part draws
1.46 uA after reset, is enabled 154 ns after the first frame, and the second frame moves
the carrier by 1.824 mV, 0.999 times the step of the same code on pins driven directly, at
0.05 degrees from it.

Curves
------

.. figure:: tone.png

   Wanted sideband, image and third-order sideband against the peak differential baseband
   amplitude at tt, ss_cold and ff_hot, with the common mode at 1.5 V (``tone`` bench at 10 MHz,
   extracted blocks, run ``datasheet_tone`` of ``make datasheet``).

.. figure:: division.png

   Division ratio and least latch swing from 0.5 to 12 GHz input at 0 dBm, at tt, ss_cold and
   ff_hot (``divider`` bench, extracted blocks, run ``datasheet_divider``).

.. figure:: mismatch.png

   Image suppression and carrier leakage before trim in each of 30 mismatch samples at tt,
   against the 35 dBc limit (``phasor`` bench, extracted blocks, the samples of the CI run named
   in ``README.md``, which ``make datasheet`` reruns as run ``datasheet_phasor``).

.. figure:: ramp.png

   VCC and LOIP through the 1 us supply ramp, and the differential I and Q divider outputs around
   its end, at tt (``ramp`` bench, extracted blocks, run ``datasheet_ramp``).

.. figure:: divider_layout.png

   Divider layout as drawn by ``layout/divider.py`` (``make layout-png``), 11,508 um2.

.. figure:: lo_input_layout.png

   LO input layout as drawn by ``layout/lo_input.py`` (``make layout-png``), 17,001 um2.

.. figure:: mixer_layout.png

   Mixer layout as drawn by ``layout/mixer.py`` (``make layout-png``), 51,386 um2. The tail row
   is at the bottom, the interdigitated pair above it, then the quad between the LO coupling
   capacitors, and the interleaved level-shift resistors above the VCC rail at the top left.

The counter divides by four up to 12 GHz at 0 dBm, but its latch swing falls under 0.2 V per side
above 6 GHz and to tens of millivolts at 10 to 12 GHz, so do not rely on it beyond 6 GHz. The third-
order sideband is 57.0 to 59.5 dBc at 1.0 V peak and 51.5 to 54.1 dBc at 1.3 V, and with the common
mode at 1.4 or 1.6 V it stays at 51.3 dBc or better at 1.3 V at every corner (``make common-mode``,
``doc/linearity.rst``). The W-CDMA baseband ends below 2 MHz, where the pairs' source capacitance
plays no part. At a 20 MHz tone the sideband at 1.3 V reads 47.0 dBc at tt (run
``build/records/tone_20mhz``, ``doc/linearity.rst``).

Noise estimate
--------------

ngspice's devices are silent in transient, so the noise of this clocked circuit is an estimate from
.noise with the divider held in one state (``make noise``, run ``build/records/noise`` on commit
812d308). The clock is held high by pulling the S2D's unused base 20 mV down through 100 kohm, and
each master latch is held by 300 uA drawn from one side. The estimate leaves out the quads'
switching noise and the conversion of edge jitter to phase noise.

.. list-table::
   :header-rows: 1

   * - Density at 380 MHz
     - tt
     - ss_cold
     - ff_hot
   * - IF output, IFP - IFN into the IF VGA input (nV/sqrt(Hz))
     - 9.87
     - 9.24
     - 9.58 (without the modes)
   * - The same as power into 50 ohm (dBm/Hz)
     - -147.1
     - -147.7
     - -147.4 (without the modes)
   * - Latch output, differential (nV/sqrt(Hz))
     - 5.21
     - 5.00
     - 5.23 (without the modes)
   * - The same as power into 50 ohm (dBm/Hz)
     - -152.7
     - -153.0
     - -152.6 (without the modes)

The estimate runs with EN high and both trim codes at 0. The DACs and the enable add 0.16 dB to
the IF density at tt and 0.15 dB at ss_cold, against 9.69 and 9.09 nV/sqrt(Hz) before the modes.
At ff_hot the operating point of the held divider with the modes does not converge (gmin and
source stepping fail, and the transient fallback ends with the bias off), so that column keeps the
figures of the circuit without the modes. Against the 136.6 mV output at tt, the IF floor is about
-140 dBc/Hz. The source paper gives a
floor of -160 dBm/Hz for its divide-by-four of asymmetric latches (Malhi et al., "SiGe W-CDMA
Transmitter for Mobile Terminal Application", IEEE JSSC 2003, section II-B) without naming the
reference. Read as the same quantity, the latch output's voltage density as power into 50 ohm,
this estimate is about 7 dB higher. The comparison assumes that reading and sets aside the
paper's other process, its 760 MHz input and its unknown output level. The poly resistors make
their full 4kTR in .noise (ratio 1.00 for rppd and rsil), and there is no flicker corner above
1 MHz (9.7 nV/sqrt(Hz) at 1 MHz at tt). The estimate is made on the extracted divider, mixers and LO
input.

LO absent
---------

With the LO source at 0 V through its 50 ohm and 1.0 V differential DC on I (``make lo-absent``,
run ``build/records/lo_absent``, extracted blocks), the S2D's own offset holds the clock at one
level (81 mV at tt, 128 mV at ss_cold), and the divider stands still at tt and at ss_cold. The IF
output then carries 8 to 9 uV at 380 MHz. At ff_hot the clock offset is smaller (68 mV) and the
counter runs free at 1.45 GHz at its outputs with 0.28 to 0.30 V per side, which puts 155 mV peak
of 1.45 GHz on the IF output. Whether it stops or runs depends on the S2D offset and the corner,
so when the LO is off, pull EN low rather than rely on a quiet output.

Real-number model
-----------------

``model/islquad.sv`` serves the chip's top-level simulations. It divides its ``lo`` input by four,
holds the divider state under an active-low ``reset_n``, and puts the output phasor on the carrier
on both LO edges:

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Meaning
   * - ``lo``
     - logic
     - LO clock, 1.52 GHz
   * - ``reset_n``
     - logic
     - Clears the divider; the output is 0 in reset and NaN while the state is unknown
   * - ``en``
     - logic
     - Low holds the divider and puts 0 on the output
   * - ``ti``, ``tq``
     - logic [6:0]
     - Trim codes in two's complement
   * - ``bb_i``, ``bb_q``
     - real
     - Differential baseband (V)
   * - ``if_out``
     - real
     - Differential IF output (V)

Each path applies its input offset and the odd polynomial u + c3 u^3 + c5 u^5, fitted to the
transistors' DC transfer. The output phasor is A_I y_I + A_Q y_Q + R, where A_Q is A_I turned by
-(90 - quadrature error) degrees and scaled by the gain ratio, and R is the leakage left after the
offsets. Each trim code adds its path's fitted step times the code to the path's offset. The
``model`` bench fits these parameters at each corner from one transistor run with DC baseband steps
out to 1.3 V on I and on Q and trim code +32 on each path, and prints them with its figures. ``make
model-check`` runs the model's self-checking testbench in Icarus.
