* islquad LO input alone

.param fin_ghz=0.5
.param fin={fin_ghz*1g}
.param lo_dbm=-6

* supplies and the reference current
vcc vcc 0 {vdd}
vref vref 0 {vdd}
iref vref iref 100u

* bias, decoupled as in the top
.include cells/bias.spice
xbias iref vbnd vbnm vqb vblo vccbb vcc 0 en bias
* EN high at the digital supply level (0.4 VCC, 1.2 V at 3 V) through a pad resistance
ven en_source 0 {0.4*vdd}
ren en_source en 1k
xcqb vcc vqb cap_cmim w=20u l=20u
xcblo vcc vblo cap_cmim w=20u l=20u

* LO from 50 ohm, 0.632 V open circuit at 0 dBm
vlo lo_source 0 sin(0 {0.632*pow(10, lo_dbm/20)} {fin})
rlo lo_source lo 50

* LO input
xlo lo ckp ckn vblo vbnd vcc 0 lo_input

* clock load: the extracted divider on the same VBND
.include build/extracted/divider_merged.spice
xdiv ckp ckn loip loin loqp loqn vbnd vcc 0 divider

* LO loads: both mixers at zero baseband, on the summing loads of the top
.include cells/mixer.spice
vbb bb_source 0 1.5
rbip bb_source bbip 100
rbin bb_source bbin 100
rbqp bb_source bbqp 100
rbqn bb_source bbqn 100
xmi bbip bbin loip loin ifp ifn vqb vbnm vccbb 0 tip tin mixer
xmq bbqp bbqn loqp loqn ifp ifn vqb vbnm vccbb 0 tqp tqn mixer
xrlp vcc ifp 0 rsil w=2u l=70u
xrln vcc ifn 0 rsil w=2u l=70u

* start-up noise at one latch output, as in the divider bench
.include build/benches/kick_alone.inc

.include build/benches/lo_input_alone.save.inc
.save v(ckp) v(ckn)

* 4 ns to settle, then eight LO periods
* Cap the step at 4 ps, so that each clock edge is read from samples a few tens of mV apart.
.tran 1p {4n+8/fin} 0 4p

.control
run
write lo_input_alone.raw
.endc

.end
