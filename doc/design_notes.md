# Design notes

Each entry is a design failure met while building alblna, with its cause and its fix. Figures are from the schematic unless stated, and name the bench and corner that gave them. An entry describes the design as it stood when the failure was met, so where it names no commit its figures are from that earlier revision, not from the design as it is now. The records at the end name the commit of each run.

## Stage 1 base fed from a noisy reference collector
A first input sweep with an ideal reference current and Rb taken straight from the reference collector gave a noise figure of 4.1 dB at 10 GHz (typical corner). A per-device noise summary put the reference transistor on top, above Q1 itself. The reference collector has a high impedance at RF, so its whole shot noise of 250 uA flows through Rb into the base of Q1, about 30 times the base shot noise of Q1.
Fix: the series base resistor is split around a 20 pF cap_cmim to vss, which shunts the leg's noise. The same case with the split gave 3.2 dB. In the bias block as built the split is 0.7 kohm ahead of the cap and 1.9 kohm after it, so the resistor at the base stays large.

## Plan's 450 fF input cap spends the noise margin at slow_hot
With about 450 fF at the base of Q1 (350 fF of Cbe1), the optimised network reached 4.9 dB of noise figure at 15 GHz at slow_hot against the 5 dB limit. The collector noise of Q1, referred to the input, grows as (omega Ctotal)^2 / gm, and was half of the total at 15 GHz.
Fix: Cbe1 is 155 fF, so about 250 fF sits at the base, and the shunt feedback Rf1 carries more of the input match. The sp bench gives S11 of -9.5 dB or better from 7 to 14 GHz at every corner, and the base-emitter swing of the -25 dBm tone is 8.4 to 9.5 mV (0.42 VT at -40 C) in an AC run of the input network. The noise bench gives 4.2 dB at slow_hot.

## Stage current with Rb taken from the reference base
A first bias wiring took Rb from the reference base instead of its collector. Stage 1 then ran at 3.57 mA at tt (bias_sweep), because the base-current compensation only works when both Rb and the chain hang from the collector, so that their drops are equal.
Fix: Rb runs from the reference collector, as finding DR13 of the design review gives it.

## Mirror ratio at slow_hot
With the compensation chain at 24 units of Rb, the stage current sat 7.6% below 24 times the leg current at slow_hot (bias_sweep). The model's beta there is about 280, and 25 / beta gives the 8% seen.
Fix: each chain has 25 units, one more than the emitter count. The ratio is then 0.94 at slow_hot, 1.00 at tt and 1.07 at fast_cold.

## Reference loop phase margin
The loop from the reference collector through the 65 kohm chain to its base had 26 degrees of phase margin at fast_cold (loop-gain run of the bias block).
Fix: a 0.15 pF lead cap_cmim across each chain. Its step response to a 5% step of iref now settles without overshoot at tt, slow_cold and fast_cold.

## Bias start-up drew 40 mA for 100 ns
The function bench first read 21.3 dB against 18.4 dB of S21 at tt. Its window sat at 230 ns, while the bias was still settling. A start-up transient of the bias block with the stage transistors showed stage 1 at 42 mA for about 100 ns. The stage base charged through 2.6 kohm, while the reference base charged through the 65 kohm chain into 1.35 pF, so the stage took the leg's excess current as base current. The wide 1 um PMOS mirror also took over 200 ns to slew its gate on 25 uA.
Fix: the filter cap of the first entry delays the stage base (0.7 kohm and 20 pF), the reference base cap is 0.1 pF, and the PMOS mirror uses 0.5 um devices at the same W/L. The peak stage current at power-up is now within 2% of its final value at tt, slow_cold and fast_cold, and the bias settles within 400 ns at slow_cold. The transient benches start their tone at 450 ns.

## Transient gain read low from sparse steps
ngspice takes about eight steps a period of the 10 GHz tone when its step is left to the truncation error, and a straight line between them reads the amplitude low by several percent.
Fix: the tone measurement interpolates with a cubic spline. The test of the measurement code holds a cosine sampled at 8 to 16 ps steps to 0.2%. A reference run with a 1 ps step limit read the same output amplitude within 0.2%, at eight times the CPU time.

## Controller reset under d_cosim
A tst_rst_n held low from power-up left every controller output unknown until the first load, and chan0 read 0 V (ctrl_cosim at tt). Icarus under d_cosim sets its input pins before any process waits, so the reset makes no falling edge.
Fix: the reset passes through an always_comb assignment, which runs once at time 0 and gives the flip-flops their edge. It synthesises to a wire.

## Detector followers with selft=0
With selft=0, as a first cut of the detector had it, ngspice gave each follower the temperature of the self-heating npn13G2 placed after it in the netlist. A detector beside a 6 mA transistor moved by 7.1 mV and its rise by 2.4% (detector_check at tt).
Fix: the followers keep the kit's self-heating. From zero current the first operating point can print a NaN warning from the temperature limiting and then converges by gmin stepping.

## Icarus runs once in an ngspice process
The first testmode deck took S-parameters and then ran its transient, and the transient found the controller dead: ngspice logged "This VVP simulation has already run and can not be reused" and mismatched co-simulator port counts, and atest read 17 mV at every step. Icarus under d_cosim can be started only once in a process.
Fix: the controller runs under d_cosim as a Verilator library built by ngspice's vlnggen, which a second analysis can start again. Verilator needs --x-initial-edge so that a reset held low from time zero acts as a falling edge. The ctrl_cosim bench gives the same 12 checks with no wrong output (tt).

## Meter settling on dbias
The dbias reading taken 20 ns after the mux stepped to it from the input detector read 11 mV low (testmode at tt, reltol 1e-3). dbias was held up by a 1 um PMOS of several kohm, against the meter's 2 pF.
Fix: the dbias PMOS is 4 um wide, and the reading waits 60 ns. The dbias step with the tone then equals the vdd step within 1 uV.

## Meter stepping from vdd to a detector
With dbias read between the two detectors, the output detector's off reading sat 11 mV high at slow_cold and 1 mV high at slow_hot, and its rise came out negative. The meter's 2 pF at vdd dumps its charge into the hold cap, the follower cuts off, and only the 8.6 kohm emitter resistor pulls the node back.
Fix: the tester reads the input detector off then on, the output detector on then off, and dbias last, so the mux only ever steps down to a detector from a nearby level or up to dbias.

## Testmode deck CPU time
The first testmode deck, at reltol 1e-5 and with 660 ns of tone, had not finished after 30 CPU minutes on one thread at tt and was stopped. At reltol 1e-4, ngspice takes about 1.7 ps steps while the tone is on and about 3 ms a step.
Fix: the controller's clock runs in bursts, so the next word is shifted in while a reading is taken, and the tone is on for 260 ns in all. The deck uses reltol 1e-4 and takes about 6 CPU minutes at tt.

## Bias loop bench read every response as overshoot
A current step injected at the reference base b1 makes a pulse there, not a step, because the loop pulls b1 back near its start. The first bias_step deck took the overshoot against the settled step, and read 660% at fast_cold with the lead caps in place (the pulse peaked at 107 uV and settled at 14 uV, with no ringing at all).
Fix: the bench takes the first swing away from the settled level as the step and the swing past the settled level that follows as the overshoot. For a second-order loop that ratio is exactly the overshoot of its closed-loop step response, so the 20% bound keeps its meaning (a phase margin near 48 degrees). The measurement test holds it to exp(-pi zeta / sqrt(1 - zeta^2)) for damping factors of 0.3, 0.456 and 0.7, of either sign.

## Reference loop without its lead caps
With the lead caps removed from a copy of the project, bias_step read 0.0% at fast_cold, not the 20% or more that the first cut's 26 degrees of phase margin would give. A loop-gain run of the same copy (the loop broken at the reference collector, whole amplifier, schematic, fast_cold) gave 82 degrees of phase margin at 94 MHz, and 118 degrees at 1.4 GHz with the lead caps in. The first cut's low margin came before the base resistor was split around its 20 pF filter cap, which lowered the loop gain above 11 MHz to gm times 0.7 kohm.
To show that the bench sees a ringing loop, two more copies without the lead caps had their reference base caps enlarged. At 1.35 pF the loop-gain run gave 65 degrees and bias_step 3.8%. At 5 pF it gave 45 degrees and bias_step 23.4%, over the 20% bound. The lead caps stay, because they add margin for a later change of the chain.

## Supply and ground leads moved the input
Feeding vdd through 1 nH and 0.5 ohm, and vss through a ground lead, with the emitter straps in place, took Re(Zin) at 10 GHz from 47.5 to 37.7 ohm at tt and the ripple at slow_cold to 3.5 dB (sp bench, schematic, with a ground lead of 30 pH). The ground lead carries the return of both stages and of the input port, so it acts as common emitter inductance. With 1 pH the same run gave 1.9 dB of ripple at slow_cold and with 10 pH 2.3 dB.
Fix: the IP assumes a ground lead of 20 pH, which several down bonds in parallel give, and Le and the other off-core inductors are retuned with the straps and leads counted (see the retune below).

## Base nodes on the bottom plates of their caps
The first drawn stage pair had 44.7 fF from base1 to vss (extracted), nearly all of it from the Metal5 bottom plates of Cin and Cf1, whose second pins were the base. The MIM's bottom plate sits on Metal5, close to the substrate.
Fix: Cin, Cf1 and Cc are connected with their top plate on the base, so their bottom plates load the input, the feedback resistor and the interstage node instead. base1 then extracted at 16.1 fF to vss.

## Stage vss landed on the bias block's vdd bus
The first assembly of the core shorted vdd to vss, which LVS reported as both ports on the substrate's net. The stage pair's vss pad was on TopMetal1 at its bottom edge, and the bias block's vdd bus runs on TopMetal1 along its whole top edge.
Fix: the stage pair was redrawn to abut the bias block, with its vss pads on Metal5 over the bias block's corner vss pads and nothing but pads within 3 um of the shared edge.

