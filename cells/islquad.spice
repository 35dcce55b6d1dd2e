* islquad modulator top

.subckt islquad VCC GND LO BBIP BBIN BBQP BBQN IFP IFN IREF VDDD EN
+ TI6 TI5 TI4 TI3 TI2 TI1 TI0 TQ6 TQ5 TQ4 TQ3 TQ2 TQ1 TQ0

* bias and LO path
* EN and the trim codes come at VDDD level: the bias takes EN to VCC, and the DACs switch at VDDD.
xbias IREF vbnd vbnm vqb vblo vccbb VCC GND EN bias
xlo LO ckp ckn vblo vbnd VCC GND lo_input
xdiv ckp ckn loip loin loqp loqn vbnd VCC GND divider

* quadrature mixers
* Their level shifts hang from the switched supply, which the bias opens in standby.
xmi BBIP BBIN loip loin IFP IFN vqb vbnm vccbb GND tip tin mixer
xmq BBQP BBQN loqp loqn IFP IFN vqb vbnm vccbb GND tqp tqn mixer

* carrier-leakage trim
xti tip tin TI6 TI5 TI4 TI3 TI2 TI1 TI0 vbnm VDDD GND trim_dac
xtq tqp tqn TQ6 TQ5 TQ4 TQ3 TQ2 TQ1 TQ0 vbnm VDDD GND trim_dac

* summing loads
xrlp VCC IFP GND rsil w=2u l=70u ; 250 ohm, 1 mA of the four mixer tails sets VCC - 0.25 V
xrln VCC IFN GND rsil w=2u l=70u ; 250 ohm, as IFP

* bias decoupling to VCC
xcqb VCC vqb cap_cmim w=20u l=20u ; 0.6 pF holds VQB to VCC at the LO rate
xclo VCC vblo cap_cmim w=20u l=20u ; 0.6 pF, tau with 0.75 kohm stays under 1 ns

* summing node wiring
xcwp IFP GND cparasitic c=40f ; two mixer outputs and the VGA input
xcwn IFN GND cparasitic c=40f ; as IFP

* mode wiring
xcwe EN GND cparasitic c=30f ; EN pin to the bias, across the core

.ends islquad
