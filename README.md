# alblna

alblna is a 6 to 16 GHz low-noise amplifier IP on IHP SG13G2 for the receive front end of a wideband radio. Two common-emitter npn13G2 stages are tuned to different frequencies (staggered peaking): stage 1 is inductively degenerated and peaks near 8 GHz, stage 2 peaks near 14 GHz, and a series interstage inductor absorbs the capacitance between them. A bias block turns a bench reference current into a current that rises with temperature, so gain and input match move less over the junction range. A matched pair of emitter-follower detectors, a transmission-gate test mux and a serial test controller let a production tester check the gain with one 10 GHz tone and DC readings on one analog pin.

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

## Supply and ground leads

The IP assumes a bond wire of 1 nH and 0.5 ohm to vdd and a ground lead of 20 pH and 0.02 ohm to vss, such as several down bonds in parallel. Every RF bench feeds the IP through these leads (benches/leads.spice), so the on-chip decoupling and the shared ground return are exercised. A longer ground lead acts as common emitter inductance for both stages: with 30 pH the ripple at slow_cold rose by about 0.6 dB in a schematic run of an earlier revision, before the core was drawn (design notes).

## Drawn core

The core holds both gain stages with their reference transistors, the bias block and the detector pair, and is drawn by layout/core.py from the kit's PCells. It measures 389 by 367 um (0.143 mm2). Each stage has its own supply node (vdd1, vdd2) with about 4.7 pF of cap_cmim to its own ground (vss1, vss2) at the stage pair, so the load's RF current returns to the emitter's ground without leaving the stage's corner of the core. Each reference transistor's emitter returns to its own stage's ground by a strap of its own. The extraction sees capacitance only, so every RF-path bar of the core (the RF input and output lines, the emitter strips and leads, and the lines from vdd1, vdd2, vss1 and vss2 to the core's vdd and vss columns) is also placed as a lumped strap in the level above the core (circuits/alblna_analog.spice), with the sizes that layout/core.py measures and reports (build/layout/straps.txt). The kit's antenna deck finds nothing on the core (the antenna row of signoff/core.toml), and every DC wire meets the kit's current density at 105 C (table in the design notes). The picture below is drawn by scripts/layout_picture.py (`make layout-picture`) from the GDS of commit 8f1ceae, which the later commits leave as it is.

![core layout](doc/core_layout.png)

## Results

Every binding row is judged on the extracted core (parasitics "c") at every corner by `signoff run signoff/alblna.toml`, which CI repeats. The figures below come from that run at commit f7f2942 on this machine (SIGNOFF PASS, 8 cores), and the model's rows from `signoff sim signoff/alblna.toml model` at the four corners at commit 08c6f5b, after the model's fit changed. The corners are tt (1.2 V, 27 C), slow_hot (ss with wcs passives and HBT, 1.08 V, 105 C), slow_cold (the same at -40 C) and fast_cold (ff with bcs, 1.32 V, -40 C). The datasheet (doc/datasheet.md) gives the same figures as min, typ and max with the off-core parts and the test-mode sequence.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| S21, least from 6 to 16 GHz (dB) | at least 12 | 16.12 | 13.68 | 16.26 | 18.33 |
| Gain ripple, 6.5 to 15.5 GHz (dB) | at most 3 | 2.32 | 2.15 | 2.04 | 2.43 |
| S11, 7 to 14 GHz (dB) | at most -7 | -8.39 | -7.87 | -7.87 | -9.17 |
| Noise figure, 7 to 15 GHz (dB) | at most 5 | 3.20 | 4.54 | 2.79 | 2.18 |
| Rollett k, 0.5 to 40 GHz, test mode off and on | above 1 | 1.92 | 2.34 | 2.00 | 1.41 |
| Rollett delta, 0.5 to 40 GHz, test mode off and on | below 1 | 0.80 | 0.78 | 0.81 | 0.82 |
| Bias loop overshoot at b1 (%) | at most 20 | 0.00 | 0.00 | 0.00 | 0.00 |
| Test-mode estimate against S21 at 10 GHz (dB) | within 1.5 | 0.00 | 0.98 | 0.01 | 0.98 |
| Test-mode estimate, mismatch of the detector pair (dB) | within 1.5 | 0.33, worst of 10 samples at tt | | | |
| Supply power at 1.2 V, 27 C, test mode off (mW) | at most 18 | 16.47 | | | |
| Transient gain at 10 GHz, whole circuit, -30 dBm (dB) | at least 12 | 18.37 | 15.93 | 18.30 | 20.52 |
| Model S21 at 10 GHz against the transistors (dB) | within 1 | 0.18 | 0.09 | 0.25 | 0.27 |
| Model card S21 against a fresh fit, 6 to 16 GHz (dB) | within 0.1 | 0.00 | 0.00 | 0.00 | 0.00 |
| Model input P1dB at 10 GHz against the transistors (dB) | within 1 | 0.14 | 0.15 | 0.04 | 0.13 |
| Noise figure at 10 GHz, stretch (dB) | at most 3.5 | 2.65 | | | |
| Input P1dB at 10 GHz, from the model, stretch (dBm) | at least -20 | -22.04 | -20.83 | -23.78 | -22.55 |
| Controller bench, failed checks, Icarus | 0 | 0 | | | |
| Controller outputs unknown after reset, Icarus | 0 | 0 | | | |
| Controller setup and hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 9.12 and 0.19 | | | |
| Controller routing and DRC violations | 0 | 0 | | | |

The test-mode error at tt is zero by construction, because the calibration constant (16.92 dB) is fixed there by `make calibrate` on the extracted core. The stretch row for P1dB is missed at every corner. The transistors' own P1dB, which the model bench reads from its block runs, is -21.9 dBm at tt, so the model does not cause the miss: stage 2 compresses first, near -4 dBm at its output. signoff/core.toml holds the drawn core to DRC, LVS and the s21 row of the core alone with its off-core parts, and it signs off with SIGNOFF PASS. `.ci/run` in a clean clone with an empty HOME at commit 3d8e249 gave every figure above again but the model's rows, whose fit has changed since, SIGNOFF PASS for both configurations, and took 24 minutes 56 seconds on 8 cores: 16 s for signoff/core.toml and 1432 s for signoff/alblna.toml (1151 s for the rows and 280 s for the faults). The four planted faults (Ld2 and Lm values in the off-core parts and the level, a STEP that wraps to channel 0, and a cut vdd strap in the layout) were each caught by their rows in that run. The Lm fault has since become a slip in the off-core values, aimed at model_card, and was caught at tt in a copy of commit 08c6f5b (design notes).

## Running

You need the tools that the machine provides: ngspice 45 with its XSPICE code models and vlnggen, Verilator, OpenVAF, Icarus Verilog, OpenROAD with Yosys and OpenROAD-flow-scripts ($FLOW_HOME, or /opt/orfs/flow), the IHP SG13G2 PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

To set up and run the whole-circuit benches at the typical corner:

    make setup main

To set up and pass the tests, as CI does:

    .ci/run

`.ci/run` builds build/venv with `make setup` and runs `make test`, which builds the controller, the behavioural model and the core's GDS, runs the tests with pytest, runs `signoff run` on signoff/core.toml and signoff/alblna.toml with the time of each, and prints signoff/pending. The klayout module is taken from $PYTHON_EXE.

Other targets are `make layout` (the core's GDS, build/layout/core.gds, and its strap report), `make bias-sweep` (the bias block from -40 to 105 C at the four corners), `make calibrate` (the test-mode calibration constant at tt on the extracted core, written to benches/testmode_calibration.spice), `make testmode-tolerance` (the test-mode estimate at reltol 1e-4 against 1e-5), `make crossings` (each block's shortest bench at the crossing corners of benches/crossings.toml), `make model` (the behavioural model compiled by OpenVAF into build/model), `make cards` (the model's cards copied from the last `signoff run`, or from a `signoff sim` output folder given as CARDS_RUN), `make linearity` (input P1dB and IIP3 of the fitted model from 6 to 16 GHz at the four corners), `make ctrl` (the controller's self-checking Icarus bench and reset test, which print failures and unknown_outputs) and `make flow` (the controller through the kit's stock OpenROAD flow into build/flow, about a minute on 2 cores, printing its worst slacks and routing violations).
`make views` runs the sp and noise benches on the extracted core at the four corners, and writes the Touchstone file with test mode off (build/views/alblna_CORNER.s2p) and the noise figure against frequency (build/views/alblna_CORNER_nf.csv) of each corner for your own system simulation.
`make plots` draws the datasheet plots in doc/plots from those views, from spec/values.csv of a whole `signoff run` (VALUES=path) and from the model's power sweep at tt that the same run leaves (MODEL_SWEEP=path), and fails if any of them is missing.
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

The tester applies a 10 GHz tone of -25 dBm at rfin with rfout on 50 ohm, and reads atest in this order: the input detector with the tone off and then on, the output detector with the tone on and then off, and dbias with the tone off and then on. dbias follows vdd, so its step is taken out of both detector rises. The gain estimate is 10 log10 of the ratio of the corrected rises plus one calibration constant, fixed at tt and the same for every part.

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