## Detector cross-coupling in the first drawn pair
The first drawn detector extracted 2.1 fF from tap_in to base_out and 2.5 fF from base_in to base_out, against a 5.7 fF Ctop, so the output detector heard the input tone. The Metal4 via stacks and tap lines crossed the other divider's Metal3 channel tracks, and base_out carried 3.8 fF more to vss than base_in.
Fix: each divider's plates are routed on its own side of the common-centroid array, with vss TopMetal1 strips between input and output columns and ballast metal on base_in. Every input-to-output coupling is now under 0.2 fF and the base loads differ by 0.11 fF (extracted).

## Long tap lines cost stability and ripple
The first core placed the detector below the bias block, so each tap line ran about 400 um up the side of the core. The extraction put 40 fF on rfin and 59 fF on rfout to vss. At fast_cold Rollett k fell to 0.56 near 31 GHz and the ripple at slow_cold reached 4.0 dB (sp bench, extracted core). Deleting those capacitors from the extracted netlist brought k to 1.7, and deleting the rfout ones alone took the ripple at slow_cold to 3.4 dB. The coupling between collector and emitter leads (20 fF a stage) moved k by only 0.05.
Fix: the detector sits between the stage pair and the bias block, so each tap line is about 150 um. The leg, reference base and vdd lines of the stages jog past it, and the filter lines cross under the tap lines on TopMetal1. rfin then extracted at 29 fF and rfout at 52 fF, of which about 23 fF is the bottom plate of Cout.

## Extracted core missed ripple and gain together
With the first drawn core, the inductors tuned on the schematic gave 3.8 dB of ripple at slow_cold and S11 of -7.0 dB (sp bench, extracted core). A search over the five off-core inductors alone could not meet both the s21 row at slow_hot and the ripple row at slow_cold, and ended 0.2 dB short. The extraction adds 30 to 50 fF at the collector, emitter and port nodes, which the schematic had estimated at 5 to 10 fF, so both band edges fell.
Fix: a search over the inductors, Rd1, Rd2, Rf1 and the bias current together, on the extracted netlists of the four corners and of the two crossings of fast transistors with slow passives, with the noise figure at tt and slow_hot. Each run's margin against every row was scored and the worst was raised (a Nelder-Mead search, outside the project). The result is Lb 0.56 nH, Le 0.111 nH, Ld1 2.82 nH, Lm 0.643 nH, Ld2 0.527 nH, Rd1 33 ohm, Rd2 80 ohm, Rf1 890 ohm and Rwidlar 3.2 kohm. The stage currents rise by about 12% and the supply power at tt is 16.5 mW (power bench, extracted core).

## Crossing corners missed stability
The first run of make crossings on the extracted core gave k of 0.63 near 29 GHz and 3.47 dB of ripple with fast transistors and slow passives at -40 C and 1.32 V (fast_slow_hi, test mode on). The slow rppd corner raises Rd1, Rd2 and Rf1 while the fast HBT corner raises the gain, so both the feedback and the load damping weaken at once.
Fix: the retune above includes both fast_slow corners. They now give k of 1.19 and 1.32 and ripple of 2.57 and 2.38 dB (crossings table below).

## Testmode deck slower on the extracted core
The testmode deck at tt took 16 minutes 40 seconds on one thread on the first extracted core, and 20 minutes 13 seconds after the retune (make calibrate), against about 6 minutes on the schematic. The extracted netlist adds about 700 wiring capacitors and splits the PMOS mirror into 168 devices of 10 um, one for each finger. With ten mismatch samples and four corners the testmode rows take 14 such runs, two waves on 8 cores, and the landing CI run took 2274 s in all, over the 30 minutes that CI aims at.
Cause: the 168 PSP devices of the mirror. On a copy of the extracted fast_cold deck run to 450 ns with KLU, one thread, the run took 247 s with the 168 devices, 173 s with them merged by hand into 84 devices of 20 um, 138 s with 42 devices of 40 um and 122 s with 6 (one run each, three at a time on the machine).
Fix: the mirror is drawn with 20 um fingers (ng 40 a leg, ng 4 for the diode device), with a well tie above and below the row. 40 um fingers broke the kit's rule that no part of a P+ active in an NWell lies over 20 um from a well tie (LU.a). The tone is on for 209 ns instead of 260 ns: the output word is loaded at 440 ns, as the input detector's reading ends, instead of at 460 ns, the input and dbias on readings start 49 ns after the tone turns on, and the output reading 50 ns after its word is loaded. The drift within each on reading is under 2 uV.
The controller's XSPICE devices made ngspice lower the truncation tolerance trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"). The deck sets xtrtol to 7, ngspice's default for the analog benches: at tt the transient kept 48222 time points instead of 100717, and the ratio of the two rises moved by 0.014 dB (input rise 741.5 against 739.1 uV, output rise 1077.4 against 1070.4 uV). make calibrate then took 7 minutes 11 seconds at tt alone, and the constant moved from 16.9398 to 16.9162 dB.
KLU was tried first: it solved the same steps in about half the time on a loaded machine and gave the same readings to every printed digit at tt, but in the clean-clone run it found no operating point for mismatch sample 5 at tt, through gmin and source stepping, where the default solver finds it. The deck keeps the default solver.

## Ld2 fault patch left behind by the retune
The landing CI run failed in its faults check: the patch for the Ld2 fault still held the value of Ld2 from before the retune, so it no longer applied. With Ld2 typed as 5.27 nH instead of 0.527 nH, the extracted core still meets the s21 row at slow_hot (12.46 dB against 12, `signoff sim` of the sp bench in a patched copy), because Rd2 sets most of the stage 2 load, while the ripple row reads 3.53 dB in the same run.
Fix: the patch is made again from the present source and aimed at the ripple row. A dry run of a patch test then caught the layout fault's patch the same way when the vdd spine's constants moved from layout/core.py to layout/bias.py (applied only with an offset and fuzz), and that patch was made again with the same change. That test has since been removed, because it repeated what signoff's faults check does before it plants a fault. Every patch must be made again after a change to the lines it edits, as the fault patches were after the retune of commit 70ad93d.

## Leg lines cut when the mirror row narrowed
The first LVS of the redrawn mirror found both legs split from their base resistors and pins: the Metal2 line at the top of each leg started at the leg's own wire, which used to lie outside the base resistor and the pin and now, with the narrower row, lies inside them.
Fix: the line starts at whichever of the leg wire, the pin and the base resistor lies furthest out (layout/bias.py); LVS matches.

## Model stages fitted one network at a time
The first model fit took each network of a stage on its own (the input as a pad beside a series R, L and C, each tank from the admittance at its node, and each transconductance as the mean over the band), as the amplifier would be if it were unilateral. At tt on the extracted core the transconductance of stage 1 so defined ran from 0.17 to 0.42 S across the band, and the composed model's S21 ran from 14.7 to 21.1 dB where the transistors give 16.1 to 18.9 dB, because Rf1 feeds stage 1's output back into its input and the Miller admittance of Q2's Cbc moves with stage 2's gain.
Fix: the model has the shunt feedback of stage 1 (r_f1, from its tank to its base) and a collector-base cap on stage 2 (c_f2), and each stage is fitted as a whole to its three block responses (its input, its transfer and its output impedance). Stage 2 is fitted first, and stage 1 is then fitted with the model's interstage and stage 2 as its load, so that the model's own cascade is what stage 1 is judged in. The model's S21 at 10 GHz then came within 0.3 dB of the whole circuit at tt (signoff sim of the model bench).

## Stage 2 fit stuck in a local minimum
A test of the fit code on a stage 2 made by the model itself (known parameters, Cbc of 30 fF) ended at 12% rms error with the tank's conductance driven to zero, because the start taken from the output impedance alone ignores the Miller term.
Fix: the fit also starts with the collector-base cap held small and then freed, and from tanks placed at the output's peak with three sizes of cap, and keeps the best. The same case then fits to a rms error near 1e-15 and gives back gm2 within 0.4%.

## Model P1dB optimistic by 4 dB
The first limit fit took the compression of each stage from its gain at -30 dBm and fitted the tanh to every point from 0.05 to 6 dB of compression. The model's input P1dB at tt came out at -15.6 dBm, while the block runs of the transistors fall by 1 dB near -21.6 dBm (chain gain 18.37 dB at -30 dBm, 17.59 at -22 and 16.62 at -18 against 18.51 dB small-signal). The transistors compress more softly than a tanh beyond about 2 dB, which pulled the fitted limit up, the -30 dBm point was already 0.14 dB down, and stage 2's own input grows with drive, which the stage-by-stage gains left out.
Fix: each stage's compression is taken against its small-signal gain at 10 GHz from the AC run, stage 2's from out1 to rfout so that its input's compression is its own, and the tanh is fitted to the points from 0.05 to 2 dB. The model's P1dB at tt is then -21.6 dBm, with the transistors' chain near -21.7 dBm.

## Fit warnings read as figures
The first run of the model bench under `signoff sim` printed figures named tank and error, because numpy's overflow warnings from trial steps of the optimiser quote source lines such as `tank = 1 / tank_admittance(...)`, and the sign-off reads every `name = value` line.
Fix: the fits run under numpy's errstate with every warning off, since the optimiser steps back from such trials.

