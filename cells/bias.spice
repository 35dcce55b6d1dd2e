* Bias generator

* Enable inverter at VCC
.subckt bias_inverter IN OUT VCC GND
xmp OUT IN VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nFET, threshold near VCC/2
xmn OUT IN GND GND sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum drive, static load
.ends bias_inverter

.subckt bias IREF VBND VBNM VQB VBLO VCCBB VCC GND EN

* Reference core
* Cascode the reference so that it sees the drain voltage of a diode.
xmcasc refi refi refd GND sg13_hv_nmos w=20u l=1u ng=2 m=1 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; drops one gate voltage
xmref refd core GND GND sg13_hv_nmos w=20u l=1u ng=2 m=1 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; LO tail diode, carries IREF
xmhelp VCC refi core GND sg13_hv_nmos w=60u l=2u ng=4 m=1 ad=11.4p as=15.9p pd=61.5u ps=92.1u ; mixer tail length, for the swap below
xmload core core GND GND sg13_hv_nmos w=20u l=1u ng=2 m=1 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; LO tail unit

* VBND line
* Drive the line open-loop from a copy of the core, so its load capacitance stays out of the IREF loop.
xmcopyd VCC refi VBND GND sg13_hv_nmos w=60u l=2u ng=4 m=2 ad=11.4p as=15.9p pd=61.5u ps=92.1u ; two core helpers
xmdiode VBND VBND GND GND sg13_hv_nmos w=20u l=1u ng=2 m=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; line diode, 0.2 mA

* VBNM line
* Swap the two geometries against the core, so that both stacks hold one gate drop of each kind
* and this copy needs no second reference current. The mixer tails run near weak inversion for
* headroom at 1.3 V peak baseband, so each diode unit is ten core helpers wide and carries 83 uA.
* One copy into five such diodes holds the unit current within 2.5% across the corners.
* The copy hangs from VCC, not from the VBLO string: charging the line's 60 to 100 pF at enable
* through the string pulled VBLO and VQB down by up to 1.3 V.
xmcopym VCC refi VBNM GND sg13_hv_nmos w=20u l=1u ng=2 m=1 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; sets 0.42 mA into the diodes
xmdiodem VBNM VBNM GND GND sg13_hv_nmos w=600u l=2u ng=6 m=5 ad=114p as=144p pd=602u ps=803u ; mixer tail diode, 0.42 mA, drawn as the tail units

* VBLO and VQB string
xrlo VCC VBLO GND rppd w=4u l=10.6u ; 0.71 kohm, 0.30 V at 0.42 mA
xrqb VBLO VQB GND rppd w=4u l=1.25u ; 0.10 kohm, 0.05 V
xmstring VQB VBND GND GND sg13_hv_nmos w=19.2u l=1u ng=2 m=4 ad=3.6p as=6.5p pd=20.0u ps=39.8u ; 0.42 mA, rises with VBND; 21 um gave 0.46 mA and put VQB 20 mV low

* Enable input from the logic supply
* EN comes at VDDD level. A strong nFET pulls enx down against a weak pFET, which draws its current
* only while EN is high, and an inverter restores the edge. EN's own pull-down holds it low while its
* driver is unpowered or floating, so the IP stays disabled whenever VDDD is absent.
xrpull EN GND GND rhigh w=0.5u l=68u ; 200 kohm, 6 uA from the driver while EN is high
xmenn enx EN GND GND sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 20 times the pull-up with 1.08 V of gate at ss_cold
xmenp enx GND VCC VCC sg13_hv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u ; 1 to 3 uA, charges the inverter's gate in nanoseconds
xcwx enx GND cparasitic c=2f ; local wiring
xrestore enx enh VCC GND bias_inverter

* Enable
* Open the reference pin and stop every line while EN is low. The pin then rises to VCC, where the
* reference mirror feeding it delivers nothing; a clamp near its working level would draw the full
* reference current.
xinv enh enb VCC GND bias_inverter
xmpin IREF enb refi VCC sg13_hv_pmos w=40u l=0.5u ng=2 ad=6.8p as=13.6p pd=40.7u ps=81.4u ; about 0.3 kohm, keeps the pin within 40 mV of its level without the switch
* Turn the level-shift supply on and off slowly. The mixers decouple VQB to VCCBB through 2 pF, and
* a 2 ns edge of 1.5 V lifted VQB 0.6 V above VCC at ff_hot on every enable, and pulled it 0.17 V
* under its level at every disable. With 200 kohm VQB still rose 83 mV above VCC at ff_hot.
* Turn it off faster than on: left to the resistor, the switch took 300 ns to open and 2 mA of
* level shift still flowed 80 ns after EN fell, while a direct pull-up pulled VQB 0.2 V down.
xrsupply enb supply_gate GND rhigh w=0.5u l=136u ; 400 kohm into about 0.5 pF of gate
xmsupplyoff supply_off enh VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; off before enb falls at enable
xrsupplyoff supply_off supply_gate GND rhigh w=0.5u l=13.6u ; 40 kohm, about 20 ns
xmsupply VCCBB supply_gate VCC VCC sg13_hv_pmos w=400u l=0.5u ng=20 ad=68p as=76p pd=434u ps=456u ; 2.1 mA of level shift, about 40 mV drop at ss_cold

* Release delay
* Hold the follower gates and both lines for about 35 ns after the pin switch closes, so that the
* pin's charge, up to VCC on the outside capacitance, drains into the held gate net instead of
* overdriving the copies. The lines then rise with the gate net as the reference charges it.
* The delay acts on the release only: at disable a pFET sets the holds at once.
xrdelay enb slow GND rhigh w=0.5u l=34u ; 100 kohm, 50 ns with 0.5 pF
xmholdoff slow enh VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; off before enb falls at enable
xcdelay slow GND cap_cmim w=18u l=18u ; 0.5 pF
xbuffer slow slowb VCC GND bias_inverter
xholder slowb hold VCC GND bias_inverter
xmholdg refi hold GND GND sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; sinks the pin's charge and the reference
xmholdd VBND hold GND GND sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; discharges 20 pF in nanoseconds
xmholdm VBNM hold GND GND sg13_hv_nmos w=40u l=0.5u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u ; discharges 60 to 100 pF of tail gates in about 10 ns; 4 um took 80 ns

* Enable wiring
xcwe enb GND cparasitic c=20f ; to the two switches and the delay
xcwh hold GND cparasitic c=30f ; to the three holds

.ends bias
