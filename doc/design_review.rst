.. ---------------------------------------------------------------------------
.. design_review.rst      Review findings and the tests that cover them
.. ---------------------------------------------------------------------------

=============
Design Review
=============

1 Findings of the plan review
=============================

The plan of the front-end path was reviewed before any cell was built, and
the findings R1 to R17 below came out of that review. Each row gives the
case that fails, its severity, the fix taken into the plan, and the test or
run that covers it. Where that test does not exist yet, the row names the
step of the plan that adds it, and the item stands in ``signoff/pending``
until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The current-reuse stack of Form B needs a pfet gate below VSS
       (about -0.1 V at -40 °C) and leaves no headroom at 1.8 V.
     - Blocking
     - Form B is dropped. The stage is a pfet pair with each body on its
       own source, and every gate must stay 0.2 V above VSS at 1.8 V.
     - Sizing checks ``headroom@1.8`` at five corners in
       ``build/sizing/report.txt`` (the script exits 1 on a miss), with the
       limits tested in ``tests/sizing.test`` (headroom-gate,
       headroom-margin). The project row vds_margin of the gm bench on the
       extracted gm_stage in the ``signoff run`` of ``.ci/run`` (met, least
       166.4 mV at ff_hot), with its device selection tested in
       ``tests/bench.test``. The crossing study (step 9) is to come.
   * - R2
     - With both bodies on the tail node, gmb pulls Gm 15 % under the
       formula, and to 0.347 mS at ss_hot.
     - Serious
     - Each input device sits in its own n-well with the body on its own
       source. The pfet_pair split mode draws exactly this.
     - The lvs check of ``pfet_pair`` and ``gm_stage`` (body on sa and
       sb), the sizing check "Gm formula / simulation" within 2 % at five
       corners, ``tests/sizing.test`` (half-gm, within 5 % of a fresh half
       run), and ``tests/bench.test`` (tt-formula: the gm bench on the
       extracted stage within 2 % of gm/(1 + gm·Rs) from its own .op).
   * - R3
     - A noise budget with gamma = 0.8 and no body effect reads 5.31
       pA/sqrt(Hz) at ff_hot for Form B, over the 5 pA/sqrt(Hz) row.
     - Blocking
     - The noise factor c comes from .noise runs of the half circuit, and
       a load that carries the DC current is expected not to fit.
     - Noise rows of the sizing report and the form study
       (``doc/sizing.rst``), ``tests/sizing.test`` (half-noise) and the
       noise checks of ``tests/equations.test``. The noise bench on the
       extracted gm_stage in the ``signoff run`` of ``.ci/run`` (met at
       every corner, 4.874 pA/sqrt(Hz) at ff_hot), with
       ``tests/noise.test`` comparing it with 2·4kT·Gm·c at ff_hot and
       with a copy whose legs are halved.
   * - R4
     - DF' = 5 needs gm/I that pfet_01v8 at L = 0.5 um does not reach.
     - Serious
     - gm/I comes from kit sweeps at each corner, and the script reports
       gm/I and DF'.
     - The gm/I and DF' rows of the sizing report at five corners, and
       ``tests/equations.test`` (df-prime).
   * - R5
     - With a bias current proportional to 1/R, Gm spreads 0.833 to 1.222
       of tt, leaving a window of only ±1.1 %.
     - Serious
     - A constant-gm bias of the same res_high_po units keeps gm·Rs
       constant, and the window comes from corner runs.
     - The Gm window of the sizing report from corner runs with a
       constant-gm core, with ``tests/sizing.test`` (window-order-a and
       -b), and the gm row on the extracted gm_stage at five corners in the
       ``signoff run`` of ``.ci/run`` (met, 0.4134 to 0.5652 mS).
   * - R6
     - At a ripple-gain sigma of 0.002, 36 % of fixed-seed sets fail the
       40-sample 3-sigma supply-rejection row.
     - Serious
     - Budget of sigma at most 5·10⁻⁴, from tail ripple and Gm mismatch,
       and mismatch judged at ss_hot and ff_cold too.
     - The psrr_mc rows (tt) and psrr_mc_corners (ss_hot, ff_cold) of
       the psrr bench on the extracted gm_stage, 40 fixed-seed samples
       each, in the ``signoff run`` of ``.ci/run`` of issue 10 (met, mean −
       3 sigma 38.70, 41.26 and 36.91 dB). The ripple check of the sizing
       report, with the split of the tail ripple between the halves read
       from twenty mismatch samples (missed: 6.6 to 8.5·10⁻⁴ against
       5·10⁻⁴, ``plan:sizing:ripple_gain``), ``tests/equations.test``
       (ripple), ``tests/sizing.test`` (ripple-split-hand: the split of a
       leg 1 % high against a hand figure) and ``tests/psrr.test``
       (hand-split, hand-psrr on the extracted stage). The RMS ripple gain
       of the extracted stage, about 1·10⁻³, is twice the budget, so the
       rows pass with these seeds but not with the margin R6 asks. Issue
       14 found the wiring of the tail gate net to be the path that
       extraction adds, bridged it above the columns and enlarged the
       filter capacitor (Gm Stage Sizing Study, section 4.1). In the pinned
       clean-clone ``.ci/run`` of issue 14 the rows read 38.69, 37.82
       and 39.18 dB (met). Draws of 300 samples a corner of issue 14,
       outside CI, put the RMS ripple gain at 6.8, 7.2 and 6.1·10⁻⁴ at
       tt, ss_hot and ff_cold, down from 11.1, 11.6 and 10.2·10⁻⁴, still
       1.2 to 1.4 times the budget (``plan:sizing:ripple_gain``).
   * - R7
     - Without mismatch the corner supply rejection reads simulator
       rounding (about 271 dB).
     - Minor
     - The datasheet states that the corner row only shows symmetry and
       the Monte Carlo rows carry the figure.
     - The note in the sizing study (Gm Stage Sizing Study, section 6.2)
       until the datasheet of step 8. The psrr row on the extracted
       gm_stage in the ``signoff run`` of ``.ci/run`` of issue 10 reads the
       drawn halves' asymmetry, 67.4 to 70.9 dB (met), and the schematic
       reads 264 dB at tt (``signoff sim signoff/mimga.toml psrr
       --schematic``).
   * - R8
     - A 1 F virtual ground turns rounding into 29 % error current, so
       IIP3 reads wrong.
     - Blocking
     - Every virtual ground is an ideal DC source with a 0 V probe, and
       the IIP3 bench runs two levels 6 dB apart.
     - The iip3 bench holds its outputs on a DC source behind 0 V probes,
       and the project row im3_slope (2.5 to 3.5 dB/dB) on the extracted
       gm_stage in the ``signoff run`` of ``.ci/run`` of issue 10 reads
       3.03 to 3.09 at the five corners (met), beside iip3 at 13.00 to
       17.93 dBm (met). ``tests/iip3.test`` runs the bench at 9.9 and
       10.1 MHz on the extracted stage at tt against a third-order fit of
       its static curve (15.97 against 16.01 dBm), works P_in + (P_fund −
       P_im3)/2 by hand from the printed tones, and reads known tones of
       ideal sources within 0.2 dB.
   * - R9
     - A 50 ps make-before-break LO overlap with 755 ohm switches drains up
       to 36 % of the charge per window at 500 MHz.
     - Serious
     - Non-overlapping LO with a gap of about 50 ps and break-before-make
       hand-over at the sampler. See also C1 below.
     - The droop bench on the extracted fe_path in the ``signoff run`` of
       ``.ci/run`` with every edge skewed by ±50 ps at ss_cold and ff_hot
       (rows droop_skew, carry_skew, gap_v_skew). No overlap drains the
       plates, and droop_pct moves by at most 0.33 points with the skew
       (Gm Stage Sizing Study, section 7.8).
   * - R10
     - The mixer input capacitance, recharged every LO edge, leaks like
       1/(4·f_LO·C_out), 5 kohm at 500 MHz, far below Ro.
     - Serious
     - The sizing script puts this term into the droop and SNDR budgets at
       the highest LO frequency.
     - The droop table of the path sizing at 50 to 500 MHz with the
       C_out measured on the extracted gm_stage and mixer (Gm Stage Sizing
       Study, section 7.4), checked by hand at tt in ``tests/path.test``,
       and ``tests/equations.test`` (leak). The droop bench on the
       extracted fe_path in the ``signoff run`` of ``.ci/run`` reads the
       leak as a decay within 0.2 points of that table at 500 MHz, and
       ``make droop-lo`` at 50 to 500 MHz agrees within 0.17 points (Gm
       Stage Sizing Study, section 7.8). The SNDR check (step 9) is to
       come.
   * - R11
     - Gm rises towards 5 GHz, so a measure of the fall to 0.707 finds no
       point and voids the other figures.
     - Serious
     - Bandwidth is the edge of the band within 3 dB of the 10 MHz value,
       swept to 20 GHz, with 20000 printed as a bound and the failing
       measures kept apart.
     - The gm bench prints bw_mhz from ``benches/gm_post.tcl`` apart from
       gm_ms and idd_ma, with rise_db. ``tests/bench.test`` runs the
       band-edge measure on a one-pole fall, a rise before a fall and a
       flat response. On the extracted gm_stage Gm does rise, and the
       bandwidth row is met at 1600 to 1849 MHz (see G1 below).
   * - R12
     - tcltest exits 0 when a test fails, and a file that stops on an error
       is not counted.
     - Serious
     - ``tests/all.tcl`` runs each file in its own tclsh and exits 1 on a
       failure, a skipped test, a file error or a file with no test.
     - ``tests/runner.test`` with the folders of ``tests/cases/runner``,
       and the fault ``pfet_odd_split`` with ``command = "make test"``.
   * - R13
     - A CI budget in wall time on 8 cores is about twice that on the
       2 cores of CI.
     - Minor
     - Budget of 100 core-minutes, and one full run pinned to two cores.
     - ``.ci/run`` prints its elapsed time. In the three clean-clone runs
       of issue 10 (commits 4493389, f31f6fa and 53eec45) it took 1800 to
       2449 s and 152 to 204 core-minutes on 8 cores, 111 to 151 of them in
       the iip3 transients (G6 below). Issue 14 runs the iip3 bench in its
       short form (Gm Stage Sizing Study, section 6.1). The pinned
       clean-clone ``.ci/run`` of issue 14 (``taskset -c 0,1 bash
       .ci/run`` at commit 3e9129b, shared/ beside the clone, empty HOME)
       ended green in 1775 s and took 51.4 core-minutes (3003.6 s user and
       80.6 s system), within the 60 minutes and 100 core-minutes of Mimga
       Architecture, Section 3. Its spec group took 1222 s and its faults
       504 s, and ``plan:budget:ci_core_minutes`` is closed.
   * - R14
     - In Form C the common-mode ramp at ff_hot lifts the output into the
       region where the delivered current collapses (0.80 V at ss_cold).
     - Serious
     - The ramp is sized with I at ff_hot and Cs at its low corner (Cs at
       least 10 pF), vcm near 0.2 V, and the mixer p-well on vcm.
     - The ramp check of the sizing report, against the level where the
       delivered current through a closed switch falls by 2 %, and
       ``tests/equations.test`` (cm-ramp). The switch quad's isolated
       p-well is its own port (``tests/quad.test``, quad-switches), so the
       mixer can tie it to vcm. The row iout_end_ratio of the droop bench
       on the extracted fe_path in the ``signoff run`` of ``.ci/run`` (met,
       0.9955 at ff_cold at the least).
   * - R15
     - At 1.62 V and -40 °C the pfet gate sits near 0.105 V, below the
       0.2 V rule.
     - Serious
     - The 0.2 V rule binds at 1.8 V, and the gate bias comes from a
       diode-connected replica pulled down by a res_high_po resistor.
     - The ``headroom@1.62`` rows of the sizing report, whose misses stand
       in ``plan:sizing:low_supply``. The crossing study comes with step 9.
   * - R16
     - A bias that never starts failed no row.
     - Minor
     - The startup row holds bias_ratio at 0.8 or more, and a fault opens
       the start-up leg.
     - The startup row on the extracted gm_stage in the ``signoff run`` of
       ``.ci/run`` (met, 1.000 at every corner on both ramps), the fault
       startup_open caught by spec:startup at tt, ss_cold and ff_cold, and
       ``tests/startup.test``. Without the kick the extracted core starts
       from leakage at ss_hot and ff_hot.
   * - R17
     - The two sampler branches integrated for unequal windows, putting an
       interleaving image near -46 dBc.
     - Minor
     - Both branches integrate for Ti - tg with a gap at each hand-over.
     - The clock table gives both branches windows of equal length
       (``tests/clocks.test``). The droop bench preloads A and reads B
       with no input, so it compares no two branches' held values for the
       same input; that comparison is still to come.

