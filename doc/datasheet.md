# alblna datasheet

alblna is a 6 to 16 GHz low-noise amplifier IP on IHP SG13G2 for the receive front end of a wideband radio. It gives at least 12 dB of gain across the band at every corner from two common-emitter npn13G2 stages tuned to different frequencies (staggered peaking). Stage 1 is inductively degenerated and peaks near 8 GHz, stage 2 peaks near 14 GHz, and a series interstage inductor absorbs the capacitance between them. The bias comes from one bench reference current, turned into a current that rises with temperature, so that gain and input match move less over the junction range. A matched pair of emitter-follower detectors, a transmission-gate test mux and a serial test controller let a production tester check the gain with one 10 GHz tone and DC readings on one analog pin.

## Block diagram

```
            vdd                                vdd
             |                                  |
          Ld1 || Rd1                         Ld2 || Rd2
             |                                  |
rfin -pad-+--Lb--Cin--+--(Q1 b  c)--+--Lm--Cc--+--(Q2 b  c)--+--Cout--+-pad- rfout
          |           |      e      |          |      e      |        |
          |         Cbe1     Le     +-Rf1 Cf1--+     vss     |      Ctop
          |           |      |      (feedback on Q1)          |        |
          |          emit   vss                              |      Cbot
         Cci --> detector pair (det_in, det_out) <--------------------+
                      |
       iref --> bias (base1, base2, s1, s2, b1)
                      |
               test_mux (chan0 to chan7) --> atest
                      ^
     tst_* --> test controller --> det_en, chan0 to chan7
```

The drawn core holds both gain stages with their reference transistors, the bias block, the detector pair and the supply decoupling. Each stage has its own supply node and ground with its own decoupling at the stage pair, so its load current returns to its emitter's ground inside the core. The inductors, the pads, the test mux and the controller lie outside it.

## Ports and pins

| Pin | Direction | Level or value | Notes |
|---|---|---|---|
| rfin | input | 50 ohm, DC 0 V | AC coupled on chip |
| rfout | output | 50 ohm, DC 0 V | AC coupled on chip |
| iref | input | 100 uA sourced into the pin | sits near 0.8 V (0.86 V at -40 C), so the source needs 1.1 V of compliance |
| vdd | supply | 1.08 to 1.32 V | RF path, mux and controller |
| vss | ground | 0 V | |
| atest | output | 0 to vdd | for a buffered DC meter (10 Mohm, 2 pF) |
| tst_rst_n | input | CMOS | active-low reset, pulled down on chip by about 100 kohm |
| tst_clk | input | CMOS, up to 50 MHz | serial clock |
| tst_data | input | CMOS | serial data, MSB first, sampled on the rising edge |
| tst_load | input | CMOS | while high, the next rising edge loads the shifted word |

An open tst_rst_n is pulled low, so the part powers up in mission mode with the detectors off and atest on vss.

## Off-core parts

You place these parts around the core. Each inductor is assumed to have a Q of 12 at 10 GHz and 7.5 fF per nH at each end, and every figure below includes them.

| Part | Value | Connects |
|---|---|---|
| Lb | 0.56 nH | rfin pad to the core's input (in1, left edge) |
| Le | 0.08812 nH | stage 1 emitter (emit1) to stage 1's ground (vss1) |
| Ld1 | 4.302 nH | stage 1's supply (vdd1) to its collector (out1) |
| Lm | 0.6315 nH | out1 to stage 2 input (in2) |
| Ld2 | 0.5579 nH | stage 2's supply (vdd2) to its collector (out2) |
| Stage 2 return | short | stage 2 emitter (emit2) to stage 2's ground (vss2) |
| RF pads | 60 fF | rfin, rfout |
| Other pads | 150 fF | iref, atest and the test pins |