## Model fit ran away in the clean-clone run
The first clean-clone run of .ci/run with the model bench failed model_agreement at slow_cold: the stage 2 fit had driven the tank's cap c3 to zero, which the model's bounds refuse, so the model's S-parameter run stopped. The same block runs had fitted with a small but non-zero c3 on this machine before. The output network had a cap on both sides of c_out (the tank's c3 and the output pad), and such a network can scale the tank's voltage, so a family of parameter sets gave the same responses and the fit wandered along it. A test on a stage 2 made by the model itself showed the same, with a response exact to 1e-15 and gm2 9% off.
Fix: the output pad is left to the tank's cap, which makes the stage's parameters unique, every fitted parameter stays within six decades of its start, and the fits' linear algebra runs on one thread so that every run repeats. A `signoff sim` of the model bench at the four corners then fitted c3 between 278 and 350 fF and c_out between 2.67 and 3.73 pF (3.1 pF drawn), and gave the same figures as before to every printed digit (0.29 dB of difference at worst), since the removed freedom did not change the responses.

## Retunes that broke a crossing
The first off-core search on the core with local supplies scored the four corners of the specification only (make search with --inductors-only at commit 4847fbe). It raised the worst margin from +0.087 to +0.103 by taking the noise figure at slow_hot from 4.57 to 4.48 dB, and moved Le from 0.111 to 0.1028 nH, Lm from 0.643 to 0.7083 nH and Ld2 from 0.527 to 0.6026 nH (commit 70ad93d). make crossings at commit af43f4e then gave 3.30 dB of ripple at fast_slow_lo and 3.61 dB at fast_slow_hi, where the values before the search gave 2.58 and 2.85 dB (sp bench of benches/crossings.toml on a copy). The wcs rppd corner weakens the damping of Rd1 and Rd2 while the bcs HBT corner raises the gain, as in the earlier crossing failure, and the search had traded the ripple margin, which no scored corner showed, for noise.
A second search added both fast_slow crossings (commit 365d7d6). make crossings at commit 4d32144 then gave S21 of 11.83 dB at slow_fast_lo, where ss transistors meet bcs passives at 1.08 V and 105 C, so the gain that the second search had given up at the top of the band was missing at that crossing.
Fix: the search can run the search bench of benches/crossings.toml and holds every row that the specification states at every corner at the crossings named too. The third search scored the four corners and the four crossings of transistors against passives (record below), and its values are the ones committed.

## Both ports on one ground lead
Every RF bench once referenced both port sources to node 0 and joined the die's ground to it through one 20 pH lead. The current leaving rfout returns through that lead, which also sits between the source and Le, so the lead fed the output back into the input. In the sp bench of the extracted core, k at fast_slow_hi with test mode on fell from 1.099 at 20 pH to 0.991 at 21 pH (commit bb715db, sweep below), and S12 at fast_cold reached -31.1 dB in the band (design review, fourth review, DR43).
Fix: every RF bench places the subcircuit leads of benches/leads.spice with a parameter assembly. The common fixture stays as the pessimistic bound in which the rows of the specification are judged, and nothing was eased. The flip-chip assembly (bumps) takes each port's ground from its stage's local ground, and the project's rows hold S21, ripple, S11, k and delta there with every bump doubled to 40 pH. The on-wafer assembly (wafer) references each port to its own ground pads. vss1 and vss2 became pins of the analog level and the top level, because the ground pads of rfin and rfout land on them. The circuit did not change.

## Test-mode constant fixed in the common fixture
The calibration constant of 16.337 dB was fixed with the ports, the tone and the meter on node 0 and the die on the common lead, while the tester reads atest at the probe card. Run on-wafer with that constant, the testmode bench erred 0.90 dB at tt (extracted core, commit bb715db before the constant was written again). In the common fixture vss moves with the lead's voltage, and the input detector reads v(rfin) less v(vss), so the fixture's own feedback entered the constant.
Fix: the testmode bench runs on-wafer by default, and make calibrate fixed the on-wafer constant at 15.434 dB. A board-level test has its own constant of 15.522 dB (make calibrate-board, bumps assembly with 20 pH bumps). The sp bench now prints tap_db as abs(v(rfin) - v(vss)) over the incident wave at 10 GHz, which is what the input detector sees: -0.60 dB in the common fixture, -1.26 dB on the board and -1.35 dB on-wafer at tt (sp bench, extracted core, commit bb715db).

## Search scored four of the five crossings
The third off-core search scored the four crossings of transistors against passives and left out fast_hot_lo, fast transistors and passives at 1.08 V and 105 C.
Fix: make search now runs the search bench of benches/crossings.toml at the four corners and at every crossing of that file by default, and make crossings takes its crossings from the same file.

## Records

### Bias sweep
`make bias-sweep` runs the bias block alone, loaded by the stage transistors, from -40 to 105 C. Stage current (mA) and its ratio to 24 times the leg current, from its run at commit af43f4e (schematic of the bias block, with Rwidlar at 3.2 kohm and the reference emitters on ground). slow_hot and slow_cold differ only in temperature, which the sweep sets, so they share a row. The stage gm at 27 C is 181 mS at tt, 156 mS at slow and 213 mS at fast_cold.

| Process | -40 C | 0 C | 27 C | 65 C | 105 C |
|---|---|---|---|---|---|
| tt | 5.66 (1.029) | 6.36 (1.017) | 6.80 (1.010) | 7.40 (1.000) | 8.00 (0.990) |
| slow | 4.97 (1.000) | 5.58 (0.985) | 5.96 (0.975) | 6.47 (0.960) | 6.95 (0.945) |
| fast_cold | 6.51 (1.075) | 7.32 (1.066) | 7.84 (1.060) | 8.55 (1.053) | 9.28 (1.048) |

In the amplifier, stage 1 runs a little below these figures, because the lumped Le carries its 10 GHz loss resistance at DC too.

### Testmode deck time and tolerance
make testmode-tolerance runs the testmode deck at tt as committed (reltol 1e-4) and in a copy with reltol 1e-5, side by side, on the extracted core. At commit af43f4e, the core with local supplies and the off-core values of commit 70ad93d, the estimate was 18.5834 dB at 1e-4 and 18.5874 dB at 1e-5, 0.0040 dB apart against the 0.05 dB that finding DR6 of the design review allows, and the target took 27 minutes 39 seconds with other simulations beside it. On the core of commit e2d2f4c, with the same deck (209 ns of tone, xtrtol 7), the estimate was 18.5389 dB at 1e-4 and 18.5208 dB at 1e-5, 0.0181 dB apart, and the 1e-5 run took 20 minutes. The script's first run on the drawn core stopped because its copy of the project lacked the core's GDS; it now copies build/layout too.
The local supplies cost the deck time. The same testmode deck at slow_hot, run by hand from the run folders of `signoff sim` with the time points written out, kept 53,939 time points in 612 s on the core of commit 70ad93d and 47,959 in 547 s on the core of commit e2d2f4c, two runs side by side. The cost of a point is the same, and the extra points fall in the windows where the tone is on, about 240 a nanosecond against 210. Run to 450 ns, the deck took 310 s with the det_en antenna diode taken out of the extracted netlist and 253 s with it, so the diode does not cost the time.
Earlier figures, from the schematic with the earlier sequence and trtol 1: the deck took 6 minutes 18 seconds at tt; the estimate was 18.3552 dB at 1e-4 and 18.3548 dB at 1e-5 (0.0004 dB apart), and the ratio of the two rises moved by 0.017 dB between reltol 1e-3 and 1e-4.

### Drawn core
`make layout` draws the core with layout/core.py from the three block cells (layout/stages.py, layout/bias.py, layout/detector.py) in about 5 s. The core is 389 by 367 um (142,763 um2) with the local supplies of each stage. In `signoff run signoff/core.toml` at commit 4847fbe DRC took 19 s, LVS 5 s and the extraction 4 s on this machine, with the off-core search running beside it, and the extracted wiring adds 1,584 fF in all (commit 8f1ceae). doc/core_layout.png is drawn from the GDS by scripts/layout_picture.py (`make layout-picture`).

Total extracted capacitance of each RF node (to vss and to other nets) of the core of commit e2d2f4c, before the local supplies were drawn, against the wire load that the schematic estimated before the core was drawn:

| Node | Estimate (fF) | Extracted (fF) | Of which to vss (fF) |
|---|---|---|---|
| rfin | 8 | 28.7 | 21.8 |
| in1 | 8 | 23.7 | 16.4 |
| base1 | 8 | 38.9 | 16.1 |
| emit1 | 5 | 45.8 | 11.3 |
| out1 | 10 | 38.9 | 17.6 |
| in2 | 5 | 6.4 | 3.6 |
| base2 | 8 | 21.0 | 8.8 |
| out2 | 10 | 49.7 | 23.2 |
| emit2 | 0 (was vss) | 41.8 | 11.2 |
| rfout | 8 | 52.2 | 41.5 |

The collector to emitter coupling of each stage is about 20 fF, and about 23 fF of rfout is the bottom plate of Cout. The table is from an extraction before the retune of that core, which changed only resistor lengths, and was not made again for the present core.

### Crossings
`make crossings` runs the shortest bench of each block at the crossing corners of benches/crossings.toml, outside CI. Figures from its run at commit 50864cc on the extracted core (sp at test mode off, noise, bias_step, bias_sweep, detector_check and mux_check), 4 minutes 27 seconds on 4 jobs. slow_fast is ss transistors and HBT with bcs passives at 105 C, fast_slow is ff and bcs HBT with wcs passives at -40 C, lo and hi are 1.08 and 1.32 V, and fast_hot_lo is ff with bcs passives at 1.08 V and 105 C.

