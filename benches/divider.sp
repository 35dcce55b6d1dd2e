* islquad divider bench

.param fin_ghz=1.52
.param fin={fin_ghz*1g}
.param lo_dbm=0

* supplies and references
vcc vcc 0 {vdd}
vccl vccl 0 {vdd}
vref vref 0 {vdd}
iref vref iref 100u
irefl vref irefl 100u

* LO from 50 ohm, 0.632 V open circuit at 0 dBm
vlo lo_source 0 sin(0 {0.632*pow(10, lo_dbm/20)} {fin})
rlo lo_source lo 50

* baseband at common mode, 100 ohm per pin
vbb bb_source 0 1.5
rbip bb_source bbip 100
rbin bb_source bbin 100
rbqp bb_source bbqp 100
rbqn bb_source bbqn 100

* modulator and IF VGA input
.include cells/islquad.spice
.include benches/modes.inc
xdut vcc 0 lo bbip bbin bbqp bbqn ifp ifn iref vddd en 0 0 0 0 0 0 0 0 0 0 0 0 0 0 islquad
xload ifp ifn irefl vccl 0 ifvga_input

* start-up noise at one latch output
.include build/benches/kick.inc

.include build/benches/divider.save.inc
.save v(lo) v(xdut.loip) v(xdut.loin) v(xdut.ckp) v(xdut.ckn)
.save v(xdut.xlo.basep) v(xdut.xlo.basen) v(xdut.xlo.cref)
.save v(xdut.xdiv.m1p) v(xdut.xdiv.m1n) v(xdut.xdiv.s1p) v(xdut.xdiv.s1n)
.save v(xdut.xdiv.m2p) v(xdut.xdiv.m2n) v(xdut.xdiv.s2p) v(xdut.xdiv.s2n)

* 12 ns to start, then at least eight divider periods
* Cap the step at 10 ps: between the noise bursts a 0.5 GHz run otherwise takes 40 ps steps and
* stops on a time step too small in the LO input pair.
.tran 1p {12n+44/fin} 0 {min(0.02/fin, 10p)}

.control
run
write divider.raw
.endc

.end
