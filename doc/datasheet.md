# alblna datasheet

alblna is a 6 to 16 GHz low-noise amplifier IP on IHP SG13G2 for the receive front end of a wideband radio. It gives at least 12 dB of gain across the band at every corner from two common-emitter npn13G2 stages. Stage 1 is inductively degenerated with shunt feedback, and a series interstage inductor absorbs the capacitance between the stages and lifts the top of the band. The staggered peaking of the architecture (stage 1 near 8 GHz, stage 2 near 14 GHz) is not built yet: stage 1 is flat from 4 to 11 GHz, and the only peak is the interstage network's, near 16.5 GHz (ac run of the extracted core at commit e6bdb1e, design review, DR44). The bias comes from one bench reference current, turned into a current that rises with temperature, so that gain and input match move less over the junction range. A matched pair of emitter-follower detectors, a transmission-gate test mux and a serial test controller let a production tester check the gain with one 10 GHz tone and DC readings on one analog pin.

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
| vss1 | ground | 0 V | rfin's ground pads, stage 1's local ground, joined to vss on the die |
| vss2 | ground | 0 V | rfout's ground pads, stage 2's local ground, joined to vss on the die |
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
| Common ground lead, where the rows of the specification are judged | | 20 pH, 0.02 ohm | 20.8 pH for k above 1, with iref, atest and the test pins as in Assemblies | |
| Flip-chip bump (12 in all, 3 at each RF port) | | 20 pH, 5 mohm | 40 pH, met by the project's rows | |
| Test clock | | | 50 | MHz |

The corners are tt (typical process, 1.2 V, 27 C), slow_hot (ss with wcs passives and HBT, 1.08 V, 105 C), slow_cold (the same at -40 C) and fast_cold (ff with bcs passives and HBT, 1.32 V, -40 C).

## Assemblies

