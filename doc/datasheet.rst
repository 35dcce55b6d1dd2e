islquad: 380 MHz I/Q modulator
==============================

islquad is the I/Q modulator of a W-CDMA handset transmitter in IHP SG13G2. You drive it with a
1.52 GHz LO at 0 dBm from 50 ohm and with balanced I and Q baseband at 1.5 V common mode. It
divides the LO by four into quadrature and delivers the modulated 380 MHz carrier as one
differential current into the input pair of the following IF VGA. Image suppression and carrier
leakage before trim are both better than 35 dBc over process, supply, temperature and mismatch.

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
     - 100 uA pushed into the pin, which sits at 2.02 V at tt (2.19 V at ss_cold, 1.86 V at ff_hot)

The reference source must deliver 100 uA up to 2.2 V, about 0.5 V below a 2.7 V supply.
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
   * - Temperature
     - -40 to 85 C
   * - LO input
     - 0.5 to 3.2 GHz at -6 to +6 dBm from 50 ohm; 1.52 GHz at 0 dBm in use
   * - Baseband
     - 1.5 V common mode (1.4 to 1.6 V), DC to a few MHz, 1.0 V differential nominal and 1.3 V peak
   * - Reference
     - 100 uA into IREF
   * - Load
     - The IF VGA input pair (npn13G2 pair, 300 ohm emitter degeneration, 100 uA reference)

Performance
-----------

The corners are tt (3.0 V, 27 C), ss_cold (ss, 2.7 V, -40 C, wcs passives and HBTs) and ff_hot
(ff, 3.3 V, 85 C, bcs passives and HBTs). Every figure comes from the whole run of ``.ci/run``
named under Status in ``README.md``. The divider, the mixers and the LO input are simulated as
extracted from their layouts (capacitance only), and the bias and the top as their schematics
("extracted blocks" below). Model figures come from the real-number model fitted at each corner
to its own transistor run. Mismatch figures are over 30 fixed-seed samples at tt.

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
     - 136.3
     - 116.7
     - 148.6
     - ``phasor``, extracted blocks
   * - Image suppression (dBc)
     - at least 35
     - 64.3
     - 63.3
     - 65.7
     - ``phasor``, extracted blocks
   * - Image suppression, worst of 30 samples (dBc)
     - at least 35
     - 46.9
     -
     -
     - ``phasor``, extracted blocks
   * - Carrier leakage before trim, worst of 30 samples (dBc)
     - at least 35
     - 42.1
     -
     -
     - ``phasor``, extracted blocks
   * - Quadrature error (degrees)
     - at most 0.7
     - 0.066
     - 0.073
     - 0.056
     - ``phasor``, extracted blocks
   * - Quadrature error sigma over 30 samples (degrees)
     - at most 0.3
     - 0.127
     -
     -
     - ``phasor``, extracted blocks
   * - Supply current, LO running (mA)
     - at most 20 at tt
     - 15.40
     - 14.54
     - 16.31
     - ``phasor``, extracted blocks
   * - Third-order sideband, 10 MHz tones at 1.3 V peak (dBc)
     - at least 45
     - 53.4
     - 54.1
     - 51.5
     - ``tone``, extracted blocks
   * - The same with the baseband common mode at 1.4 V (dBc)
     - at least 45
     - 53.2
     - 53.6
     - 51.3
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
     - 1.31
     - 1.31
     - 1.25
     - every bench, extracted blocks
   * - Phase margin of the bias reference loop (degrees)
     - at least 45
     - 82.6
     - 83.1
     - 82.6
     - ``bias_loop``, schematic
   * - LO tail current from VBND (mA)
     - 0.6 to 1.0
     - 0.811
     - 0.782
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
     - 0.001
     - 0.001
     - 0.004
     - ``model``, model against extracted blocks
   * - Model image suppression (dBc)
     - at least 35 at tt
     - 64.3
     - 63.3
     - 65.7
     - ``model``, model
   * - Model third-order sideband, 500 kHz tones at 1.3 V peak (dBc, stretch)
     - at least 45
     - 57.8
     - 67.5
     - 53.9
     - ``model``, model
   * - Division by the drawn divider alone at 3.2 GHz
     - 3.99 to 4.01
     - 4.000
     - 4.000
     - 4.000
     - ``divider_alone``, extracted divider
   * - Output of the drawn mixer alone from 1.0 V DC (mV)
     - at least 50
     - 136.4
     - 116.6
     - 149.0
     - ``mixer_alone``, extracted mixer
   * - Least clock edge of the drawn LO input alone, 0.5 GHz at -6 dBm (V/ns)
     - at least 5.0
     - 7.71
     - 9.46
     - 6.07
     - ``lo_input_alone``, extracted LO input

