# alblna

alblna is a 6 to 16 GHz low-noise amplifier IP on IHP SG13G2 for the receive front end of a wideband radio. Two common-emitter npn13G2 stages carry the gain. Stage 1 is inductively degenerated and has shunt feedback from its collector to its base, and a series interstage inductor with the coupling cap absorbs the capacitance between the stages and lifts the top of the band. The architecture calls for staggered peaking, with stage 1 peaking near 8 GHz and stage 2 near 14 GHz. That stagger is not built yet: in an ac run of the extracted core at commit e6bdb1e (design review, DR44), stage 1 is flat from 4 to 11 GHz, because Rd1 swamps Ld1, and the only peak is the interstage network's, near 16.5 GHz. A bias block turns a bench reference current into a current that rises with temperature, so gain and input match move less over the junction range. A matched pair of emitter-follower detectors, a transmission-gate test mux and a serial test controller let a production tester check the gain with one 10 GHz tone and DC readings on one analog pin.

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

The inductors Lb, Le, Ld1, Lm and Ld2 lie outside the core. Each is a lumped model with a Q of 12 at 10 GHz, from the kit's Rparasitic with aluminium's temperature coefficient and 7.5 fF per nH at each end. The RF pads carry 60 fF and the other pads 150 fF.

## Supply and ground leads, and assemblies

The IP assumes a bond wire or board feed of 1 nH and 0.5 ohm to vdd. Where each RF port's ground lands is the bench's assembly, a parameter of the subcircuit leads in benches/leads.spice that every RF bench places. The ground pads of rfin and rfout land on vss1 and vss2, the local grounds of stage 1 and stage 2, which are pins of the IP.

| Assembly | Ports | Die's ground | Rows judged there |
|---|---|---|---|
| common | between each signal pad and node 0 | one lead of 20 pH and 0.02 ohm | every row of the specification but the test mode |
| bumps (flip-chip on a board) | through a 20 pH signal bump to the board's ground | two bumps from vss1 for rfin, two from vss2 for rfout, four from vss, 20 pH and 5 mohm each | the project's rows s21_bumps, ripple_bumps, s11_bumps, stability_k_bumps and stability_delta_bumps, with every bump doubled to 40 pH |
| wafer (the tester's probe card) | between each signal pad and its own ground pads | the supply's ground needle on vss, 20 pH and 0.02 ohm | testmode and testmode_mismatch |

The common fixture is a pessimistic bound, not a package. The current leaving rfout returns through the same lead that sits between the source and Le, so a longer lead feeds the output back into the input. The largest common lead that keeps Rollett k above 1 at every corner, every crossing and both test-mode states is 20.8 pH (k 1.011 at fast_slow_hi with test mode on, and 0.991 at 21 pH), and at 20.8 pH S11 stays at -7.53 dB or below (sp bench of benches/crossings.toml, extracted core, commit bb715db, design notes). That figure holds for the non-RF pins as the sp bench has them: iref fed from a current source with 1 Mohm and no cable capacitance, atest loaded by the 10 Mohm, 2 pF meter alone, and the test pins tst_clk, tst_data and tst_load open. With those pins returned to the board's ground (the reference source with its cable capacitance, the meter, and the tester's 50 ohm drivers on the test pins, each reached through a bond wire), k at fast_slow_hi falls below 1 at 20.8 pH, and with the same parts placed on the pads it falls below 1 at 20 pH as well. fast_slow_hi is a crossing of benches/crossings.toml, not a corner of the specification, and these pin arrangements were run outside the project's benches, none of which covers them. Several down bonds in parallel give about 0.1 to 0.2 nH, so a bonded package needs its RF grounds taken as in the bumps or wafer assembly. With each port's ground at its own stage, k stays at 2.99 or more with every bump doubled to 40 pH.

## Drawn core