| Corner | S21 min (dB) | Ripple (dB) | S11 max (dB) | k min | NF max (dB) | bias_loop (%) | Stage current (mA) | Detector ratio (dB) | Mux worst R (ohm) |
|---|---|---|---|---|---|---|---|---|---|
| slow_fast_lo | 12.71 | 1.38 | -8.30 | 2.94 | 4.47 | 0.0000 | 8.02 | 0.117 | 993 |
| slow_fast_hi | 13.13 | 1.37 | -8.41 | 2.95 | 4.42 | 0.0000 | 8.38 | 0.118 | 639 |
| fast_slow_lo | 18.40 | 2.51 | -7.79 | 1.24 | 2.13 | 0.0000 | 5.13 | 0.116 | 434 |
| fast_slow_hi | 18.82 | 2.78 | -7.97 | 1.13 | 2.08 | 0.0000 | 5.59 | 0.117 | 451 |
| slow_cold | 15.95 | 1.82 | -7.60 | 1.89 | 2.72 | 0.0000 | 4.97 | 0.118 | 528 |
| fast_hot_lo | 16.06 | 1.38 | -8.74 | 2.22 | 3.58 | 0.0000 | 8.74 | 0.116 | 684 |

Every binding row that these benches measure is met at every crossing. The stage current is the bias block's own (bias_sweep, loaded by the stage transistors). The k figures above are at test mode off, and test mode on gives 1.10 at fast_slow_hi as its worst, the thinnest margin of the crossings. At fast_hot_lo the off channels of the test mux leak up to 68 uV onto atest (mux_check), over the 10 uV of a reading, but in a run of an earlier revision moving det_in by 1.27 mV moved the reading error by only 0.12 uV there, so a difference taken at one channel keeps its accuracy. The stretch row nf_10g is stated at tt only and reads 3.86 dB at slow_fast_lo.

### Test-mode error terms on the extracted core
The sp bench gives tap_db, 20 log10 abs(1 + S11) at 10 GHz, of -2.15 dB at tt, -2.45 dB at slow_hot and slow_cold and -1.72 dB at fast_cold on the extracted core of the revision recorded at commit b99d77b, an earlier one before the bias mirror's 20 um fingers and the local supplies, so the input tap term moves by -0.30 to +0.43 dB around tt, against the 0.4 dB spread that finding DR1 of the design review aims at. With the -25 dBm tone, the testmode bench reads the emitter current of stage 2 1.8% above its quiescent value at slow_hot, 13.7% at slow_cold and 21.8% at fast_cold, and that of stage 1 0.3% to 2.2% above, against the 5% that finding DR3 aims at. The testmode row still holds: the error is 0.96 dB at slow_hot, 0.01 dB at slow_cold and 0.98 dB at fast_cold (testmode runs of that revision, extracted core, with its constant of 16.94 dB applied). The clean-clone run at commit db5466b gives 0.98 dB at slow_hot, 0.11 dB at slow_cold and 1.03 dB at fast_cold with the constant of 16.34 dB.

### Controller flow
`make flow` takes rtl/test_ctrl.sv through the kit's stock OpenROAD flow (flow/config.mk and flow/constraint.sdc, with the RTL read by Yosys's slang front end) into build/flow, and the flow bench of signoff/alblna.toml runs the same script in its own folder. The SDC gives tst_clk a 20 ns period and a 5% derate, and gives the inputs, tst_rst_n included, and the outputs half a period each, so a setup slack near 9 ns is what a short path leaves. The die is 141.12 by 147.42 um and the core 100.80 by 102.06 um (27 rows), which the platform's power ring needs. It holds 92 cells, 17 of them flip-flops, besides the fill. The figures below are from `make flow` at commit af43f4e, which gave the same figures as the runs of earlier revisions.

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow (1.08 V, 125 C) | 9.117 | 0.453 |
| fast (1.32 V, -40 C) | 9.638 | 0.187 |

The worst setup path runs from channel[0] to the output chan0, and the worst hold path is det_en's own feedback at the fast corner. The detailed router ended with no DRC violation after four iterations, and no net breaks the antenna rule. On 2 cores (NUM_CORES=2), `make flow` and the flow bench under `signoff sim` each took 56 to 59 s of wall clock in four runs at commit e2d2f4c, with the same figures every time, and `make flow` took 103 s at commit af43f4e with other simulations running beside it. Detailed routing took 9 s, the clock tree 5 s and global routing 4 s, and the rest went to the flow's other steps and the GDS merge.

### Behavioural model
The model bench fits model/alblna.va at each corner from block runs of the extracted core and compares its S21 at 10 GHz with the whole circuit. At commit 5cd3b0e (`signoff sim signoff/alblna.toml model` at the four corners, 2 minutes 27 seconds of wall clock for the four, four at a time) the differences were 0.28 dB at tt, 0.25 dB at slow_hot, 0.29 dB at slow_cold and 0.17 dB at fast_cold, and the stage fits' rms errors were 5.5% to 9.8%. The model's input P1dB at 10 GHz was -21.75, -20.81, -23.80 and -21.65 dBm, against -21.89, -20.68, -23.82 and -22.42 dBm read from the transistors' own power sweep in the same runs. At commit 0d8a842, where the tone amplitudes are taken with measure.tone's spline instead of a second, linear reader, the same command (2 minutes 13 seconds) gave the same differences and the same transistors' P1dB, and the model's P1dB 0.01 dB higher: -21.74, -20.80, -23.79 and -21.64 dBm. The stretch row of -20 dBm is missed at every corner (signoff/pending). Swept from 6 to 16 GHz at tt with the parameters fitted at commit 14bc2be, the model lies 1.43 dB below the transistors at 6 GHz and 1.16 dB below at 16 GHz.

### Linearity
`make linearity` at commit 4d32144 ran the model bench at the four corners and swept each corner's fitted model for input P1dB (one tone, -40 to 0 dBm) and IIP3 (two tones 100 MHz apart at -35 dBm each, from the lower third-order product). It took 4 minutes 58 seconds with other simulations beside it. The figures are the model's, not the transistors'.

| Corner | Frequency (GHz) | Small-signal gain (dB) | Input P1dB (dBm) | IIP3 (dBm) |
|---|---|---|---|---|
| tt | 6 | 15.35 | -21.0 | -12.0 |
| tt | 8 | 16.74 | -20.8 | -11.8 |
| tt | 10 | 17.49 | -20.6 | -11.5 |
| tt | 12 | 17.77 | -20.2 | -11.2 |
| tt | 14 | 17.50 | -19.5 | -10.5 |
| tt | 16 | 16.48 | -18.1 | -9.1 |
| slow_hot | 6 | 13.31 | -20.3 | -11.3 |
| slow_hot | 8 | 14.62 | -20.0 | -11.0 |
| slow_hot | 10 | 15.27 | -19.7 | -10.7 |
| slow_hot | 12 | 15.41 | -19.2 | -10.2 |
| slow_hot | 14 | 14.96 | -18.4 | -9.4 |
| slow_hot | 16 | 13.69 | -16.9 | -7.8 |
| slow_cold | 6 | 15.67 | -23.3 | -14.3 |
| slow_cold | 8 | 16.92 | -23.0 | -13.9 |
| slow_cold | 10 | 17.54 | -22.6 | -13.6 |
| slow_cold | 12 | 17.66 | -22.1 | -13.1 |
| slow_cold | 14 | 17.21 | -21.2 | -12.3 |
| slow_cold | 16 | 15.99 | -19.7 | -10.7 |
| fast_cold | 6 | 17.27 | -21.1 | -12.0 |
| fast_cold | 8 | 18.57 | -20.8 | -11.8 |
| fast_cold | 10 | 19.36 | -20.6 | -11.6 |
| fast_cold | 12 | 19.81 | -20.4 | -11.5 |
| fast_cold | 14 | 19.84 | -19.9 | -11.0 |
| fast_cold | 16 | 19.13 | -18.6 | -9.8 |

IIP3 lies about 9 dB above P1dB at every point, as a tanh stage gives. P1dB rises towards 16 GHz, where less gain lies ahead of stage 2, which compresses first.

### CI time
`.ci/run` in a clean clone with an empty HOME at commit da1467d passed in 23 minutes 40 seconds on 8 cores: 13 s for signoff/core.toml, and 1370 s for signoff/alblna.toml, of which the rows took 1092 s and the three faults 276 s. The first clean-clone run at 51ebd9e failed model_agreement at slow_cold (see the model fit above) after 1396 s. The last run, in a clean clone at commit 3d8e249, passed in 24 minutes 56 seconds: 16 s for signoff/core.toml and 1432 s for signoff/alblna.toml (rows 1151 s, faults 280 s).

`.ci/run` in a clean clone with an empty HOME at commit db5466b, the core with local supplies and the off-core values of the third search, passed in 16 minutes 54 seconds on 8 cores: 11 s for signoff/core.toml and 964 s for signoff/alblna.toml (rows 785 s, faults 178 s), SIGNOFF PASS for both. The README and the datasheet took their figures from that run until the assemblies were named.

`.ci/run` in a clean clone with an empty HOME at commit 930e162, with the assemblies, the on-wafer test mode and the rows of the bumps assembly, passed in 22 minutes (1320 s) on 8 cores: 14 s for signoff/core.toml and 1247 s for signoff/alblna.toml (rows 1013 s, faults 233 s), SIGNOFF PASS for both. The bump rows and the two test-mode rows added about 230 s to the rows. The README and the datasheet take their figures, views and plots from that run; the later commits change no circuit, bench or row.

The clean-clone `.ci/run` at commit d7603d7, after the documents took those figures, passed in 23 minutes 36 seconds on 8 cores: 14 s for signoff/core.toml and 1349 s for signoff/alblna.toml (rows 1112 s, faults 236 s), SIGNOFF PASS for both, and every figure of the report and of each row's reading at each corner that was compared (testmode, stability_k, s21_bumps, mux_resistance) repeated the run at 930e162.

### Off-core search
The off-core search sets the five off-core inductors (lb_henry, le_henry, ld1_henry, lm_henry and ld2_henry) on the extracted core, and can also scale the lengths of Rd1, Rd2 and Rf1. You run it with `make search`, outside CI. Each round writes a batch of candidates to build/search/batch.csv and runs `signoff sim signoff/alblna.toml search` at the chosen corners. The command bench search (scripts/search_bench.py) runs the sp deck with test mode off and on and the noise deck for every candidate of the batch, one ngspice session a deck, setting each candidate with alterparam and reset. It writes the figures of every candidate in its run folder, one folder a corner. No row uses the bench, so the sign-off does not run it.

