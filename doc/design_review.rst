Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan,
and a second time later by reading the plan and the specification. Each finding below gives the
failing case, its severity, the fix and the test or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The compensation current returned through R_H, so V_H grew as the input fell (0.6 V at 4 nA,
       ``ss_cold``, 139 S/s), and over range the current reversed and both windows collapsed.
     - high
     - The compensation flows through R_c alone. The trip-point generator forms i_R - i_I in a diode
       that turns off over range, sinks a copy at ``vth_hi_r`` and sources one at ``vth_hi_i``.
     - Rows ``comp_linearity``, ``comp_over_range`` and ``window_vs_input`` (tripgen bench, every
       corner). Row ``window_t_r`` (window bench, the reference period at 4 against 28 nA, every
       corner). Over-range runs at typical, ``make overrange`` (results/overrange.txt, schematic):
       100 nA and 1 uA return ``ovf``, zero input returns code 0 through the timeout. The planted
       fault tests/faults/steer_pcopy_wide.patch (1.5 I_R - i_I into R_c) fails row
       ``comp_linearity`` at every corner.
   * - 2
     - Each turning point costs 2 tau, so a period gains 4 tau and the condition is R_c C = 2 tau. The
       rate margin ignored 4 tau and a late release.
     - high
     - Period T = 2 C V_H / i + 4 tau. The trim range of R_c is centred on the loop delay measured at
       typical. The guaranteed conversion time is 2 T_REF + 2 T_R.
     - The trim run (``make trim``) reports ``ratio_error_lsb`` for every code. ``rate_sps`` and
       ``t_conv_us`` of every convert run. The model counts each delay at both crossings of a
       turning point (tests/test_model_converter.py) and row ``model_period`` holds it to the
       transistor period at 16 nA at every corner.
   * - 3
     - The trim was chosen on a quantized code, and one typical trim left +0.64 LSB at ``ff_hot``.
     - high
     - The trim search minimizes the unquantized ``ratio_error_lsb``. The residual at the corners is
       judged by the ``word_error`` row.
     - pytest known-answer cases of the ratio extraction (tests/test_edges.py). ``ratio_error_lsb`` of
       every convert run.
   * - 4
     - A complementary input stage compared the two thresholds in different pairs, so the window
       carried the difference of two offsets (0.9 LSB 3 sigma).
     - high
     - One PMOS input pair compares both thresholds, and the comparator has no latch, so its offset
       shifts the window without changing its width. MIM decoupling on the threshold nets, 8 pF on
       each upper threshold and 21.6 pF on the shared ``vth_lo``, sized from the comparator's
       measured kick charge.
     - Row ``mismatch`` (16 samples at typical). Convert runs at 16 nA at every corner.
   * - 5
     - The eight-bit Gray counter wraps above 256 edges a window and returns an in-range code.
     - high
     - ``ovf`` is set in the ``cmp_r`` domain as soon as the running count reaches 32 and stays set
       until the result is stored.
     - Logic bench (case ``tt_1030n``, about 1030 input edges a window, RTL and mapped netlist, and
       the planted fault tests/faults/ctrl_overflow_not_sticky.patch). Convert run at 1 uA
       (``make overrange``, schematic, typical): ``ovf`` set, 360 input edges in the window.
       The control-only deck benches/ctrl_smoke.sp covers 270 and 1000 edges.
   * - 6
     - With V_H = 0.24 V the top of the window reached 0.83 V at ``ss_cold``, beyond the input range
       of the comparator at 1.08 V.
     - high
     - V_H = 0.15 V with C = 3.7 pF. ``vth_lo`` is a long NMOS diode at I_H = 128 nA, 0.24 V at
       ``ff_hot`` and 0.35 V at ``ss_cold`` in the tripgen bench.
     - Every convert run prints the highest and lowest ramp voltage and the tail's source-drain
       voltage at the highest point (``ramp_i_max_v``, ``tail_i_vsd_mv`` and the same for the
       reference loop).
   * - 7
     - The control was budgeted at 20 nW, while its flip-flops and gates draw 75 to 90 nW.
     - low
     - Budgeted at 0.1 uW.
     - Power bench (``power.logic_uw`` from the OpenSTA power report of the routed control at the
       typical Liberty, with the activity of every pin from a gate-level run of four conversions at
       the comparator rates of the converter run). The control draws 0.170 uW after the flow was
       set for low power, above the budget, and stands in ``signoff/pending``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A compensation leg made of a series pair of input and reference copies carries
       i_I I_R / (i_I + I_R), which is I_R / 2 at full scale. Trimmed at 16 nA this passes every
       test point and returns 29 at 31 nA.
     - high
     - A reference copy minus an input copy flows into a diode-connected mirror, which turns off
       over range. Copies of that difference are sunk and sourced at the two ends of R_c.
     - Rows ``comp_linearity`` (error from 1 to 31 nA at most 3 % of the compensation at zero input)
       and ``comp_over_range``, every corner.
   * - S2
     - Test currents sit on code edges and the error was taken after the floor, so a part with 10 %
       high gain passes at 16 nA and returns 18 at 16.5 nA.
     - high
     - ``abs_error_lsb`` is the larger of the absolute code error and ``|ratio_error_lsb|``, so the
       limit of 1 LSB bounds the error for an input anywhere within a code.
     - tests/test_edges.py (worst of the two errors, in both orders). Every convert row.
   * - S3
     - One ``cmp_r`` edge that both sampled the park and took the start snapshot could see the park
       while the snapshot missed the count of the parking edge, which adds one count.
     - high
     - The park is sampled at one ``cmp_r`` edge, and the loop is released and the snapshot taken at
       the next, so the counter has been still for a whole reference period.
     - Fixed in rtl/ctrl.sv. The case needs an input edge about 100 ps before a reference edge with
       unequal path delays, which neither the zero-delay RTL nor the cosimulation shows. The
       logic bench case ``tt_near_park`` puts the parking edge 100 ps ahead of a reference edge
       on the mapped netlist with SDF delays from the typical Liberty, and its words must be
       exact.

