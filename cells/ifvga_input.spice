* IF VGA input pair

.subckt ifvga_input inp inn irefl vccl gnd

* Input pair
xq1 cp inp ep gnd npn13G2 Nx=1 ; smallest input load on IFP and IFN
xq2 cn inn en gnd npn13G2 Nx=1 ; smallest input load on IFP and IFN
xrep ep tail gnd rppd w=2u l=2u ; 300 ohm, gain near one
xren en tail gnd rppd w=2u l=2u ; 300 ohm, gain near one

* Loads
xrlp vccl cp gnd rppd w=2u l=2.9u ; 0.2 V drop, pair stays forward active
xrln vccl cn gnd rppd w=2u l=2.9u ; 0.2 V drop, pair stays forward active

* Tail mirror
xmd irefl irefl gnd gnd sg13_hv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; 100 uA diode
xmt tail irefl gnd gnd sg13_hv_nmos w=20u l=1u ng=2 m=10 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; 1.0 mA

.ends ifvga_input