The core holds both gain stages with their reference transistors, the bias block and the detector pair, and is drawn by layout/core.py from the kit's PCells. It measures 389 by 367 um (0.143 mm2). Each stage has its own supply node (vdd1, vdd2) with about 4.7 pF of cap_cmim to its own ground (vss1, vss2) at the stage pair, so the load's RF current returns to the emitter's ground without leaving the stage's corner of the core. Each reference transistor's emitter returns to its own stage's ground by a strap of its own. The extraction sees capacitance only, so every RF-path bar of the core (the RF input and output lines, the emitter strips and leads, and the lines from vdd1, vdd2, vss1 and vss2 to the core's vdd and vss columns) is also placed as a lumped strap in the level above the core (circuits/alblna_analog.spice), with the sizes that layout/core.py measures and reports (build/layout/straps.txt). The kit's antenna deck finds nothing on the core (the antenna row of signoff/core.toml), and every DC wire meets the kit's current density at 105 C (table in the design notes). The picture below is drawn by scripts/layout_picture.py (`make layout-picture`) from the GDS of commit 8f1ceae, which the later commits leave as it is.

![core layout](doc/core_layout.png)

## Results

Every row of the specification is judged on the extracted core (parasitics "c") at every corner by `signoff run signoff/alblna.toml`, in the common assembly (both ports and the die on the 20 pH ground lead above), except the two test-mode rows, which are judged on-wafer, where the tester reads. The bump rows of the project are judged in the bumps assembly with every bump doubled to 40 pH. The figures below come from the clean-clone `.ci/run` at commit 930e162 on this machine (8 cores, empty HOME), which gave SIGNOFF PASS for both configurations. The later commits change the documents, the plot script's titles and the calibration script's clearing of its run folder, and no circuit, bench or row. The model's rows come from the model bench of the same run. The corners are tt (1.2 V, 27 C), slow_hot (ss with wcs passives and HBT, 1.08 V, 105 C), slow_cold (the same at -40 C) and fast_cold (ff with bcs, 1.32 V, -40 C). The datasheet (doc/datasheet.md) gives the same figures as min, typ and max with the off-core parts and the test-mode sequence.

| Row | Assembly | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| S21, least from 6 to 16 GHz (dB) | common | at least 12 | 16.57 | 13.84 | 15.95 | 18.93 |
| Gain ripple, 6.5 to 15.5 GHz (dB) | common | at most 3 | 1.35 | 1.55 | 1.82 | 1.18 |
| S11, 7 to 14 GHz (dB) | common | at most -7 | -8.19 | -7.62 | -7.60 | -9.11 |
| Noise figure, 7 to 15 GHz (dB) | common | at most 5 | 3.10 | 4.45 | 2.72 | 2.08 |
| Rollett k, 0.5 to 40 GHz, test mode off and on | common | above 1 | 1.99 | 2.17 | 1.89 | 1.46 |
| Rollett delta, 0.5 to 40 GHz, test mode off and on | common | below 1 | 0.78 | 0.76 | 0.79 | 0.80 |
| Bias loop overshoot at b1 (%) | none (bias block) | at most 20 | 0.00 | 0.00 | 0.00 | 0.00 |
| Test-mode estimate against S21 at 10 GHz (dB) | wafer | within 1.5 | 0.00 | 0.65 | 0.10 | 0.69 |
| Test-mode estimate, mismatch of the detector pair (dB) | wafer | within 1.5 | 0.28, worst of 10 samples at tt | | | |
| Supply power at 1.2 V, 27 C, test mode off (mW) | common | at most 18 | 16.47 | | | |
| Transient gain at 10 GHz, whole circuit, -30 dBm (dB) | common | at least 12 | 18.09 | 15.64 | 17.96 | 20.22 |
| Model S21 at 10 GHz against the transistors (dB) | common | within 1 | 0.13 | 0.00 | 0.13 | 0.20 |
| Model card S21 against a fresh fit, 6 to 16 GHz (dB) | common | within 0.1 | 0.00 | 0.00 | 0.00 | 0.00 |
| Model input P1dB at 10 GHz against the transistors (dB) | common | within 1 | 0.06 | 0.08 | 0.15 | 0.16 |
| Noise figure at 10 GHz, stretch (dB) | common | at most 3.5 | 2.57 | | | |
| Input P1dB at 10 GHz, from the model, stretch (dBm) | common | at least -20 | -20.91 | -19.93 | -22.90 | -21.84 |
| Controller bench, failed checks, Icarus | none | 0 | 0 | | | |
| Controller outputs unknown after reset, Icarus | none | 0 | 0 | | | |
| Controller setup and hold slack, slow and fast Liberty, 5% derate (ns) | none | at least 0 | 9.12 and 0.19 | | | |
| Controller routing and DRC violations | none | 0 | 0 | | | |
| S21, least from 6 to 16 GHz, project row (dB) | bumps, 40 pH | at least 12 | 16.55 | 14.10 | 16.58 | 18.77 |
| Gain ripple, 6.5 to 15.5 GHz, project row (dB) | bumps, 40 pH | at most 3 | 1.25 | 1.21 | 1.06 | 1.21 |
| S11, 7 to 14 GHz, project row (dB) | bumps, 40 pH | at most -7 | -9.80 | -8.80 | -9.15 | -11.35 |
| Rollett k, 0.5 to 40 GHz, test mode off and on, project row | bumps, 40 pH | above 1 | 3.99 | 5.17 | 3.68 | 3.03 |
| Rollett delta, 0.5 to 40 GHz, test mode off and on, project row | bumps, 40 pH | below 1 | 0.78 | 0.76 | 0.79 | 0.80 |
| Test mux gate on-resistance, worst channel, project row (ohm) | none (mux) | at most 5000 | 783 | 1418 | 3246 | 451 |
| Controller outputs off their rail under d_cosim, on transistors, project row | none | 0 | 0 | 0 | 0 | 0 |

Where k and delta have two test-mode states, the table gives the worse. The test-mode error at tt is near zero by construction, because the on-wafer calibration constant (15.4336 dB) is fixed there by `make calibrate` on the extracted core. The stretch row for P1dB is missed at tt, slow_cold and fast_cold and met at slow_hot. The transistors' own P1dB, which the model bench reads from its block runs, is -20.97 dBm at tt and -23.05 dBm at slow_cold (the model_p1db row's readings above put the model within 0.16 dB of it), so the model does not cause the miss: stage 2 compresses first. signoff/core.toml holds the drawn core to DRC, LVS, the kit's antenna deck (0 items) and the s21 row of the core alone with its off-core parts (13.89 dB at slow_hot), and it signs off with SIGNOFF PASS.

