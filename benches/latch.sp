* islquad latch asymmetry bench

* supply and bias
vcc vcc 0 {vdd}
vref vref 0 {vdd}
iref vref iref 100u
xbias iref vbnd vbnm vqb vblo vccbb vcc 0 en bias
* EN high at the digital supply level (0.4 VCC, 1.2 V at 3 V) through a pad resistance
ven en_source 0 {0.4*vdd}
ren en_source en 1k

* both pairs of the divider's latch at its output level, each on a real 0.8 mA tail
.include cells/divider.spice
.param level={vdd-0.15}
vlevel inn 0 {level}
vdelta inp inn 0
vsop sop 0 {level}
vson son 0 {level}
vhop hop 0 {level}
vhon hon 0 {level}
xsample inp inn sop son stail 0 divider_sample_pair
xhold inp inn hop hon htail 0 divider_hold_pair
xmst stail vbnd 0 0 sg13_hv_nmos w=20u l=1u ng=2 m=8 ad=3p as=6p pd=20.6u ps=41.2u
xmht htail vbnd 0 0 sg13_hv_nmos w=20u l=1u ng=2 m=8 ad=3p as=6p pd=20.6u ps=41.2u

.control
dc vdelta -2m 2m 4m
let gm_sample_ms = 1000*abs((i(vsop)[1]-i(vson)[1])-(i(vsop)[0]-i(vson)[0]))/4e-3
let gm_hold_ms = 1000*abs((i(vhop)[1]-i(vhon)[1])-(i(vhop)[0]-i(vhon)[0]))/4e-3
let gm_ratio = gm_sample_ms/gm_hold_ms
print gm_sample_ms gm_hold_ms gm_ratio
.endc

.end
