* VDDD to VCC level shifter

.subckt level_shift IN OUT CLR VDDD VCC GND

* Input complement at VDDD
xmip inb IN VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nFET for a balanced edge
xmin inb IN GND GND sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives one input gate only

* Latch
* The input pair sees only VDDD on its gates, 1.08 V at ss_cold, and must still overpower a fully
* on pull-up. At half VCC there, 2/0.45 sinks 65 uA against 11 uA from 0.3/2, and 11 uA charges
* the rising side in about 2 ns.
xmn1 a IN GND GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; six times the pull-up at ss_cold
xmn2 b inb GND GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xmn1
xmp1 a b VCC VCC sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pull-up, sets the falling delay
xmp2 b a VCC VCC sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xmp1

* Clear
* Pull b low, which sets a high, so that a latch left set when VDDD fell comes back clear. IN's pair
* cannot set it again until VDDD is about 0.1 V above the level at which CLR is released.
xmclr b CLR GND GND sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; many times the pull-up with CLR at VCC

* Output stage
* A NOR of a and CLR, so that CLR holds OUT low whatever the latch holds, while VCC rises too.
xmop1 OUT a on VCC sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small load on a, whose rise sets the falling delay
xmop2 on CLR VCC VCC sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, rising delay under 1 ns at ss_cold
xmon1 OUT a GND GND sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fast beside the slow rise of a
xmon2 OUT CLR GND GND sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmon1

* Wire loads
xcwa a GND cparasitic c=1f ; local latch wiring
xcwb b GND cparasitic c=1f ; local latch wiring
xcwi inb GND cparasitic c=1f ; local wiring

.ends level_shift