The whole `.ci/run` took 1320 s (22 minutes): 14 s for signoff/core.toml and 1247 s for signoff/alblna.toml (1013 s for the rows and 233 s for the faults). Each planted fault was caught by its row in that run:

| Fault | Slip | Caught by |
|---|---|---|
| ld2_value | Ld2 typed as 5.579 nH instead of 0.5579 nH in the off-core values | ripple, 4.32 dB at slow_cold |
| lm_value | Lm typed as 0.4315 nH instead of 0.6315 nH in the off-core values, seen by the model's block runs and the whole circuit alike | model_card, 2.51 dB at fast_cold |
| step_wrap | STEP wraps from channel 7 to channel 0 | controller bench, 262 failed checks |
| decouple_strap | the strap from a decoupling cap to the vdd spine drawn on the cap's bottom-plate metal, leaving its top plate open | LVS of signoff/core.toml |

The plots in doc/plots and the views behind the datasheet were drawn from this run's folders (`make views VIEWS_RUN=build/signoff/alblna` and `make plots`); the S-parameter and noise plots are in the common assembly, the test-mode plot on-wafer.

## Running

You need the tools that the machine provides: ngspice 45 with its XSPICE code models and vlnggen, Verilator, OpenVAF, Icarus Verilog, OpenROAD with Yosys and OpenROAD-flow-scripts ($FLOW_HOME, or /opt/orfs/flow), the IHP SG13G2 PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

