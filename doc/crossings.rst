Crossed corners
===============

The sign-off corners move process, supply, temperature and the passives and HBTs together: tt,
ss_cold (ss, 2.7 V, -40 C, wcs passives and HBTs) and ff_hot (ff, 3.3 V, 85 C, bcs). The
specification's ranges also allow the crossings below, in which the supply or the passives and
HBTs go the other way. They are defined in ``records/crossings.toml``, which includes
``signoff/islquad.toml`` and which CI does not read.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors, HBTs
     - Supply (V)
     - Temperature (C)
   * - ss_cold_3v3
     - ss
     - wcs
     - 3.3
     - -40
   * - ff_hot_2v7
     - ff
     - bcs
     - 2.7
     - 85
   * - ss_cold_bcs
     - ss
     - bcs
     - 2.7
     - -40
   * - ff_hot_wcs
     - ff
     - wcs
     - 3.3
     - 85

Results
-------

You run the crossings with ``make crossings``. It runs each block's shortest bench once at each
crossing, with the divider as extracted from its layout and the other blocks as schematics:
``latch`` (the latch pairs), ``divider`` at 0.5 and 3.2 GHz (``lo_input`` and the divider, at
0 dBm and at the -6 dBm of row ``lo_margin``) and ``phasor`` without mismatch samples (mixers,
bias and the whole circuit). The runs are left in
``build/records/crossings`` and ``build/records/crossings_divider``. Every row holds at every
crossing. The supply current is specified at tt only and is given for information.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_3v3
     - ff_hot_2v7
     - ss_cold_bcs
     - ff_hot_wcs
     - Bench
   * - Output from 1.0 V differential DC on I (mV)
     - at least 50
     - 164.2
     - 205.2
     - 146.5
     - 228.8
     - ``phasor``
   * - Image suppression (dBc)
     - at least 35
     - 77.6
     - 72.4
     - 75.3
     - 75.4
     - ``phasor``
   * - Quadrature error (degrees)
     - at most 0.7
     - 0.062
     - 0.044
     - 0.048
     - 0.058
     - ``phasor``
   * - Supply current, LO running (mA)
     - at most 20 at tt
     - 15.46
     - 15.29
     - 15.08
     - 15.59
     - ``phasor``
   * - Largest npn13G2 collector to emitter voltage (V)
     - at most 1.5
     - 1.28
     - 1.10
     - 1.19
     - 1.21
     - ``phasor``
   * - Baseband pair least Vds - Vdsat at 1.3 V peak (V)
     - 
     - 0.81
     - 0.22
     - 0.31
     - 0.70
     - ``phasor``
   * - Mixer tails least Vds at 1.3 V peak (V)
     - 
     - 0.12
     - 0.26
     - 0.14
     - 0.24
     - ``phasor``
   * - Reference pin voltage (V)
     - 
     - 2.18
     - 1.86
     - 2.19
     - 1.86
     - ``phasor``
   * - Sample over hold transconductance of the latch
     - at least 2
     - 2.91
     - 2.42
     - 3.00
     - 2.47
     - ``latch``
   * - Division at 0.5 GHz, 0 dBm
     - 3.99 to 4.01
     - 4.000
     - 4.000
     - 4.000
     - 4.000
     - ``divider``
   * - Division at 3.2 GHz, 0 dBm
     - 3.99 to 4.01
     - 4.000
     - 4.000
     - 4.000
     - 4.000
     - ``divider``
   * - Division at 0.5 GHz, -6 dBm
     - 3.99 to 4.01
     - 4.000
     - 4.000
     - 4.000
     - 4.000
     - ``divider``
   * - Division at 3.2 GHz, -6 dBm
     - 3.99 to 4.01
     - 4.000
     - 4.000
     - 4.000
     - 4.000
     - ``divider``
   * - Largest npn13G2 collector to emitter voltage, divider bench (V)
     - at most 1.5
     - 1.30
     - 1.10
     - 1.21
     - 1.21
     - ``divider``

The baseband pair has the least headroom at ff_hot_2v7, 0.22 V of Vds - Vdsat at 1.3 V peak
against 0.51 V at tt. The mixer tails have the least at ss_cold_3v3, 0.12 V at 1.3 V peak.

Mismatch at the extremes
------------------------

The mismatch rows are specified at tt. You run the same 30 fixed-seed samples of the ``phasor``
bench at ss_cold and at ff_hot with ``make mismatch-corners``, with the divider as extracted from
its layout and the other blocks as schematics, which leaves its runs in
``build/records/mismatch_ss_cold`` and ``build/records/mismatch_ff_hot``. Every sample holds its
rows at both corners. The tt column comes from the whole run of ``.ci/run`` named in
``README.md``, on the same netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Image suppression, worst of 30 samples (dBc)
     - at least 35
     - 45.3 (sample 21)
     - 45.6 (sample 21)
     - 45.1 (sample 21)
   * - Carrier leakage before trim, worst of 30 samples (dBc)
     - at least 35
     - 44.5 (sample 12)
     - 44.3 (sample 12)
     - 45.1 (sample 12)
   * - Quadrature error sigma over 30 samples (degrees)
     - at most 0.3
     - 0.111
     - 0.109
     - 0.116
