* Off-core passives

* model an inductor
* Rparasitic sets Q = 12 at 10 GHz and carries aluminium's tc1. The winding
* capacitance is split to the ground ring at both ends, 7.5 fF per nH.
.subckt inductor_q12 a b vss henry=1n
.param rloss={2*3.141592653589793*10e9*henry/12} cend={7.5e-15*henry/1e-9}
L1 a mid {henry}
Xloss mid b Rparasitic r={rloss}
Xca a vss cparasitic c={cend}
Xcb b vss cparasitic c={cend}
.ends inductor_q12

* load a bond pad
.subckt pad node vss c=60f
Xpad node vss cparasitic c={c}
.ends pad

* model a straight metal strap
* Partial self-inductance of a straight bar of rectangular section, with the
* metal's own sheet resistance. Rparasitic carries aluminium's tc1. A bar that
* collects its current evenly along its length, such as an emitter strip, stores
* a third of the energy of one fed at its far end, so it takes share=1/3.
.subckt strap a b length=10u width=2u thick=3u sheet=0.011 share=1
.param lstrap={share*2e-7*length*(ln(2*length/(width+thick)) + 0.5 + 0.2235*(width+thick)/length)}
.param rstrap={share*sheet*length/width}
L1 a mid {lstrap}
Xloss mid b Rparasitic r={rstrap}
.ends strap

* model a package lead
.subckt lead a b henry=1n ohms=0.5
L1 a mid {henry}
Xloss mid b Rparasitic r={ohms}
.ends lead
