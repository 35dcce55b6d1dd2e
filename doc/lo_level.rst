LO level
========

The LO enters ``lo_input`` single-ended through 2 pF onto one base of the input pair, while the
other base sits on 10 pF at the same bias (VBLO). The LO-side collector is tied to VCC and only
the unused side carries a load (500 ohm), whose 0.5 V swing is compared with a reference half a
swing below VCC (``cref``, the same resistor carrying half the input tail). Two limiting stages of
1.0 mA and 250 ohm follow, then the clock followers into the four latches. The specified level is
0 dBm from 50 ohm, and the path divides by four from -6 to +6 dBm over the whole 0.5 to 3.2 GHz
range.

Clock edges
-----------

The slowest and weakest LO gives the slowest clock, because a sine at 0.5 GHz and -6 dBm puts
only about 0.5 V/ns on the input base. At the latches' clock pairs it becomes the differential
edge below (``clock_edge_vns`` of the ``divider`` bench, the least of the rising and falling
edges), read from the sweep below on the three extracted blocks.

.. list-table::
   :header-rows: 1

   * - Corner
     - -6 dBm (V/ns)
     - 0 dBm (V/ns)
     - +6 dBm (V/ns)
   * - tt
     - 7.5
     - 10.4
     - 10.6
   * - ss_cold
     - 9.3
     - 10.4
     - 9.9
   * - ff_hot
     - 5.8
     - 8.7
     - 10.8

Over the whole sweep the least edge is 5.8 V/ns, at ff_hot, 0.5 GHz and -6 dBm.

With one limiting stage the edge at ff_hot was 2.8 V/ns at -6 dBm, and the counter divided by 1.3
(see ``doc/failures.rst``). The row ``lo_margin`` of ``signoff/islquad.toml`` holds the division
at 0.5 GHz and -6 dBm at every corner.

Drawn block
-----------

The LO input is drawn by ``layout/lo_input.py`` (``doc/lo_input_layout.png``, 17,001 um2). The
input pair, the two limiting stages and the clock followers stand in four rows, mirrored about
one vertical axis. In every stage the device that takes the left output of the stage below is
placed on the left, so each output rises straight into the next row and CKP and CKN leave the
top edge on Metal3 at -1 and +1 um from the axis, where the drawn divider takes its clock. Each
1.0 mA tail is split into two halves at the ends of its row. The 10 pF capacitor stands beside
the unused base in two halves of 40.8 by 81.6 um, because the kit allows at most 5625 um2 in one
MIM. The 2 pF coupling capacitor and the 50 ohm termination sit at the LO pin on the right edge.

``signoff/lo_input.toml`` checks the drawn block (DRC, LVS and capacitance extraction) and runs
the ``lo_input_alone`` bench on it. The bench feeds the extracted LO input a 0.5 GHz sine at
-6 dBm from 50 ohm, takes VBND and VBLO from the bias block on 100 uA, and loads the clock with
the extracted divider, whose LO outputs drive both mixers. The row ``lo_input_alone`` holds the
least differential clock edge (CKP - CKN at its zero crossings, rising and falling) at 5.0 V/ns.
That floor is 1.8 times the 2.8 V/ns at which the counter raced through, and below the 5.7 and
6.8 V/ns at which it divided. The table gives the figures of ``signoff run signoff/lo_input.toml``
on the extracted LO input.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising edge (V/ns)
     - Falling edge (V/ns)
     - Largest Vce of the bench (V)
   * - tt
     - 7.94
     - 7.71
     - 1.20
   * - ss_cold
     - 9.50
     - 9.46
     - 1.28
   * - ff_hot
     - 6.33
     - 6.06
     - 1.12

The layout of the LO input itself costs little: with its schematic in the same bench
(``signoff sim signoff/lo_input.toml lo_input_alone --schematic``) the least edges are 7.75, 9.46
and 6.11 V/ns at tt, ss_cold and ff_hot. In the whole circuit the edge at the latches reads 7.5,
9.3 and 5.8 V/ns at 0.5 GHz and -6 dBm (Clock edges above), so at ff_hot it stays 16% over the
5.0 V/ns floor of row ``lo_input_alone``.