A candidate is scored by its worst margin over the binding rows of the sp and noise benches (s21, ripple, s11, nf, stability_k and stability_delta), over the corners and over both test-mode states for the stability rows. The limits are read from the specification's limits file. Each margin is relative to its limit, (value - limit) / |limit| for a lower bound and the reverse for an upper bound, so a score of 0.15 means that every row holds with 15% to spare (NF at most 4.25 dB, S11 at most -8.05 dB).

The search starts from the committed values in circuits/offcore_values.spice, with every resistor at its drawn length. Each round moves every variable one step up and one step down (a factor of 1 + step and its inverse, with a first step of 8%), and adds the point that takes every improving direction of the round before. The best point becomes the new centre if it raises the score, and otherwise the step is halved. The count of rounds is fixed. At the end the values are printed as .param lines for circuits/offcore_values.spice, with the score at the start and at the end and the rows at each corner, and the same is written to build/search/record.txt.

Rd1, Rd2 and Rf1 are scaled by editing their lengths in a copy of the extracted netlist, where each is found by its width and the core port of its stage output. Their parasitic capacitance stays as drawn, so a result that moves them must be drawn again in the core and run through the rows. Give `SEARCH_FLAGS=--inductors-only` to keep them as drawn.

To score the crossings of fast transistors with slow passives too, give `--config benches/crossings.toml` and name their corners in `--corners` (through SEARCH_FLAGS). A row that the specification holds at every corner is then also held at those crossings, while a row stated at named corners stays at them.

| Make variable | Default | Meaning |
|---|---|---|
| SEARCH_ROUNDS | 8 | rounds, each one `signoff sim` of the batch |
| SEARCH_CORNERS | tt slow_hot slow_cold fast_cold | corners scored |
| SEARCH_JOBS | 4 | corners simulated at once |
| SEARCH_FLAGS | none | `--inductors-only`, `--step` for another first step, or `--config` with `--corners` for the crossings |

A short trial, `make search SEARCH_ROUNDS=3 SEARCH_CORNERS="slow_hot fast_cold" SEARCH_JOBS=2` at commit 8f8c38b on the extracted core, took 7 minutes 12 seconds with 17 candidates a round. The same command at commit efca998, before the round's combined point and the row table were added, gave the same rounds. Every round moved Rd1 up by one step, and the inductors stayed at their committed values. The worst margin rose from +0.0917 to +0.1347, set both times by the noise figure at slow_hot. Rd1's length went from 1 um to 1.26 um. The figures at the start are those of the signed-off core.

| Row | Corner | Start | End | Start margin | End margin |
|---|---|---|---|---|---|
| s21 (dB) | slow_hot | 13.68 | 14.70 | +0.1397 | +0.2247 |
| s21 (dB) | fast_cold | 18.33 | 19.38 | +0.5273 | +0.6147 |
| ripple (dB) | slow_hot | 2.148 | 1.897 | +0.2841 | +0.3677 |
| ripple (dB) | fast_cold | 2.433 | 2.117 | +0.1889 | +0.2943 |
| s11 (dB) | slow_hot | -7.866 | -8.162 | +0.1237 | +0.1660 |
| s11 (dB) | fast_cold | -9.166 | -9.442 | +0.3094 | +0.3489 |
| nf (dB) | slow_hot | 4.541 | 4.326 | +0.0917 | +0.1347 |
| nf (dB) | fast_cold | 2.180 | 2.055 | +0.5640 | +0.5890 |
| stability_k | slow_hot | 2.340 | 2.265 | +1.3395 | +1.2653 |
| stability_k | fast_cold | 1.414 | 1.360 | +0.4139 | +0.3604 |
| stability_delta | slow_hot | 0.7769 | 0.7760 | +0.2231 | +0.2240 |
| stability_delta | fast_cold | 0.8162 | 0.8171 | +0.1838 | +0.1829 |

The trial shows that the bench and the target work. It is not a retune: it scored two corners only, and its Rd1 was changed in a copy of the extracted netlist, not in the drawn core. It left the committed values and the core as they were.

#### Retune of the core with local supplies
The off-core parts were set again on the extracted core of commit 4847fbe, the first with local supplies and grounds, whose rows held with the earlier values at a worst margin of +0.087 (noise figure at slow_hot). Three searches ran, each of 8 rounds of 10 or 11 candidates, each starting from the values of the one before:

| Search | Commit | Corners scored | Time | Worst margin, start to end | Result |
|---|---|---|---|---|---|
| first | 4847fbe | the four corners | about 25 minutes | +0.087 to +0.103 | broke the ripple at fast_slow_lo and fast_slow_hi |
| second | b159d7b | the four corners, fast_slow_lo and fast_slow_hi | about 45 minutes | -0.204 to +0.100 | S21 of 11.83 dB at slow_fast_lo |
| third | 1359d1d | the four corners and the four crossings | about 40 minutes | -0.014 to +0.060 | committed (commit cab3cef) |

The third search ran as

    make search SEARCH_JOBS=8 SEARCH_FLAGS="--inductors-only --config benches/crossings.toml --corners tt,slow_hot,slow_cold,fast_cold,slow_fast_lo,slow_fast_hi,fast_slow_lo,fast_slow_hi"

and its values are committed in circuits/offcore_values.spice: Lb 0.56 nH, Le 0.08812 nH, Ld1 4.302 nH, Lm 0.6315 nH and Ld2 0.5579 nH, each rounded to four digits. The rows of the search bench at its start and end, extracted core:

| Row | Corner | Start | End | Start margin | End margin |
|---|---|---|---|---|---|
| s21 | tt | 15.75 | 16.57 | +0.3124 | +0.3810 |
| s21 | slow_hot | 13.36 | 13.84 | +0.1133 | +0.1536 |
| s21 | slow_cold | 15.55 | 15.95 | +0.2957 | +0.3294 |
| s21 | fast_cold | 17.93 | 18.93 | +0.4940 | +0.5777 |
| s21 | slow_fast_lo | 11.83 | 12.71 | -0.0142 | +0.0595 |
| s21 | slow_fast_hi | 12.23 | 13.13 | +0.0196 | +0.0944 |
| s21 | fast_slow_lo | 17.92 | 18.4 | +0.4932 | +0.5336 |
| s21 | fast_slow_hi | 18.31 | 18.82 | +0.5259 | +0.5684 |
| ripple | tt | 1.653 | 1.345 | +0.4490 | +0.5515 |
| ripple | slow_hot | 1.671 | 1.553 | +0.4430 | +0.4822 |
| ripple | slow_cold | 1.8 | 1.817 | +0.3998 | +0.3942 |
| ripple | fast_cold | 1.505 | 1.175 | +0.4984 | +0.6083 |
| ripple | slow_fast_lo | 1.837 | 1.379 | +0.3877 | +0.5402 |
| ripple | slow_fast_hi | 1.818 | 1.369 | +0.3940 | +0.5436 |
| ripple | fast_slow_lo | 2.429 | 2.505 | +0.1905 | +0.1649 |
| ripple | fast_slow_hi | 2.699 | 2.781 | +0.1003 | +0.0729 |
| s11 | tt | -8.297 | -8.185 | +0.1852 | +0.1693 |
| s11 | slow_hot | -7.71 | -7.624 | +0.1014 | +0.0891 |
| s11 | slow_cold | -7.803 | -7.597 | +0.1147 | +0.0853 |
| s11 | fast_cold | -9.176 | -9.112 | +0.3108 | +0.3016 |
| s11 | slow_fast_lo | -8.352 | -8.299 | +0.1932 | +0.1856 |
| s11 | slow_fast_hi | -8.462 | -8.409 | +0.2089 | +0.2012 |
| s11 | fast_slow_lo | -7.967 | -7.791 | +0.1381 | +0.1130 |
| s11 | fast_slow_hi | -8.157 | -7.969 | +0.1652 | +0.1385 |
| nf | tt | 3.184 | 3.098 | +0.3633 | +0.3804 |
| nf | slow_hot | 4.5 | 4.451 | +0.1000 | +0.1097 |
| nf | slow_cold | 2.774 | 2.723 | +0.4453 | +0.4554 |
| nf | fast_cold | 2.179 | 2.081 | +0.5642 | +0.5838 |
| nf | slow_fast_lo | 4.568 | 4.472 | +0.0865 | +0.1055 |
| nf | slow_fast_hi | 4.518 | 4.421 | +0.0964 | +0.1158 |
| nf | fast_slow_lo | 2.202 | 2.131 | +0.5596 | +0.5737 |
| nf | fast_slow_hi | 2.153 | 2.083 | +0.5694 | +0.5835 |
| stability_k | tt | 2.188 | 1.993 | +1.1884 | +0.9930 |
| stability_k | slow_hot | 2.558 | 2.174 | +1.5580 | +1.1743 |
| stability_k | slow_cold | 2.04 | 1.89 | +1.0404 | +0.8902 |
| stability_k | fast_cold | 1.665 | 1.465 | +0.6653 | +0.4646 |
| stability_k | slow_fast_lo | 2.981 | 2.804 | +1.9813 | +1.8043 |
| stability_k | slow_fast_hi | 2.925 | 2.793 | +1.9253 | +1.7928 |
| stability_k | fast_slow_lo | 1.384 | 1.211 | +0.3835 | +0.2109 |
| stability_k | fast_slow_hi | 1.253 | 1.099 | +0.2526 | +0.0985 |
| stability_delta | tt | 0.7913 | 0.7799 | +0.2087 | +0.2201 |
| stability_delta | slow_hot | 0.7703 | 0.758 | +0.2297 | +0.2420 |
| stability_delta | slow_cold | 0.8006 | 0.7875 | +0.1994 | +0.2125 |
| stability_delta | fast_cold | 0.8118 | 0.8032 | +0.1882 | +0.1968 |
| stability_delta | slow_fast_lo | 0.8022 | 0.7955 | +0.1978 | +0.2045 |
| stability_delta | slow_fast_hi | 0.8012 | 0.7946 | +0.1988 | +0.2054 |
| stability_delta | fast_slow_lo | 0.7904 | 0.7754 | +0.2096 | +0.2246 |
| stability_delta | fast_slow_hi | 0.7864 | 0.7712 | +0.2136 | +0.2288 |

