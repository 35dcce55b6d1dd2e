* LO input

.subckt lo_input LO CKP CKN VBLO VBND VCC GND

* Termination and coupling
xrterm LO GND GND rppd w=10u l=1.65u ; 50 ohm
xclo LO basep cap_cmim w=36.5u l=36.5u ; 2 pF, 50 ohm at 1.52 GHz
xcref basen GND cap_cmim w=40.8u l=81.6u m=2 ; 10 pF, AC ground of the unused base, halved for the kit's largest MIM

* Base bias
* Keep both base time constants equal (8 ns): a lag on the unused base during the supply ramp
* acts as an offset against the LO and raises the Vce of the LO-side device.
xrbp VBLO basep GND rppd w=1u l=15.1u ; 4 kohm with 2 pF
xrbn VBLO basen GND rppd w=2u l=5.9u ; 0.8 kohm with 10 pF

* Single-ended to differential pair
* Tie the LO-side collector to VCC and take the output from the unused side alone. A load under
* xqp forward-biased its base-collector junction by up to 0.7 V at the +6 dBm LO peak.
xqp VCC basep emit GND npn13G2 Nx=1 ; 1 mA peak, near peak fT
xqn coln basen emit GND npn13G2 Nx=1 ; matched to xqp
xrln VCC coln GND rppd w=4u l=7.43u ; 500 ohm, 0.5 V swing, 0.25 V each way from the reference
xmtail emit VBND GND GND sg13_hv_nmos w=20u l=1u ng=2 m=10 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; 1.0 mA

* Limiter reference
xrref VCC cref GND rppd w=4u l=7.43u ; as xrln, so cref sits at the middle of the coln swing
xmref cref VBND GND GND sg13_hv_nmos w=20u l=1u ng=2 m=5 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; 0.5 mA, half the input tail

* Limiting stages
* Square the clock before it reaches the latches. A 0.5 GHz sine gave 2.0 V/ns at the clock pairs,
* slow enough for master and slave to be open together, and at ff_hot a slave raced through.
* Two stages keep the division at -6 dBm, where one gave 2.8 V/ns and the counter divided by 1.3.
xqlp limp coln lemit GND npn13G2 Nx=1 ; 1 mA peak, as the input pair
xqln limn cref lemit GND npn13G2 Nx=1 ; matched to xqlp
xrllp VCC limp GND rppd w=4u l=3.58u ; 250 ohm, 0.25 V swing
xrlln VCC limn GND rppd w=4u l=3.58u ; 250 ohm, 0.25 V swing
* Keep the tail's capacitance off the emitters: the single-ended drive lifts them 0.3 V at each
* edge, and the charging current overshot the collectors into 0.4 V of forward base-collector bias.
xriso lemit ltail GND rppd w=4u l=7.43u ; 500 ohm, leaves the tail 0.9 V at ss_cold
xmltail ltail VBND GND GND sg13_hv_nmos w=20u l=1u ng=2 m=10 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; 1.0 mA

* Second limiting stage
xqsp sqp limn semit GND npn13G2 Nx=1 ; 1 mA peak, as the input pair
xqsn sqn limp semit GND npn13G2 Nx=1 ; matched to xqsp
xrlsp VCC sqp GND rppd w=4u l=3.58u ; 250 ohm, 0.25 V swing
xrlsn VCC sqn GND rppd w=4u l=3.58u ; 250 ohm, 0.25 V swing
xmstail semit VBND GND GND sg13_hv_nmos w=20u l=1u ng=2 m=10 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; 1.0 mA

* Clock followers
xqfp VCC sqn CKP GND npn13G2 Nx=1 ; 0.5 mA into four latch clock pairs
xqfn VCC sqp CKN GND npn13G2 Nx=1 ; 0.5 mA into four latch clock pairs
xmfp CKP VBND GND GND sg13_hv_nmos w=20u l=1u ng=2 m=5 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; 0.5 mA
xmfn CKN VBND GND GND sg13_hv_nmos w=20u l=1u ng=2 m=5 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; 0.5 mA

.ends lo_input
