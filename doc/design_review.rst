Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
requirements and working cases by hand on the kit's model parameters. Nothing
was simulated in the review itself. Each finding below has its failing case,
the change made to the plan, and the run that now covers it. A second set of
cases, read from the plan later, follows the first.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 31 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss_cold: the 30 uA step lifts node b by about 0.39 V, from 1.25 V to
       1.64 V, so a bleed at b drops into triode, B collapses and the step
       reads 6 to 10 % low.
     - serious
     - Budget b(dark) + 30 uA Z0/Abuf + headroom <= 1.7 V at ss_cold, and the
       buffer in an isolated p-well with its body on its source. The first
       cut also moves the bleed to the cascode's source (see C1 below), where
       it keeps about 1 V of headroom.
     - selftest_match at every corner. The top bench prints the bleed's least
       source-drain voltage (bleed_vsd_min_mv) and the load's least headroom
       (rl_headroom_min_mv) while the step is on.
   * - R2
     - Stage A's gate at b makes its current follow b, which rises 0.25 V from
       tt to ss_cold, so stage A reaches triode and Ga halves.
     - serious
     - Stage A's gate is AC-coupled (corner near 160 kHz) and biased from a
       replica fed by the bias block, and A' is set by RL/RS.
     - The relief bench prints Ga at every corner. Bandwidth at ss_cold.
   * - R3
     - A 1 MOhm shunt at the iref pin takes 0.44 to 0.75 uA of the 10 uA, so
       the step reads 4.5 to 7.5 % low.
     - serious
     - The tester's source is modelled with 100 MOhm, and the mirror's output
       is cascoded.
     - selftest_match at every corner.
   * - R4
     - Bias noise mirrored up by about 100 into the bleed and the sink reaches
       stage B's gate as 5 to 25 nV/sqrt(Hz), about 36 to 180 nA against 70 nA.
     - serious
     - The bleed, sink and cascode gate lines are RC-filtered in the bias
       block, and the noise budget counts them.
     - The noise row at every corner. The trim bench lists the largest
       contributors at the chosen code.
   * - R5
     - A long input device needed for gain puts 2 to 6 pF of gate and Miller
       capacitance on the input, and the top code reaches only 22 MHz.
     - serious
     - Stage B is cascoded with a short input device, and the bank is sized
       for the Cp that results.
     - The relief bench prints the measured Cp. Bandwidth at every corner.
   * - R6
     - Small MIM units spread by +22/-19 %, so the top code under high cap and
       the highest Ga loses phase margin.
     - serious
     - The bank is sized for the kit's spread, and the crossings of the ranges
       are run outside CI before the corners close.
     - phase_margin with 16 samples at every corner.
   * - R7
     - The fault that moves a figure of the model reruns the 4-minute model
       bench at every corner.
     - minor
     - The time budget counts it. The other faults aim at short benches.
     - The time of each CI run, recorded in the issue's closing note.

Changes made while building the first cut
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The R1 budget puts b(dark) at 1.15 V or less at ss_cold, but b(dark)
       is Vgs of stage B plus Vgs of the buffer. At ss_cold an
       nfet_01v8_lvt needs 0.63 V at 1 uA/um and 0.67 V at 3 uA/um (L = 0.15),
       and 0.59 V at L = 0.5, so b(dark) is at least 1.25 V for any practical
       width.
     - serious
     - The bleed feeds the cascode's source, so only the load resistor sits
       between b and the supply. b may then rise to within a few tens of mV of
       the supply during the step. The buffer is long (L = 0.5) and runs at
       1 uA/um to keep its Vgs low.
     - rl_headroom_min_mv and bleed_vsd_min_mv in the top bench,
       selftest_match at ss_cold.
   * - C2
     - Stage A's gain came out 1.3 against RL/RS = 2 because of its body effect
       at a source 0.37 V above the substrate.
     - minor
     - Stage A sits in an isolated p-well with its body on its source.
     - Ga in the relief bench.
   * - C3
     - The relief loop's margin falls to acos of Cf Ga/(Cp + Cf) at best
       (the positive zero), and Ga and the MIM move the same way at the
       corners, so the relief grows by about 2 from ff_hot to ss_cold.
     - serious
     - The bank is kept small (4 fixed units and four binary bits of 9 fF),
       so the trim lands near code 4 at tt, code 3 at ss_cold and code 12 at
       ff_hot, and a stage A pole near 150 MHz is set with a MIM at node a.
     - phase_margin at every corner and code.