Every core port named here lies on the core's top edge but in1, beside the stage it serves. The core draws the lines from vdd1, vdd2, vss1 and vss2 to its own vdd and vss columns on the top edge, where the supply and ground bonds land. The values come from the off-core search on the extracted core at the four corners and the four crossings of transistors against passives (design notes, off-core search).

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 105 | C |
| Reference current into iref | | 100 | | uA |
| Supply lead (bond wire) | | 1 nH, 0.5 ohm | | |
| Ground lead (several down bonds) | | 20 pH, 0.02 ohm | | |
| Test clock | | | 50 | MHz |

The corners are tt (typical process, 1.2 V, 27 C), slow_hot (ss with wcs passives and HBT, 1.08 V, 105 C), slow_cold (the same at -40 C) and fast_cold (ff with bcs passives and HBT, 1.32 V, -40 C). A longer ground lead acts as common emitter inductance for both stages: with 30 pH the ripple at slow_cold rose by about 0.6 dB in a schematic run.

## Electrical characteristics

The figures below come from the extracted core (parasitics c) in the levels with the off-core parts and the leads above. The rows judged by the specification are from `signoff run signoff/alblna.toml` of commit f7f2942 (SIGNOFF PASS, build/signoff/alblna/spec/values.csv). S22, S12, the noise figure at 10 GHz and its mean are read from the Touchstone and noise views of `make views` at commit 14bc2be, which runs the same sp and noise benches. Min and max are taken over the four corners and over the frequency range given, and typ is tt. `.ci/run` in a clean clone at commit 3d8e249 gave the same figures for every row but the model's, whose fit has changed since.

| Parameter | Conditions | Min | Typ | Max | Unit | Specification |
|---|---|---|---|---|---|---|
| Gain, S21 | 6 to 16 GHz | 13.68 | 18.51 at 10 GHz | 21.26 | dB | at least 12 |
| Gain ripple, peak to peak | 6.5 to 15.5 GHz | 2.04 | 2.32 | 2.43 | dB | at most 3 |
| Input match, S11 | 7 to 14 GHz | | -8.39 | -7.87 | dB | at most -7 |
| Output match, S22 | 6 to 16 GHz | | -2.99 | -2.63 | dB | |
| Reverse isolation, S12 | 6 to 16 GHz | | | -30.56 | dB | |
| Noise figure, worst in range | 7 to 15 GHz | 2.18 | 3.20 | 4.54 | dB | at most 5 |
| Noise figure | 10 GHz | 1.79 | 2.65 | 3.80 | dB | at most 3.5 at tt (stretch) |
| Noise figure, mean | 6 to 16 GHz | 1.89 | 2.78 | 3.97 | dB | |
| Rollett k | 0.5 to 40 GHz, test mode off and on | 1.41 | 1.92 | | | above 1 |
| Rollett delta | 0.5 to 40 GHz, test mode off and on | | 0.80 | 0.82 | | below 1 |
| Transient gain, whole circuit with its controller | 10 GHz, -30 dBm | 15.93 | 18.37 | 20.52 | dB | at least 12 |
| Input P1dB, behavioural model | 10 GHz | -23.78 | -22.04 | -20.83 | dBm | at least -20 (stretch) |
| Supply power, test mode off | 1.2 V, 27 C | | 16.47 | | mW | at most 18 |
| Bias loop overshoot at b1 | small current step, each sign | | 0.00 | 0.00 | % | at most 20 |
| Test-mode estimate against S21 | 10 GHz, -25 dBm tone | | 0.00 | 0.98 | dB | within 1.5 |
| Test-mode estimate, mismatch of the detector pair | tt, 10 samples | | | 0.33 | dB | within 1.5 |

The input P1dB is from the model bench at commit 08c6f5b (`signoff sim signoff/alblna.toml model` at the four corners), which also reads the transistors' own P1dB from its block runs: -21.89 dBm at tt, -20.68 at slow_hot, -23.82 at slow_cold and -22.42 at fast_cold. The stretch row of -20 dBm is missed at every corner, and the stage 2 output, near -4 dBm at its 1 dB point, sets it. The test-mode error at tt is zero by construction, because the calibration constant is fixed there. The output match is poorest at the bottom of the band, where the high-pass output network of Cout and Ld2 reflects. A load that needs a better S22 below 8 GHz needs its own match.

