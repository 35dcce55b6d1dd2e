* islquad baseband tone bench

* one whole tone period after the divider has settled, 38 carrier periods
* A 10 MHz tone costs a phasor run. At 20 MHz the pairs' source capacitance already bypasses part
* of the degeneration, and the third-order sideband reads 7 dB worse than at 10 MHz at tt.
.param tone=10meg
.param window_first=12n
.param peak=1.3
.param common=1.5

* supplies and references
vcc vcc 0 {vdd}
vccl vccl 0 {vdd}
vref vref 0 {vdd}
iref vref iref 100u
irefl vref irefl 100u

* LO at 0 dBm from 50 ohm
vlo lo_source 0 sin(0 0.632 1.52g)
rlo lo_source lo 50

* baseband I = cos and Q = sin, peak differential amplitude, 100 ohm per pin
vbip bip_source 0 sin({common} {peak/2} {tone} 0 0 90)
vbin bin_source 0 sin({common} {peak/2} {tone} 0 0 270)
vbqp bqp_source 0 sin({common} {peak/2} {tone} 0 0 0)
vbqn bqn_source 0 sin({common} {peak/2} {tone} 0 0 180)
rbip bip_source bbip 100
rbin bin_source bbin 100
rbqp bqp_source bbqp 100
rbqn bqn_source bbqn 100

* modulator and IF VGA input
.include cells/islquad.spice
.include benches/modes.inc
xdut vcc 0 lo bbip bbin bbqp bbqn ifp ifn iref vddd en 0 0 0 0 0 0 0 0 0 0 0 0 0 0 islquad
xload ifp ifn irefl vccl 0 ifvga_input

* start-up noise at one latch output
.include build/benches/kick.inc

.include build/benches/tone.save.inc
.save v(ifp) v(ifn)
.save v(xdut.xmi.dp) v(xdut.xmi.dn) v(xdut.tip) v(xdut.tin)
.save @n.xdut.xmi.xm1.nsg13_hv_nmos[vdss] @n.xdut.xmi.xm2.nsg13_hv_nmos[vdss]

* Cap the step at 10 ps. At ss_cold, 5 and 10 ps gave the wanted sideband, the image and the
* third-order sideband within 0.05 dB of each other, and 10 ps runs a sixth faster.
.tran 2p 112n 0 10p

.control
run
write tone.raw
.endc

.end