Forward base-collector bias
---------------------------

With a load under the LO-side device, its base rose 0.6 to 0.7 V above its collector at the
+6 dBm peak. With the collector tied to VCC, the junction now sees at most the LO peak less the
0.3 V that VBLO sits below VCC, which is 0.32 V at +6 dBm and 0.02 V at 0 dBm. In the limiting
stages the forward bias is the swing of the stage before plus its overshoot at the edge. The
``divider`` bench prints the largest forward base-collector bias of any npn13G2 of the LO input
(``vbc_lo_input_v``). Over the sweep it reaches 0.33 V at ff_hot, 0.36 V at tt and 0.40 V at
ss_cold, each at +6 dBm and the upper frequencies. The largest sits at -40 C, where a junction
conducts nothing at that bias.

Sweep
-----

You run the sweep with ``make lo-sweep``. It runs the ``divider`` bench with the drawn blocks as
extracted from their layouts and the other blocks as schematics, as CI does, at tt, ss_cold and
ff_hot, at 0.5, 1.0, 1.52, 2.4 and 3.2 GHz and at -6, 0 and +6 dBm (the deck parameter
``lo_dbm``), and leaves its runs in ``build/records/lo_sweep``. Every one of the 45
points divides by four. The table gives the division ratio and the largest npn13G2 collector to
emitter voltage of the bench, from the sweep on the divider, the mixers and the LO input as
extracted from their layouts.

.. list-table::
   :header-rows: 1

   * - Corner
     - LO (GHz)
     - Ratio, -6 dBm
     - Ratio, 0 dBm
     - Ratio, +6 dBm
     - Vce (V), -6 dBm
     - Vce (V), 0 dBm
     - Vce (V), +6 dBm
   * - tt
     - 0.5
     - 4.000
     - 4.000
     - 4.000
     - 1.22
     - 1.21
     - 1.20
   * - tt
     - 1
     - 4.000
     - 4.000
     - 4.000
     - 1.21
     - 1.20
     - 1.19
   * - tt
     - 1.52
     - 4.000
     - 4.000
     - 4.000
     - 1.20
     - 1.20
     - 1.19
   * - tt
     - 2.4
     - 4.000
     - 4.000
     - 4.000
     - 1.22
     - 1.22
     - 1.22
   * - tt
     - 3.2
     - 4.000
     - 4.000
     - 4.000
     - 1.20
     - 1.20
     - 1.20
   * - ss_cold
     - 0.5
     - 4.000
     - 4.000
     - 4.000
     - 1.30
     - 1.28
     - 1.27
   * - ss_cold
     - 1
     - 4.000
     - 4.000
     - 4.000
     - 1.29
     - 1.28
     - 1.27
   * - ss_cold
     - 1.52
     - 4.000
     - 4.000
     - 4.000
     - 1.28
     - 1.28
     - 1.27
   * - ss_cold
     - 2.4
     - 4.000
     - 4.000
     - 4.000
     - 1.28
     - 1.28
     - 1.28
   * - ss_cold
     - 3.2
     - 4.000
     - 4.000
     - 4.000
     - 1.28
     - 1.28
     - 1.28
   * - ff_hot
     - 0.5
     - 4.000
     - 4.000
     - 4.000
     - 1.13
     - 1.13
     - 1.12
   * - ff_hot
     - 1
     - 4.000
     - 4.000
     - 4.000
     - 1.13
     - 1.12
     - 1.12
   * - ff_hot
     - 1.52
     - 4.000
     - 4.000
     - 4.000
     - 1.13
     - 1.12
     - 1.12
   * - ff_hot
     - 2.4
     - 4.000
     - 4.000
     - 4.000
     - 1.14
     - 1.14
     - 1.15
   * - ff_hot
     - 3.2
     - 4.000
     - 4.000
     - 4.000
     - 1.12
     - 1.11
     - 1.11
