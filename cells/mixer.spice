* Gilbert mixer

.subckt mixer bbp bbn lop lon outp outn vqb vbnm vcc gnd

* Input level shift
* Lift the gates toward VCC by an eighth of the pin's distance from it, so that the low gate keeps
* its tail in saturation with the baseband common mode 0.1 V low at 1.3 V peak. The pins then source
* about 0.13 mA each into the baseband driver. At 4 um width the lift of the two gates differs by
* about 0.5 mV sigma, against 1.0 mV at 2 um. Each lift is four segments, interleaved with the
* other side's in the layout; they are 0.8 um shorter in all than one 152 um resistor, which
* makes up for their six extra contact heads.
xrsp bbp gp gnd rppd w=4u l=22.6u ; 1.5 kohm, 1.3 kohm at the gate keeps a 1 ns step
xrsn bbn gn gnd rppd w=4u l=22.6u ; 1.5 kohm, as xrsp
xrup0 vcc lp1 gnd rppd w=4u l=37.8u ; 9.9 kohm in all, 0.17 V of lift at 2.7 V, gain 0.86
xrup1 lp1 lp2 gnd rppd w=4u l=37.8u ; segment of xrup, interleaved with xrun
xrup2 lp2 lp3 gnd rppd w=4u l=37.8u ; segment of xrup, interleaved with xrun
xrup3 lp3 gp gnd rppd w=4u l=37.8u ; segment of xrup, interleaved with xrun
xrun0 vcc ln1 gnd rppd w=4u l=37.8u ; 9.9 kohm in all, as xrup
xrun1 ln1 ln2 gnd rppd w=4u l=37.8u ; segment of xrun, interleaved with xrup
xrun2 ln2 ln3 gnd rppd w=4u l=37.8u ; segment of xrun, interleaved with xrup
xrun3 ln3 gn gnd rppd w=4u l=37.8u ; segment of xrun, interleaved with xrup

* Baseband pair
* At 1.3 V peak with the common mode 0.1 V low, the low gate still sits near 1.0 V at ss_cold, a
* little above the pair's threshold. The pair runs at a low current density and its tails at a lower
* one still, so both stay in saturation with about 0.24 V across the tail, and the signal current
* stays under two thirds of the tail.
* Each device is drawn as 32 two-finger units interdigitated with the other's, so every unit
* has two sources of its own at its edges (as and ps).
xm1 dp gp sp gnd sg13_hv_nmos w=1600u l=0.6u ng=64 ad=304p as=544p pd=1624u ps=3244u ; W/L near 2,700 keeps Vgs low for tail headroom
xm2 dn gn sn gnd sg13_hv_nmos w=1600u l=0.6u ng=64 ad=304p as=544p pd=1624u ps=3244u ; 0.6 um, off the steep part of the Vt roll-off
xrdeg sp sn gnd rppd w=2u l=24.5u ; 3.2 kohm, 0.29 mA of signal at 1.3 V peak against a 0.5 mA tail

* Split tails
* Draw each tail as six separate VBNM units rather than m=6, because
* copies made with m share one gate-length draw and the tail current error
* appears at the input multiplied by half the degeneration. Each unit has six 100 um fingers,
* which keeps their row near the width of the pair above it.
xtp0 sp vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=6 ad=114p as=144p pd=602u ps=803u ; VBNM unit, 83 uA, near weak inversion
xtp1 sp vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=6 ad=114p as=144p pd=602u ps=803u ; VBNM unit, 83 uA, near weak inversion
xtp2 sp vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=6 ad=114p as=144p pd=602u ps=803u ; VBNM unit, 83 uA, near weak inversion
xtp3 sp vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=6 ad=114p as=144p pd=602u ps=803u ; VBNM unit, 83 uA, near weak inversion
xtp4 sp vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=6 ad=114p as=144p pd=602u ps=803u ; VBNM unit, 83 uA, near weak inversion
xtp5 sp vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=6 ad=114p as=144p pd=602u ps=803u ; VBNM unit, 83 uA, near weak inversion

xtn0 sn vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=6 ad=114p as=144p pd=602u ps=803u ; VBNM unit, 83 uA, near weak inversion
xtn1 sn vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=6 ad=114p as=144p pd=602u ps=803u ; VBNM unit, 83 uA, near weak inversion
xtn2 sn vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=6 ad=114p as=144p pd=602u ps=803u ; VBNM unit, 83 uA, near weak inversion
xtn3 sn vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=6 ad=114p as=144p pd=602u ps=803u ; VBNM unit, 83 uA, near weak inversion
xtn4 sn vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=6 ad=114p as=144p pd=602u ps=803u ; VBNM unit, 83 uA, near weak inversion
xtn5 sn vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=6 ad=114p as=144p pd=602u ps=803u ; VBNM unit, 83 uA, near weak inversion

* Switching quad
xq1 outp qbp dp gnd npn13G2 Nx=1 ; smallest base load on the LO divider
xq2 outn qbn dp gnd npn13G2 Nx=1 ; smallest base load on the LO divider
xq3 outp qbn dn gnd npn13G2 Nx=1 ; smallest base load on the LO divider
xq4 outn qbp dn gnd npn13G2 Nx=1 ; smallest base load on the LO divider

* LO coupling
* Keep the coupling corner well below the LO. At 37 MHz the LO at the quad bases sagged from
* 0.33 V to 0.21 V within each half period; at 19 MHz it keeps about 0.28 V, and the quads' base
* current drops only about 5 mV across the resistor.
xcp lop qbp cap_cmim w=25.5u l=25.5u ; 1 pF
xcn lon qbn cap_cmim w=25.5u l=25.5u ; 1 pF
xrbp qbp vqb gnd rppd w=1u l=30u ; 7.8 kohm, 19 MHz corner with 1 pF
xrbn qbn vqb gnd rppd w=1u l=30u ; 7.8 kohm, as xrbp

* Keep VQB local to VCC, so that LO common mode from one mixer
* does not reach the other through the shared bias line.
xcq vqb vcc cap_cmim w=25.5u l=25.5u ; 1 pF, 0.75 ns with the 0.75 kohm source

.ends mixer
