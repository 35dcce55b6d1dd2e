* Start-up noise at one latch output
* Drive master one's output with a seeded noise current, because ngspice can hold the symmetric
* counter balanced for good. The density is that of a latch output at tt from .noise
* (5.5 nV/rtHz on 371 ohm, 15 pA/rtHz), over the 50 GHz that 10 ps steps carry: 3.4 uA rms.
ikick 0 xdut.xdiv.m1p trrandom(2 10p 0 3.4u 0)
