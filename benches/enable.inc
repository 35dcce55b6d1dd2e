* islquad enable bench circuit

* The run starts in standby with the logic supply up. The logic supply is removed at t_vddd_off and
* returns at t_vddd_on with EN still low, and EN rises at t_on. At t_off the logic supply is removed
* again, which leaves EN's driver unpowered, so EN's own pull-down must turn the IP off.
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
vddd vddd 0 pwl(0 {0.4*vdd} {t_vddd_off} {0.4*vdd} {t_vddd_off+2n} 0 {t_vddd_on} 0 {t_vddd_on+2n} {0.4*vdd}
+ {t_off} {0.4*vdd} {t_off+2n} 0)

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

* EN from a core inverter on the logic supply, driven at the logic's levels; zero trim
ven en_source 0 pwl(0 {0.4*vdd} {t_on} {0.4*vdd} {t_on+logic_edge} 0)
xendp en en_source vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xendn en en_source 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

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
xdut vcc 0 lo bbip bbin bbqp bbqn ifp ifn iref vddd en 0 0 0 0 0 0 0 0 0 0 0 0 0 0 islquad
xload ifp ifn irefl vccl 0 ifvga_input