## Test mode

The tester applies a 10 GHz tone of -25 dBm at rfin with rfout on 50 ohm and reads atest with a buffered DC meter. Each detector is read with the tone off and on, and the gain estimate is 10 log10 of the ratio of the two rises plus one calibration constant, 16.9162 dB, fixed at tt on the extracted core (benches/testmode_calibration.spice, written by `make calibrate`). The same constant serves every part. No per-part trim is used.

### Test word

The word is shifted in MSB first on rising edges of tst_clk while tst_load is low. While tst_load is high, the next rising edge moves the shifted word into the control register, and a load edge leaves the shift register as it is.

| Bit | Name | Meaning |
|---|---|---|
| 7 | TEST | 1 connects the selected channel to atest |
| 6 | STEP | 1 advances the channel by one and ignores SEL. Channel 7 and channel 0 step to channel 1 |
| 5:4 | GAIN | reserved, write 0 |
| 3 | DET | 1 enables the detector pair, while TEST is 1 |
| 2:0 | SEL | mux channel |

With TEST at 0 the mux is parked on channel 0 and the detectors are off. After reset, det_en is low and only channel 0 is selected.

### Channels

| Channel | Node | Reading |
|---|---|---|
| 0 | vss | idle |
| 1 | det_in | input detector |
| 2 | det_out | output detector |
| 3 | vdd | top of both sense resistors |
| 4 | s1 | stage 1 leg below its sense resistor, I1 = (V3 - V4) / Rs |
| 5 | s2 | stage 2 leg below its sense resistor, I2 = (V3 - V5) / Rs |
| 6 | b1 | base of the stage 1 reference transistor, a VBE at known current that also tracks the die temperature |
| 7 | dbias | detector bias node, at vdd with DET set |

### Timing

| Parameter | Value |
|---|---|
| tst_clk period | 20 ns or more |
| tst_data and tst_load setup to the rising edge | 10 ns, as timed by the flow |
| Outputs valid after the load edge | within half a period |
| Wait from a word or a tone change to a reading | 40 to 80 ns, each reading averaged over 20 ns, with the 10 Mohm, 2 pF meter |

### Tester sequence

| Step | Word | Tone | Reading |
|---|---|---|---|
| 1 | 1000_1001 (TEST, DET, channel 1) | off | input detector, off |
| 2 | | on | input detector, on |
| 3 | 1000_1010 (TEST, DET, channel 2) | on | output detector, on |
| 4 | | off | output detector, off |
| 5 | 1000_1111 (TEST, DET, channel 7) | off | dbias, off |
| 6 | | on | dbias, on |

The output detector is read on and then off, so the mux never steps from vdd to a detector, whose emitter resistor would take about 300 ns to pull the meter down. dbias follows vdd, so its step with the tone is taken out of both detector rises. The testmode bench runs this sequence with the controller as RTL, the tone gated on and off, and the meter on atest, and compares the estimate with S21 at 10 GHz. The waits hold for the meter above only. A meter with more capacitance needs longer waits, which were not simulated.

## Behavioural model

model/alblna.va is a Verilog-A model for OpenVAF (`make model` compiles it into build/model/alblna.osdi). Each stage is a transconductance with tanh compression into a resonant tank with its loss, with the input network, the interstage inductor and the output cap as the amplifier has them, and each detector is a square law into a first-order hold. Its ports are rfin, rfout, det_in and det_out, and the model drives the detector outputs itself, so they need no load.

The parameters of each corner are in a card beside the model (model/alblna_tt.spice, alblna_slow_hot.spice, alblna_slow_cold.spice and alblna_fast_cold.spice), each holding one .model named after its corner. The model's own defaults are those of the tt card. To use the model at a corner, you include its card, load the compiled model and place an N instance:

```
.include model/alblna_slow_hot.spice
Nlna rfin rfout det_in det_out alblna_slow_hot

.control
pre_osdi build/model/alblna.osdi
.endc
```

