* islquad phasor bench

* windows: zero, +I, -I, +Q, -Q, each settling then integrating four IF periods
* Settle for 8 ns. With the drawn mixer's source and gate wiring, the sources overshoot a 1 V
* step by 1.2% at 5 ns, which read the image 10 dB low.
* Step the baseband in 1 ns. A 200 ps step of 1 V charges the pairs' source capacitance through
* the quads and dips the IF common mode by 0.5 V, far beyond any band-limited baseband.
.param window_first=12n
.param window_step=18.7n
.param window_settle=8n
.param edge=1n
.param common=1.5
.param half=0.5

* supplies and references
vcc vcc 0 {vdd}
vccl vccl 0 {vdd}
vref vref 0 {vdd}
iref vref iref 100u
irefl vref irefl 100u

* LO at 0 dBm from 50 ohm
vlo lo_source 0 sin(0 0.632 1.52g)
rlo lo_source lo 50

* baseband, 1.0 V differential DC per window, 100 ohm per pin
vbip bip_source 0 pwl(0 {common}
+ {window_first+window_step} {common} {window_first+window_step+edge} {common+half}
+ {window_first+2*window_step} {common+half} {window_first+2*window_step+edge} {common-half}
+ {window_first+3*window_step} {common-half} {window_first+3*window_step+edge} {common})
vbin bin_source 0 pwl(0 {common}
+ {window_first+window_step} {common} {window_first+window_step+edge} {common-half}
+ {window_first+2*window_step} {common-half} {window_first+2*window_step+edge} {common+half}
+ {window_first+3*window_step} {common+half} {window_first+3*window_step+edge} {common})
vbqp bqp_source 0 pwl(0 {common}
+ {window_first+3*window_step} {common} {window_first+3*window_step+edge} {common+half}
+ {window_first+4*window_step} {common+half} {window_first+4*window_step+edge} {common-half})
vbqn bqn_source 0 pwl(0 {common}
+ {window_first+3*window_step} {common} {window_first+3*window_step+edge} {common-half}
+ {window_first+4*window_step} {common-half} {window_first+4*window_step+edge} {common+half})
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

.include build/benches/phasor.save.inc
.save v(ifp) v(ifn) i(vcc) v(lo) v(iref)
.save v(xdut.xmi.qbp) v(xdut.xmi.qbn) v(xdut.xmq.qbp) v(xdut.xmq.qbn)
.save v(xdut.xmi.dp) v(xdut.xmi.dn) v(xdut.tip) v(xdut.tin)
.save @n.xdut.xmi.xm1.nsg13_hv_nmos[vdss] @n.xdut.xmi.xm2.nsg13_hv_nmos[vdss]

* Cap the step at 8 ps. Caps of 4, 6 and 8 ps gave the same figures within the scatter that numerical
* noise puts on an image near 64 dBc (63.0 to 64.3 dBc), and 8 ps runs a third faster.
.tran 2p 106n 0 8p

.control
run
write phasor.raw
.endc

.end