The figures of an RF amplifier depend on where each port's ground lands. rfin's ground pads land on vss1 and rfout's on vss2. In the common fixture both ports and the die share one 20 pH lead, a pessimistic bound in which the rows of the specification are judged; the largest common lead that keeps k above 1 at every corner, every crossing and both test-mode states is 20.8 pH (fast_slow_hi, test mode on). That figure holds for the non-RF pins as the sp bench has them: iref fed from a current source with 1 Mohm and no cable capacitance, atest loaded by the 10 Mohm, 2 pF meter alone, and the test pins tst_clk, tst_data and tst_load open. With those pins returned to the board's ground (the reference source with its cable capacitance, the meter, and the tester's 50 ohm drivers on the test pins, each reached through a bond wire), k at fast_slow_hi falls below 1 at 20.8 pH, and with the same parts placed on the pads it falls below 1 at 20 pH as well. fast_slow_hi is a crossing of benches/crossings.toml, not a corner of the specification, and these pin arrangements were run outside the project's benches, none of which covers them. In the bumps assembly (flip-chip on a board) each RF port has a signal bump and two ground bumps from its stage's local ground, and vss has four, 20 pH each. In the wafer assembly each port sits between its signal pad and its own ground pads, as on the tester's probe card.

The table below is build/views/assemblies.md, written by `make views` from the extracted core on the netlists of commit 930e162, test mode off, bumps at 20 pH. S21, S22 and S12 are taken from 6 to 16 GHz, S11 from 7 to 14 GHz, the noise figure from 7 to 15 GHz and k from 0.5 to 40 GHz.

| Assembly | Corner | S21 min (dB) | S21 max (dB) | S11 max (dB) | S22 max (dB) | S12 max (dB) | NF max (dB) | k min |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| common | tt | 16.57 | 18.29 | -8.19 | -3.64 | -31.03 | 3.10 | 1.994 |
| common | slow_hot | 13.84 | 15.80 | -7.62 | -3.99 | -31.15 | 4.45 | 2.289 |
| common | slow_cold | 15.95 | 18.20 | -7.60 | -3.65 | -30.97 | 2.72 | 1.891 |
| common | fast_cold | 18.93 | 20.44 | -9.11 | -3.26 | -31.14 | 2.08 | 1.466 |
| bumps | tt | 16.51 | 18.08 | -9.85 | -4.12 | -40.43 | 3.10 | 3.971 |
| bumps | slow_hot | 14.07 | 15.61 | -8.82 | -4.39 | -40.06 | 4.46 | 5.157 |
| bumps | slow_cold | 16.54 | 17.91 | -9.24 | -4.13 | -39.35 | 2.73 | 3.513 |
| bumps | fast_cold | 18.73 | 20.24 | -11.44 | -3.85 | -41.03 | 2.08 | 2.749 |
| wafer | tt | 16.50 | 18.10 | -9.86 | -4.21 | -41.70 | 3.08 | 3.710 |
| wafer | slow_hot | 14.06 | 15.62 | -8.81 | -4.47 | -40.71 | 4.43 | 4.982 |
| wafer | slow_cold | 16.53 | 17.92 | -9.28 | -4.23 | -39.94 | 2.70 | 3.180 |
| wafer | fast_cold | 18.72 | 20.27 | -11.49 | -3.95 | -43.11 | 2.06 | 2.427 |

The test-mode constant depends on the fixture. On-wafer, where the production test reads atest, it is 15.434 dB; a board-level test with the part flip-chipped uses 15.522 dB (both fixed at tt by make calibrate and make calibrate-board, extracted core, commit bb715db). The estimate then holds within 0.69 dB on-wafer and 0.73 dB on the board at the four corners (make testmode-assemblies, design notes).

## Electrical characteristics

The figures below come from the extracted core (parasitics c) in the levels with the off-core parts and the leads above. Every row but the two test-mode rows is in the common assembly (both ports and the die on the 20 pH ground lead); the test-mode rows are on-wafer (each port between its signal pad and its own ground pads, the meter on the die's ground), with the on-wafer constant of 15.4336 dB. Every figure is from the clean-clone `.ci/run` at commit 930e162 (SIGNOFF PASS): the rows judged by the specification from its spec/values.csv, and S22, S12, the noise figure at 10 GHz and its mean from the Touchstone and noise views that `make views VIEWS_RUN=build/signoff/alblna` read from the sp and noise runs of the same run. The later commits change no circuit, bench or row. Min and max are taken over the four corners and over the frequency range given, and typ is tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Specification |
|---|---|---|---|---|---|---|
| Gain, S21 | 6 to 16 GHz | 13.84 | 18.22 at 10 GHz | 20.44 | dB | at least 12 |
| Gain ripple, peak to peak | 6.5 to 15.5 GHz | 1.18 | 1.35 | 1.82 | dB | at most 3 |
| Input match, S11 | 7 to 14 GHz | | -8.19 | -7.60 | dB | at most -7 |
| Output match, S22 | 6 to 16 GHz | | -3.64 | -3.26 | dB | |
| Reverse isolation, S12 | 6 to 16 GHz | | | -30.97 | dB | |
| Noise figure, worst in range | 7 to 15 GHz | 2.08 | 3.10 | 4.45 | dB | at most 5 |
| Noise figure | 10 GHz | 1.73 | 2.57 | 3.72 | dB | at most 3.5 at tt (stretch) |
| Noise figure, mean | 6 to 16 GHz | 1.82 | 2.70 | 3.89 | dB | |
| Rollett k | 0.5 to 40 GHz, test mode off and on | 1.46 | 1.99 | | | above 1 |
| Rollett delta | 0.5 to 40 GHz, test mode off and on | | 0.78 | 0.80 | | below 1 |
| Transient gain, whole circuit with its controller | 10 GHz, -30 dBm | 15.64 | 18.09 | 20.22 | dB | at least 12 |
| Input P1dB, behavioural model | 10 GHz | -22.90 | -20.91 | -19.93 | dBm | at least -20 (stretch) |
| Supply power, test mode off | 1.2 V, 27 C | | 16.47 | | mW | at most 18 |
| Bias loop overshoot at b1 | small current step, each sign | | 0.00 | 0.00 | % | at most 20 |
| Test-mode estimate against S21, on-wafer | 10 GHz, -25 dBm tone | | 0.00 | 0.69 | dB | within 1.5 |
| Test-mode estimate, mismatch of the detector pair, on-wafer | tt, 10 samples | | | 0.28 | dB | within 1.5 |

The input P1dB is from the model bench of the same run, which also reads the transistors' own P1dB from its block runs: -20.97 dBm at tt, -20.01 at slow_hot, -23.05 at slow_cold and -21.68 at fast_cold. The stretch row of -20 dBm is missed at tt, slow_cold and fast_cold, and stage 2, which compresses first, sets it. The test-mode error at tt is near zero by construction, because the on-wafer constant is fixed there. The test-mode figures come from the testmode bench, a transient without device noise, and exclude it (Test mode, Tester sequence). The output match is poorest at the bottom of the band, where the high-pass output network of Cout and Ld2 reflects. A load that needs a better S22 below 8 GHz needs its own match.

## Test mode

The tester applies a 10 GHz tone of -25 dBm at rfin with rfout on 50 ohm and reads atest with a buffered DC meter. Each detector is read with the tone off and on, and the gain estimate is 10 log10 of the ratio of the two rises plus one calibration constant, 15.4336 dB on-wafer, fixed at tt on the extracted core (benches/testmode_calibration.spice, written by `make calibrate`). A board-level test uses its own, 15.5221 dB (`make calibrate-board`). The same constant serves every part. No per-part trim is used.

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
| Wait from a word or a tone change to a reading | 40 to 80 ns, with the 10 Mohm, 2 pF meter. 20 ns is the averaging window of each reading in the testmode bench, a transient in which the devices add no noise, so the bench's figures exclude device noise. On a part the tester averages each reading over many readings, or a longer window, before forming the estimate |

### Tester sequence

| Step | Word | Tone | Reading |
|---|---|---|---|
| 1 | 1000_1001 (TEST, DET, channel 1) | off | input detector, off |
| 2 | | on | input detector, on |
| 3 | 1000_1010 (TEST, DET, channel 2) | on | output detector, on |
| 4 | | off | output detector, off |
| 5 | 1000_1111 (TEST, DET, channel 7) | off | dbias, off |
| 6 | | on | dbias, on |

The output detector is read on and then off, so the mux never steps from vdd to a detector, whose emitter resistor would take about 300 ns to pull the meter down. dbias follows vdd, so its step with the tone is taken out of both detector rises. The testmode bench runs this sequence with the controller as RTL, the tone gated on and off, and the meter on atest, and compares the estimate with S21 at 10 GHz. The waits hold for the meter above only. A meter with more capacitance needs longer waits, which were not simulated. The testmode bench is noiseless. On a part, device noise at atest over a single 20 ns reading is comparable with the detectors' rises, so an estimate formed from single 20 ns readings can fall outside its 1.5 dB limit. The tester therefore averages each reading over many readings, or over a longer window, as a DC meter does, before it forms the estimate. No bench of the project estimates the readings' noise.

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

The model bench compares the model's S21 at 10 GHz and its input P1dB with the whole transistor circuit at each corner (extracted core, common assembly, the model bench of the clean-clone `.ci/run` at commit 930e162).

| Corner | Model S21 (dB) | Transistors' S21 (dB) | Difference (dB) | Model P1dB (dBm) | Transistors' P1dB (dBm) | Difference (dB) |
|---|---|---|---|---|---|---|
| tt | 18.09 | 18.22 | 0.13 | -20.91 | -20.97 | 0.06 |
| slow_hot | 15.75 | 15.75 | 0.00 | -19.93 | -20.01 | 0.08 |
| slow_cold | 18.05 | 18.18 | 0.13 | -22.90 | -23.05 | 0.15 |
| fast_cold | 20.16 | 20.36 | 0.20 | -21.84 | -21.68 | 0.16 |

The specification allows 1 dB of difference in S21, and the project holds the P1dB within 1 dB too. Away from 10 GHz the model departs further, because each stage is fitted with one tank, one feedback element and a constant transconductance. Beyond its P1dB the model compresses harder than the transistors, whose gain falls more slowly with drive than a tanh's.

## Figure of merit

The reference paper on the 6 to 16 GHz flat-gain amplifier (A 6-16 GHz Broadband Low-Noise Amplifier Achieving Flat Gain, Table 1) rates its design by its peak power gain times its 3 dB bandwidth in GHz, over (F - 1) times its supply power in mW. `make plots` computes the same figure at tt from the views of the extracted core and the power row of the sign-off run above.

| Input | alblna, tt, extracted core | Reference paper, Table 1 |
|---|---|---|
| Peak gain | 18.29 dB | 20.4 dB |
| 3 dB bandwidth | 4.66 to 17.38 GHz, 12.71 GHz | not stated (about 11.1 GHz gives its figure) |
| Noise figure, mean | 2.70 dB, 6 to 16 GHz | 2.12 dB |
| Supply power | 16.47 mW at 1.2 V | 9.8 mW at 0.8 V |
| Process | IHP SG13G2, npn13G2 | 65 nm CMOS, two common-source stages, simulated |
| Figure of merit | 60.3 | 197.7 |

The paper's bandwidth is not in its table. About 11.1 GHz gives its 197.7 with its other entries, which is computed here, not quoted. alblna reaches a third of the paper's figure, mostly because its two 6 mA stages at 1.2 V take 1.7 times the power, and its mean noise figure of 2.70 dB makes F - 1 1.4 times larger. It holds its 12 dB over four process, supply and temperature corners on the extracted core, while the paper states typical figures.

## Plots

The plots are drawn by scripts/datasheet_plots.py (`make plots`) from the views, the values and the model's power sweep at tt of the clean-clone run at commit 930e162 above. Each plot names its source and that run in its footnote, and its assembly in its title: the S-parameters and the noise figure in the common assembly, the test-mode error on-wafer, and the model fitted to block runs in the common assembly.

![S-parameters at the four corners](plots/sparams.png)

![Noise figure at the four corners](plots/noise_figure.png)

![Test-mode error at each corner and over the mismatch samples](plots/testmode_error.png)

![Gain against input power at 10 GHz, from the model](plots/model_gain.png)

## Core layout

The core measures 389 by 367 um (0.143 mm2). It is drawn by layout/core.py from the kit's PCells and passes the kit's DRC, LVS and antenna deck in signoff/core.toml. The signal path runs from the rfin side on the left to the rfout side on the right, each reference transistor sits beside its stage, and the detector pair is mirrored about the core's centre line.

![core layout](core_layout.png)
