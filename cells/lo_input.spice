* LO input

.subckt lo_input LO CKP CKN VBLO VBND VCC GND

* Termination and coupling
xrterm LO GND GND rppd w=10u l=1.65u ; 50 ohm
xclo LO basep cap_cmim w=36.5u l=36.5u ; 2 pF, 50 ohm at 1.52 GHz
xcref basen GND cap_cmim w=81.6u l=81.6u ; 10 pF, AC ground of the unused base
xcwlo LO GND cparasitic c=15f
xcwb basep GND cparasitic c=10f

* Base bias
* Keep both base time constants equal (8 ns): a lag on the unused base during the supply ramp
* acts as an offset against the LO and raises the Vce of the LO-side device.
xrbp VBLO basep GND rppd w=1u l=15.1u ; 4 kohm with 2 pF
xrbn VBLO basen GND rppd w=2u l=5.9u ; 0.8 kohm with 10 pF

* Single-ended to differential pair
xqp colp basep emit GND npn13G2 Nx=1 ; 1 mA peak, near peak fT
xqn coln basen emit GND npn13G2 Nx=1 ; matched to xqp
xrlp VCC colp GND rppd w=4u l=3.58u ; 250 ohm, 0.25 V swing
xrln VCC coln GND rppd w=4u l=3.58u ; 250 ohm, 0.25 V swing
xcwcp colp GND cparasitic c=10f
xcwcn coln GND cparasitic c=10f
xmtail emit VBND GND GND sg13_hv_nmos w=20u l=1u ng=2 m=10 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; 1.0 mA

* Limiting stage
* Square the clock before it reaches the latches. A 0.5 GHz sine gave 2.0 V/ns at the clock pairs,
* slow enough for master and slave to be open together, and at ff_hot a slave raced through.
xqlp limp coln lemit GND npn13G2 Nx=1 ; 1 mA peak, as the input pair
xqln limn colp lemit GND npn13G2 Nx=1 ; matched to xqlp
xrllp VCC limp GND rppd w=4u l=3.58u ; 250 ohm, 0.25 V swing
xrlln VCC limn GND rppd w=4u l=3.58u ; 250 ohm, 0.25 V swing
xcwlp limp GND cparasitic c=10f
xcwln limn GND cparasitic c=10f
xmltail lemit VBND GND GND sg13_hv_nmos w=20u l=1u ng=2 m=10 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; 1.0 mA

* Clock followers
xqfp VCC limn CKP GND npn13G2 Nx=1 ; 0.5 mA into four latch clock pairs
xqfn VCC limp CKN GND npn13G2 Nx=1 ; 0.5 mA into four latch clock pairs
xmfp CKP VBND GND GND sg13_hv_nmos w=20u l=1u ng=2 m=5 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; 0.5 mA
xmfn CKN VBND GND GND sg13_hv_nmos w=20u l=1u ng=2 m=5 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; 0.5 mA
xcwkp CKP GND cparasitic c=20f
xcwkn CKN GND cparasitic c=20f

.ends lo_input