S21 at slow_fast_lo sets the worst margin (+0.060), with the ripple (+0.073) and k (+0.099) at fast_slow_hi next to it, so the gain at the slow transistors and the damping at the fast ones now pull against each other. Over the four corners of the specification the worst margin is +0.085, S11 at slow_cold (-7.60 dB), with the noise figure at slow_hot at +0.110 (4.45 dB). Ld1 rose by five steps to 4.302 nH, which moves stage 1's peak down and takes gain from the top of the band at the fast corners. The search moved no core resistor; raising the margin to 15% needs a change in the core, which the search can try by scaling Rd1, Rd2 and Rf1 (the trial above lowered the noise figure with a longer Rd1).

## Model cards and their checks

The model bench (model/bench.py, the model bench of signoff/alblna.toml) fits model/alblna.va at each corner, writes the card of that corner (model/alblna_CORNER.spice) and simulates the committed card beside the fresh fit. Its block runs instantiate the offcore subcircuit of circuits/alblna_analog.spice, which senses the interstage current in its own zero-volt source (Vinterstage), so a value in the off-core parts reaches the block runs and the whole circuit alike. Two rows of the project judge the cards: model_card holds the committed card's S21 within 0.1 dB of the fresh fit's from 6 to 16 GHz, and model_p1db holds the model's input P1dB at 10 GHz within 1 dB of the transistors' own, read from the same block runs.

After a change to the circuit you regenerate the cards with one command, `make cards`, which copies them from the folders of the last `signoff run signoff/alblna.toml` (or from the output folder of a `signoff sim` given as CARDS_RUN) and sets the defaults of model/alblna.va to the tt card. The installer checks all four cards before it writes any of them.

### Stage 2 termination of the wrong sign
Known-answer tests that fit the model to block runs made by its own equations left stage 2 at 12% rms error, with every other part exact. The small-signal fit took the admittance behind in2 as the sensed current over v(in2), while that current flows from out1 towards in2, so the admittance is its negative. With the sign mended the same tests give every stage parameter back to within 1e-12, and on the block runs of the extracted core at tt the stage 2 fit's rms error fell from 0.069 (model bench at commit e459473) to 0.052.

### Limit fit bounded by the chain's P1dB
With the mended stage 2 the limit fit of commit e459473 (each stage from its first point past 0.05 dB to its own 1 dB point) gave the model an input P1dB 1.14 dB above the transistors' at fast_cold (-21.29 against -22.42 dBm, a run of the working copy on top of e459473 with only the sign mended). The transistors' compression grows more slowly with drive than a tanh's, so a limit fitted out to each stage's own 1 dB point leaves the model under-compressed where the chain reaches 1 dB. At fast_cold stage 1 is only 0.27 dB and stage 2 0.73 dB down at the chain's P1dB. Each limit is now fitted to the sweep up to the first step at or past the chain's P1dB, and at least to the stage's first point past 0.05 dB. The model's P1dB then lies within 0.15 dB of the transistors' at every corner (table below).

### Stage 1 tank start at slow_cold
At commit 38640f2 the model bench stopped at slow_cold with "stage 1 tank: no parallel resonance", because the model's stage 2 input departs from the circuit's near 16 GHz and the tank left after taking the model's load away had no capacitance. The tank now also starts from the interstage load measured in the block runs, and the best fit in the model's own load is kept (commit 2cecb7e). The extra start moved the fits at tt and fast_cold slightly, and model_card caught both stale cards (0.140 dB at tt and 0.114 dB at fast_cold) before they were renewed.

### Figures at commit 08c6f5b
`signoff sim signoff/alblna.toml model --corner CORNER`, one corner a run with two runs at once, extracted core, with the committed cards of commit 08c6f5b. The slow_cold and fast_cold runs, side by side, took 2 minutes 22 seconds and 2 minutes 55 seconds of wall clock.

| Corner | Model S21 (dB) | Transistors' S21 (dB) | model_agreement (dB) | model_card (dB) | Model P1dB (dBm) | Transistors' P1dB (dBm) | model_p1db (dB) | Stage 1 and 2 fit rms |
|---|---|---|---|---|---|---|---|---|
| tt | 18.332 | 18.514 | 0.183 | 0 | -22.035 | -21.893 | 0.143 | 0.061, 0.052 |
| slow_hot | 15.945 | 16.040 | 0.095 | 0 | -20.829 | -20.683 | 0.146 | 0.061, 0.037 |
| slow_cold | 18.307 | 18.559 | 0.252 | 0 | -23.782 | -23.824 | 0.042 | 0.077, 0.047 |
| fast_cold | 20.411 | 20.681 | 0.270 | 0 | -22.549 | -22.420 | 0.129 | 0.061, 0.067 |

The stretch row p1db (at least -20 dBm) is still missed at every corner, now by the model as by the transistors. `make cards` on these four runs wrote the committed cards again with no change.

### Planted Lm slip
tests/faults/lm_value.patch types Lm as 0.463 nH instead of 0.643 nH in circuits/offcore_values.spice, and the fault entry expects model_card to fail.
Applied to a copy of commit 08c6f5b and run there with `signoff sim signoff/alblna.toml model --corner tt`, the slip moved S21 at 10 GHz from 18.51 to 17.22 dB in the whole circuit and the fit followed it (model_agreement 0.103 dB, met), while the committed tt card lay 2.117 dB from the fresh fit, so model_card was missed as intended. On the clean commit the same run gives model_card 0 dB (table above).

## RF returns, supply lines and ratings of the drawn core

Each stage of the drawn core closes its RF loop at the stage pair. Stage 1's load (Rd1 and the supply end of Ld1) returns through two cap_cmim of 27.7 by 56.6 um (4.7 pF together) to the local ground vss1, and stage 2's (Rd2 and Ld2) through two of 31.7 by 48.8 um (4.6 pF) to vss2. Neither local ground carries a substrate tie. Each reference transistor's emitter and its Cref return to its own stage's local ground over a 1.4 um Metal3 strap of its own (a Kelvin tie), not over the substrate line. The core's vdd and vss ports each have a column on the top edge at each stage, joined inside the stage pair and down to the bias block, which keeps its own 9.6 pF. The level joins vdd1, vdd2, vss1 and vss2 to vdd and vss through the lines that the core draws, as straps from the report of layout/core.py.

Two 56.6 um caps a stage (9.6 pF) would need about a third more core area, because the stage pair's top band is full and the space below it holds the detector. The caps fill the gap beside Rd1 and the space under the stage 2 array, and the core grew from 352 by 367 um to 389 by 367 um (142,763 um2).

The top edge carries, from left to right, these ports and the off-core parts that land on them:

| Port | Joins |
|---|---|
| emit1 | Le, through the emitter strip and lead |
| out1 | Ld1 and Lm |
| vdd1 | Ld1 |
| vss1 | Le |
| vss, first column | the ground bonds, and vss1's line |
| vdd, first column | the supply bond, and vdd1's line |
| in2 | Lm |
| vdd2 | Ld2 |
| vdd, second column | vdd2's line |
| vss, second column | the ground bonds, and vss2's line |
| vss2 | stage 2's return, joined to emit2 |
| emit2 | stage 2's return, through the strip and lead |
| out2 | Ld2 |

in1 and rfout stay on the left and right edges. Stage 2's emitter strip is fed from its left end, beside vss2, because stage 2's return is a plain joint between the two ports and must be short; the strip then adds about 13 pH (modelled) where a strip fed at its middle would add about 3 pH.

## Local caps and a metal supply line resonate
In schematic runs of a copy of commit e459473 with 9.6 pF of local caps a stage and a 10 um wide TopMetal1 line from each local node to vdd, Rollett k at fast_cold fell to 0.97 with 20 um lines and 0.69 with 40 um lines (sp bench). The caps and the line's inductance form a parallel resonance in the stage load (near 18 GHz with 20 um), which nothing damps. A line of Metal4 carries enough resistance to damp it: with 4.8 pF a stage and about 2 ohm in each line, the same runs gave k of 1.42 and a ripple of 1.57 dB. Metal4 must be 7 um wide for the 9.1 mA that a stage draws at fast_cold and 105 C, which leaves a long line under-damped. On the drawn core with vdd1 fed from Rd1 over 103 um of 7 um Metal4, the resonance sat near 8 GHz on stage 1's own peak and the ripple was 4.80 dB at fast_cold and 3.93 dB at slow_cold (sp bench, extracted core, the drawing of commit 0a3f01a with its lines widened, not committed).
Fix: vdd1 leaves the far edge of its caps and reaches a vdd column 10 um away, so the resonance lies above the band (commit 1437c09). With one column shared by both stages, vdd2's line was 28.5 um, and doubling every supply and ground strap raised the ripple to 3.34 dB at slow_cold and 3.88 dB at fast_cold (3.45 and 4.17 dB with vdd2's line alone doubled, copies of commit 0eee01a). Each stage now has its own vdd column, and each line is 10 um (commit 8f1ceae).

