* Stage 1, degenerated common emitter

.subckt stage1 in base out emit vdd vss

* block the input DC
XCin base in cap_cmim w=36.5u l=36.5u $ 2 pF, a few ohm against the 50 ohm input at 6 GHz, its bottom plate on the input side

* amplify with Q1, 24 emitter units
XQ1a out base emit vss npn13G2 Nx=8 $ 6 mA over 24 units, 0.25 mA each for low noise at an fT near 180 GHz
XQ1b out base emit vss npn13G2 Nx=8
XQ1c out base emit vss npn13G2 Nx=8

* lower the input Q
XCbe1 base emit cap_cmim w=10.15u l=10.15u $ 155 fF, lowers the input Q and keeps the test-tone swing near 0.4 VT, as more would cost noise at 15 GHz

* feed back from collector to base
XRf1 out feedback vss rppd w=1u l=3.14u $ 890 ohm, positive base conductance below the band, flattens the low peak
XCf1 base feedback cap_cmim w=47.3u l=47.3u $ 3.4 pF, keeps the feedback resistive down to 0.5 GHz, its bottom plate away from the base

* damp the load
XRd1 vdd out vss rppd w=10u l=1u $ 33 ohm across Ld1, widens the low peak

.ends stage1
