* islquad enable bench

* Start in standby with the logic supply up. The logic supply is removed at t_vddd_off and returns at
* t_vddd_on with EN still low, EN rises at t_on and falls again at t_off. With VDDD absent at the
* start, the kit's HBTs stall the operating point. Standby is taken before EN rises, because after
* EN falls the mixers' inner nodes charge through the quads for a few hundred nanoseconds.
.param t_vddd_off=9n
.param t_vddd_on=20n
.param t_on=31n
.param t_off=270n
.param stop=350n
.param logic_edge=0.2n
.param pin_capacitance=2p

* supplies
* The reference mirror hangs from its own supply, so that i(vcc) is the IP's current alone.
vcc vcc 0 {vdd}
vccl vccl 0 {vdd}
vref vref 0 {vdd}
vddd vddd 0 pwl(0 {0.4*vdd} {t_vddd_off} {0.4*vdd} {t_vddd_off+2n} 0 {t_vddd_on} 0 {t_vddd_on+2n} {0.4*vdd})

* reference through an hv PMOS mirror, as a chip's reference block delivers it
* The pin carries the mirror's drain and the wiring across the chip, taken as 2 pF.
iref_in iref_gate 0 100u
xmirin iref_gate iref_gate vref vref sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u
xmirout iref_mirror iref_gate vref vref sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u
vimir iref_mirror iref 0
cpin iref 0 {pin_capacitance}
irefl_in irefl_gate 0 100u
xmirinl irefl_gate irefl_gate vccl vccl sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u
xmiroutl irefl irefl_gate vccl vccl sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u

* EN from the logic through 1 kohm of driver; zero trim
ven en_source 0 pwl(0 0 {t_on} 0 {t_on+logic_edge} {0.4*vdd} {t_off} {0.4*vdd} {t_off+logic_edge} 0)
ren en_source en 1k

* LO at 0 dBm from 50 ohm
vlo lo_source 0 sin(0 0.632 1.52g)
rlo lo_source lo 50

* baseband: 1.0 V differential DC on I, Q at common mode, 100 ohm per pin
vbip bip_source 0 2.0
vbin bin_source 0 1.0
vbq bq_source 0 1.5
rbip bip_source bbip 100
rbin bin_source bbin 100
rbqp bq_source bbqp 100
rbqn bq_source bbqn 100

* modulator and IF VGA input
.include cells/islquad.spice
xdut vcc 0 lo bbip bbin bbqp bbqn ifp ifn iref vddd en 0 0 0 0 0 0 0 0 0 0 0 0 0 0 islquad
xload ifp ifn irefl vccl 0 ifvga_input

* start-up noise at one latch output
.include build/benches/kick.inc

.include build/benches/enable.save.inc
.save v(ifp) v(ifn) v(lo) v(vcc) i(vcc) i(vddd) i(vimir) v(iref) v(xdut.loip) v(xdut.loin)
.save v(xdut.vbnd) v(xdut.vbnm) v(xdut.vqb) v(xdut.vblo)

* Cap the step at 20 ps. At tt, 10 and 20 ps gave the same standby, enable time and dip.
.tran 2p {stop} 0 20p

.control
run
write enable.raw
.endc

.end
