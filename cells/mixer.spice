* Gilbert mixer

.subckt mixer bbp bbn lop lon outp outn vqb vbnm vcc gnd

* Baseband pair
* At 1.3 V peak the low gate sits 0.85 V above ground, near the pair's threshold at ss_cold, so the
* pair runs at a low current density and its tails at a lower one still: both stay in saturation
* there with about 0.12 V across the tail, and the signal current stays at two thirds of the tail.
xm1 dp bbp sp gnd sg13_hv_nmos w=1600u l=0.6u ng=64 ad=304p as=320p pd=1624u ps=1725u ; W/L near 2,700 keeps Vgs low for tail headroom
xm2 dn bbn sn gnd sg13_hv_nmos w=1600u l=0.6u ng=64 ad=304p as=320p pd=1624u ps=1725u ; 0.6 um, off the steep part of the Vt roll-off
xrdeg sp sn gnd rppd w=2u l=24.5u ; 3.2 kohm, 0.33 mA of signal at 1.3 V peak against a 0.5 mA tail

* Split tails
* Draw each tail as six separate VBNM units rather than m=6, because
* copies made with m share one gate-length draw and the tail current error
* appears at the input multiplied by half the degeneration.
xtp0 sp vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=40 ad=114p as=159p pd=615u ps=921u ; VBNM unit, 83 uA, near weak inversion
xtp1 sp vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=40 ad=114p as=159p pd=615u ps=921u ; VBNM unit, 83 uA, near weak inversion
xtp2 sp vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=40 ad=114p as=159p pd=615u ps=921u ; VBNM unit, 83 uA, near weak inversion
xtp3 sp vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=40 ad=114p as=159p pd=615u ps=921u ; VBNM unit, 83 uA, near weak inversion
xtp4 sp vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=40 ad=114p as=159p pd=615u ps=921u ; VBNM unit, 83 uA, near weak inversion
xtp5 sp vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=40 ad=114p as=159p pd=615u ps=921u ; VBNM unit, 83 uA, near weak inversion

xtn0 sn vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=40 ad=114p as=159p pd=615u ps=921u ; VBNM unit, 83 uA, near weak inversion
xtn1 sn vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=40 ad=114p as=159p pd=615u ps=921u ; VBNM unit, 83 uA, near weak inversion
xtn2 sn vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=40 ad=114p as=159p pd=615u ps=921u ; VBNM unit, 83 uA, near weak inversion
xtn3 sn vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=40 ad=114p as=159p pd=615u ps=921u ; VBNM unit, 83 uA, near weak inversion
xtn4 sn vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=40 ad=114p as=159p pd=615u ps=921u ; VBNM unit, 83 uA, near weak inversion
xtn5 sn vbnm gnd gnd sg13_hv_nmos w=600u l=2u ng=40 ad=114p as=159p pd=615u ps=921u ; VBNM unit, 83 uA, near weak inversion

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
