* VDDD presence detector

.subckt vddd_detect VDDD CLR VCC GND

* Sense
* A long pull-up against an nFET on VDDD. The pull-up's current is all that the detector draws with
* VDDD present, so it is kept well under 1 uA at ff_hot. The trip point sits near the nFET's
* threshold, about half of VDDD's nominal 1.2 V.
xmpu x GND VCC VCC sg13_hv_pmos w=0.3u l=60u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.36 to 0.45 uA with VDDD present
xmsense x VDDD GND GND sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide, to bring the trip down toward 0.6 V

* Power-up
* Couple x to VCC, so that it rises with a supply ramp that the weak pull-up cannot follow.
xcup VCC x cap_cmim w=4u l=4u ; 24 fF, so that CLR takes over by about 1 V of a 1 us ramp

* CLR driver
xmp1 xb x VCC VCC sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small load on the weak node
xmn1 xb x GND GND sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xmp1
xmp2 CLR xb VCC VCC sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fifteen clear gates and the line
xmn2 CLR xb GND GND sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmp2

* Wire loads
xcwx x GND cparasitic c=1f ; local wiring
xcwclr CLR GND cparasitic c=40f ; line along the fifteen shifters, about 400 um

.ends vddd_detect