2 Cases of the second review
============================

A second reading of the plan and the specification gave the four cases
below. C1 is covered by the droop bench of the path block and C2 by the
sampler bench. C3 was run on the sized stage of step 2, and C4 concerns the
LEF of step 8, which is not built yet. Each case stays a row of the pending
list until its rows pass.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Case
     - Failing case
     - Rule for the block
     - Covered by
   * - C1
     - The plan allows ±50 ps on every clock edge, so the nominal 50 ps
       LO gap turns into a 50 ps overlap when one phase falls late and the
       other rises early, and the phi phases can overlap likewise. The
       opposite skew gives a 150 ps gap, in which the output node can rise
       by about 0.3 V. No row limits droop_pct, so the loss passes.
     - The gap at the ports must stay positive after the worst skew on
       both edges, the output rise is budgeted for the longest gap, and
       droop_pct gets a project limit at both skew extremes.
     - The clock table of issue 21 (finding P1 below) and the droop bench
       on the extracted fe_path at both skew extremes at ss_cold and
       ff_hot in the ``signoff run`` of ``.ci/run``. The gap keeps 55 mV
       under the collapse level at ff_hot in the widen case, and droop_pct
       has its row, which misses with the carry there
       (``plan:review:clock_gap_skew``).
   * - C2
     - A 2 ns reset through 100 ohm into 10 pF leaves about 13.5 % of the
       previous sample on the branch, where a 10-bit converter allows about
       0.05 %. No figure compares successive samples, and a single-tone
       SNDR does not see linear memory.
     - The droop bench integrates a full-scale window and then a
       zero-signal window on the same branch, and the residue must stay
       below half an LSB of 10 bits at every corner. That needs a reset
       path near 26 ohm or a longer reset.
     - The sampler bench on the extracted mixer and sampler reads
       branch A after a full-scale window and then a window without
       signal, and the project row reset_residue holds it at 0.5 LSB:
       0.011 to 0.284 LSB over the corners in the ``signoff run`` of the
       sampler's commit. The row is on cell sampler, not on the droop
       bench of the plan.
   * - C3
     - Gm is judged only without mismatch. A 2.2 mV offset in a
       constant-gm core with 50 mV across its resistor moves Gm by about
       1.1 %, the whole window at ss_hot or ff_cold.
     - Project Monte Carlo rows for gm at ss_hot (lower limit) and ff_cold
       (upper limit), bias mismatch included, at 3 sigma, and the bias
       offset included in the sizing window.
     - Held. Twenty mismatch samples of the sized stage gave a Gm
       sigma of 1.3 % (ss_hot) and 1.9 % (ff_cold) with a small bias core,
       which left a window of only 0.4818 to 0.4850 mS at 3 sigma. The
       sizing script now keeps 3 sigma from each bound, and a core of the
       input's size brings the sigma to 0.95 % and 1.32 %. The project rows
       gm_mc_ss_hot and gm_mc_ff_cold run the gm bench on the extracted
       stage over 40 fixed-seed samples each, the bias core included, in
       the ``signoff run`` of ``.ci/run`` (met, mean − 3 sigma 0.4079 mS at
       ss_hot, mean + 3 sigma 0.5758 mS at ff_cold).
   * - C4
     - Magic's LEF blocks only drawn metal, so empty upper metal over the
       matched pairs stays open to a user's router, and the keep-out
       description never leaves the build folder.
     - The hand-over LEF carries obstructions on every routing metal over
       each keep-out region with only the declared pins open, and a test
       checks the LEF against the keep-out description.
     - Not built yet (step 8), ``plan:review:lef_keepout``.