The timeout against a release in the same reference period, ``en`` toggled or reset during a
conversion, the handshake at normal rates and the leakage of a parked capacitor were worked through
in the first review and hold.

Review of the as-built converter
--------------------------------

The schematic converter of the first landing was run at inputs and crossings that its benches did
not cover, and its netlists were read against the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - With ``ss`` MOS at 1.08 V, 0 C and ``bcs`` passives, ``ratio_error_lsb`` was +0.44 at 16 nA,
       because the compensation's share of the period follows a resistor ratio while the delay's
       share followed the MOS and passive corners apart.
     - high
     - The comparator bias comes from Widlar sources on rhigh with a short diode, so the loop delay
       follows R C.
     - ``make crossings`` (results/crossings.txt): convert at 16 and 28 nA at the three corners and
       six crossings, with the tripgen, steer and comparator benches there. Row ``word_error`` at
       every corner.
   * - 9
     - At ``ff_hot`` the error fell to -0.38 LSB at 31.5 nA, because the input cell's NMOS copy left
       saturation where ``diff`` sat one diode drop above ``vss``.
     - medium
     - A PMOS level shift between ``diff`` and the difference diode, repeated on the input cell's
       spare copy.
     - The tripgen bench is fed by both steering cells and prints ``diff_headroom_mv`` and the
       error from 1 to 31.9 nA in 0.1 nA steps. Row ``comp_linearity`` at every corner. Convert at
       31.5 and 31.9 nA at ``ff_hot`` (schematic, recorded in the design notes).
   * - 10
     - A second seed gave 0.27 LSB sigma at 16 nA, above the random budget.
     - high
     - Loads, cross pair and push-pull devices of the comparator at four times the area and a
       56 nA tail. The comparator bench under mismatch gives the delay spread, and the converter
       run with mismatch on the comparators alone gave 0.13 LSB sigma before the resize.
     - Row ``mismatch`` (16 samples at 16 nA). ``make mismatch28`` (results/mismatch28.txt,
       schematic). Comparator bench (``tau_us``, ``offset_mv``) with ``--samples``.
   * - 11
     - 37.6 pF of threshold decoupling is most of the core and sets the settling before reset.
     - medium
     - First left unchanged on a leakage explanation that proved wrong: the charge after each edge
       came from the make-before-break select of finding 15, not from switch leakage. With the
       select breaking before it makes, the decoupling is 5.4 pF on each upper threshold and 10.8 pF
       on ``vth_lo`` (21.6 pF in four 60 um units).
     - Rows ``comparator_threshold_step`` and ``comparator_charge`` (comparator bench on the
       extracted core, every corner). Every convert row.
   * - 12
     - Every convert log holds "Too many iterations without convergence" right after the stop on
       ``valid``, so a failed run could pass unseen.
     - medium
     - None needed. The same deck without the stop ran through both edges of ``valid`` with no
       message and the same ratio error.
     - The run recorded in the design notes.
   * - 13
     - The 120 x 120 um ``vth_lo`` decoupling breaks the kit's MIM.g rule.
     - medium
     - Four 60 x 60 um instances.
     - DRC of signoff/core.toml.
   * - 14
     - The converter decks included spice/core.spice themselves, which would hide the extraction.
     - high
     - ``core`` is the listed leaf cell with its layout, ``comparator`` and ``tripgen`` left the cell
       list, and no deck includes the core's schematic.
     - The note of every converter row that names the cells simulated from their schematic.