## Ground lines in series with Le
The first drawing ran vss1 and vss2 over 35 and 33 um of TopMetal1 to one ground column between the stages. S11 was -7.54 dB at fast_cold and -6.25 dB at slow_cold, with 5.69 and 3.37 dB of ripple (sp bench, extracted core, before commit 0a3f01a). vss1's line lies in the input loop with Le, and the two lines together join the stages' returns. With the lines set to 1 um in the level, S11 was -10.20 and -8.96 dB.
Fix: the vss port has a column beside each local ground, and the lines are 3.7 and 4.0 um. This also puts the vss ports on the top edge by the emitter ports, where Le and stage 2's return land.

## n+ antenna diode stalled the power bench
With two dantenna diodes on det_en, the power bench at tt on the schematic ran for over 20 minutes where it had taken 4 s, and stopped making progress at about 12 ns, with the supply near 0.45 V. A lone dantenna behind 10 kohm stalls the same way in ngspice, on the area part of the kit's model; a dpantenna does not.
Fix: one dpantenna in the enable inverter's well, from det_en to vdd (commit abb6356). The run at tt on the schematic takes 4 s again.

### Local supplies against their straps
Rows judged as in the sp bench, extracted core, test mode off and on, commit 8f1ceae. "Without local caps" is a copy with the four local caps taken out of the layout and the schematic; "straps doubled" is a copy with the lengths of vdd1, vdd2, vss1 and vss2 doubled in the off-core values.

| Case | Corner | k, off | k, on | Ripple, off (dB) | Ripple, on (dB) |
|---|---|---|---|---|---|
| Design | slow_cold | 2.091 | 2.090 | 1.95 | 1.95 |
| Design | fast_cold | 1.710 | 1.709 | 1.46 | 1.47 |
| Without local caps | slow_cold | 0.629 | 0.630 | 5.25 | 5.25 |
| Without local caps | fast_cold | 0.404 | 0.422 | 2.53 | 2.53 |
| Straps doubled | slow_cold | 2.089 | 2.087 | 2.11 | 2.11 |
| Straps doubled | fast_cold | 1.710 | 1.709 | 1.49 | 1.50 |

Without the local caps the loads return through vdd and the bias block's caps, and k falls below 1 at both corners. The same runs with the off-core values of the retune (commit cab3cef), the design and a copy with the four straps doubled:

| Case | Corner | k, off | k, on | Ripple, off (dB) | Ripple, on (dB) |
|---|---|---|---|---|---|
| Design | slow_cold | 1.891 | 1.890 | 1.82 | 1.82 |
| Design | fast_cold | 1.466 | 1.465 | 1.18 | 1.19 |
| Straps doubled | slow_cold | 1.890 | 1.889 | 1.96 | 1.95 |
| Straps doubled | fast_cold | 1.467 | 1.466 | 1.25 | 1.25 |

### Rows on the extracted core at commit 8f1ceae
The off-core parts are those of the earlier retune, not tuned again for this core. Only these runs were made: the sp bench at slow_cold and fast_cold, the noise bench at slow_hot, and `signoff run signoff/core.toml`.

| Row | Limit | slow_cold | fast_cold | slow_hot |
|---|---|---|---|---|
| S21, least from 6 to 16 GHz (dB) | at least 12 | 15.48 | 18.07 | |
| Gain ripple (dB) | at most 3 | 1.95 | 1.46 | |
| S11 (dB) | at most -7 | -8.13 | -9.57 | |
| Rollett k, test mode off and on | above 1 | 2.090 | 1.709 | |
| Rollett delta, test mode off and on | below 1 | 0.801 | 0.812 | |
| Noise figure, 7 to 15 GHz (dB) | at most 5 | | | 4.57 |

`signoff run signoff/core.toml` ended SIGNOFF PASS in 22 s: the core alone with its off-core parts gave S21 of 15.89 dB at tt, 13.47 at slow_hot, 15.54 at slow_cold and 18.06 at fast_cold, the antenna row 0, and the wiring 1,584 fF in all.

### Stage currents, extracted against schematic
Power bench, emitter currents of the two stages (mA), commit 8f1ceae, with the same bench on commit e459473 (before the local grounds) beside them:

| Corner | Netlist | Stage 1 | Stage 2 | Supply power (mW) |
|---|---|---|---|---|
| tt | extracted | 6.347 | 6.740 | 16.39 |
| tt | schematic | 6.347 | 6.740 | 16.39 |
| tt | extracted, e459473 | 6.358 | 6.793 | 16.47 |
| slow_hot | extracted | 6.687 | 6.918 | 15.33 |
| slow_hot | schematic | 6.687 | 6.918 | 15.33 |
| slow_hot | extracted, e459473 | 6.694 | 6.949 | 15.38 |

The extraction holds capacitance only, so its DC currents equal the schematic's by construction, and neither sees the drop along a drawn wire. The drop that the review estimated for the old shared Metal2 line (2.7 to 5.0 mV) is gone from the mirror's path: each reference emitter now carries only its own 0.36 mA over its own strap of about 20 um by 1.4 um of Metal3, about 0.45 mV at fast_cold and 105 C (hand estimate from the drawn strap). Stage 1 runs 6% below stage 2 because Le's loss resistance and the straps degenerate its emitter and not its reference, as in the earlier design.

### Current density at 105 C
Currents from an operating point at fast_cold with the temperature set to 105 C (ff, 1.32 V), the highest-current case: `signoff sim signoff/alblna.toml power --corner fast_cold --at temp=105` at commit 8f1ceae gave 8.725 mA in stage 1 and 9.146 mA in stage 2 on the extracted core. The split of each branch comes from the same run on a schematic copy with zero-volt sense sources in Rd1, Rd2, the reference emitters and the sense resistors, which gives the same stage currents to 0.1 uA: Ld1 5.370 mA, Rd1 3.346 mA, Ld2 8.715 mA, Rd2 0.421 mA, each reference emitter 0.358 mA and each leg 0.368 mA. Widths and cut counts are measured in the GDS. The limits are those of the kit's process specification for 11 years at 105 C (section on maximum current density): Metal1 1 mA/um (0.36 mA below 0.36 um), Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um, 0.3 mA a contact, 0.4 mA a Via1 to Via4, 1.4 mA a TopVia1 and 10 mA a TopVia2.

| Net | Wire | Layer | Width (um) | Cuts | Current (mA) | Limit (mA) |
|---|---|---|---|---|---|---|
| emit1 | lead to the top edge | TopMetal2 | 6.0 | | 8.73 | 96 |
| emit1 | strip, each half from the lead | TopMetal2 over Metal2 to TopMetal1 | 3.0 and 1.555 | 232 Via2, 232 Via3, 174 Via4, 33 TopVia1, 14 TopVia2 | 4.36 | 48 in TopMetal2, 46 in TopVia1 |
| emit2 | lead to the top edge | TopMetal2 | 6.0 | | 9.15 | 96 |
| emit2 | strip, fed from its left end | TopMetal2 over Metal2 to TopMetal1 | 3.0 and 1.555 | 468 Via2, 468 Via3, 351 Via4, 66 TopVia1, 28 TopVia2 | 9.15 | 48 in TopMetal2, 92 in TopVia1 |
| out1 | collector plate | Metal3 and Metal4 | 4.0 each | 234 Via1 from the collector strip | 8.73 | 16 |
| out1 | pin stack to Ld1 | Metal4 to TopMetal2 | 6.0 | 72 Via4, 12 TopVia1, 3 TopVia2 | 5.37 | 16.8 in TopVia1 |
| out1 | Rd1 collector head | Metal2 and Metal3 strap, Metal1 head | 2.3, head 0.3 | 21 Via1, 105 Via2, 40 Via3 | 3.35 | 8.4 in Via1 |
| out1 | Rd1 collector head contact | contact bar, 9.86 um | | about 29 contacts at their pitch (estimate) | 3.35 | 8.7 |
| vdd1 | Rd1 supply head | Metal2 and Metal3 strap, Metal1 head | 2.3, head 0.3 | 21 Via1, 105 Via2, 70 Via3 | 3.35 | 8.4 in Via1 |
| vdd1 | band from Rd1 and the vdd1 pin to the caps | Metal4 | 7.0 | 72 Via4, 18 TopVia1 to the cap plate | 8.72 | 14 |
| vdd1 | tap at the caps' far edge and the line to vdd | Metal4 | 7.0 | 126 Via4, 33 TopVia1 | 8.72 | 14 |
| vss1 | pin on the cap bottom plate | Metal5 | 6.0 | | 9.08 | 12 |
| vss1 | tap and line to the ground column | TopMetal1 | 10.5 | 33 TopVia1 | 9.08 | 46 in TopVia1 |
| out2 | collector plate | Metal3 and Metal4 | 4.0 each | 234 Via1 from the collector strip | 9.15 | 16 |
| out2 | pin stack to Ld2 | Metal4 to TopMetal2 | 6.0 | 72 Via4, 12 TopVia1, 3 TopVia2 | 8.72 | 16.8 in TopVia1 |
| out2 | Rd2 heads | Metal1 head to Metal3 | head 0.3 | 7 Via1 each | 0.42 | 2.8 |
| vdd2 | band from Rd2 and the vdd2 pin to the caps and the line to vdd | Metal4 | 7.0 | | 9.14 | 14 |
| vss2 | pin and line to the ground column | TopMetal1 | 3.0 | | 9.50 | 45 |
| vdd, vss | supply and ground columns, bias feed | TopMetal2, TopMetal1 and Metal5 | 4.0 | | 0.78 | 8 |
| leg1, leg2 | Kelvin tie of each reference emitter | Metal3 | 1.4 | 21 Via3, 21 Via4 | 0.36 | 2.8 |
| leg1, leg2 | leg tracks over the mirror row | Metal2 | 0.6 | | 0.37 | 1.2 |
| leg1, leg2 | leg lines past the detector | Metal3 and Metal4 | 1.0 | | 0.37 | 2.0 |
| s1, s2 | sense resistor head to the source track | Metal1 head, Metal2 | 0.3 | 19 Via1 along the head | 0.37 | 7.6 |
| vdd | sense resistor tap | Metal1 to Metal4 | 0.6 | 6 Via1, 6 Via2, 6 Via3 | 0.37 | 2.4 |
| vdd | bias block supply line | Metal4 | 1.0 | 24 Via4, 3 TopVia1 at the spine | 0.78 | 2.0 |

