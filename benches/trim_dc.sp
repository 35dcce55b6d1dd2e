* islquad trim DAC through the extracted mixer

.param common=1.5
.param base_high=0.19
.param base_low=0.49
.param probe_level=0.6

* supplies and references
vcc vcc 0 {vdd}
vccl vccl 0 {vdd}
vref vref 0 {vdd}
iref vref iref 100u
irefl vref irefl 100u

* bias and its decoupling, as in the top
.include cells/bias.spice
xbias iref vbnd vbnm vqb vblo vccbb vcc 0 en bias
* EN high at the digital supply level (0.4 VCC, 1.2 V at 3 V) through a pad resistance
ven en_source 0 {0.4*vdd}
ren en_source en 1k
xcqb vcc vqb cap_cmim w=20u l=20u
xclo vcc vblo cap_cmim w=20u l=20u

* quads held switched: each base pulled through 1 kohm to a level either side of VQB, the LO
* inputs at the followers' level
vbaseh base_high_source 0 {vdd-base_high}
vbasel base_low_source 0 {vdd-base_low}
rbasep base_high_source xdut.qbp 1k
rbasen base_low_source xdut.qbn 1k
vlo lo_source 0 {vdd-1}
rlop lo_source lop 1k
rlon lo_source lon 1k

* baseband at the common mode through 100 ohm per pin; vdp and vdn each add half the
* differential
vcm cm 0 {common}
vdp bbp_source cm 0
vdn cm bbn_source 0
rbbp bbp_source bbp 100
rbbn bbn_source bbn 100

* mixer on the summing loads and the IF VGA input
.include cells/mixer.spice
.include cells/ifvga_input.spice
xdut bbp bbn lop lon ifp ifn vqb vbnm vccbb 0 tailp tailn mixer
xrlp vcc ifp 0 rsil w=2u l=70u
xrln vcc ifn 0 rsil w=2u l=70u
xload ifp ifn irefl vccl 0 ifvga_input

* trim DAC on the mixer's tails, through ammeters, its logic supply measured apart
.include cells/trim_dac.spice
vdddac vdddac 0 {0.4*vdd}
vtrimp tailp trimp 0
vtrimn tailn trimn 0
xtrim trimp trimn c6 c5 c4 c3 c2 c1 c0 vbnm vdddac 0 trim_dac

* code from -63 to 63 in two's complement through 1 kohm, each bit at 0 or VDDD (0.4 VCC)
* straight from the logic
vcode code 0 0
bword word 0 v = v(code) + (v(code) < -0.5 ? 128 : 0)
bc6 c6_source 0 v = {0.4*vdd} * (floor((v(word) + 0.5) / 64) - 2 * floor((v(word) + 0.5) / 128))
bc5 c5_source 0 v = {0.4*vdd} * (floor((v(word) + 0.5) / 32) - 2 * floor((v(word) + 0.5) / 64))
bc4 c4_source 0 v = {0.4*vdd} * (floor((v(word) + 0.5) / 16) - 2 * floor((v(word) + 0.5) / 32))
bc3 c3_source 0 v = {0.4*vdd} * (floor((v(word) + 0.5) / 8) - 2 * floor((v(word) + 0.5) / 16))
bc2 c2_source 0 v = {0.4*vdd} * (floor((v(word) + 0.5) / 4) - 2 * floor((v(word) + 0.5) / 8))
bc1 c1_source 0 v = {0.4*vdd} * (floor((v(word) + 0.5) / 2) - 2 * floor((v(word) + 0.5) / 4))
bc0 c0_source 0 v = {0.4*vdd} * (floor(v(word) + 0.5) - 2 * floor((v(word) + 0.5) / 2))
rc6 c6_source c6 1k
rc5 c5_source c5 1k
rc4 c4_source c4 1k
rc3 c3_source c3 1k
rc2 c2_source c2 1k
rc1 c1_source c1 1k
rc0 c0_source c0 1k

* two more DACs on the same code, for capacitance: each trim pin held at a tail level, one of
* them carrying the probe
vdddprobe vdddprobe 0 {0.4*vdd}
vprobep probep 0 {probe_level} ac 1
vholdn holdn 0 {probe_level}
xprobep probep holdn c6 c5 c4 c3 c2 c1 c0 vbnm vdddprobe 0 trim_dac
vholdp holdp 0 {probe_level}
vproben proben 0 {probe_level} ac 1
xproben holdp proben c6 c5 c4 c3 c2 c1 c0 vbnm vdddprobe 0 trim_dac

.save all @n.xtrim.xunit0.nsg13_hv_nmos[vdss] @n.xtrim.xunit1.nsg13_hv_nmos[vdss]
+ @n.xtrim.xunit2.nsg13_hv_nmos[vdss] @n.xtrim.xunit3.nsg13_hv_nmos[vdss]
+ @n.xtrim.xunit4.nsg13_hv_nmos[vdss] @n.xtrim.xunit5.nsg13_hv_nmos[vdss]
+ @n.xtrim.xunit6.nsg13_hv_nmos[vdss] @n.xtrim.xfixed.nsg13_hv_nmos[vdss]

.control
* every code at zero input
dc vcode -63 63 1
write trim_codes.raw

* gain at code 0: the differential at +-20 mV, and the common mode at +-10 mV. Offsets are
* referred to the source's differential, as the phasor bench's are.
alter vcode dc = 0
dc vdp -0.01 0.01 0.02 vdn -0.01 0.01 0.02
write trim_gain.raw

* full scale of both signs and code 0 at 1.0 V differential DC of both signs
alter vdp dc = 0.5
alter vdn dc = 0.5
dc vcode -63 63 63
write trim_high.raw
alter vdp dc = -0.5
alter vdn dc = -0.5
dc vcode -63 63 63
write trim_low.raw
alter vdp dc = 0
alter vdn dc = 0

* capacitance on each trim pin at 10 MHz, with no bit, each bit alone and every bit, of both signs
setplot const
let trim_index = 0
let probe_code = vector(15)
let probe_p = vector(15)
let probe_n = vector(15)
foreach trim_code -63 -32 -16 -8 -4 -2 -1 0 1 2 4 8 16 32 63
  alter vcode dc = $trim_code
  ac lin 1 10meg 10meg
  let const.probe_code[trim_index] = $trim_code
  let const.probe_p[trim_index] = -imag(i(vprobep)) / (2 * pi * 1e7)
  let const.probe_n[trim_index] = -imag(i(vproben)) / (2 * pi * 1e7)
  destroy
  let trim_index = trim_index + 1
end
setplot new
let code = const.probe_code
let capacitance_p = const.probe_p
let capacitance_n = const.probe_n
write trim_probe.raw code capacitance_p capacitance_n
.endc

.end