Review of the drawn and signed-off converter
--------------------------------------------

The drawn converter was read against its netlists, benches and recorded results, its comparator
bench was run again, and the logic bench was run on edited copies of the control. A crossing of
the ranges that no bench had run was added.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The select switch to the upper threshold was gated from the current-starved node
       ``inverted`` and the switch to ``vth_lo`` from ``out``, so both conducted at every lower
       turning point and joined the two thresholds: 12 fC out of the upper threshold and 0.77 nA
       on average at ``ff_hot``, which near full scale cancels much of the compensation through
       R_c, and which the 37.6 pF of decoupling had been sized against.
     - high
     - Every select gate comes from a driven, full-swing node through two cross-coupled NAND gates,
       so each side closes only once both switches of the other side are open. The decoupling is
       5.4 pF on each upper threshold and 10.8 pF on ``vth_lo``, the core was drawn again and the
       trim searched again on it.
     - Rows ``comparator_select_overlap``, ``comparator_charge`` and ``comparator_threshold_step``
       (comparator bench on the extracted core, every corner). ``make crossings`` runs the
       comparator bench at every crossing. Every convert row.
   * - 16
     - The random error near full scale at fast corners was run on transistors only once, on the
       schematic core, while the model's yield gave 99 % at ``ff_hot``.
     - high
     - The model takes the comparators' delay sigma at each corner from the comparator bench
       under mismatch on the extracted core (``make comparator-mismatch``), and a recorded run of
       the convert bench with 16 mismatch samples at 28 and 31 nA at ``ff_hot`` and ``ss_cold``
       (``make mismatch-fullscale``) holds the model to the transistors.
     - Row ``model_yield`` at ``ff_hot`` (99.4 % against 99.7 %, in ``signoff/pending``).
       results/comparator_mismatch.csv and results/mismatch_fullscale.txt, so far at ``ff_hot``
       only: every word within 1 LSB, 0.29 and 0.31 LSB sigma at 28 and 31 nA, three sigma above
       the 0.6 LSB budget and in ``signoff/pending``.
   * - 17
     - The comparator and tripgen benches ran the schematics, which lost their wire loads when the
       core was drawn, so they described a comparator about twice as fast as the drawn one.
     - medium
     - Both benches instantiate the extracted core, fed by the two steering cells and the bias.
     - The comparator bench's ``tau_i_us`` and ``tau_r_us`` against the model's block runs at the
       same corner. The crossings table names the benches that ran on the extracted core.
   * - 18
     - The model's rows saw only one direction of compensation error: a PMOS copy at half width
       gave +0.8 LSB at 16 nA and passed every row, and the DNL of the planted fault came from a
       placeholder edge beyond the sweep.
     - high
     - DNL only between code edges found in the sweep, the full-scale error printed apart, and row
       ``model_ratio_error`` on the largest ratio error over the sweep.
     - The planted faults tests/faults/steer_pcopy_narrow.patch (row ``model_ratio_error``) and
       tests/faults/steer_pcopy_wide.patch (row ``comp_linearity``, and in the model
       ``missing_codes``), each at every corner.
   * - 19
     - A control with a plain binary input counter passed the logic bench on the RTL and the
       mapped netlist.
     - medium
     - The logic bench checks that exactly one bit of the input counter changes on each ``cmp_i``
       edge, on the RTL and on the mapped netlist, and sweeps the last input edge's lead over the
       counter's clock-to-output spread at gate level.
     - The planted fault tests/faults/ctrl_binary_counter.patch (row ``logic_bench``).
   * - 20
     - The datasheet gave a latency, a pin voltage and an over-range current that the records did
       not support, two recorded results predated the present design, and three tests failed on a
       fresh clone.
     - medium
     - The datasheet generator names each figure's run and source and states the latency, the pin
       voltage, the over-range limit and the first conversion at low input from the records, the
       convert post reports a timeout conversion as such, and the tests need no build products.
       doc/datasheet.rst itself predates the present comparator, carries the present pin level,
       over range, latency and trim code by hand, and stands in ``signoff/pending`` until ``make
       characterize`` and ``make datasheet`` run again.
     - The datasheet generator's inputs from ``make characterize``. pytest on a fresh clone.
   * - 24
     - CI took 147 of its 150 CPU minutes before the new blocks, and the startup deck's two 1.1 ms
       runs were its longest jobs.
     - medium
     - The startup runs end at 0.7 ms unless their loops have not settled. The converter
       transient was not shortened: ``xtrtol=3`` stopped three runs at 4 nA, and the
       break-before-make select made each transient about 1.5 times as long, so CI took 272.9 CPU
       minutes, which stands in ``signoff/pending``.
     - The CPU time of ``.ci/run`` on a clean clone, recorded in the README.
   * - 26
     - At ``ss`` MOS, 1.08 V, 70 C with ``bcs`` passives, at 4 nA, the input comparator chattered
       at its lower threshold (60 edges in 61 us), because the half-resolved output left every
       select switch nearly off.
     - high
     - The select closes fully from driven nodes, the steering reverses only with the select, and a
       Schmitt trigger holds the decision through the kicks of the changeover.
     - Row ``comparator_one_edge`` (a 1 nA ramp through each threshold, every corner). ``make
       crossings`` runs the comparator bench and the convert bench at 4, 16 and 28 nA at every
       crossing.