The cards are written by the model bench, which fits every parameter at each corner from block runs of the extracted core (the stages with their next stage as load, and the detectors at the test tone). The sign-off holds each committed card to the circuit: its S21 must lie within 0.1 dB of a fresh fit from 6 to 16 GHz (row model_card), so a card that no longer describes the amplifier fails CI. After a change to the circuit, `make cards` copies the new cards from the last sign-off run. The model is meant for system simulation and for records too long for transistor runs, such as `make linearity`.

The model bench compares the model's S21 at 10 GHz and its input P1dB with the whole transistor circuit at each corner (extracted core, commit 08c6f5b, `signoff sim signoff/alblna.toml model`).

| Corner | Model S21 (dB) | Transistors' S21 (dB) | Difference (dB) | Model P1dB (dBm) | Transistors' P1dB (dBm) | Difference (dB) |
|---|---|---|---|---|---|---|
| tt | 18.33 | 18.51 | 0.18 | -22.04 | -21.89 | 0.14 |
| slow_hot | 15.95 | 16.04 | 0.09 | -20.83 | -20.68 | 0.15 |
| slow_cold | 18.31 | 18.56 | 0.25 | -23.78 | -23.82 | 0.04 |
| fast_cold | 20.41 | 20.68 | 0.27 | -22.55 | -22.42 | 0.13 |

The specification allows 1 dB of difference in S21, and the project holds the P1dB within 1 dB too. Away from 10 GHz the model departs further, because each stage is fitted with one tank, one feedback element and a constant transconductance. Beyond its P1dB the model compresses harder than the transistors, whose gain falls more slowly with drive than a tanh's.

## Figure of merit

The reference paper on the 6 to 16 GHz flat-gain amplifier (A 6-16 GHz Broadband Low-Noise Amplifier Achieving Flat Gain, Table 1) rates its design by its peak power gain times its 3 dB bandwidth in GHz, over (F - 1) times its supply power in mW. `make plots` computes the same figure at tt from the views of the extracted core and the power row of the sign-off run above.

| Input | alblna, tt, extracted core | Reference paper, Table 1 |
|---|---|---|
| Peak gain | 18.94 dB | 20.4 dB |
| 3 dB bandwidth | 5.84 to 17.40 GHz, 11.56 GHz | not stated (about 11.1 GHz gives its figure) |
| Noise figure, mean | 2.78 dB, 6 to 16 GHz | 2.12 dB |
| Supply power | 16.47 mW at 1.2 V | 9.8 mW at 0.8 V |
| Process | IHP SG13G2, npn13G2 | 65 nm CMOS, two common-source stages, simulated |
| Figure of merit | 61.3 | 197.7 |

The paper's bandwidth is not in its table. About 11.1 GHz gives its 197.7 with its other entries, which is computed here, not quoted. alblna reaches a third of the paper's figure, mostly because its two 6 mA stages at 1.2 V take 1.7 times the power, and its mean noise figure of 2.78 dB makes F - 1 1.4 times larger. It holds its 12 dB over four process, supply and temperature corners on the extracted core, while the paper states typical figures.

## Plots

The plots are drawn by scripts/datasheet_plots.py (`make plots`) from the views of `make views` at commit 14bc2be, the values of the sign-off run above and the model's power sweep at tt. Each plot names its source in its footnote.

![S-parameters at the four corners](plots/sparams.png)

![Noise figure at the four corners](plots/noise_figure.png)

![Test-mode error at each corner and over the mismatch samples](plots/testmode_error.png)

![Gain against input power at 10 GHz, from the model](plots/model_gain.png)

## Core layout

The core measures 389 by 367 um (0.143 mm2). It is drawn by layout/core.py from the kit's PCells and passes the kit's DRC, LVS and antenna deck in signoff/core.toml. The signal path runs from the rfin side on the left to the rfout side on the right, each reference transistor sits beside its stage, and the detector pair is mirrored about the core's centre line.

![core layout](core_layout.png)
