* islquad supply ramp bench

.param ramp_time=1u

* supplies and references rise together in 1 us
vcc vcc 0 pwl(0 0 {ramp_time} {vdd})
vccl vccl 0 pwl(0 0 {ramp_time} {vdd})
iref_in iref_gate 0 pwl(0 0 {ramp_time} 100u)
irefl_in irefl_gate 0 pwl(0 0 {ramp_time} 100u)

* reference mirrors
* Push each reference through an hv PMOS mirror from its supply, so the pin's compliance follows the
* ramp as a supply-fed reference's does. 40/1 keeps Vdsat near 0.25 V at ss_cold.
xmirin iref_gate iref_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u
xmirout iref iref_gate vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u
xmirinl irefl_gate irefl_gate vccl vccl sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u
xmiroutl irefl irefl_gate vccl vccl sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u

* LO at 0 dBm from 50 ohm
vlo lo_source 0 sin(0 0.632 1.52g)
rlo lo_source lo 50

* baseband at common mode, 100 ohm per pin
vbb bb_source 0 pwl(0 0 {ramp_time} 1.5)
rbip bb_source bbip 100
rbin bb_source bbin 100
rbqp bb_source bbqp 100
rbqn bb_source bbqn 100

* modulator and IF VGA input
.include cells/islquad.spice
* logic supply rises with VCC, EN held high by the logic, zero trim
vddd vddd 0 pwl(0 0 {ramp_time} {0.4*vdd})
ren vddd en 1k
xdut vcc 0 lo bbip bbin bbqp bbqn ifp ifn iref vddd en 0 0 0 0 0 0 0 0 0 0 0 0 0 0 islquad
xload ifp ifn irefl vccl 0 ifvga_input

* start-up noise at one latch output
.include build/benches/kick.inc

.include build/benches/ramp.save.inc
.save v(lo) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
.save v(xdut.xlo.basep) v(xdut.xlo.basen)
.save v(iref) v(xdut.vbnd) v(xdut.vbnm) v(xdut.vqb) v(xdut.vblo)

* Cap the step at 20 ps. At tt, 10 and 20 ps gave the same settling, swing, lags and collector to
* emitter voltage (lags within 0.3 mV), and 20 ps runs a quarter faster. At 30 ps the ff_hot run
* stopped on a time step too small, as 40 ps did at tt.
.tran 2p {ramp_time+40n} 0 20p

.control
run
write ramp.raw
.endc

.end
