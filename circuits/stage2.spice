* Stage 2, common emitter

.subckt stage2 in base out emit rfo vdd vss

* block the interstage DC
XCc base in cap_cmim w=11.2u l=11.2u $ 188 fF, series-resonates Lm near the top of the band, its bottom plate on the interstage side

* amplify with Q2, 24 emitter units
XQ2a out base emit vss npn13G2 Nx=8 $ 6 mA over 24 units, the same density as its reference leg
XQ2b out base emit vss npn13G2 Nx=8
XQ2c out base emit vss npn13G2 Nx=8

* damp the load
XRd2 vdd out vss rppd w=3.49u l=0.8u $ 80 ohm across Ld2, sets the high peak's width

* block the output DC
XCout out rfo cap_cmim w=45.3u l=45.3u $ 3.1 pF, with Ld2 forms the high-pass output match
.ends stage2
