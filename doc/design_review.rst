Design review
=============

The plan was read before design work with only the requirements beside it.
Each finding below is a failing case worked by hand from the plan and the
kit's model cards, with its severity, the fix taken into the plan, and the
test or run that now covers it with its latest result. R2-1 and R2-2 come from
a second reading of the plan, DR16 to DR22 from the review of the first
cut and of the plan for the drawn core, and DR23 to DR37 from the review of
the signed-off drawn core, its model view and its test mode. DR43 to DR50
come from the review of the core with local supplies and of the plan for
assemblies and the stagger; DR44 and DR50 stay open for the stagger. Results are from the extracted core
where the row says so, in the runs named, and each run is repeated by
``signoff run`` in CI unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR1
     - The input detector reads Vinc (1 + S11). With a fixed stage current the
       input's real part follows 1/T, so 20 log10 abs(1 + S11) spreads by
       about 2 dB over the corners against 0.5 dB budgeted.
     - serious
     - The bias turns iref into a current that rises with temperature
       (delta-VBE cell and PMOS mirror).
     - sp bench, tap_db at every corner on the extracted core: -2.45 dB at
       slow_hot and slow_cold, -2.15 dB at tt, -1.72 dB at fast_cold, so
       -0.30 to +0.43 dB around tt. testmode rows.
   * - DR2
     - At slow_hot with a fixed current, S21 falls to about 12 dB and the
       band-edge noise figure reaches about 5.6 dB.
     - serious
     - Temperature-rising bias, and budgets with a worst-corner column.
     - s21 and nf rows at slow_hot, extracted core: 13.70 dB and 4.54 dB.
   * - DR3
     - The -25 dBm tone drives Q1 to 1.8 to 2.4 VT with 120 fF at its base,
       so the large-signal gain departs from S21 by 1 to 1.6 dB.
     - serious
     - More base-emitter capacitance and a nominal gain near 16 dB. As built,
       Cbe1 is 155 fF rather than the planned 350 fF, because the larger cap
       cost 0.7 dB of noise figure at 15 GHz (see the design notes).
     - An AC run of the input network gave 8.4 to 9.5 mV of base-emitter
       swing at the tone (0.42 VT at -40 C, schematic). The testmode bench
       reads the emitter currents with the tone off and on: on the extracted
       core stage 2 moves by 1.8% at slow_hot and 21.8% at fast_cold, over
       the 5% aimed at (design notes). function row at every corner; testmode
       rows.
   * - DR4
     - A single input resonance of 120 fF reaches only -3 to -4 dB of S11 at
       7 and 14 GHz, and the ripple row fails.
     - serious
     - A low-Q input. As built, shunt feedback Rf1 carries part of the match.
     - s11 and ripple rows at every corner, extracted core: -7.88 dB and
       2.43 dB at worst.
   * - DR5
     - Below the band the inductive load makes the Miller conductance of Cbc
       negative, abs(S11) reaches 1.2 near 3 GHz and k fails.
     - serious
     - rppd and cap_cmim feedback from collector to base of Q1.
     - stability_k and stability_delta rows from 0.5 GHz, both modes,
       extracted core: k 1.41 at fast_cold, delta 0.82. The sp bench prints
       the largest abs(S11) below 6 GHz (0.84).
   * - DR6
     - The detector rises are 0.5 to 3 mV on 0.4 V nodes, and ngspice's
       default reltol allows 0.3 to 0.45 mV of error.
     - serious
     - Tight tolerances, readings averaged over whole tone periods, each
       detector read off then on, meter modelled as 10 Mohm and 2 pF. The
       deck uses reltol 1e-4, because 1e-5 costs several times the CPU time,
       and keeps trtol at ngspice's default of 7.
     - testmode bench: each on reading drifts under 2 uV between the halves
       of its window. On the extracted core the estimate moved by 0.018 dB
       between reltol 1e-4 and 1e-5 (make testmode-tolerance, outside CI),
       and the ratio of the rises by 0.014 dB between trtol 1 and 7.
   * - DR7
     - The CI budget left out the planted faults, and a fault on
       testmode_mismatch would add 40 CPU minutes.
     - serious
     - Faults aim at short rows. The testmode deck was timed; the mirror is
       drawn with 20 um fingers, the tone is on for 209 ns and the deck
       keeps trtol at 7 (design notes).
     - The circuit faults aim at the ripple and model_agreement rows. The
       testmode deck takes 7 minutes at tt alone on the extracted core, and
       .ci/run in a clean clone at 3d8e249 took 24 minutes 56 seconds on 8
       cores, with the model, controller and flow benches and four faults.
   * - DR8
     - TEST drove both det_en and the mux, so dbias could never be read low
       and a part with its detectors stuck on passed.
     - minor
     - Bit 3 (DET) enables the detectors on its own.
     - ctrl bench, the self-checking Icarus bench, checks every output after
       each load with DET set and clear, with and without TEST: 0 failed
       checks in the sign-off run at f7f2942, and the planted STEP fault is
       caught with 262. The ctrl_cosim deck (TEST with SEL 7 and DET clear
       reads det_en low) is kept but is not run by the sign-off, as no row
       uses it.
   * - DR9
     - The noise bench counted the load's own noise.
     - minor
     - Source and load resistors are noiseless.
     - Measurement test: a matched 3 dB pad at 290 K reads 3.0 dB within
       0.05 dB.
   * - DR10
     - The input network's loss was budgeted too low for the planned input.
     - minor
     - Smaller Lb, and the noise budget recomputed.
     - noise bench at every corner. Lb is 0.56 nH.
   * - DR11
     - The Widlar bias with a fixed iref gives only T^0.5 at full current,
       and S21 falls to 11 to 11.5 dB at slow_hot.
     - serious
     - The Widlar runs at a quarter of iref and the PMOS mirror scales it by
       ten.
     - make bias-sweep (outside CI): stage current 5.7, 6.8 and 8.0 mA at -40,
       27 and 105 C at tt. s21 row at slow_hot: 13.70 dB (extracted).
   * - DR12
     - The input tap term is still about 0.9 dB with the planned bias.
     - serious
     - Le centred at tt and a slightly inductive input at 10 GHz.
     - tap_db at every corner (see DR1); testmode rows.
   * - DR13
     - The leg feeds N + 1 base currents, so the stage current sits about 5%
       low at slow_hot, and the temperature reading at the collector was wrong.
     - serious
     - The loss is budgeted, and channel 6 reads the reference base b1.
     - make bias-sweep: ratio 0.94 at slow_hot with a 25-unit chain.
   * - DR14
     - Q2's swing at the test tone passes 40% of its bias at -40 C.
     - minor
     - Rd2 counted in the swing rule, compression budgeted at 0.3 dB.
     - testmode bench prints the collector currents with the tone on; testmode
       rows at every corner.
   * - DR15
     - The Le rule named the DC block instead of the base-emitter
       capacitance, and left out Rf1.
     - minor
     - Le is sized on the simulated input with Rf1 and Cf1 in place.
     - sp bench prints Re(Zin) at 10 GHz: 31.9 ohm at tt (extracted). The
       retune of the extracted core placed the input lower than the plan's
       50 ohm, because the match from 7 to 14 GHz and the tap spread were
       better there.
   * - R2-1
     - The binding rows hold the extracted core, but the only configuration
       is of kind models, so a core whose layout parasitics cost 2 dB would
       pass on the schematic.
     - serious
     - A configuration of kind analog for the drawn core, with DRC, LVS and
       the binding rows on its extracted netlist.
     - signoff/core.toml passes DRC, LVS and the s21 row on the extracted
       core (14.54 dB at slow_hot), and signoff/alblna.toml judges every
       row on the extracted core.
   * - R2-2
     - The detector bases follow vdd, and the tone's rectified current sags
       vdd by about 0.2 mV through 0.5 ohm of probe contact, which corrupts
       rises of about 1 mV unequally at slow_hot.
     - serious
     - The tester also reads dbias (channel 7, which follows vdd) with the
       tone on and off, and the step is taken out of both rises. The testmode
       bench feeds vdd through 0.5 ohm.
     - testmode bench at tt: vdd steps by -0.23 mV with the tone on, and the
       dbias reading follows it within 1 uV. Measurement test of the
       correction.
   * - DR16
     - The bias reference loop's stability was shown only by a loop-gain run
       outside CI.
     - serious
     - Bench bias_step and the row bias_loop. The bench reads the swing past
       the settled level against the first swing, which for a second-order
       loop equals its closed-loop step overshoot.
     - bias_loop row at every corner, extracted core: under 0.001%. A copy
       without the lead caps read 0.0% (82 degrees of phase margin by a
       loop-gain run), and a copy with a 5 pF reference base cap and no lead
       cap read 23.4% (45 degrees), outside CI (design notes).
   * - DR17
     - A capacitance-only extraction cannot see the emitter and ground
       straps, and the benches fed vdd ideally.
     - serious
     - emit2 is a core port, the two stages' returns meet only at the IP's
       ground, layout/core.py reports the straps and the levels place them,
       and every RF bench feeds vdd and vss through 1 nH and 0.5 ohm and
       20 pH and 0.02 ohm. Le and the other off-core inductors were retuned.
     - tests/test_straps.py holds the levels to the layout's report. s21,
       ripple, s11, nf and stability rows met at every corner on the
       extracted core with straps and leads.
   * - DR18
     - Faults that patch the drawn core's schematics would catch nothing.
     - serious
     - The circuit fault patches Ld2 in circuits/alblna_analog.spice, and
       the layout fault patches layout/core.py with build = "make -B
       layout".
     - Faults check of signoff/core.toml: the decoupling strap fault is
       caught by lvs. The Ld2 fault aims at the ripple row of
       signoff/alblna.toml (3.53 dB at slow_hot with the fault, extracted,
       before the retune of this revision).
   * - DR19
     - The 20 pF filter caps and the 9.6 pF decoupling cap break MIM.g.
     - serious
     - Each filter cap is three 66.6 um caps and the decoupling cap two
       56.6 um caps, in the schematic first.
     - drc check of signoff/core.toml: no violation.
   * - DR20
     - The calibration constant was fixed on the schematic.
     - minor
     - make calibrate runs on the extracted core.
     - benches/testmode_calibration.spice, written by scripts/calibrate.py
       from the extracted core at tt.
   * - DR21
     - make setup installed into the machine's Python.
     - minor
     - make setup builds build/venv, which .ci/run also uses, and every
       target runs from it.
     - .ci/run calls make setup.
   * - DR22
     - The crossings of transistors against passives were not run.
     - minor
     - make crossings runs sp, noise, bias_sweep, detector_check, mux_check
       and bias_step from benches/crossings.toml, outside signoff/.
     - Table in the design notes. Fast transistors with slow passives first
       missed k (0.63) and ripple (3.47 dB), and were mended by the retune.

   * - DR23
     - The stage loads returned to ground through about 0.39 nH of core
       wiring that the capacitance-only extraction cannot see; 0.37 nH in
       series with Rd1 and Rd2 took k at fast_cold to 0.016 on the schematic.
     - serious
     - Each stage has a local supply (vdd1, vdd2) with two cap_cmim to a
       local ground (vss1, vss2) at the stage pair. Rd1 and Rd2 and the
       supply ends of Ld1 and Ld2 land there, and the lines to the core's
       vdd and vss columns are reported by layout/core.py and placed as
       straps in the level.
     - Rows at every corner with the straps. sp runs at commit cab3cef:
       with every supply and ground strap doubled, k 1.89 and 1.47 and
       ripple 1.96 and 1.25 dB at slow_cold and fast_cold, against 1.89 and
       1.47 and 1.82 and 1.19 dB as designed. A copy without the local caps
       at commit 8f1ceae gave k 0.63 and 0.40 (design notes).
   * - DR24
     - The emitter returns had no ground port near them, and both reference
       emitters shared one 1 um Metal2 line, worth 3 to 4% of stage current.
     - serious
     - vss1 and vss2 ports on the top edge beside emit1 and emit2, where Le
       and stage 2's return land. Each reference emitter returns by its own
       1.4 um Metal3 strap to its stage's local ground.
     - power bench, stage currents of the whole circuit, extracted against
       schematic at tt and slow_hot (commit 8f1ceae, design notes): equal
       to 0.001 mA, 6.35 and 6.74 mA at tt.
   * - DR25
     - Both heads of Rd1 carried five times the kit's Metal1 limit at
       105 C, and its vias 91 to 100% of theirs.
     - serious
     - Rd1's heads are strapped on Metal2 and Metal3 along their whole
       length; every wire over 0.1 mA is sized from an operating point at
       fast_cold and 105 C.
     - Current-density table in the design notes (commit 8f1ceae, stage
       currents 8.73 and 9.15 mA): every wire within its limit, the highest
       at 76%.
   * - DR26
     - Four gates on det_en broke the kit's antenna rule (16 items), and
       signoff runs no antenna rules on a cell of kind analog.
     - serious
     - A dpantenna on det_en in the enable inverter's well. The antenna
       bench of signoff/core.toml runs the kit's antenna deck on every drawn
       cell, and a 'tool:' row in signoff/pending names it.
     - Row antenna of signoff/core.toml: 0 items. Tests of the report
       reader on known, empty, garbled and missing reports.
   * - DR27
     - The strap report took the RF lines in the stage block's frame and
       left out the emitter strips.
     - minor
     - layout/core.py measures every RF-path bar of the final core, the
       lines of vdd1, vdd2, vss1 and vss2 included.
     - tests/test_straps.py measures each bar in the GDS and holds the
       report, circuits/offcore_values.spice and the level to it.
   * - DR28
     - A strong input drives Q2 past the kit's collector-emitter rating, and
       no maximum input is stated.
     - serious
     - Open: the overdrive bench, the ratings table and any change to stage
       2's base feed belong to the work on linearity and margin, which
       follows these repairs.
     - Not yet covered.
   * - DR29
     - Stage 2 compresses first, and the -25 dBm test tone sits 0.46 dB into
       compression.
     - serious
     - Open: the three attempts at the p1db stretch row and the tone
       tolerance target belong to the work on linearity and margin.
     - p1db (stretch) row and its entry in signoff/pending.
   * - DR30
     - The detector-pair mismatch was judged only at tt, where the
       systematic error is zero by construction.
     - serious
     - Open: the mismatch runs at slow_hot and fast_cold and the reduction
       of the systematic error belong to the work on linearity and margin.
     - testmode_mismatch row at tt only.
   * - DR31
     - The model bench's fits had no tests, and a factor of two turned the
       missed P1dB into a pass.
     - serious
     - Known-answer tests of fit_small_signal, interstage_load, fit_limits
       and fit_detectors on block runs made by the model's own equations,
       and the row model_p1db (the model's P1dB within 1 dB of the
       transistors').
     - tests/test_model_blocks.py: each of the five mutations named in the
       finding fails two or three tests. model_p1db at every corner.
   * - DR32
     - The model shipped with placeholder defaults and no fitted card.
     - serious
     - One card a corner under model/, written by the model bench and
       installed by make cards; the .va defaults are the tt card's. The row
       model_card holds each committed card's S21 within 0.1 dB of the fresh
       fit from 6 to 16 GHz.
     - model_card at every corner; a test holds the .va defaults to the tt
       card.
   * - DR33
     - tests/test_faults.py repeated signoff's own fault check.
     - minor
     - The test is gone.
     - Faults check of both configurations.
   * - DR34
     - The model's block runs used a hand copy of the level, and the model
       fault lived on that copy.
     - serious
     - benches/model/blocks.spice places the level's own offcore subcircuit,
       which senses the interstage current in Vinterstage. The fault types
       Lm wrong in circuits/offcore_values.spice, which both see.
     - Faults check: lm_value is caught by model_card (2.03 dB at tt in a
       patched copy of commit 70ad93d, with the values of that commit).
   * - DR35
     - Some figures named no run, or another run than the one beside them.
     - minor
     - Every figure in the README, datasheet and design notes names the
       commit of its run, and figures of earlier revisions say so. The README
       and the datasheet take their rows, views, plots and model table from
       one clean-clone CI run, and each plot names that run in its footnote.
     - The README and datasheet cite the clean-clone ``.ci/run`` at commit
       db5466b (SIGNOFF PASS for both configurations, 16 min 54 s on 8
       cores); make views read that run's sp and noise folders, and make
       plots fails when no run is named.
   * - DR36
     - rsync installed and patch not; make plots left the model plot out;
       linearity ignored a failed signoff sim; two fits never checked their
       success; Rollett k repeated scikit-rf.
     - minor
     - Each mended: .ci/run installs patch, make plots fails without the
       model's sweep, linearity stops on a failed run, fit_limit and
       fit_first_order raise on a failed fit, and k comes from scikit-rf's
       Network.stability.
     - .ci/run on a clean clone; tests of each (missing sweep, failed
       signoff sim, failed fit, known two-ports in both orders).
   * - DR37
     - The search that set the off-core parts ran outside the project.
     - minor
     - The search bench of signoff/alblna.toml evaluates batches of
       candidates through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and make
       search drives it for a fixed count of rounds.
     - Record in the design notes: on the drawn core with local supplies,
       scored at the four corners and the four crossings of transistors
       against passives, it set the five inductors at a worst margin of
       +0.060 (S21 at slow_fast_lo, 12.71 dB), +0.085 over the four corners
       (commit 1359d1d). Two earlier searches over fewer corners had each
       broken a crossing.
   * - DR43
     - Both RF ports share the die's 20 pH ground lead, so the output's
       current feeds back into the input loop: 22 pH takes k at fast_slow_hi
       to 0.89 with 3.03 dB of ripple (sp bench, extracted core, e6bdb1e).
     - serious
     - Every RF bench places the leads of benches/leads.spice with an
       assembly (common, bumps, wafer). The locked rows stay in the common
       fixture; the largest common lead for k above 1 is 20.8 pH.
     - Rows s21_bumps, ripple_bumps, s11_bumps, stability_k_bumps and
       stability_delta_bumps, every bump doubled to 40 pH; lead sweep in
       the design notes (commit bb715db).
   * - DR44
     - Stage 1 does not peak near 8 GHz, so the specified stagger is not
       built; the only peak is the interstage's, near 16.5 GHz.
     - serious
     - Open: the stage bench and three attempts at the stagger belong to the
       work on the stagger. The README and datasheet now describe the
       amplifier as built.
     - Not yet covered.
   * - DR45
     - The documents' figures came from four earlier revisions.
     - minor
     - The README and datasheet take their rows, views, plots and model
       table from the clean-clone run at 930e162 and name each row's
       assembly (common, bumps at 40 pH, or on-wafer for the test mode);
       each plot names its assembly in its title.
     - The clean-clone ``.ci/run`` at 930e162 (SIGNOFF PASS for both
       configurations, 22 min on 8 cores); make views and make plots read
       that run's folders.
   * - DR46
     - Five benches of signoff/alblna.toml run in no row.
     - minor
     - mux_check and ctrl_cosim have rows; bias_sweep and detector_check
       moved to benches/crossings.toml with their reasons.
     - Rows mux_resistance and ctrl_outputs.
   * - DR47
     - The port labels of the core's picture overlap.
     - minor
     - The labels are drawn outside the core with leader lines.
     - doc/core_layout.png, redrawn by make layout-picture.
   * - DR48
     - The test mode is judged with the ports on the common ground lead,
       not at the tester's probe card, where the committed constant errs
       1.58 dB at slow_hot (testmode bench, extracted core, e6bdb1e).
     - serious
     - The testmode bench runs on-wafer, with the constant of 15.434 dB
       fixed there; tap_db reads abs(v(rfin) - v(vss)); the board has its
       own constant of 15.522 dB.
     - testmode and testmode_mismatch rows on-wafer; make
       testmode-assemblies (design notes).
   * - DR49
     - The off-core search scored four of the five crossings.
     - minor
     - make search and make crossings take every crossing of
       benches/crossings.toml.
     - make crossings at commit 930e162 (design notes); no search was run
       again.
   * - DR50
     - The stagger as first written moves gain ahead of Q2, so the test
       tone's compression or the noise figure at slow_hot grows.
     - serious
     - Open: each attempt at the stagger holds the gain ahead of Q2 or runs
       the compression and the noise figure; belongs to the work on the
       stagger.
     - Not yet covered.
   * - DR51
     - Documents gave noiseless 20 ns readings as the tester's, 20.8 pH
       without its pin arrangement, and left the stagger off the pending list.
     - minor
     - The datasheet and README state each condition; signoff/pending lists
       the stagger.
     - Documents only; not simulated.