3 Findings of the Sizing and Primitive Steps
=============================================

The sizing runs of step 2 and the primitives of step 3 turned up the points
below, which are not in the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Row
     - Finding
     - Action
   * - S1
     - The res_array schematic drew one resistor of length units·l per
       leg, with two heads where the layout has two per unit. lvs does not
       compare resistor bodies, so it passed, while a schematic simulation
       of a four-unit leg read about 430 Ω low of 1.5 kΩ.
     - Every unit is now its own instance in the schematic. Covered by
       ``tests/params.test`` (res-schematic) and the lvs check.
   * - S2
     - The kit's res_xhigh_po body is a voltage-dependent resistor, which
       ngspice gives no thermal noise, so a 177 kΩ unit read 1/28 of its
       noise current.
     - Resistors in the noise path are res_high_po. res_xhigh_po is kept
       only where its noise is common mode or shunted by the source.
   * - S3
     - The tail passes 18 to 23 % of Gm·v_ripple on the schematic, and 29
       to 36 % on the extracted stage, against the 5 % share that R6 gives
       it. Until issue 10 the sizing script read the split between the
       halves under a differential drive, where the tail holds iop + ion
       near zero, and found 0.058 to 0.065 %, so the budget read as met ten
       times over. Read from the tail ripple itself the split has a sigma
       of 0.735 %, and the ripple gain sigma is 6.6 to 8.5·10⁻⁴, over the
       budget of 5·10⁻⁴.
     - Three attempts at the tail recorded in the sizing study (Gm Stage
       Sizing Study, section 4), with scratch runs on the filter capacitor
       beside them. Issue 14 traced the extracted excess to 61 fF of
       wiring from the tail gate vbt to nets other than VDD, bridged vbt
       above the columns and gave the filter capacitor 4 times the gate
       area: the share is 0.18 to 0.23 extracted and 0.12 to 0.17 on the
       schematic, and the ripple gain sigma 4.5 to 6.1·10⁻⁴ (section 4.1,
       three attempts). The miss stands in ``plan:sizing:ripple_gain``;
       the psrr_mc rows on the extracted stage are met (R6 above).
   * - S4
     - signoff's lvs refuses a cell whose schematic holds no device, so the
       six guard-ring cells cannot pass it.
     - Listed as a ``tool:`` row. ``tests/ring.test`` extracts each ring
       with Magic (its ports and no device) and checks on the GDS that every
       ring is closed and contacted on all four sides.
   * - S5
     - The switch-quad dummies first had their gates on the body and their
       diffusion on the input, and lvs counted them as devices, because it
       drops only dummies whose drain, gate and source share one net.
     - Each dummy gate is tied to the input stripes beside it, so every
       dummy is shorted. Covered by the lvs check of both quads.
   * - S6
     - Single contact squares around a deep n-well ring split every plane
       into small tiles and took the quad's .mag to 56 to 61 KB.
     - Rings are contacted by bars at the pitch, which Magic cuts into
       squares in the GDS. Covered by the view-size tests.

