* Carrier-leakage trim DAC

.subckt trim_dac TRIMP TRIMN C6 C5 C4 C3 C2 C1 C0 VBNM VDDD GND

* Binary current sources on TRIMP
* The code is two's complement. Bit 6 switches the 64-unit source through an inverter, so code 0
* sinks 64 units from TRIMP against the fixed 64 on TRIMN, and code c sinks c units more. Each bit is
* one instance of 4.8 um fingers, so that its threshold is drawn over its own area and the bits'
* ratios hold exactly. Each bit is switched in its source, so that a saturated source and a stopped
* one load TRIMP alike whatever the code.
xunit0 TRIMP VBNM foot0 GND sg13_hv_nmos w=4.8u l=10.4u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u ; 0.19 uA LSB at tt, a 0.42 mV input-referred step at ss_cold
xunit1 TRIMP VBNM foot1 GND sg13_hv_nmos w=9.6u l=10.4u ng=2 ad=1.824p as=3.264p pd=10.36u ps=20.56u ; two LSB fingers
xunit2 TRIMP VBNM foot2 GND sg13_hv_nmos w=19.2u l=10.4u ng=4 ad=3.648p as=5.088p pd=20.72u ps=30.92u ; four LSB fingers
xunit3 TRIMP VBNM foot3 GND sg13_hv_nmos w=38.4u l=10.4u ng=8 ad=7.296p as=8.736p pd=41.44u ps=51.64u ; eight LSB fingers
xunit4 TRIMP VBNM foot4 GND sg13_hv_nmos w=76.8u l=10.4u ng=16 ad=14.59p as=16.03p pd=82.88u ps=93.08u ; sixteen LSB fingers
xunit5 TRIMP VBNM foot5 GND sg13_hv_nmos w=153.6u l=10.4u ng=32 ad=29.18p as=30.62p pd=165.8u ps=176u ; 32 LSB fingers
xunit6 TRIMP VBNM foot6 GND sg13_hv_nmos w=307.2u l=10.4u ng=64 ad=58.37p as=59.81p pd=331.5u ps=341.8u ; 64 LSB fingers, 0.17 LSB sigma at the step through zero

* Bit switches
* The feet sit below 0.5 V, so core nFETs switch them straight from the logic's levels at VDDD and no
* bit needs a level shifter. The widths follow the bit weights, so every source drops the same
* 0.3 mV across its switch with 1.08 V of gate at ss_cold.
xbit0 foot0 C0 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 1.4 kohm at 1.08 V of gate
xbit1 foot1 C1 GND GND sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; twice xbit0
xbit2 foot2 C2 GND GND sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; four times xbit0
xbit3 foot3 C3 GND GND sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.38u ps=8.76u ; eight times xbit0
xbit4 foot4 C4 GND GND sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=8.76u ps=13.06u ; sixteen times xbit0
xbit5 foot5 C5 GND GND sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=17.52u ps=21.82u ; 32 times xbit0
xbit6 foot6 msb GND GND sg13_lv_nmos w=32u l=0.13u ng=16 ad=6.08p as=6.68p pd=35.04u ps=39.34u ; 64 times xbit0

* Bit 6 inverter at VDDD
xinvp msb C6 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives one switch gate, no static current
xinvn msb C6 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xinvp

* Fixed source on TRIMN
* The 64-unit reference is always on, its source on ground. It misses the 0.3 mV that bit 6 drops
* across its switch, which offsets code 0 by about half a step, a part of the offset that the trim
* takes out. A copy of the other 63 units, off with its source on its gate, gives TRIMN the drain
* capacitance of TRIMP; its gate sits on VBNM, because the drain overlap capacitance follows the gate
* voltage.
xfixed TRIMN VBNM GND GND sg13_hv_nmos w=307.2u l=10.4u ng=64 ad=58.37p as=59.81p pd=331.5u ps=341.8u ; as xunit6
xcopy TRIMN VBNM VBNM GND sg13_hv_nmos w=302.4u l=1u ng=63 ad=57.5p as=65.3p pd=326.5u ps=382.5u ; drains of xunit0 to xunit5 in one, short to spare VBNM

* Wiring
xwirep TRIMP GND cparasitic c=55f ; to the mixer's source row and along the sources
xwiren TRIMN GND cparasitic c=55f ; as TRIMP
xwiregate VBNM GND cparasitic c=40f ; along the row of sources

.ends trim_dac
