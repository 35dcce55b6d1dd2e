* islquad modulator top

.subckt islquad VCC GND LO BBIP BBIN BBQP BBQN IFP IFN IREF

* bias and LO path
xbias IREF vbnd vbnm vqb vblo VCC GND bias
xlo LO ckp ckn vblo vbnd VCC GND lo_input
xdiv ckp ckn loip loin loqp loqn vbnd VCC GND divider

* quadrature mixers
xmi BBIP BBIN loip loin IFP IFN vqb vbnm VCC GND tip tin mixer
xmq BBQP BBQN loqp loqn IFP IFN vqb vbnm VCC GND tqp tqn mixer

* summing loads
xrlp VCC IFP GND rsil w=2u l=70u ; 250 ohm, 1 mA of the four mixer tails sets VCC - 0.25 V
xrln VCC IFN GND rsil w=2u l=70u ; 250 ohm, as IFP

* bias decoupling to VCC
xcqb VCC vqb cap_cmim w=20u l=20u ; 0.6 pF holds VQB to VCC at the LO rate
xclo VCC vblo cap_cmim w=20u l=20u ; 0.6 pF, tau with 0.75 kohm stays under 1 ns

* summing node wiring
xcwp IFP GND cparasitic c=40f ; two mixer outputs and the VGA input
xcwn IFN GND cparasitic c=40f ; as IFP

.ends islquad