Every wire is within its limit, the highest share being vss1's pin at 76% of its Metal5 limit. Along Rd1's heads the cuts take the current into the straps every 0.48 um, so the heads' own Metal1 carries little of it. The stage bases carry about 0.06 mA and the detectors 0.05 mA each in test mode, so they are left out. Before this work, vdd2's line was 4.5 um of Metal4 (9.0 mA) for 9.1 mA, the vss1 tap had 6 TopVia1 (8.4 mA) for 9.1 mA, and each sense resistor head was cut over 1.2 um of its 10 um, so its 0.3 um of Metal1 carried the whole 0.37 mA against 0.36 mA.

### Antenna check
The kit's antenna deck on the core of commit e459473 gave 16 items (Ant.b on Metal4, Metal5, TopMetal1 and TopMetal2, four each) at the detector footswitches and the enable inverter, where det_en reaches the gates over long Metal4. With the dpantenna on det_en it gives none. signoff runs no antenna rules on a cell of kind analog, so scripts/antenna_bench.py runs the deck on each drawn cell on one thread (about 5 s for the core), reads its report database, checks that the deck's own verdict agrees with it, and prints antenna_items; the row antenna of signoff/core.toml holds it at zero, and signoff/pending says so under a tool row.

### Strap report
layout/core.py writes build/layout/straps.txt with every bar of the RF path in the core's frame: the RF input and output lines to the core's edges, each emitter lead and strip, and the lines of vdd1, vdd2, vss1 and vss2. tests/test_straps.py measures each bar in the GDS with KLayout (that of $PYTHON_EXE): it must be covered by its metal, run no further along its axis than reported (a lead may meet its strip), have the reported width at its narrowest, lie on its port's net through the cuts, and reach the core edge where it should. It then checks that circuits/offcore_values.spice holds the same sizes and that the level places each strap once, on its own metal. At commit 8f1ceae:

| Strap | Metal | Length (um) | Width (um) | Placed in the level |
|---|---|---|---|---|
| rfin_line | TopMetal2 | 25.80 | 8.00 | between Lb and in1 |
| rfout_line | TopMetal2 | 26.00 | 10.00 | between rfout_core and rfout |
| emit1_lead | TopMetal2 | 6.00 | 6.00 | between emit1 and the strip |
| emit1_strip | TopMetal2 | 56.10 | 3.00 | fed at its middle, a sixth of a half bar, before Le |
| emit2_lead | TopMetal2 | 6.00 | 6.00 | between emit2 and the strip |
| emit2_strip | TopMetal2 | 56.10 | 3.00 | fed at its end, a third of the bar, to vss2 |
| vdd1 | Metal4 | 10.20 | 7.00 | between vdd1 and vdd |
| vdd2 | Metal4 | 10.01 | 7.00 | between vdd2 and vdd |
| vss1 | TopMetal1 | 3.70 | 10.50 | between vss1 and vss |
| vss2 | TopMetal1 | 4.00 | 3.00 | between vss2 and vss |

The RF lines are now measured to the core's edges (25.8 and 26.0 um, where the old report gave 6.4 and 8.2 um within the stage pair), and the strips, which no netlist held before, are modelled.

## Assemblies

benches/leads.spice sets where each RF port's ground lands. Every RF bench (sp, noise, function, power and testmode) names its assembly, and the model's block runs stay in the common fixture.

| Assembly | Ports | Die's ground | Rows judged there |
|---|---|---|---|
| common | between each signal pad and node 0 | one lead of 20 pH and 0.02 ohm | every row of the specification but the test mode |
| bumps | through a 20 pH signal bump to node 0 on the board | two bumps from vss1 for rfin, two from vss2 for rfout, four from vss, 20 pH and 5 mohm each | s21_bumps, ripple_bumps, s11_bumps, stability_k_bumps and stability_delta_bumps, with every bump doubled to 40 pH |
| wafer | between each signal pad and its own ground pads on vss1 and vss2 | the supply's ground needle on vss, 20 pH and 0.02 ohm | testmode and testmode_mismatch, with the on-wafer constant |

In every assembly vdd is fed through 1 nH and 0.5 ohm. The bumps' mutual inductance is not modelled.

### Largest common lead
The sp bench of benches/crossings.toml ran with the common lead swept from 20 to 21 pH in steps of 0.2 pH, test mode off and on, at the four corners and the five crossings (extracted core, commit bb715db, 6 minutes on 2 jobs). Each k is the lower of the two test-mode states.

| Corner | k at 20.0 pH | 20.4 pH | 20.8 pH | 21.0 pH | ripple at 20.8 pH | S11 at 20.8 pH |
|---|---|---|---|---|---|---|
| tt | 1.993 | 1.937 | 1.882 | 1.856 | 1.41 dB | -8.12 dB |
| slow_hot | 2.174 | 2.124 | 2.077 | 2.054 | 1.60 dB | -7.57 dB |
| slow_cold | 1.890 | 1.836 | 1.784 | 1.759 | 1.88 dB | -7.53 dB |
| fast_cold | 1.465 | 1.417 | 1.372 | 1.349 | 1.25 dB | -9.02 dB |
| slow_fast_lo | 2.804 | 2.733 | 2.665 | 2.632 | 1.38 dB | -8.25 dB |
| slow_fast_hi | 2.793 | 2.723 | 2.656 | 2.624 | 1.37 dB | -8.36 dB |
| fast_slow_lo | 1.211 | 1.165 | 1.120 | 1.098 | 2.60 dB | -7.70 dB |
| fast_slow_hi | 1.099 | 1.054 | 1.011 | 0.991 | 2.88 dB | -7.87 dB |
| fast_hot_lo | 2.222 | 2.161 | 2.102 | 2.074 | 1.43 dB | -8.45 dB |

The largest common lead that keeps k above 1 at every corner, every crossing and both test-mode states is 20.8 pH with the non-RF pins as the sp bench has them (README, Supply and ground leads, and assemblies), set by fast_slow_hi with test mode on. Its mode lies near 27 GHz, where S21 is under 5 dB, so no in-band part reaches it. The flip-chip assembly keeps k at 3.08 and 2.99 (test mode off and on) at fast_slow_hi with every bump doubled to 40 pH (same run).

### Test mode in both assemblies
`make testmode-assemblies` at commit bb715db ran the testmode bench at the four corners on-wafer and on the board, with the constants of 15.434 dB (wafer) and 15.522 dB (bumps, 20 pH bumps) fixed at tt (extracted core).

| Corner | S21 at 10 GHz, wafer | Error, wafer | S21 at 10 GHz, bumps | Error, bumps |
|---|---|---|---|---|
| tt | 17.51 dB | 0.00 dB | 17.57 dB | 0.00 dB |
| slow_hot | 15.27 dB | 0.65 dB | 15.31 dB | 0.68 dB |
| slow_cold | 17.52 dB | 0.10 dB | 17.57 dB | 0.10 dB |
| fast_cold | 19.40 dB | 0.69 dB | 19.49 dB | 0.73 dB |

In the common fixture with its own constant the same bench gave 0.98 dB at slow_hot and 1.03 dB at fast_cold (clean-clone CI run at commit db5466b), so the fixture's lead added about 0.3 dB of the error at both ends.

### Crossings in each assembly
`make crossings` at commit 930e162 ran sp, noise, bias_sweep, detector_check, mux_check, bias_step, ctrl_cosim and testmode (no mismatch samples) at the five crossings of benches/crossings.toml and at slow_cold (extracted core). The sp rows are in the common fixture, the bump rows in the bumps assembly at 40 pH and the test mode on-wafer. Every row of the specification and of the project was met at every crossing. The stretch row nf_10g, stated at tt only, read 3.86 dB at slow_fast_lo and 3.58 dB at fast_hot_lo. S11 is the worst over 7 to 14 GHz, k the lower of the two test-mode states.

| Crossing | S21 min | ripple | S11 | NF | k | delta | test-mode error, wafer | S21 min, bumps | ripple, bumps | S11, bumps | k, bumps | mux R (ohm) | wrong outputs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_fast_lo | 12.71 | 1.38 | -8.30 | 4.47 | 2.804 | 0.796 | 0.57 | 12.65 | 1.61 | -9.37 | 5.209 | 1418 | 0 |
| slow_fast_hi | 13.13 | 1.37 | -8.41 | 4.42 | 2.793 | 0.795 | 0.48 | 13.06 | 1.58 | -9.53 | 5.109 | 735 | 0 |
| fast_slow_lo | 18.40 | 2.51 | -7.79 | 2.13 | 1.211 | 0.775 | 0.58 | 19.48 | 0.99 | -9.99 | 3.140 | 839 | 0 |
| fast_slow_hi | 18.82 | 2.78 | -7.97 | 2.08 | 1.099 | 0.771 | 0.71 | 20.08 | 0.90 | -10.41 | 2.993 | 451 | 0 |
| fast_hot_lo | 16.06 | 1.38 | -8.74 | 3.58 | 2.222 | 0.785 | 0.28 | 15.95 | 1.51 | -10.27 | 4.319 | 688 | 0 |
| slow_cold | 15.95 | 1.82 | -7.60 | 2.72 | 1.890 | 0.788 | 0.10 | 16.58 | 1.06 | -9.15 | 3.683 | 3246 | 0 |

S21, ripple, S11 and NF are in dB. The bias loop's overshoot stayed under 0.0001% at every crossing.