Cases from the second reading of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Transimpedance, bandwidth and peaking are required with the core
       extracted, but the only configuration that would hold the drawn core
       runs its layout checks and the stability bench. A core whose wiring
       takes ss_cold from 38 to 33 MHz would ship with nothing pending.
     - serious
     - The core is drawn, and tia.toml lists it with its layout in place of
       its five blocks, so ac, trim, stability, relief, edges and top all run
       on the extracted core at the five corners. The core's own
       configuration holds DRC, LVS and its transimpedance at code 8.
     - Every row of tia.toml, and core_transimpedance in tia_core.toml.

Review of the first cut
-----------------------

The first cut was run at the crossings of the ranges and read against the
changed plan. X1 to X3 were measured, F1 to F5 worked by hand. The figures in
the last column come from the runs named there: schematic where it says so,
otherwise with the core extracted from its layout.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 31 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Over the crossings Ga ran from 22.5 to 38 and the transimpedance from
       8.28 to 12.25 kOhm, so ff at 1.7 V, 85 C with high passives missed
       12 kOhm, and tt at 1.9 V, -20 C with high passives gave 43.7 deg of
       phase margin at code 15.
     - serious
     - Both points are locked corners now. Stage B's input carries only the
       bleed, because a mirror returns RL's DC current, and the bleed comes
       from a constant-gm reference whose gm device is a 1/50 copy of the
       input with its resistor in RL's poly. A' is RL/RS = 1, so Ga is near
       20 and the 2 um bank units keep r at 0.59 or less at the top code.
       Ga at code 8 now runs from 16.7 to 22.3 over the five corners and the
       five crossings with the core extracted (18.4 to 23.4 on the
       schematic), which is 1.35 in (Ga - 1) against the 1.49 that the bank
       allows, but not the 10 % that the plan aimed at. The plan's budget
       is now that ratio, 1.49. With the front end extracted whole Ga runs
       from 16.67 to 22.48 over the corners and the crossings, a ratio of
       1.37 (the CI run and make crossings of ad86e65).
     - Ga in the relief bench at every corner, phase_margin with 16 samples
       at five corners, make crossings (doc/crossings.md).
   * - X2
     - The self-test's decision edges, referred to out, sat up to 50 mV from
       210 and 390 mV and moved with the corner, so a part far outside its
       transimpedance limits could pass at ss_cold.
     - serious
     - The strobe's kickback was the cause. A preamplifier (64/1 pfet pair,
       gain 5 to 6), enabled by inject, now sits ahead of a 16/1 StrongARM,
       so nothing switches at the sampling capacitors during a decision.
     - The edges bench finds both edges at five corners with 8 samples, and
       the project's own row selftest_edges holds each within 20 mV.
   * - X3
     - The last strobe, the end of inject and the opening of the out switch
       fell on one edge, and inp and the sampler's far plate settled at
       -0.21 and -0.17 V.
     - minor
     - The preamplifier keeps the StrongARM's pair off the sampling
       capacitors, and the sequencer holds inject and sel_hi for one cycle
       after the last strobe (18 cycles in all).
     - The top bench prints inp_min_mv, inm_min_mv, far_out_min_mv and
       far_thr_min_mv at every corner and sample.
   * - F1
     - Scaling Rf could meet 8.28 and 12.25 kOhm only within 1.4 %, and
       lifting Ga at the fast, hot end would take the spread past 1.5.
     - serious
     - Rf is four units of res_high_po_2p85 in series (about 10.3 kOhm),
       whose width term is small, and L0/(1 + L0) moves by 0.8 % over the
       corners with the constant-gm stage B. The schematic gave 8.22 to
       11.67 kOhm over the five corners and the five crossings, 2.7 and
       2.8 % inside the bounds.
     - transimpedance at five corners, core_transimpedance in the core's
       own configuration, make crossings.
   * - F2
     - A part at the specification's limits gives steps of 240 to 360 mV,
       30 mV from each threshold, against edges that moved by up to 60 mV.
     - serious
     - The 20 mV edge budget of X2, with the transimpedance centred as in F1.
     - selftest_edges and selftest_pass at five corners with 8 samples.
   * - F3
     - Code 15 gave r = 0.88 at tt_cold_high while the weakest point needed
       the top code for 37.6 MHz, so no bank fitted both ends.
     - serious
     - The smaller spread of Ga (X1). With the core extracted the trim picks
       code 0 to 2 at the locked corners and code 0 to 4 at the crossings
       (code 0 at ff, 1.7 V, 85 C with low passives, 42.2 MHz), which leaves
       11 or more codes above, and the worst phase margin over every code is
       60.1 deg.
     - phase_margin and bandwidth at five corners, make crossings on the
       extracted core.
   * - F4
     - Coupling from in to a acts as extra Cf times Ga - 1, and from in or
       gate to b it is multiplied by 1 + B.
     - serious
     - Rf and stage B's input sit beside the input pin at the left edge, so
       only out crosses the core. The in strap reaches the top plates on
       metal5 over a row of vss dummies, with no a or bottom-plate wiring
       under it. The extracted coupling from in to a is 3.5 fF, of which
       about 2.9 fF is the fringe inside the four fixed units' own plates
       (0.72 fF a unit with its top-plate connection, measured on a lone
       unit), against a budget of 1 fF. From in and from gate to b nothing
       is extracted (below 0.04 fF). That fringe is multiplied by Ga - 1
       exactly as the units are, so it is part of the fixed Cf, and the
       budget of 1 fF now counts the wiring only. The bench takes one
       unit's fringe as the slope of the in-to-bottom-plate coupling over
       the four bits (1, 2, 4 and 8 units), 0.81 fF, and the wiring share
       is 0.32 fF on the front end extracted whole (0.66 fF with the lone
       unit's 0.72 fF).
     - The core bench prints in_a_ff, in_a_wiring_ff, in_b_ff and
       gate_b_ff. tia_afe's rows in_a_wiring and in_gate_b hold the
       wiring share to 1 fF and in and gate to b to 2 fF on the front end
       extracted whole.
   * - F5
     - The model's 10 % rests on the bandwidth expression, which the relief
       row held only to 20 %, and the photodiode's 0.8 ns alone is 20 %.
     - serious
     - The relief bench builds the closed loop from the stages' own gains and
       poles (two sections of stage B, the buffer, stage A), the input
       node's capacitance and the photodiode's 100 Ohm and 8 pF as a node of
       its own. No parameter is fitted to the bandwidth.
     - relief_bw at every code and corner, and model_agreement at tt: the
       model bench builds the model from block runs with the same
       equations, and its bandwidth from its own simulated response is
       compared with the transistors' in the same run.

Findings while characterising the front end
-------------------------------------------

These came from the receiver bench, the sequencer's own benches and the
datasheet's plots, after the specification's rows were met. None of them
moves a row of the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 31 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A ripple on vdd reaches node b through stage B's load, and the
       follower passes it to out. The outer loop divides it by 1 + L0 only
       well inside the band: the supply gain at tt is -24.7 dB at 1 MHz and
       -1.6 dB at 35 MHz, which is about 0.1 uA of photocurrent for each mV
       of ripple at 35 MHz (receiver bench at tt, code 0, core extracted).
     - major for a receiver on a noisy supply; no row reads it
     - None in this release. The datasheet says that the supply must be
       filtered for this block. A load referred to a filtered rail, or a
       replica that cancels the ripple at b, is the fix for a later release.
     - make characterise, recorded in the datasheet's receiver table.
   * - M2
     - The self-test judges the settled step, so a part with a broken Cf
       bank, a stage A that does not relieve, or a bandwidth below the
       specification still passes it.
     - minor, by design
     - The datasheet says what the self-test covers (the midband
       transimpedance of the whole path) and what it does not.
     - The datasheet's self-test section.
   * - M3
     - The datasheet's sequence table showed pass only after the end cycle,
       while the RTL sets it at the edge that ends the high strobe's cycle,
       so a tester reading pass in the end cycle would have been told it was
       not yet valid.
     - minor
     - The table follows the RTL, and the logic bench checks pass against it
       in every cycle.
     - logic_bench.
   * - M4
     - test_en high from power-up leaves the sequencer, which has no
       power-on reset, in any state; a bad part can pass.
     - major
     - Datasheet: test_en low while the supply comes up.
     - No bench; the start-up run starts the flip-flops at 0.

Findings while drawing the rest of the front end
------------------------------------------------

These came from reading the drawn core, its benches and CI's cost again
before the bias block, the test mirror, the sampler and the comparator were
drawn. The figures are from the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 31 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - CI took 277 CPU minutes on a clean clone, which is about 139 minutes
       of wall time on a machine of two cores, past CI's 120. Most of it was
       the edges bench (14 bisection transients a sample) and the top bench
       (45 transients of 3.6 us), each with a 0.5 ns time step that bound
       every transient.
     - serious for landing
     - Each edges transient decides both edges, from a bracket of 10 mV
       about each threshold on the old search's 0.625 mV grid, with the
       old wide search kept as a fallback. A mismatch sample of the top
       bench runs the self-test alone. The relief bench builds its formula's
       frequency grid once, the stability sweep takes 20 points a decade,
       and the transients take a 2 to 4 ns maximum step. Old and new
       figures agree within the old methods' resolution at tt and ss_cold.
     - .ci/run prints its CPU time; the README's table of CPU by bench.
   * - G2
     - Stage B's RL current return (b, the level shift, the replica, the
       copy mirror, XMRET, x, the cascode and back to b) is a loop of its
       own, and no bench showed its gain. Worked by hand it is positive
       feedback of gain near +1 while the input is held, because the copy
       returns exactly RL's change of current.
     - major until measured
     - The outer loop pins b, so inside it the return's gain falls to about
       -33 dB. The return bench cuts the loop at XMRET's gate, in the
       schematic and in the extracted core alike, and holds the gain's peak
       at least 20 dB below unity at every frequency, so that the loop can
       neither oscillate nor move the outer loop's gain by more than a
       tenth.
     - return_loop at five corners.
   * - G3
     - The flow bench read a route report with no antenna count as zero
       antenna nets.
     - minor
     - A missing count fails the bench.
     - The flow's tests; flow_violations.
   * - G4
     - The top bench probed stage B's node x by its extracted name, so it
       failed on the schematic.
     - minor
     - x is a net of the core, named alike in both netlists.
     - top with and without ``--schematic``.
   * - G5
     - The Cf bank's switches and inverters carried no reasons for their
       sizes, and doc/crossings.md did not name the commit of its run.
     - minor
     - Both added. make crossings stamps its commit.
     - The bank's netlist; doc/crossings.md.

