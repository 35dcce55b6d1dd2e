* islquad with the LO absent

.param common=1.5
.param half=0.5
.param window_start=15n
.param stop=40n

* supplies and references
vcc vcc 0 {vdd}
vccl vccl 0 {vdd}
vref vref 0 {vdd}
iref vref iref 100u
irefl vref irefl 100u

* LO source at 0 V through its 50 ohm
vlo lo_source 0 0
rlo lo_source lo 50

* baseband: 1.0 V differential DC on I, Q at common mode, 100 ohm per pin
vbip bip_source 0 {common+half}
vbin bin_source 0 {common-half}
vbq bq_source 0 {common}
rbip bip_source bbip 100
rbin bin_source bbin 100
rbqp bq_source bbqp 100
rbqn bq_source bbqn 100

* modulator and IF VGA input
.include cells/islquad.spice
.include benches/modes.inc
xdut vcc 0 lo bbip bbin bbqp bbqn ifp ifn iref vddd en 0 0 0 0 0 0 0 0 0 0 0 0 0 0 islquad
xload ifp ifn irefl vccl 0 ifvga_input

* start-up noise at one latch output
.include build/benches/kick.inc

.save v(ifp) v(ifn) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
.save v(xdut.xdiv.s1p) v(xdut.xdiv.s1n) v(xdut.ckp) v(xdut.ckn)

.tran 1p {stop} 0 4p

.control
run
write lo_absent.raw
.endc

.end