Review of the break-before-make comparator as landed
----------------------------------------------------

The landed netlists, benches and records were read, the recorded mismatch runs regressed against
each other, and one converter transient at typical profiled with ngspice's own statistics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - At ``ff_hot`` the ratio error at 28 and 31 nA follows the two comparators' delay difference
       sample by sample (0.056 us sigma, -4.25 and -4.70 LSB/us, correlation -0.85 and -0.88), and
       three sigma is 0.87 and 0.93 LSB against the 0.6 LSB that the budget leaves.
     - high
     - Size the devices that set the comparator's slew current and decision for matching, to a
       delay-difference sigma of at most 0.025 us at ``ff_hot``. Not done yet, in
       ``signoff/pending`` (``comparator_delay_matching``).
     - ``make mismatch-regression`` (results/mismatch_regression.txt: -4.25 and -4.70 LSB/us,
       residual 0.160 and 0.152 LSB sigma at ``ff_hot``). ``make comparator-mismatch`` and ``make
       mismatch-fullscale`` after the resize, and row ``model_yield``.
   * - 28
     - One converter transient took 352 to 514 CPU seconds, two thirds of its time points on
       comparator edges, so CI took 237 to 273 CPU minutes.
     - high
     - The convert deck sets a charge tolerance of 1e-15 C, which cut the transient at 16 nA,
       typical, from 450 to 307 CPU seconds and moved the ratio error by less than 0.002 LSB at
       the nine locked points and the 4 nA slow-MOS crossings. Every looser truncation setting
       tried stopped a run with 'timestep too small', so the 3 CPU minute budget is not met
       (``transient_cpu``, ``ci_cpu``).
     - The CPU time of the convert bench at 16 nA, typical, and of a clean-clone ``.ci/run``.
   * - 29
     - The model's yield row reads results/comparator_mismatch.csv, which only a make target
       writes, so a comparator at a quarter of its area would still print 99.4 %.
     - medium
     - The model bench runs short mismatch decks of the comparator pair and the steering cells
       at its corner and takes both sigmas from them. Not done yet (``model_mismatch_sigmas``).
     - A planted fault with the push-pull devices at a quarter of their area, which must fail
       row ``model_yield``.
   * - 30
     - The comparator bench's 1 nA crossings cover 16 mV from a start 2 mV before the threshold,
       less than the offset spread, and two crossings started from a failed operating point.
     - medium
     - Start every run from a supply ramp and start each slow crossing at least 25 mV before its
       threshold. Not done yet (``comparator_bench_start``).
     - ``make comparator-mismatch`` with one edge per crossing in every sample, and the two
       crossings run again.
