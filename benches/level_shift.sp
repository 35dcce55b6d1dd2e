* islquad mode inputs across the supplies

.param vddd={0.4*vdd}
.param ramp_time=1u
.param vddd_on=2u
.param vddd_ramp=1u
.param toggle=4u
.param settle=0.5u
.param vddd_off=6u
.param vddd_back=8u
.param stop=9.5u
.param edge=0.2n

* supplies
* VCC rises with VDDD absent, then VDDD rises, stays, falls and returns. Each block has its own VCC
* source, so that its static current can be read alone.
vccd vccd 0 pwl(0 0 {ramp_time} {vdd})
vcc1 vcc1 0 pwl(0 0 {ramp_time} {vdd})
vcc2 vcc2 0 pwl(0 0 {ramp_time} {vdd})
vcc3 vcc3 0 pwl(0 0 {ramp_time} {vdd})
vccl vccl 0 pwl(0 0 {ramp_time} {vdd})
vvddd vddd 0 pwl(0 0 {vddd_on} 0 {vddd_on+vddd_ramp} {vddd} {vddd_off} {vddd} {vddd_off+vddd_ramp} 0
+ {vddd_back} 0 {vddd_back+vddd_ramp} {vddd})

* inputs from VDDD-level drivers through 1 kohm
* IN1 is set as VDDD rises, falls at the first toggle and rises at the second. IN2 rises, falls and
* rises again. Both are high when VDDD falls, and a driver that loses VDDD takes its output down
* with it. Every input is low when VDDD returns, and IN3 stays low throughout.
vin1 in1_source 0 pwl(0 0 {vddd_on} 0 {vddd_on+vddd_ramp} {vddd}
+ {toggle} {vddd} {toggle+edge} 0 {toggle+settle} 0 {toggle+settle+edge} {vddd}
+ {vddd_off} {vddd} {vddd_off+vddd_ramp} 0)
vin2 in2_source 0 pwl(0 0 {toggle} 0 {toggle+edge} {vddd}
+ {toggle+settle} {vddd} {toggle+settle+edge} 0 {toggle+2*settle} 0 {toggle+2*settle+edge} {vddd}
+ {vddd_off} {vddd} {vddd_off+vddd_ramp} 0)
vin3 in3_source 0 0
rin1 in1_source in1 1k
rin2 in2_source in2 1k
rin3 in3_source in3 1k

* detector and shifters
xdet vddd clr vccd 0 vddd_detect
xls1 in1 out1 clr vddd vcc1 0 level_shift
xls2 in2 out2 clr vddd vcc2 0 level_shift
xls3 in3 out3 clr vddd vcc3 0 level_shift

* loads, as in the top
* The top holds one shifter, EN's, whose output drives the bias block's enable inverter over 30 fF
* of wire. Each of the three shifters here carries that load.
xcw1 out1 0 cparasitic c=30f
xcw2 out2 0 cparasitic c=30f
xcw3 out3 0 cparasitic c=30f
xen1p enh1 out1 vccl vccl sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xen1n enh1 out1 0 0 sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen2p enh2 out2 vccl vccl sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xen2n enh2 out2 0 0 sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen3p enh3 out3 vccl vccl sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xen3n enh3 out3 0 0 sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.save v(vcc1) v(vddd) v(clr) v(in1) v(in2) v(in3) v(out1) v(out2) v(out3)
.save i(vccd) i(vcc1) i(vcc2) i(vcc3) i(vvddd)

.tran 0.1n {stop} 0 2n

.control
run
write level_shift.raw
.endc

.end
