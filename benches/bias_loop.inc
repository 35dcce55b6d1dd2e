* Bias loop bench circuit

.param step_at=20n
.param step_edge=1n
.param step_size=5u

* supply
vcc vcc 0 {vdd}

* EN high at the digital supply level (0.4 VCC, 1.2 V at 3 V) through a pad resistance
ven en_source 0 {0.4*vdd}
ren en_source en 1k

* reference through an hv PMOS mirror from VCC, stepped by 5%
iin ref_gate 0 pwl(0 100u {step_at} 100u {step_at+step_edge} {100u+step_size})
xmirin ref_gate ref_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u
xmirout iref ref_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u

* VBND tails
* Hold each group's drain near its level in the circuit. One latch tail stands alone, so that
* its current can be read.
vlotail lotail 0 {vdd-1.9}
xlotail lotail vbnd 0 0 sg13_hv_nmos w=20u l=1u ng=2 m=8 ad=3p as=6p pd=20.6u ps=41.2u
vlatch latch 0 {vdd-1.9}
xlatch latch vbnd 0 0 sg13_hv_nmos w=20u l=1u ng=2 m=24 ad=3p as=6p pd=20.6u ps=41.2u
vfollow follow 0 {vdd-1.0}
xfollow follow vbnd 0 0 sg13_hv_nmos w=20u l=1u ng=2 m=24 ad=3p as=6p pd=20.6u ps=41.2u
vinput input 0 {vdd-1.2}
* lo_input: the input pair and two limiting stages (3 x 1.0 mA), the clock followers and the
* limiter reference (3 x 0.5 mA)
xpairs input vbnd 0 0 sg13_hv_nmos w=20u l=1u ng=2 m=30 ad=3.8p as=6.8p pd=20.8u ps=41.4u
xclock input vbnd 0 0 sg13_hv_nmos w=20u l=1u ng=2 m=15 ad=3.8p as=6.8p pd=20.8u ps=41.4u

* VBNM tails of both mixers
* The sources of the baseband pairs sit near 0.9 V with the baseband at common mode.
vmixtail mixtail 0 0.9
xmixtail mixtail vbnm 0 0 sg13_hv_nmos w=600u l=2u ng=6 ad=114p as=144p pd=602u ps=803u
vmixer mixer 0 0.9
xmixer mixer vbnm 0 0 sg13_hv_nmos w=600u l=2u ng=6 m=23 ad=114p as=144p pd=602u ps=803u
* Both trim DACs' sources on VBNM at code 0: 191 units of 4.8/10.4 um each, the 63-unit replicas at 1 um
vtrim trim 0 0.9
xtrim trim vbnm 0 0 sg13_hv_nmos w=1833.6u l=10.4u ng=382 ad=350p as=360p pd=1990u ps=2050u
xreplica trim vbnm 0 0 sg13_hv_nmos w=604.8u l=1u ng=126 ad=115p as=131p pd=653u ps=765u

* VQB load
* The quad bases couple through 1 pF to the LO followers' outputs, which stand as AC ground here.
xcqb vcc vqb cap_cmim w=20u l=20u
xcqi vqb vcc cap_cmim w=25.5u l=25.5u
xcqq vqb vcc cap_cmim w=25.5u l=25.5u
xrbip qbip vqb 0 rppd w=1u l=15u
xrbin qbin vqb 0 rppd w=1u l=15u
xrbqp qbqp vqb 0 rppd w=1u l=15u
xrbqn qbqn vqb 0 rppd w=1u l=15u
xcbip qbip 0 cap_cmim w=25.5u l=25.5u
xcbin qbin 0 cap_cmim w=25.5u l=25.5u
xcbqp qbqp 0 cap_cmim w=25.5u l=25.5u
xcbqn qbqn 0 cap_cmim w=25.5u l=25.5u

* VBLO load
* The S2D input base couples through 2 pF to the terminated LO pin, which stands as AC ground here.
xclo vcc vblo cap_cmim w=20u l=20u
xrbp basep vblo 0 rppd w=1u l=15.1u
xrbn basen vblo 0 rppd w=2u l=5.9u
xcbp basep 0 cap_cmim w=36.5u l=36.5u
xcbn basen 0 cap_cmim w=81.6u l=81.6u