4 Findings of the Gm Stage Step
===============================

Building gm_stage from the primitives and judging it after extraction
turned up the points below.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Row
     - Finding
     - Action
   * - G1
     - The outputs sit on virtual grounds, so the gate-drain capacitance,
       the drain-to-well junction and the drain coupling inside the pair
       feed the input straight to the outputs. On the extracted stage
       \|Gm\| rose through +3 dB at 474 MHz at ss_hot, under the 500 MHz
       row, though the schematic reached 843 MHz.
     - Two cross-coupled MIM capacitors of about 68 fF (``mim_pair``)
       cancel the differential feedthrough, and the drain stripes carry
       metal1 only around their via. Covered by the bandwidth row on the
       extracted stage (1600 to 1849 MHz) and the band measure of
       ``tests/gm_stage.test``.
   * - G2
     - The first layout lost 6.3 % of Gm to wiring resistance, 0.396 mS at
       ss_hot, under the 0.40 mS row. Single via cuts between resistor
       units and their links, single-cut stacks and source current run
       round the pair's tap rings all added to the legs and the core
       resistor.
     - Rows of cuts, straps between neighbours, wider trunks, and legs of
       2 units. Covered by the gm row on the extracted stage with wire
       resistance (``parasitics = "rc"``), now within 1.2 % of the
       schematic.
   * - G3
     - The sizing bench's band-edge loop compared the complex frequency
       vector with 10 MHz, which ngspice never takes as true, so every
       band edge of the earlier sizing runs read 20000.
     - The measure is rewritten and tested on responses of known edge in
       ``tests/gm_stage.test``. ``doc/sizing.rst`` marks the figures of the
       form study that came from the old loop.
   * - G4
     - The leg-short fault of the plan raises Gm about 1.4 times on this
       stage, not 1.6, so at ss_hot Gm stays inside the window
       (0.593 mS).
     - The fault leg_short_gm is still caught at the four other corners,
       and leg_short_lvs by lvs. Noted for the plan.
   * - G5
     - Without mismatch the drawn halves are not exact mirrors: the
       extracted stage leaves 124 to 230 nA of iop − ion per volt of VDD
       ripple at 20 MHz (psrr 67.4 to 70.9 dB), 2.9 to 4.3·10⁻⁴ of Gm, a
       fixed part that every mismatch sample adds to. The schematic reads
       264 dB. The path of that part was not located.
     - Noted for the layout. The corner row reads it (finding R7), and the
       Monte Carlo rows carry it with the mismatch.
   * - G6
     - A point of the iip3 transient costs about 5 ms on the extracted
       netlist (19,600 lines, 2.7 Newton iterations), about 24 times a
       point of the schematic, so the two transients of 100,000 points
       take about 18 core-minutes a corner alone, and 22 to 32 beside the
       other runs of CI. ngspice's default solver and
       the trapezoidal rule made it 4 and 4 times slower again, and
       keeping every node grew one run past 1.6 GB.
     - KLU, Gear integration and a save of the two probes only (Gm Stage
       Sizing Study, section 6.1). Since issue 14 CI runs the short form
       chosen by the step study (160 ps at reltol 1e-5, 7.7 % of the
       iterations of the 10 ps form, figures within 0.006 dB and
       0.0008 dB/dB of it at every corner); the 10 ps form is
       ``make iip3-fine``. The whole CI run now fits its budget (R13).

