* Gilbert mixer

.subckt mixer bbp bbn lop lon outp outn vqb vbnm vcc gnd sp sn

* Input level shift
* Lift the gates toward VCC by an eighth of the pin's distance from it, so that the low gate keeps
* its tail in saturation with the baseband common mode 0.1 V low at 1.3 V peak. The network must
* stay low in impedance: at 1.3 kohm a baseband step took 8 ns to settle into the gate's 1.3 pF.
* The pins then source about 0.5 mA each into the baseband driver. At 8 um width the lift of the
* two gates differs by about 0.5 mV sigma. Each lift is four segments, interleaved with the other
* side's in the layout; they are 0.8 um shorter in all than one 76 um resistor, which makes up for
* their six extra contact heads.
xrsp bbp gp gnd rppd w=8u l=11.3u ; 375 ohm, 0.42 kohm at the gate, a 0.5 ns time constant
xrsn bbn gn gnd rppd w=8u l=11.3u ; 375 ohm, as xrsp
xrup0 vcc lp1 gnd rppd w=8u l=18.8u ; 2.5 kohm in all, 0.17 V of lift at 2.7 V, gain 0.84 from 100 ohm
xrup1 lp1 lp2 gnd rppd w=8u l=18.8u ; segment of xrup, interleaved with xrun
xrup2 lp2 lp3 gnd rppd w=8u l=18.8u ; segment of xrup, interleaved with xrun
xrup3 lp3 gp gnd rppd w=8u l=18.8u ; segment of xrup, interleaved with xrun
xrun0 vcc ln1 gnd rppd w=8u l=18.8u ; 2.5 kohm in all, as xrup
xrun1 ln1 ln2 gnd rppd w=8u l=18.8u ; segment of xrun, interleaved with xrup
xrun2 ln2 ln3 gnd rppd w=8u l=18.8u ; segment of xrun, interleaved with xrup
xrun3 ln3 gn gnd rppd w=8u l=18.8u ; segment of xrun, interleaved with xrup

* Baseband pair
* At 1.3 V peak with the common mode 0.1 V low, the low gate still sits near 1.0 V at ss_cold, a
* little above the pair's threshold. The pair runs at a low current density and its tails at a lower
* one still, so both stay in saturation with about 0.27 V across the tail, and the signal current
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
* Keep the coupling corner well below the LO. With 3.9 kohm the LO at the quad bases sagged from
* 0.33 V to 0.21 V within each half period; with 7.8 kohm it keeps 0.25 V of 0.33 V at tt. The quads'
* own base current now sets most of the droop, and a larger capacitor would slow the followers' edges.
xcp lop qbp cap_cmim w=25.5u l=25.5u ; 1 pF
xcn lon qbn cap_cmim w=25.5u l=25.5u ; 1 pF
xrbp qbp vqb gnd rppd w=1u l=30u ; 7.8 kohm, drops 5 mV of quad base current at tt
xrbn qbn vqb gnd rppd w=1u l=30u ; 7.8 kohm, as xrbp

* Keep VQB local to VCC, so that LO common mode from one mixer
* does not reach the other through the shared bias line.
xcq vqb vcc cap_cmim w=25.5u l=25.5u ; 1 pF, 0.75 ns with the 0.75 kohm source

.ends mixer
