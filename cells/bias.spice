* Bias generator

.subckt bias IREF VBND VBNM VQB VBLO VCC GND

* Reference core
* Cascode the reference so that it sees the drain voltage of a diode.
xmcasc IREF IREF refd GND sg13_hv_nmos w=20u l=1u ng=2 m=1 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; drops one gate voltage
xmref refd core GND GND sg13_hv_nmos w=20u l=1u ng=2 m=1 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; LO tail diode, carries IREF
xmhelp VCC IREF core GND sg13_hv_nmos w=60u l=2u ng=4 m=1 ad=11.4p as=15.9p pd=61.5u ps=92.1u ; mixer tail length, for the swap below
xmload core core GND GND sg13_hv_nmos w=20u l=1u ng=2 m=1 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; LO tail unit

* VBND line
* Drive the line open-loop from a copy of the core, so its load capacitance stays out of the IREF loop.
xmcopyd VCC IREF VBND GND sg13_hv_nmos w=60u l=2u ng=4 m=2 ad=11.4p as=15.9p pd=61.5u ps=92.1u ; two core helpers
xmdiode VBND VBND GND GND sg13_hv_nmos w=20u l=1u ng=2 m=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; line diode, 0.2 mA

* VBNM line
* Swap the two geometries against the core, so that both stacks hold one gate drop of each kind
* and this copy needs no second reference current. The mixer tails run near weak inversion for
* headroom at 1.3 V peak baseband, so each diode unit is ten core helpers wide and carries 83 uA.
* One copy into five such diodes holds the unit current within 2.5% across the corners.
xmcopym VQB IREF VBNM GND sg13_hv_nmos w=20u l=1u ng=2 m=1 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; sets 0.42 mA into the diodes
xmdiodem VBNM VBNM GND GND sg13_hv_nmos w=600u l=2u ng=6 m=5 ad=114p as=144p pd=602u ps=803u ; mixer tail diode, 0.42 mA, drawn as the tail units

* VBLO and VQB string
* Reuse the 0.42 mA of the VBNM copy: its drain hangs from the string.
xrlo VCC VBLO GND rppd w=4u l=10.6u ; 0.71 kohm, 0.30 V at 0.42 mA
xrqb VBLO VQB GND rppd w=4u l=1.25u ; 0.10 kohm, 0.05 V

.ends bias