The image figures without mismatch are set by the drawn mixers and divider, and the model
follows them within 0.005 dB. Its fitted quadrature error is -0.07 degrees at tt and its Q over I
gain +0.001 dB. The supply current includes about 2 mA that the level shift sources through the
baseband pins into the driver.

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
above 6 GHz and to tens of millivolts at 10 to 12 GHz, so do not rely on it beyond 6 GHz. The
third-order sideband is 57.0 to 59.5 dBc at 1.0 V peak and 51.5 to 54.1 dBc at 1.3 V, and with
the common mode at 1.4 or 1.6 V it stays at 51.3 dBc or better at 1.3 V at every corner
(``make common-mode``, ``doc/linearity.rst``). The W-CDMA
baseband ends below 2 MHz, where the pairs' source capacitance plays no part. At a 20 MHz tone
the sideband at 1.3 V reads 47.0 dBc at tt (run ``build/records/tone_20mhz``, ``doc/linearity.rst``).

Noise estimate
--------------

ngspice's devices are silent in transient, so the noise of this clocked circuit is an estimate
from .noise with the divider held in one state (``make noise``, run ``build/records/noise``). The
clock is held high by pulling the S2D's unused base 20 mV down through 100 kohm, and each master
latch is held by 300 uA drawn from one side. The estimate leaves out the quads' switching noise
and the conversion of edge jitter to phase noise.

.. list-table::
   :header-rows: 1

   * - Density at 380 MHz
     - tt
     - ss_cold
     - ff_hot
   * - IF output, IFP - IFN into the IF VGA input (nV/sqrt(Hz))
     - 9.69
     - 9.09
     - 9.58
   * - The same as power into 50 ohm (dBm/Hz)
     - -147.3
     - -147.8
     - -147.4
   * - Latch output, differential (nV/sqrt(Hz))
     - 5.21
     - 5.00
     - 5.23
   * - The same as power into 50 ohm (dBm/Hz)
     - -152.6
     - -153.0
     - -152.6

Against the 136.3 mV output at tt, the IF floor is about -140 dBc/Hz. The source paper gives a
floor of -160 dBm/Hz for its divide-by-four of asymmetric latches (Malhi et al., "SiGe W-CDMA
Transmitter for Mobile Terminal Application", IEEE JSSC 2003, section II-B) without naming the
reference. Read as the same quantity, the latch output's voltage density as power into 50 ohm,
this estimate is about 7 dB higher. The comparison assumes that reading and sets aside the
paper's other process, its 760 MHz input and its unknown output level. The poly resistors make
their full 4kTR in .noise (ratio 1.00 for rppd and rsil), and there is no flicker corner above
1 MHz (9.5 nV/sqrt(Hz) at 1 MHz). The estimate is made on the extracted divider, mixers and LO
input.

LO absent
---------

With the LO source at 0 V through its 50 ohm and 1.0 V differential DC on I (``make lo-absent``,
run ``build/records/lo_absent``, extracted blocks), the S2D's own offset holds the clock at one
level (81 mV at tt, 128 mV at ss_cold), and the divider stands still at tt and at ss_cold. The IF
output then carries 8 to 9 uV at 380 MHz. At ff_hot the clock offset is smaller (68 mV) and the
counter runs free at 1.45 GHz at its outputs with 0.28 to 0.30 V per side, which puts 155 mV peak
of 1.45 GHz on the IF output. Whether it stops or runs depends on the S2D offset and the corner,
so when the LO is off, disable the IF chain that follows rather than rely on a quiet output.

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
   * - ``bb_i``, ``bb_q``
     - real
     - Differential baseband (V)
   * - ``if_out``
     - real
     - Differential IF output (V)

Each path applies its input offset and the odd polynomial u + c3 u^3 + c5 u^5, fitted to the
transistors' DC transfer. The output phasor is A_I y_I + A_Q y_Q + R, where A_Q is A_I turned by
-(90 - quadrature error) degrees and scaled by the gain ratio, and R is the leakage left after the
offsets. The ``model`` bench fits these parameters at each corner from one transistor run with DC
baseband steps out to 1.3 V on I and on Q, and prints them with its figures. ``make model-check``
runs the model's self-checking testbench in Icarus.