To set up and run the whole-circuit benches at the typical corner:

    make setup main

To set up and pass the tests, as CI does:

    .ci/run

`.ci/run` builds build/venv with `make setup` and runs `make test`, which builds the controller, the behavioural model and the core's GDS, runs the tests with pytest, runs `signoff run` on signoff/core.toml and signoff/alblna.toml with the time of each, and prints signoff/pending. The klayout module is taken from $PYTHON_EXE.

Other targets are `make layout` (the core's GDS, build/layout/core.gds, and its strap report), `make bias-sweep` (the bias block from -40 to 105 C at the four corners), `make calibrate` (the test-mode calibration constant at tt on the extracted core, written to benches/testmode_calibration.spice), `make testmode-tolerance` (the test-mode estimate at reltol 1e-4 against 1e-5), `make crossings` (each block's shortest bench at the crossing corners of benches/crossings.toml), `make model` (the behavioural model compiled by OpenVAF into build/model), `make cards` (the model's cards copied from the last `signoff run`, or from a `signoff sim` output folder given as CARDS_RUN), `make linearity` (input P1dB and IIP3 of the fitted model from 6 to 16 GHz at the four corners), `make ctrl` (the controller's self-checking Icarus bench and reset test, which print failures and unknown_outputs) and `make flow` (the controller through the kit's stock OpenROAD flow into build/flow, about a minute on 2 cores, printing its worst slacks and routing violations).
`make views` runs the sp and noise benches on the extracted core at the four corners in the three assemblies (bumps at 20 pH), or reads the common assembly from a whole `signoff run` whose output folder you give as VIEWS_RUN and runs the other two. It writes the Touchstone file with test mode off (build/views/alblna_ASSEMBLY_CORNER.s2p), the noise figure against frequency (build/views/alblna_ASSEMBLY_CORNER_nf.csv) and a table of each assembly's figures (build/views/assemblies.md) for your own system simulation. `make calibrate` fixes the on-wafer test-mode constant and `make calibrate-board` the board-level one, both at tt, and `make testmode-assemblies` runs the testmode bench in both at every corner.
`make plots` draws the datasheet plots in doc/plots from those views, from spec/values.csv of a whole `signoff run` (VALUES=path) and from the model's power sweep at tt that the same run leaves (MODEL_SWEEP=path), names the run that you give as PLOTS_RUN in each plot's footnote, and fails if any of them is missing or no run is named.
`make search` retunes the off-core inductors on the extracted core (and can scale Rd1, Rd2 and Rf1 in a copy of the extracted netlist) with the search bench of signoff/alblna.toml, for a fixed count of rounds (SEARCH_ROUNDS), and prints the values ready for circuits/offcore_values.spice (design notes, off-core search).
Only `make layout` runs in CI as a target. The sign-off runs the scripts behind `make ctrl` and `make flow` as its ctrl and flow benches. The last results of the others are in doc/design_notes.md.

## Behavioural model

model/alblna.va is a Verilog-A model of the amplifier and its detectors for OpenVAF, for system simulation. Its parameters at each corner are in a card beside it (model/alblna_CORNER.spice, with one .model named alblna_CORNER), fitted by the model bench from block runs of the extracted core. To use it, you compile it with `make model`, include the card of your corner and place an N instance on the ports rfin, rfout, det_in and det_out:

    .include model/alblna_tt.spice
    Nlna rfin rfout det_in det_out alblna_tt
    .control
    pre_osdi build/model/alblna.osdi
    .endc

The model's own defaults are those of the tt card. The row model_card fails CI when a committed card no longer matches a fresh fit, so after a change to the circuit you run `make cards` after `signoff run` and commit the cards and model/alblna.va. The datasheet gives the model's agreement with the transistors.

## Ports

| Port | Direction | Level or value | Notes |
|---|---|---|---|
| rfin | input | 50 ohm, DC 0 V | AC coupled on chip |
| rfout | output | 50 ohm, DC 0 V | AC coupled on chip |
| iref | input | 100 uA sourced into the pin | sits near 0.8 V, 0.86 V at -40 C |
| vdd | supply | 1.08 to 1.32 V | RF path, mux and controller |
| vss | ground | 0 V | |
| vss1 | ground | 0 V | rfin's ground pads, stage 1's local ground, joined to vss on the die |
| vss2 | ground | 0 V | rfout's ground pads, stage 2's local ground, joined to vss on the die |
| atest | output | 0 to vdd | read by a buffered DC meter (10 Mohm, 2 pF) |
| tst_rst_n | input | CMOS | active-low reset, pulled down on chip by 100 kohm |
| tst_clk | input | CMOS, up to 50 MHz | serial clock |
| tst_data | input | CMOS | serial data, MSB first, sampled on the rising edge |
| tst_load | input | CMOS | while high, the next rising edge loads the shifted word |

The test word and the mux channels are those of the architecture (bit 7 TEST, bit 6 STEP, bits 5:4 reserved, bit 3 DET, bits 2:0 SEL; channels vss, det_in, det_out, vdd, s1, s2, b1 and dbias). A load edge leaves the shift register as it is, and STEP from channel 0 goes to channel 1, as from channel 7.

The core level has ports beyond the blocks' own, because the off-core inductors connect to it. Each off-core part lands on the core's ports as below. vdd1 and vdd2 join the supply, and vss1 and vss2 the ground, at the core's vdd and vss columns on its top edge, through the lines that the core draws.

| Part | From | To |
|---|---|---|
| Lb | rfin pad | in1 (left edge) |
| Le | emit1 | vss1 |
| Ld1 | vdd1 | out1 |
| Lm | out1 | in2 |
| Ld2 | vdd2 | out2 |
| stage 2's return | emit2 | vss2 |

rfin and rfout also reach the core for the detector taps. The returns of the two stages meet only at the core's vss columns and the IP's ground.

## Test mode

The tester applies a 10 GHz tone of -25 dBm at rfin with rfout on 50 ohm, and reads atest in this order: the input detector with the tone off and then on, the output detector with the tone on and then off, and dbias with the tone off and then on. dbias follows vdd, so its step is taken out of both detector rises. The gain estimate is 10 log10 of the ratio of the corrected rises plus one calibration constant, fixed at tt and the same for every part. The testmode bench averages each reading over 20 ns in a transient, in which the devices add no noise, so its figures exclude device noise. On a part, device noise at atest over a single 20 ns reading is comparable with the detectors' rises, so an estimate from single 20 ns readings can fall outside its 1.5 dB limit; the tester averages each reading over many readings, or a longer window, before it forms the estimate (datasheet, Test mode).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a block, and the levels core, alblna_analog and alblna |
| layout | the klayout.db scripts that draw the core from the kit's PCells |
| rtl | the test controller in SystemVerilog |
| benches | ngspice decks, one for each row of the specification, the model's block decks (benches/model) and the controller's Icarus benches (benches/ctrl) |
| model | the behavioural model in Verilog-A for OpenVAF, its card for each corner, its fit, its bench and the card installer |
| flow | the controller's design configuration and SDC for the kit's stock OpenROAD flow |
| measure | the measurement code that reads the benches' output, the search's scoring and the deck runner that the command benches share |
| scripts | the controller, flow, antenna and off-core search benches, and the calibration, tolerance, layout picture, linearity, view and datasheet plot scripts |
| signoff | the configurations, the locked limits and the pending list |
| tests | measurement tests, their cases and the planted faults |
| doc | the datasheet and its plots, design notes and the design review |

The measurement scripts use numpy, scipy and scikit-rf, the plots use matplotlib and Pillow, and pytest runs their tests. All are installed from PyPI by `make setup` or `.ci/run`.
