* islquad supply ramp bench

.param ramp_time=1u

* supplies and references rise together in 1 us
vcc vcc 0 pwl(0 0 {ramp_time} {vdd})
vccl vccl 0 pwl(0 0 {ramp_time} {vdd})
iref 0 iref pwl(0 0 {ramp_time} 100u)
irefl 0 irefl pwl(0 0 {ramp_time} 100u)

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
xdut vcc 0 lo bbip bbin bbqp bbqn ifp ifn iref islquad
xload ifp ifn irefl vccl 0 ifvga_input

* start-up noise at one latch output
.include benches/kick.inc

.include build/benches/ramp.save.inc
.save v(lo) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
.save v(xdut.xlo.basep) v(xdut.xlo.basen)

.tran 2p {ramp_time+40n} 0 10p

.control
run
write ramp.raw
.endc

.end
