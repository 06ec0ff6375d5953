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
     - The core's own configuration will run ac and trim at all three corners
       with the extracted core inside tia_afe, against the same transimpedance,
       bandwidth and peaking limits. Until the core is drawn, those rows stand
       on the pending list under the layout's key.
     - Pending until the core is drawn.
