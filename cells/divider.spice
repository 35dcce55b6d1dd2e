* Divide-by-four

* Sample pair
.subckt divider_sample_pair INP INN OUTP OUTN TAIL GND
xq1 OUTN INP TAIL GND npn13G2 Nx=1 ; 0.8 mA near peak fT
xq2 OUTP INN TAIL GND npn13G2 Nx=1 ; 0.8 mA near peak fT
.ends divider_sample_pair

* Hold pair
* Degenerate the hold pair rather than shrink it: at equal current a smaller HBT has the same gm.
.subckt divider_hold_pair INP INN OUTP OUTN TAIL GND
xq1 OUTN INP ea GND npn13G2 Nx=1 ; 0.8 mA near peak fT
xq2 OUTP INN eb GND npn13G2 Nx=1 ; 0.8 mA near peak fT
xrea ea TAIL GND rppd w=2u l=0.9u ; 150 ohm, a third of the sample gm, yet still switches fully
xreb eb TAIL GND rppd w=2u l=0.9u ; 150 ohm, as xrea
.ends divider_hold_pair

* Asymmetric latch
.subckt divider_latch DP DN CKS CKH OUTP OUTN VBND VCC GND
xrp VCC OUTP GND rppd w=2u l=2.7u ; 0.31 V swing at 0.8 mA, at least 0.27 V at ff_hot
xrn VCC OUTN GND rppd w=2u l=2.7u ; as xrp
xsample DP DN OUTP OUTN sample GND divider_sample_pair
xhold OUTP OUTN OUTP OUTN hold GND divider_hold_pair
xqcs sample CKS tail GND npn13G2 Nx=1 ; 0.8 mA near peak fT
xqch hold CKH tail GND npn13G2 Nx=1 ; 0.8 mA near peak fT
xmt tail VBND GND GND sg13_hv_nmos w=20u l=1u ng=2 m=8 ad=3p as=6p pd=20.6u ps=41.2u ; 0.8 mA, same in both phases
.ends divider_latch

.subckt divider CKP CKN LOIP LOIN LOQP LOQN VBND VCC GND

* Johnson counter, both flip-flops on the rising CKP edge
xm1 s2n s2p CKN CKP m1p m1n VBND VCC GND divider_latch
xs1 m1p m1n CKP CKN s1p s1n VBND VCC GND divider_latch
xm2 s1p s1n CKN CKP m2p m2n VBND VCC GND divider_latch
xs2 m2p m2n CKP CKN s2p s2n VBND VCC GND divider_latch

* Buffer the LO outputs
xqfip VCC s1p LOIP GND npn13G2 Nx=1 ; 0.6 mA into the quad coupling
xqfin VCC s1n LOIN GND npn13G2 Nx=1 ; 0.6 mA into the quad coupling
xqfqp VCC s2p LOQP GND npn13G2 Nx=1 ; 0.6 mA into the quad coupling
xqfqn VCC s2n LOQN GND npn13G2 Nx=1 ; 0.6 mA into the quad coupling
xmfip LOIP VBND GND GND sg13_hv_nmos w=20u l=1u ng=2 m=6 ad=3p as=6p pd=20.6u ps=41.2u ; 0.6 mA tail
xmfin LOIN VBND GND GND sg13_hv_nmos w=20u l=1u ng=2 m=6 ad=3p as=6p pd=20.6u ps=41.2u ; 0.6 mA tail
xmfqp LOQP VBND GND GND sg13_hv_nmos w=20u l=1u ng=2 m=6 ad=3p as=6p pd=20.6u ps=41.2u ; 0.6 mA tail
xmfqn LOQN VBND GND GND sg13_hv_nmos w=20u l=1u ng=2 m=6 ad=3p as=6p pd=20.6u ps=41.2u ; 0.6 mA tail

.ends divider
