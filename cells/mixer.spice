* Gilbert mixer

.subckt mixer bbp bbn lop lon outp outn vqb vbnm vcc gnd

* Baseband pair
xm1 dp bbp sp gnd sg13_hv_nmos w=800u l=0.6u ng=32 ad=152p as=159.5p pd=812.2u ps=862.8u ; W/L near 1,300 keeps Vgs low for tail headroom
xm2 dn bbn sn gnd sg13_hv_nmos w=800u l=0.6u ng=32 ad=152p as=159.5p pd=812.2u ps=862.8u ; 0.6 um, off the steep part of the Vt roll-off
xrdeg sp sn gnd rppd w=2u l=9.8u ; 1.3 kohm, tail mismatch offset against linearity

* Split tails
* Draw each tail as ten separate VBNM units rather than m=10, because
* copies made with m share one gate-length draw and the tail current error
* appears at the input multiplied by half the degeneration.
xtp0 sp vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA
xtp1 sp vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA
xtp2 sp vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA
xtp3 sp vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA
xtp4 sp vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA
xtp5 sp vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA
xtp6 sp vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA
xtp7 sp vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA
xtp8 sp vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA
xtp9 sp vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA

xtn0 sn vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA
xtn1 sn vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA
xtn2 sn vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA
xtn3 sn vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA
xtn4 sn vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA
xtn5 sn vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA
xtn6 sn vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA
xtn7 sn vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA
xtn8 sn vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA
xtn9 sn vbnm gnd gnd sg13_hv_nmos w=60u l=2u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u ; VBNM unit, 100 uA

* Switching quad
xq1 outp qbp dp gnd npn13G2 Nx=1 ; smallest base load on the LO divider
xq2 outn qbn dp gnd npn13G2 Nx=1 ; smallest base load on the LO divider
xq3 outp qbn dn gnd npn13G2 Nx=1 ; smallest base load on the LO divider
xq4 outn qbp dn gnd npn13G2 Nx=1 ; smallest base load on the LO divider

* LO coupling
xcp lop qbp cap_cmim w=25.5u l=25.5u ; 1 pF
xcn lon qbn cap_cmim w=25.5u l=25.5u ; 1 pF
xrbp qbp vqb gnd rppd w=1u l=15u ; 3.9 kohm, 37 MHz corner
xrbn qbn vqb gnd rppd w=1u l=15u ; 3.9 kohm, 37 MHz corner

* Keep VQB local to VCC, so that LO common mode from one mixer
* does not reach the other through the shared bias line.
xcq vqb vcc cap_cmim w=25.5u l=25.5u ; 1 pF, 0.75 ns with the 0.75 kohm source

* Wire loads
xwlp lop gnd cparasitic c=15f
xwln lon gnd cparasitic c=15f
xwbp qbp gnd cparasitic c=5f
xwbn qbn gnd cparasitic c=5f
xwop outp gnd cparasitic c=20f
xwon outn gnd cparasitic c=20f

.ends mixer
