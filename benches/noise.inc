* islquad noise circuit with the divider held

.param hold=100k
.param check_current=1u
.param ramp=50n
.param steer=100u
.param steer_dc=300u

* Supplies and references
* The DC values serve the operating point and .noise. The ramps serve only the transient that
* latches the counter, which starts from zero with uic because its own operating point stalls.
vcc vcc 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vccl vccl 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vref vref 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iref vref iref dc 100u pwl(0 0 {ramp} 100u)
irefl vref irefl dc 100u pwl(0 0 {ramp} 100u)

* LO source at 0 V through its 50 ohm
vlo lo_source 0 0 ac 1
rlo lo_source lo 50

* baseband at common mode, 100 ohm per pin
vbb bb_source 0 dc 1.5 pwl(0 0 {ramp} 1.5)
rbip bb_source bbip 100
rbin bb_source bbin 100
rbqp bb_source bbqp 100
rbqn bb_source bbqn 100

* modulator and IF VGA input
* mode pins: EN high, zero trim
vddd vddd 0 dc {0.4*vdd} pwl(0 0 {ramp} {0.4*vdd})
ren vddd en 1k
xdut vcc 0 lo bbip bbin bbqp bbqn ifp ifn iref vddd en 0 0 0 0 0 0 0 0 0 0 0 0 0 0 islquad
xload ifp ifn irefl vccl 0 ifvga_input

* Hold the clock
* Pull the S2D's unused base about 20 mV down through 100 kohm, so that the limiters rest with CKP
* fully high. The slaves are then open and the masters hold. With the LO absent the limiters rest
* at the S2D's own offset alone, which holds the counter at tt but lets it run free at ff_hot.
rhold xdut.xlo.basen 0 {hold}

* Steer the masters
* Draw current from one side of each master, so that the counter latches in the Johnson state
* (1, 1). The ramp's 100 uA latches the transient. In the operating point 300 uA is needed: with
* less, the solver ends on the metastable balance even from the transient's own levels. It lowers
* the masters' off side by about 0.1 V, while the open slaves stay within a few mV of their levels
* in the transient. Ideal current sources make no noise.
isteer1 xdut.xdiv.m1n 0 dc {steer_dc} pwl(0 0 1n {steer} {ramp} {steer} {ramp+2n} 0)
isteer2 xdut.xdiv.m2n 0 dc {steer_dc} pwl(0 0 1n {steer} {ramp} {steer} {ramp+2n} 0)

* Resistor noise check
* One rppd and one rsil alone, each fed 1 uA, whose output noise must be 4kTR at their own R.
icheckp 0 check_rppd {check_current}
xcheckp check_rppd 0 0 rppd w=2u l=2.6u
icheckr 0 check_rsil {check_current}
xcheckr check_rsil 0 0 rsil w=2u l=35u
