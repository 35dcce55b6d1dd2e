* Bias generator

.subckt bias IREF VBND VBNM VQB VBLO VCC GND

* Reference core
* Cascode the reference so that it sees the drain voltage of a diode.
xmcasc IREF IREF refd GND sg13_hv_nmos w=20u l=1u ng=2 m=1 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; drops one gate voltage
xmref refd core GND GND sg13_hv_nmos w=20u l=1u ng=2 m=1 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; LO tail diode, carries IREF
xmhelp VCC IREF core GND sg13_hv_nmos w=60u l=2u ng=4 m=1 ad=11.4p as=15.9p pd=61.5u ps=92.1u ; mixer tail geometry for the swap below
xmload core core GND GND sg13_hv_nmos w=20u l=1u ng=2 m=1 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; LO tail unit

* VBND line
* Drive the line open-loop from a copy of the core, so its load capacitance stays out of the IREF loop.
xmcopyd VCC IREF VBND GND sg13_hv_nmos w=60u l=2u ng=4 m=2 ad=11.4p as=15.9p pd=61.5u ps=92.1u ; two core helpers
xmdiode VBND VBND GND GND sg13_hv_nmos w=20u l=1u ng=2 m=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; line diode, 0.2 mA

* VBNM line
* Swap the two geometries against the core: both stacks then hold one gate drop of each kind,
* so this copy needs no second reference current. Four copies into five diodes trim out the
* difference in body effect; the unit current then stays within 1.5% of 100 uA at every corner.
xmcopym VQB IREF VBNM GND sg13_hv_nmos w=20u l=1u ng=2 m=4 ad=3.8p as=6.8p pd=20.8u ps=41.4u ; body effect trim
xmdiodem VBNM VBNM GND GND sg13_hv_nmos w=60u l=2u ng=4 m=5 ad=11.4p as=15.9p pd=61.5u ps=92.1u ; mixer tail diode, 0.5 mA

* VBLO and VQB string
* Reuse the 0.5 mA of the VBNM copy: its drain hangs from the string.
xrlo VCC VBLO GND rppd w=4u l=8.8u ; 0.59 kohm, 0.30 V at 0.51 mA
xrqb VBLO VQB GND rppd w=4u l=1.25u ; 0.10 kohm, 0.05 V

.ends bias
