* Mode pins from the chip's logic
* VDDD follows the analog supply's corner at 0.4 VCC (1.08, 1.2 and 1.32 V). EN is held high through
* 1 kohm of driver, and both trim codes are zero.
vddd vddd 0 {0.4*vdd}
ren vddd en 1k

* Start the operating point with VBNM near its level. The trim DACs' stopped feet are held only by
* leakage and move exponentially with VBNM, and from far away one mismatch sample's operating point
* failed in every stepping.
.nodeset v(xdut.vbnm)=0.63
