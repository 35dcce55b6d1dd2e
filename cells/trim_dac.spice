* Carrier-leakage trim DAC

.subckt trim_dac TRIMP TRIMN C6 C5 C4 C3 C2 C1 C0 VBNM VCC GND

* Binary current sources
* Each bit is one instance of 4.8 um fingers, so that its threshold is drawn over its own area and
* the bits' ratios hold exactly. The drains share the node sum, and each bit is switched in its
* source, so that a saturated source and a stopped one load sum alike whatever the code.
xunit0 sum VBNM foot0 GND sg13_hv_nmos w=4.8u l=10.4u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u ; 0.19 uA LSB at tt, a 0.42 mV input-referred step at ss_cold
xunit1 sum VBNM foot1 GND sg13_hv_nmos w=9.6u l=10.4u ng=2 ad=1.824p as=3.264p pd=10.36u ps=20.56u ; two LSB fingers
xunit2 sum VBNM foot2 GND sg13_hv_nmos w=19.2u l=10.4u ng=4 ad=3.648p as=5.088p pd=20.72u ps=30.92u ; four LSB fingers
xunit3 sum VBNM foot3 GND sg13_hv_nmos w=38.4u l=10.4u ng=8 ad=7.296p as=8.736p pd=41.44u ps=51.64u ; eight LSB fingers
xunit4 sum VBNM foot4 GND sg13_hv_nmos w=76.8u l=10.4u ng=16 ad=14.59p as=16.03p pd=82.88u ps=93.08u ; sixteen LSB fingers
xunit5 sum VBNM foot5 GND sg13_hv_nmos w=153.6u l=10.4u ng=32 ad=29.18p as=30.62p pd=165.8u ps=176u ; 50 um2 a finger, 1.5% current sigma, 0.12 LSB sigma at the MSB step

* Bit switches
* The switch widths follow the bit weights, so every source drops the same 0.3 mV across its switch.
xbit0 foot0 C0 GND GND sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1.7 kohm at 3 V of gate
xbit1 foot1 C1 GND GND sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice xbit0
xbit2 foot2 C2 GND GND sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; four times xbit0
xbit3 foot3 C3 GND GND sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; eight times xbit0
xbit4 foot4 C4 GND GND sg13_hv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; sixteen times xbit0
xbit5 foot5 C5 GND GND sg13_hv_nmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u ; 32 times xbit0

* Replica of sum
* Copies of the sources with their feet held open give the node replica the capacitance of sum
* with every bit off. Their gates sit on VBNM, because the drain overlap capacitance follows the
* gate voltage: with the gates grounded, replica read 6 fF under sum. The sign switches hang one of
* the two nodes on each trim pin, so both pins carry the same load whatever the sign.
xcopy0 replica VBNM open0 GND sg13_hv_nmos w=4.8u l=1u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u ; drain as xunit0, short to spare VBNM
xcopy1 replica VBNM open1 GND sg13_hv_nmos w=9.6u l=1u ng=2 ad=1.824p as=3.264p pd=10.36u ps=20.56u ; drain as xunit1, short to spare VBNM
xcopy2 replica VBNM open2 GND sg13_hv_nmos w=19.2u l=1u ng=4 ad=3.648p as=5.088p pd=20.72u ps=30.92u ; drain as xunit2, short to spare VBNM
xcopy3 replica VBNM open3 GND sg13_hv_nmos w=38.4u l=1u ng=8 ad=7.296p as=8.736p pd=41.44u ps=51.64u ; drain as xunit3, short to spare VBNM
xcopy4 replica VBNM open4 GND sg13_hv_nmos w=76.8u l=1u ng=16 ad=14.59p as=16.03p pd=82.88u ps=93.08u ; drain as xunit4, short to spare VBNM
xcopy5 replica VBNM open5 GND sg13_hv_nmos w=153.6u l=1u ng=32 ad=29.18p as=30.62p pd=165.8u ps=176u ; drain as xunit5, short to spare VBNM

xopen0 open0 GND GND GND sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xbit0, always off
xopen1 open1 GND GND GND sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xbit1, always off
xopen2 open2 GND GND GND sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as xbit2, always off
xopen3 open3 GND GND GND sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; as xbit3, always off
xopen4 open4 GND GND GND sg13_hv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; as xbit4, always off
xopen5 open5 GND GND GND sg13_hv_nmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u ; as xbit5, always off

* Sign switches
* C6 low draws the current from TRIMP, C6 high from TRIMN.
xsignp TRIMP sign_low sum GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; 3 mV at the 12 uA full scale
xsignn TRIMN C6 sum GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; as xsignp
xcopyp TRIMP C6 replica GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; as xsignp
xcopyn TRIMN sign_low replica GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; as xsignp

* Sign inverter
xinvp sign_low C6 VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives two switch gates, no static current
xinvn sign_low C6 GND GND sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xinvp

* Wiring
xwirep TRIMP GND cparasitic c=15f ; to the mixer's source row
xwiren TRIMN GND cparasitic c=15f ; as TRIMP
xwiresum sum GND cparasitic c=40f ; along the row of sources
xwirecopy replica GND cparasitic c=40f ; as sum
xwiregate VBNM GND cparasitic c=40f ; along the row of sources

.ends trim_dac
