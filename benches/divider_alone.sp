* islquad divider alone

.param fin_ghz=3.2
.param fin={fin_ghz*1g}
.param edge=36p
.param swing=0.27

* supplies and references
vcc vcc 0 {vdd}
vref vref 0 {vdd}
iref vref iref 100u
ibnd vref vbnd 200u

* VBND from a line diode, as in the bias
xmdiode vbnd vbnd 0 0 sg13_hv_nmos w=20u l=1u ng=2 m=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u

* Clock: the limiting stage's 250 ohm collectors into copies of the clock followers. The swing
* and edge give the clock of the whole circuit at 3.2 GHz and tt: 2.15 V high, 1.89 V low, 23 ps
* from 20 to 80%.
vlimp limp_source 0 pulse({vdd} {vdd-swing} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
vlimn limn_source 0 pulse({vdd-swing} {vdd} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
rlimp limp_source limp 250
rlimn limn_source limn 250
xqfp vcc limn ckp 0 npn13G2 Nx=1
xqfn vcc limp ckn 0 npn13G2 Nx=1
xmfp ckp vbnd 0 0 sg13_hv_nmos w=20u l=1u ng=2 m=5 ad=3.8p as=6.8p pd=20.8u ps=41.4u
xmfn ckn vbnd 0 0 sg13_hv_nmos w=20u l=1u ng=2 m=5 ad=3.8p as=6.8p pd=20.8u ps=41.4u
xcwkp ckp 0 cparasitic c=20f
xcwkn ckn 0 cparasitic c=20f

* divider
xdiv ckp ckn loip loin loqp loqn vbnd vcc 0 divider

* LO loads: both mixers at zero baseband, on the summing loads, biased as in the top
.include cells/bias.spice
.include cells/mixer.spice
xbias iref vbnd_bias vbnm vqb vblo vccbb vcc 0 en bias
* EN high at the digital supply level (0.4 VCC, 1.2 V at 3 V) through a pad resistance
ven en_source 0 {0.4*vdd}
ren en_source en 1k
xcqb vcc vqb cap_cmim w=20u l=20u
vbb bb_source 0 1.5
rbip bb_source bbip 100
rbin bb_source bbin 100
rbqp bb_source bbqp 100
rbqn bb_source bbqn 100
xmi bbip bbin loip loin ifp ifn vqb vbnm vccbb 0 tip tin mixer
xmq bbqp bbqn loqp loqn ifp ifn vqb vbnm vccbb 0 tqp tqn mixer
xrlp vcc ifp 0 rsil w=2u l=35u
xrln vcc ifn 0 rsil w=2u l=35u

* start-up noise at one latch output, as in the divider bench
.include build/benches/kick_alone.inc

.include build/benches/divider_alone.save.inc
.save v(ckp) v(ckn) v(loip) v(loin) v(loqp) v(loqn)

* 6 ns to start, then at least eight divider periods
.tran 1p {6n+44/fin} 0 {0.02/fin}

.control
run
write divider_alone.raw
.endc

.end