5 Findings of the Path Reviews
==============================

The review of steps 6 and 7 (P1 to P7) and the revision of the path plan
(Q0 to Q5) were made before the mixer was built. The rows below name what
covers each finding so far. The sizing figures come from ``make path`` at
commit 4cd59f0 and of ``make build`` at the sampler's commit (Gm Stage
Sizing Study, section 7). The path block and the droop bench follow in
the next step.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Row
     - Finding
     - Covered by
   * - P1
     - ±50 ps of skew closes a 50 ps LO gap, so tg ≥ 2·t_skew +
       0.42·t_edge = 125 ps.
     - The clock table ``benches/clocks.tcl`` refuses a nominal gap below
       121 ps and a skewed gap below 21 ps (``tests/clocks.test``, one
       grid step past each). The sizing report holds the highest held
       level plus the swing of the widest gap under the level of 2 %
       current loss at ff_hot (0.709 against 0.805 V), and that rule set
       the mixer switch at four fingers. The rows gap_v and gap_v_skew of
       the droop bench on the extracted fe_path in the ``signoff run`` of
       ``.ci/run`` hold the highest gm_stage output under the collapse
       level at every corner and skew case (met, 55 mV of margin at ff_hot
       in the widen case).
   * - P2
     - The leak of the recharged mixer node exceeds the droop that Ro
       alone allows, so droop_pct is held at the droop that costs 1 dB
       of the path SNDR peak with the leak as an exponential window.
     - The sizing report states the limit once, 16.00 %, and its droop at
       500 MHz misses it (23.86 % at tt, 25.74 % at ff_hot);
       ``tests/path.test`` checks the limit against a hand evaluation of
       the SNDR procedure. The droop row of the droop bench on the
       extracted fe_path in the ``signoff run`` of ``.ci/run`` holds the
       same limit and misses at every corner (21.39 to 24.00 %), listed
       with three attempts in ``signoff/pending``; ``tests/droop_path.test``
       holds the bench within 20 % of the sizing's leak figure at 500 and
       250 MHz.
   * - P3
     - Sine or DC stimuli read 2/π low or zero after the mixer.
     - The sampler bench drives square-wave currents synchronous with
       the LO. Its swing at tt misses the plan's hand figure by 23.1 % at
       500 MHz and 3.3 % at 50 MHz (bound 2 %, ``tests/sampler_bench.test``
       at the sampler's commit, listed in ``signoff/pending``), because
       the figure leaves out the switches' drop that each hand-over moves
       between the plates (Gm Stage Sizing Study, section 7.7). The
       reversed current reverses the swing. The droop bench reads the leak
       as the decay of a preloaded charge, and its fit is tested on known
       decays in ``tests/droop_bench.test``.
   * - P4
     - C_out carries the finished branch's level onto the fresh plates.
     - The sizing report gives the carry with t_d = 0 (3.9 to 8.1 LSB)
       and after the dump (0.002 to 0.107 LSB, held at 0.25 LSB), both
       checked by hand at tt in ``tests/path.test``. The carry rows of the
       droop bench on the extracted fe_path in the ``signoff run`` of
       ``.ci/run``: carry is met at every corner (0.041 to 0.411 LSB), and
       carry_skew misses in the widen case (0.560 and 1.081 LSB at ss_cold
       and ff_hot, listed in ``signoff/pending``), where the dump is
       0.3 ns.
   * - P5
     - The CI budget had no room for the path.
     - The core-minutes of each clean-clone run in the closing notes. The
       droop bench runs 9 transients of 81.6 ns at a 10 ps step, the two
       skew extremes at two corners only (``sizing/droop_step.txt``).
   * - P6
     - Transient benches had no valid starting point.
     - The sampler bench starts every node of the path at vcm from .ic,
       ramps its sources over 1 ns and discards its first two windows
       (``signoff run`` of the sampler's commit, every corner). The
       droop bench starts every node of the sampler path at vcm from .ic
       in A's first reset and discards its first period; without it B's
       held level reads four times higher (Gm Stage Sizing Study, section
       7.8).
   * - P7
     - A half swings its current by at most its DC current, so full
       scale is out of reach at ss_cold.
     - The sizing report gives the full-scale drive at each corner, the
       smaller of 0.1 V and (2/π)·I·T/Cs (56.2 mV at ss_cold to 100 mV at
       ff_hot), checked by hand at tt and at both bounds in
       ``tests/path.test``.
   * - Q0
     - C_out is about 210 fF, not 100 fF.
     - ``sizing/admittance.tcl`` reads it on the extracted gm_stage at
       five corners (170.0 to 211.5 fF per side), and the sizing adds the
       extracted mixer's input (17.6 to 20.9 fF). No script types C_out.
       ``tests/admittance.test`` compares it at tt with a sum of its parts
       (13 % apart, within 20 %). The split of the plan's Section 1.2 does
       not hold: the gate-drain capacitance is about 9 % of C_out, and the
       drain junction reaches the output only through 1/(1 + gm·Rs). An
       AC run of the extracted fe_path reads 204.7 fF at tt and 0.3 V
       (``tests/droop_path.test``).
   * - Q1
     - The carry hand figure left out the leak, the mixer output nodes
       and the LO phase.
     - The clock table places the first LO hand-over 0.75 ns after each
       phi fall and refuses an LO edge inside a hand-over. The carry with
       t_d = 0 just after the hand-over, against (C_out + C_mo)·v_A/Cs with
       both read from the extracted fe_path, is a listed miss of
       ``tests/droop_path.test`` (0.926 against 3.084 mV), because the last
       LO hand-over before each phi fall ends 125 ps before it.
   * - Q2
     - The square-wave drive lost the charge of the LO gaps.
     - The sampler bench flips its square wave at every LO hand-over, at
       the fall of the outgoing phase (``tests/sampler_bench.test`` at 500
       and 50 MHz), and each source carries only the stage's part of
       C_out that the sizing writes for its corner. The deck picks that
       row from the temperature and the MIM corner, and the post script
       refuses a run whose row is not its corner's. With ideal switches
       the swing agrees with the hand figure that holds the reset offset
       and the series-switch term within 2.0 % at 500 MHz and 0.13 % at
       50 MHz.
   * - Q3
     - A long dead time raised the window's response at 1/Ti.
     - The sizing report holds the response at 1/Ti at −30 dB or lower
       (−31.40 dB with tg + t_d = 0.525 ns), sizes the reset switch for
       5 Ω at every corner with 1 Ω left for wiring (4.33 Ω at ss_cold,
       5.86 Ω at ff_hot), and prints the response of the leak's window at
       each LO (−30.8 to −19.5 dB). Checked by hand in
       ``tests/path.test``.
   * - Q4
     - A common-mode sweep reads Ro up to 21 times the differential
       figure.
     - Ro is read from the differential admittance and compared at tt
       with a DC step of the outputs in opposite senses,
       2·Δv/Δ(iop − ion), 175.9 against 172.6 kΩ
       (``tests/admittance.test``). rocs_ns of the droop bench takes Ro the
       same way at the top of B's ramp on the extracted fe_path, in the
       ``signoff run`` of ``.ci/run`` (2138 to 4022 ns), with the read tested
       on a known 150 kΩ in ``tests/droop_bench.test``.
   * - Q5
     - The clock rules refused the skew cases and accepted too short a
       reset.
     - The clock table applies its rules to the nominal edges, checks the
       skew cases against the gap of 0.42·t_edge and the dump of
       t_d ± 2·t_skew, and refuses a reset whose part before its phi rises
       is shorter than tr − t_d (``tests/clocks.test``).
