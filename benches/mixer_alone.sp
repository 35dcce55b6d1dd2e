* islquad mixer alone

* windows: +1.0 V then -1.0 V differential baseband, each settling then integrating four IF periods
* Settle 15 ns after the baseband reverses. After 5 ns the pair's gates and sources were still
* moving, and the two windows' outputs differed by 2% on the extracted mixer.
.param window_first=10n
.param window_step=26n
.param window_settle=15n
.param edge=1n
.param common=1.5
.param half=0.5
.param f_lo=380meg
.param lo_edge=50p
.param swing=0.29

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

* LO: the slave latch's outputs, 0.29 V below VCC when low and 30 ps from 20 to 80%, through the
* latch load into copies of the divider's LO followers. Both start from the middle of their swing,
* so that the operating point charges the coupling capacitors to the LO's mean level; a start
* from one level put a 0.55 V LO step on the quad bases that took 30 ns to decay.
vlatp latp_source 0 pwl(0 {vdd-swing/2} {lo_edge/2} {vdd} {0.5/f_lo-lo_edge/2} {vdd}
+ {0.5/f_lo+lo_edge/2} {vdd-swing} {1/f_lo-lo_edge/2} {vdd-swing} {1/f_lo+lo_edge/2} {vdd}) r={lo_edge/2}
vlatn latn_source 0 pwl(0 {vdd-swing/2} {lo_edge/2} {vdd-swing} {0.5/f_lo-lo_edge/2} {vdd-swing}
+ {0.5/f_lo+lo_edge/2} {vdd} {1/f_lo-lo_edge/2} {vdd} {1/f_lo+lo_edge/2} {vdd-swing}) r={lo_edge/2}
xrlatp latp_source latp 0 rppd w=2u l=2.6u
xrlatn latn_source latn 0 rppd w=2u l=2.6u
xqfp vcc latp lop 0 npn13G2 Nx=1
xqfn vcc latn lon 0 npn13G2 Nx=1
xmfp lop vbnd 0 0 sg13_hv_nmos w=20u l=1u ng=2 m=6 ad=3p as=6p pd=20.6u ps=41.2u
xmfn lon vbnd 0 0 sg13_hv_nmos w=20u l=1u ng=2 m=6 ad=3p as=6p pd=20.6u ps=41.2u

* baseband, 1.0 V differential DC, reversed after the first window, 100 ohm per pin
vbbp bbp_source 0 pwl(0 {common+half}
+ {window_first+window_step} {common+half} {window_first+window_step+edge} {common-half})
vbbn bbn_source 0 pwl(0 {common-half}
+ {window_first+window_step} {common-half} {window_first+window_step+edge} {common+half})
rbbp bbp_source bbp 100
rbbn bbn_source bbn 100

* mixer on the summing loads and the IF VGA input
.include cells/mixer.spice
.include cells/ifvga_input.spice
xdut bbp bbn lop lon ifp ifn vqb vbnm vccbb 0 tailp tailn mixer
xrlp vcc ifp 0 rsil w=2u l=70u
xrln vcc ifn 0 rsil w=2u l=70u
xload ifp ifn irefl vccl 0 ifvga_input

.include build/benches/mixer_alone.save.inc
.save v(ifp) v(ifn) v(xdut.qbp) v(xdut.qbn)

* Cap the step at 8 ps, as the phasor bench does.
.tran 2p {window_first+window_step+window_settle+4/f_lo+0.5n} 0 8p

.control
run
write mixer_alone.raw
.endc

.end