Review of the plan for the front end drawn whole and the ambient-light cancellation
-----------------------------------------------------------------------------------

The plan gained the layout of the whole front end as one block and a first
mode beyond the specification, the cancellation of ambient light (dc_en).
Both were read against the specification and the measured figures before
either was built, and cases were worked by hand. D1 belongs to the front
end drawn whole, which is built. D2 to D6 belong to the ambient-light
cancellation, which is built now, and each is covered by a row of
signoff/tia.toml on the front end extracted whole.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 31 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Extracted flat, a tia_afe that joins in and gate inside itself has
       one net where the stability bench cuts the loop, so the phase margin
       either runs on a schematic or cannot run, and probes of inner nets
       by hierarchical name (xcore.b, xsampler.far_out) find nothing.
     - serious
     - in and gate are two pins of the drawn tia_afe, joined in tia_ip and
       by the benches. a, b, x and the sampler's far plates are nets of
       tia_afe's own level, labelled in its layout, so every bench probes
       them by one name in the schematic and in the flat extraction. The
       RL current return is cut at xcore_xb_copy_f in the flat netlist.
     - phase_margin with 16 samples and return_loop at five corners on
       tia_afe extracted whole (signoff run signoff/tia.toml in CI). In the
       CI run of ad86e65 the worst margin is 60.13 deg at tt_cold_high and
       the return stays 31.31 dB below unity at ss_cold.
   * - D2
     - With dc_en high the match's photodiode-path reference is read while
       the integrator runs again and droops by 5 to 25 %, while the held
       test step does not.
     - serious
     - The reference is taken while the integrator is still held (a 2 uA
       step after the sequence, test_en still high).
     - dc_selftest_match and dc_selftest_pass (benches/top_dc.sp, five
       corners on tia_afe extracted whole, CI run of cf0284c): the reference
       is a 2 uA step after the sequence with test_en still high; the worst
       match is 1.83 % at ff_hot_high, and pass is set in the nominal run and in every
       mismatch sample.
   * - D3
     - The loop makes out - in follow the integrator's input noise below
       its corner, 100 times v/Z0 at 1 kHz, and a small gate pair across
       Rf gives 38 to 85 nA against 25 nA.
     - serious
     - Sense through resistors of some tens of kOhm into a large
       pfet_01v8_lvt pair, and list the noise contributors in this mode.
     - dc_noise (benches/ambient.tcl, which lists the largest contributors
       by device and net): met at four corners, worst 23.62 nA at tt; missed at
       ff_hot with 27.81 nA, which stands in signoff/pending with three
       attempts. The sense resistors and the pair are not the largest
       terms; the integrator's mirrors and the degeneration resistor are.
   * - D4
     - After a step of 200 uA the integrator slews while the source's gate
       travels about 0.9 V, 35 to 66 us against the first budget of 50 us.
     - serious
     - Settling budget of 100 us with the slew rate budgeted against it,
       and the loop's margin checked at 1 uA and at 200 uA.
     - dc_settling (benches/ambient_step.sp, both directions) and
       dc_loop_margin at 1 uA and 200 uA (benches/ambient.tcl): worst
       settling 85.1 us at ss_cold, worst margin 81.4 deg at tt_cold_high, CI run of cf0284c.
   * - D5
     - 0.3 uA of droop over the self-test is 1 % of the step, where the
       match's budget has 0.9 % left.
     - minor
     - Droop under 0.1 uA over the self-test.
     - dc_droop and dc_selftest_match with 200 uA of ambient
       (benches/top_dc.sp): worst droop 0.077 uA at ff_hot_high, CI run of cf0284c.
   * - D6
     - With the hold capacitor to vss and test_en high from power-up the
       source starts full on, pushes about 127 uA into in, and a good part
       fails its self-test. With dc_en low the integrator winds up.
     - minor
     - The capacitor sits on vdd, and the source's gate is held at vdd
       while dc_en is low or the bias is starting.
     - dc_startup and dc_startup_pass (benches/startup.tcl): a 100 ns ramp
       with dc_en and test_en high, the source's gate at vdd through the
       ramp, the reference current at least 13.39 uA (ss_cold) and pass set at every
       corner, CI run of cf0284c. The clock starts 10 us after the ramp,
       because the front end itself needs about 5 us at ss_cold to settle.
