Design notes
============

Each block is described as built and followed by the failures met while building it, each with its
cause and fix. Figures are from schematic runs at the corner named, unless a note names the
extracted core.

Steering cell
-------------

The two loops have identical steering cells. An NMOS input stack takes the pin current into a
2/200 um mirror device under a 3/30 um cascode, and a 3/3 um diode on the pin sets the gate of the
upper cascodes one cascode drop above the mirror gate line, so the cell biases itself from its own
input current. Copies of the NMOS line sink the ramp current and fold it into a PMOS line of
3/45 um mirror devices under 10/3 um cascodes, which sources it. Every mirror cascode takes its
gate from the cell's own gate line (``gate_n`` or ``pgate``), and the pin holds the far drains of
the fold and the NMOS copy. Four switches steer the sink and source currents onto the ramp or dump
them (the sink current from ``vdd``, the source current to ``vss``), so both mirrors conduct while
switched off, and ``dir`` and ``park`` gate them. The reference cell's NMOS copy feeds the bias and
its PMOS copy sources I_R into the compensation, the input cell's NMOS copy sinks i_I from the
compensation, and its PMOS copy ends in a dummy load with the level shift and diode of its
partner's load.

Cascode bias from a fixed line
  In the first steering cell a cascode gate held at ``vcasn`` let the drains of the input and output
  mirror devices drift about 0.1 V apart at 1 nA, because the long NMOS in this kit has a large
  output conductance and a low threshold. Every mirror cascode was given its gate from the cell's
  own gate line, so the drains track at every current, and the PMOS cascode bias ``vcasp`` of the
  plan was removed. ``vcasn`` then held only the far drains of the fold and the NMOS copy, and it was
  made by the bias tree from the current of the reference cell's NMOS copy, whose upper cascode it
  gated. This loop has a zero-current state, and the start-up bench at ``ss_cold`` showed no
  oscillation at all. ``irefc`` sat at the supply, so the bias tree carried no current, ``vth_lo``
  stayed at 0 V and both comparators were unbiased. Each steering cell now stacks one more cascode
  diode on its pin and gates its upper cascodes from the pin, so it biases itself from its own input
  current, and ``vcasn`` is gone. The pin sits one cascode drop higher (0.33 V at 28 nA, ``ff_hot``).

Bias
----

The bias takes one copy of I_R from the reference cell into a PMOS stack of the steering cell's
mirror and cascode devices. Four matched copies of that stack source I_H = 4 I_R = 128 nA into
``vth_hi_r``, and a fifth feeds the diode of the comparator bias. Each comparator sinks its bias
current through its own Widlar source, 16 long fingers (32/4 um in all, twice the W/L of a short
2/0.5 um diode) over 10 x 88 um of 0.5 um rhigh, which gives 32 nA at typical. The current follows
1/R, so the comparator delay follows R C like the period, and the feed from I_R leaves the sources
no zero-current state.

Delay residual at the crossing of slow MOS and fast passives
  With a fixed 32 nA comparator bias, ``ss`` MOS at 1.08 V and 0 C with ``bcs`` rhigh and MIM read
  +0.44 LSB at 16 nA (schematic, trim code 4). The compensation's share of the period is set by a
  resistor ratio, while the delay's share followed the MOS corner and, through the period, the
  passive corner. The comparator bias now comes from two Widlar sources on rhigh (16 fingers against
  one diode, 10 x 88 um of 0.5 um rhigh each), fed by a copy of I_R so that there is no zero-current
  state, and the delay follows R C like the period. With matched 4 um lengths the current followed
  only about R^-0.75 and the crossing still read +0.39 LSB. A short diode (2/0.5 um) moves its
  threshold further with process and temperature than the long sources, which raises the current by
  about 15 % at slow and cold and lowers it by about 10 % at fast, and the worst crossings then read
  +0.30 and -0.31 LSB (schematic core, the comparator before its resize).

Trip-point generator
--------------------

The trip-point generator sets the thresholds of both loops without an amplifier. I_H from the bias
enters ``vth_hi_r`` and flows through R_H (8 x 43.5 um of 0.5 um rhigh, 1.17 Mohm) into a long NMOS
diode (0.6/10 um), whose voltage is the lower threshold ``vth_lo`` that both comparators share.
V_H = I_H R_H is 0.15 V at typical. The compensation current max(I_R - i_I, 0) is formed in a
0.3/20 um NMOS diode, into which the reference cell sources I_R and from which the input cell sinks
i_I through ``diff``, and a PMOS level shift (0.3/20 um, gate on ``vss``) sits between ``diff`` and
the diode. 1:1 copies of the diode, cascoded from ``vth_hi_r``, sink the difference at the
``vth_hi_r`` end of R_c and, folded through a PMOS diode, source it at the ``vth_hi_i`` end, so
R_H carries I_H alone. R_c is (1 + trim) x 110 kohm in units of 32 um of 0.5 um rhigh, shorted by
transmission gates from ``trim[2:0]``, and the trim search on the extracted core chose code 6. The
thresholds are decoupled by MIM capacitors, 5.4 pF on each upper threshold and 10.8 pF in two units
on ``vth_lo``.

Compensation mirror running ahead at low current
  With 1/4 um devices the compensation voltage was still 1.5 mV at i_I = I_R at ``ff_hot``, and the
  error reached 6.3 % of full compensation at 31 nA. The diode's drain-source voltage equals its
  gate-source voltage, which fell below 3 U_T at a nanoamp, while the copies had 0.45 V across them.
  Devices of 0.3/20 um keep the gate voltage higher and cut the error to 2.7 % at ``ff_hot``.

Compensation copies unequal
  The compensation sink at ``vth_hi_r`` and the copy that feeds the PMOS source had their drains at
  0.40 and 0.66 V, so they differed by 4 % (1.2 nA at typical) and the difference flowed through
  R_H. V_H then moved by 3.9 % from 0 to 100 nA at typical and 7.4 % at ``ff_hot``. Both copies are
  now cascoded from ``vth_hi_r``, which cuts the shift to 0.33 % and 0.72 %.

Input loop locked to the reference near full scale
  At ``ff_hot`` and 28 nA the converter returned 31, with 32 T_R / T_I = 32.0. The input loop ran at
  the reference rate, pulled by the select-switch kicks (up to 4.7 fC at ``ff_hot``) that reached
  ``vth_hi_i`` from ``vth_hi_r`` through R_c with only 2 pF on each threshold. With 8 pF on both upper
  thresholds it returns 28 with a ratio error of +0.35 LSB. At 16 nA a second coupling remained
  through the shared ``vth_lo``: the reference period alternated between 20.0 and 20.9 us in step
  with the input loop. 21.6 pF on ``vth_lo`` removed the alternation.

Window resistor and threshold settling
  The first R_H of 8 x 198 um gave V_H = 202 mV at typical instead of 150 mV, 35 % high. The kit's
  rhigh model narrows the body by more than its nominal width correction, and the first compensation
  mirror (1/4 um devices) sourced more into ``vth_hi_r`` than it sank, which pushed the difference
  through R_H. The mirror was lengthened (compensation mirror above) and R_H rescaled to 8 x 174 um,
  which gave 149.8 mV in the tripgen bench. With 8 pF on the upper thresholds and 21.6 pF on
  ``vth_lo``, that R_H of 4.7 Mohm and the diode's 1 Mohm gave time constants of 50 to 100 us, and
  at ``ss_cold`` the reference period was still rising by 0.3 % a period 1.1 ms after the supply
  ramp. I_H was raised to four copies of I_R (128 nA) and R_H cut to 1.17 Mohm, which keeps V_H at
  0.15 V and divides every time constant of the threshold nets by four, for about 0.12 uW. The
  ``vth_lo`` diode was widened to 0.6 um so that ``vth_lo`` stays at 0.24 to 0.35 V over the
  corners.

Compensation running short near full scale
  At ``ff_hot`` the error ran from +0.19 LSB at 9.7 nA to -0.38 LSB at 31.5 nA (convert bench,
  schematic). ``diff`` sat one V_GS of the 0.3/20 um difference diode above ``vss``, 0.1 to 0.15 V at
  a few nanoamps, while the input cell's NMOS copy has its upper cascode gated from the pin, which
  holds ``wncopy`` near 0.2 V. Near full scale the copy left saturation and sank less than i_I, and
  the diode carried the shortfall as extra compensation. The tripgen bench, then fed from an ideal
  sink, could not see it. Fed from both steering cells it gave a compensation error of 17 % of full
  compensation at ``ff_hot`` with 1.1 mV between ``diff`` and ``wncopy``. A PMOS level shift (0.3/20 um,
  gate on ``vss``) now sits between ``diff`` and the diode, so ``diff`` is one PMOS V_SG above the
  mirror gate. The error fell to 1.9 % at ``ff_hot`` (0.6 % at typical), and the convert bench gives
  -0.009 LSB at 31.5 nA and +0.087 LSB at 31.9 nA at ``ff_hot``. A wider shift (0.15/40 um) lifted
  ``diff`` to 0.76 V at ``ss_cold`` with zero input, where the reference cell's PMOS copy left
  saturation and the full compensation fell by a quarter, so it was not kept. The input cell's spare
  PMOS copy ends in the same level shift and diode.

False operating point at zero input
  The tripgen bench swept upwards from zero input reported V_H 16 % low and the compensation 30 % low
  at typical. At exactly zero input the input cell carries no current, its nodes float, the
  operating point fails gmin and source stepping, and ngspice's transient operating point lands on a
  false solution. A transient from power-up at zero input gives V_H = 141.35 mV, the same as the
  sweep at 1 pA. The bench now sweeps downwards from 100 nA to 1 pA.

Trim range off centre
  With 140 kohm units the best code at typical was 1 of 0 to 7, because the loop delay came out at
  about 0.6 us rather than the 1.1 us the range was drawn for. The unit was reduced to 62 kohm, and
  the trim search then chose code 4, with a ratio error of -0.025 LSB in the schematic design, in
  steps of about 0.1 LSB. On the extracted core, after it was drawn, the search at typical chose
  code 7, the top of the range, with +0.087 LSB left, because the extracted wiring lengthened the
  loop delay. With the resized comparator and the rhigh bias it chose code 7 again at +0.010 LSB.
  The R_c unit was lengthened from 18 to 32 um of rhigh (62 to 110 kohm), and the search on the
  extracted core then chose code 4 at -0.072 LSB, with steps of about 0.165 LSB. The
  break-before-make select lengthened the loop delay on the extracted core (the comparator bench
  gives 1.59 us at typical with 28 nA in), and the search (``make trim``) chose code 6 at
  -0.048 LSB, with code 7 at -0.206 LSB.

Comparator
----------

The two comparators are identical. Each compares its ramp with one threshold at a time in a single
PMOS input pair in weak inversion with a 56 nA tail, 7/4 of its bias diode. The pair's diode loads
carry a cross-coupled pair, followed by a push-pull stage and a current-limited inverter
(``inverted``). A Schmitt trigger turns ``inverted`` into the full-swing ``decision``, and two
cross-coupled NAND gates drive the threshold select: the NMOS and PMOS switch of each side close
only once both switches of the other side are open, and the output ``out`` is the lower side's
enable. The select feeds the upper threshold to the pair while the output is low and ``vth_lo``
while it is high, so the comparator's offset shifts its window without changing its hysteresis,
and the steering cell reverses only once the select has committed to the new threshold. The
select gates are long-channel (0.5 um) gates, except the output driver, to keep their leakage and
crowbar current small.

Latch hysteresis would spread the window
  A cross-coupled load strong enough to latch adds hysteresis that depends on four load devices,
  several millivolts of spread against a 150 mV window. The comparator's cross-coupled pair is half
  the strength of its diode loads, so it adds gain but never latches, and all hysteresis comes from
  the threshold select switch. The first output inverter is current-limited from the bias line to
  hold the crowbar current of the slower edge.

Comparator delay spread under mismatch
  The convert bench at 16 nA with mismatch on the comparators alone (8 samples) gave 0.13 LSB sigma,
  and the comparator bench under mismatch gave a loop delay of 0.662 us with 0.057 us sigma, from
  the small loads, cross pair and push-pull devices. A delay difference weighs 2.1 LSB per us at
  16 nA and 4.4 LSB per us at 28 nA. These devices now have four times the area at the same W/L and
  the tail copy is 7/4 of its bias diode (56 nA) to hold the delay, which cut the spread to 0.042 us
  and the converter's random error at 16 nA to 0.10 LSB sigma over 15 samples. The cost is 32 nA a
  comparator, and at ``ff_hot`` the delay no longer falls as much, which moved the 16 nA error from
  +0.13 to +0.25 LSB before the rhigh bias and the extraction.

Comparator bench found the bias tree at zero current
  Started from an operating point, 1 of 16 mismatch samples of the schematic comparator bench found
  the thresholds near 0.18 V, and at ``ss_cold`` the DC sweep found them at 0 V, so that bench ramped
  the supplies and measured after 500 us. The bench on the extracted core starts each of its three
  runs from an operating point with the ramps and the input comparator's state set by ``.ic`` and
  ``vth_hi_r`` guided to 0.45 V by a ``.nodeset``, which holds at the three corners. In the 48
  mismatch samples of ``make comparator-mismatch`` (tt_sample_1, ss_cold_sample_1 and five more) and
  at the crossing ``ff_wcs_cold`` a 1 nA run still started in the zero-current state, at
  ``ss_cold_high`` the first run stopped with 'timestep too small' at the first upper decision, and
  in ff_hot_sample_2 the ramp went 14 mV past ``vth_lo`` in the 60 us of the run without an edge. The
  bench should start its runs from a supply ramp and run its slow crossings longer (in
  ``signoff/pending``).

Threshold select made before it broke
  The first select gated ``xselect_hi_n`` from the current-starved node ``inverted`` and
  ``xselect_lo_n`` from ``out``. At each lower turning point ``inverted`` rose over about 70 ns
  while ``out`` was still high, so both NMOS switches conducted together and joined the upper
  threshold to ``vth_lo`` through the select node. The comparator bench of that design (schematic,
  ``ff_hot``) measured 12.2 fC leaving the upper threshold and 11.7 fC entering ``vth_lo`` within
  5.5 us of the lower turning point, and a mean current of 0.77 nA out of the upper threshold. An
  earlier note put that current down to leakage of the minimum-length switches, and the trial of
  dummy switches and longer switches (neither moved the charge as a leakage would) is explained by
  the overlap too. Near full scale the input comparator's share flows through R_c and cancels much
  of the compensation. The select now takes every gate from a driven, full-swing node through the
  cross-coupled NAND pair. On the same schematic bench at ``ff_hot`` the mean current out of the
  upper threshold fell to 5.6 pA, the charge after each edge to 0.5 fC or less, and the
  comparator's supply current from 256 to 219 nA. The decoupling, sized against the overlap, went
  from 8, 8 and 21.6 pF to 5.4, 5.4 and 10.8 pF (four 60 um units).

Loop delay and the crossing residual after the new select
  The break-before-make select took away the early feedback of the old select switch, which had
  begun to close from the slow ``inverted`` node, and the loop delay on the extracted core rose to
  1.62 us at typical and 2.36 us at ``ss_cold`` (comparator bench, 28 nA). With trim code 6 the
  convert bench then gave +0.444 LSB at 16 nA at the crossing of ``ss`` MOS with ``bcs`` passives at
  1.08 V and 0 C, above the 0.35 LSB budget. Most of the delay was the push-pull node ``stage``
  slewing from one rail to the current-limited inverter's trip point with the load current of
  28 nA. The push-pull stage now carries twice the load current, which cut the delay to 1.31 us at
  typical and 1.22 us at that crossing, moved the trim to code 5, and brought the crossings within
  -0.258 to +0.284 LSB. It costs about 0.07 uW by estimate (28 nA more in each comparator at
  1.2 V), and the power bench of the last ``.ci/run`` gave 1.135 uW in all.

Chatter at the lower threshold with a slow ramp
  With ``ss`` MOS at 1.08 V and 70 C and ``bcs`` passives, at 4 nA, the input comparator gave 60
  rising edges in 61 us at its lower threshold. ``inverted`` rose only to 0.65 V, so neither switch
  to the upper threshold conducted while both switches to ``vth_lo`` were already open. The select
  node floated toward the ramp, the hysteresis never closed and the decision reversed. The select
  now closes fully from driven nodes, and the steering direction changes only with the select.
  With that select, a plain inverter in place of the Schmitt trigger and the smaller decoupling, a
  1 nA ramp at ``tt`` on the extracted core still gave three output edges within 42 ns at each
  threshold (one edge with the old 8 pF), because the
  steering switch and the select kicked ``inverted`` back while the select changed over. The
  Schmitt trigger holds ``decision`` through those kicks, and the comparator bench gives exactly one
  edge at each threshold at the three corners and the six crossings.

Core layout
-----------

layout/core.py draws the core from the kit's PCells and wires it itself. The comparator of the
reference loop is the input loop's comparator mirrored about the core's axis. The two integrating
capacitors are two 2 x 2 arrays of 24 x 24 um units side by side, with a ``vss`` column between them
and a dummy ring around both. The ramp nets run on Metal4 under the arrays' ``vss`` plane and then
straight down to the input gates. The decoupling sits in one row of four 60 um units below the NMOS
rows, the upper thresholds at the ends and ``vth_lo`` in the middle. The core is clean in KLayout
DRC and matches its schematic in netgen LVS, and every converter run simulates it from its Magic
extraction with capacitance.

Core area after the break-before-make select
  The select's Schmitt trigger, NAND gates and inverters add 20 devices to each comparator's rows,
  which widened the core from 272 to 406 um, while the smaller decoupling fits one row of units
  instead of two and cut its height from 348 to 258 um. The core's bounding box went from 94,800 to
  104,700 um2 (GDS of layout/core.py before and after). In the first placement the NMOS row grew to
  129 um a comparator, because devices were pushed aside wherever a column met the upper row's
  columns, and an order of the NMOS logic devices found by trying shuffled orders of the row in the
  script's dry run brought it to 110 um.

First-stage wiring of the drawn comparator
  The first extraction of the core put about 12 fF of wiring on each first-stage drain of the
  comparator, against the 1 fF estimated, and the ratio error with trim code 4 rose to +0.44 LSB at
  typical and +0.73 LSB at ``ff_hot``. Each device row now sits just above its own tracks and the two
  drain tracks are separated by quiet nets, which cut their coupling from 2.8 to 0.8 fF. The longer
  loop delay moved the trim search to code 7, the top of its range (trim range under the
  trip-point generator).

Ramp coupling in the drawn core
  The Metal4 jog of each ramp first ran over the tripgen's well taps, so ``ramp_i`` picked up 0.29 fF
  from ``diff`` and ``ramp_r`` picked up supply and trim nets, and the two loops differed. The jogs now
  run under the capacitor arrays' ``vss`` plane, and the extraction gives 0.002 fF in total between
  the two loops' nets.

Drawing grid and slit rules
  Computed positions off the 5 nm grid failed DRC until coordinates were snapped to 0.01 um. The
  wider comparator exposed a Metal5 plane that needed slits and a tap contact too close to its active
  edge. The plane now covers only the capacitor units, with a 3 um strip to the band ends.

Conversion control
------------------

The control (rtl/ctrl.sv) is clocked by the comparator outputs and by ``clk``. An eight-bit Gray
counter counts the input edges and the park flip-flop is set by a ``cmp_i`` edge while armed. In
the ``cmp_r`` domain the park is sampled at one edge, and the loop is released and the counter
snapshot taken at the next. The window closes 32 reference periods later, overflow is sticky, and
a control that waits 32 reference periods for the parking edge stores code 0 as a timeout. The
result crosses to ``clk`` by a toggle and a two-flop synchronizer, and ``valid`` is high for one
``clk`` cycle. In the converter benches the control runs under ngspice's d_cosim as Verilated
logic, and it is routed by the kit's stock OpenROAD flow set for low power.

Cosimulation failures that print no error
  ngspice's vlnggen script exits with status 0 when Verilator fails, and d_cosim only warns when its
  library cannot be loaded, leaving its outputs low. The make rule deletes the old library and tests
  that a new one exists, and the convert extraction fails when no ``valid`` pulse is found.

Icarus and the kit's cell models
  Icarus rejects the ``ifnone`` edge-sensitive paths in the kit's standard-cell models. The logic
  bench writes a copy with those paths removed into build/logic and runs the mapped and routed
  netlists on it. Icarus ignores timing checks, so the 100 ps cases show path delays only, never a
  metastable state.

Control power with propagated activity
  With ``en`` and ``rst_n`` static, OpenSTA's propagation gave every data net of the control no
  activity and undercounted the counters. An assumed activity of one transition in ten clock edges
  gave 0.205 uW. The activity now comes from a gate-level run of the routed netlist, which gave
  0.195 uW, so the flip-flops' clocking and the leakage, not the data activity, set the figure.

Control power against its budget
  Three changes of the control's flow were tried against the 0.1 uW budget without touching the
  RTL, the constraints or the checks. Each was run through ``make flow`` from clean, passed the flow
  and logic benches, and was measured with ``make logic-power`` at 26.98 and 27.85 kHz. A clock tree
  of sg13g2_buf_1 in clusters of up to 40 sinks without dummy loads, in place of the default
  sg13g2_buf_4 tree and its 8 dummy loads, lowered the clock trees from 36 to 19 nW and the control
  from 0.195 to 0.177 uW. Area mapping in abc with the port buffers left out then gave 0.173 uW,
  and holding sizing to the single-drive cells with the core at 50 % utilization instead of 30 %
  gave 0.170 uW. All three lowered the figure, so all three were kept. The 54 flip-flops draw
  0.123 uW of the 0.170 uW (0.093 uW internal power, nearly all of it at their clock edges because
  their outputs seldom change, and 0.029 uW leakage), so the budget cannot be met while the
  counter, its snapshots and the synchronizers keep their flip-flops and clock rates.

Converter benches
-----------------

The convert bench ramps the supply in 10 us, raises ``en`` at 280 us and releases ``rst_n`` at
300 us, and runs one conversion with the control cosimulated until the end of the first ``valid``
pulse. Its input and reference currents are drawn from ``vdd`` with 10 Gohm and 2 pF at each pin,
and its digital inputs come through 1 kohm. Every bench runs with the simulator options
``method=gear reltol=1e-4 chgtol=1e-16``, and the convert deck with a maximum step of 200 ns. The
post reads the stored word and the edge times, and reports the word error against
floor(32 i_I / I_R), the ratio error 32 T_R / T_I - 32 i_I / I_R before the floor, and ``timeout`` = 1
for a first word that the timeout stored. The start-up, window and loops decks also set
``abstol=1e-14``. The power and trim benches run the convert deck from their own commands.

Time step collapse in the converter transient
  The transient stopped with 'timestep too small' at a few hundred microseconds, at a comparator
  transition, with ngspice naming the nodes ``iin`` and ``park_i``. The default charge tolerance
  (1e-14 C) is coarse against the femtocoulomb charges of these nodes. ``chgtol=1e-16`` in the
  simulator options cured the convert runs at every corner. The start-up deck, whose capacitors
  begin at the rails, still stopped at ``ff_hot`` and ``ss_cold``, and of the option sets tried
  only a current tolerance of 1e-14 A got through, at about five times the CPU time, so that deck
  alone sets ``abstol=1e-14``.

Conversion started before the thresholds settled
  With the larger decoupling, R_H C on ``vth_hi_r`` is 35 to 47 us. A conversion started 40 us after
  the supply ramp measured a reference period up to 22 % short, because the thresholds were still
  rising. The convert bench releases ``rst_n`` at 300 us, after the start-up time.

Convergence message at the first stop
  Every convert log holds "doAnalyses: Too many iterations without convergence" just after the
  ``stop when v(valid) > 0.5`` condition is met. The same deck at typical, 16 nA, run straight to
  1.66 ms without the stop (past the rise and fall of ``valid`` at 1617 and 1648 us), printed no
  convergence message, and its ratio error agreed with the stopped run to every printed digit
  (-0.025386 LSB). The message is printed for the interrupted analysis and the first run ends on the
  stop condition, so the deck was left as it is.

Warned singular matrix in a command bench
  A trim run on the extracted core logged "Warning: singular matrix" for two inner nodes of R_H while
  ngspice looked for the operating point, then went on with gmin stepping and converged. The command
  benches treated any mention of a singular matrix as a failed run, so the search stopped. They now
  fail on an error, a collapsed time step or a singular matrix that is not reported as a warning.

Free-running loops bench at ss_cold and ff_hot
  With ``park_i`` held low through 1 kOhm the loops deck stopped at ``ss_cold`` with 'timestep too
  small', which the start-up deck's current tolerance of 1e-14 A cured. At ``ff_hot`` the input
  period wanders by about 1 % from one period to the next, so a 1 % steadiness test never started,
  and the periods are averaged over every whole period after 350 us.

Timeout at low input
  A convert run at 1.5 nA returned code 0 through the timeout, and the post then failed with 'only 2
  cmp_r edges after the release, not 32'. After power-up the input ramp takes C V / i_I to reach its
  window, about 0.9 ms at 1.5 nA, so the input loop parked only after the control had waited 32
  reference periods and stored the timeout's code 0, and it was released before ``valid`` rose. The
  post now takes a first word that was stored before a window could close as the timeout's, once
  the word is code 0 without overflow, 32 reference edges have passed since reset and the reference
  loop runs on to ``valid``. It reports that word with its word error and ``timeout`` = 1, and any
  other short window still fails.

Converter transient CPU time
  One converter transient on the extracted core (convert bench at 16 nA, ``signoff sim`` with
  ``-j 1`` timed by /usr/bin/time on a shared machine) took 286 and 273 CPU seconds at typical, and
  gave ratio errors of -0.0722, -0.0642 and +0.0842 LSB at ``tt``, ``ss_cold`` and ``ff_hot``. About
  three quarters of its 76100 time points lay within 0.2 us of a comparator edge, because ngspice
  lowers trtol from 7 to 1 in any deck that holds XSPICE devices. signoff keeps a deck's own
  ``.option`` line, so three settings were tried in the convert deck alone. With ``xtrtol=7``, which
  restores trtol, the run had 44100 points and took 188, 167 and 173 CPU seconds at typical (the
  last beside the 273 s baseline run), 158 s at ``ss_cold`` and 166 s at ``ff_hot``. Its ratio error
  moved by -0.0077, +0.0053 and -0.0015 LSB at the three corners, every printed figure came out and
  every code stayed the same, so the setting went in. In the next run of ``.ci/run`` it stopped 4 of
  the 26 convert runs with 'timestep too small' (``ff_hot`` at 4 nA and three mismatch samples at
  16 nA, typical), so it was taken out again. With a maximum step of 500 ns or 1 us on top
  of it, the typical run stopped with 'timestep too small' at 31 and 81 us, so the step stays at
  200 ns. The settling before reset was left at 300 us. At ``ss_cold`` the upper thresholds are
  still about 4 mV below their settled values at 300 us, and the two windows differ from settled
  by enough to move the ratio by 0.029 LSB if the difference lasted (0.004 LSB at typical). At
  250 us this grows to 0.16 LSB. The stop at ``valid`` adds about ten points and the ``valid`` pulse
  1.7 % of the run, so the stop sequence was left as it is too.

  With the break-before-make select and the Schmitt decision the same run took 406 CPU seconds
  beside 266 s for the signed-off design's core in the same load (both timed with /usr/bin/time on
  ``signoff sim -j 1`` while other runs shared the machine). It has 24 % more time points (94600
  against 76100) and 40 more MOS devices, and each comparator edge now passes through the Schmitt
  trigger, both NAND gates and up to five inverters.
  ``xtrtol=3`` cut it to 322 s and moved the ratio error by 0.002 LSB, and ``xtrtol=7`` to 279 s
  (0.007 LSB), but at 3 the crossings run stopped all three convert runs at 4 nA at the slow MOS
  corners (``ss_cold``, ``ss_bcs_cold``, ``ss_cold_high``) with 'timestep too small' 23 us after
  the supply ramp began, so the deck keeps ngspice's default.

  The convert deck now sets a charge tolerance of 1e-15 C, ten times the configuration's. At
  16 nA, typical, the run took 307 CPU seconds beside 450 s with 1e-16 C in the same load, and the
  ratio error moved by less than 0.002 LSB at the nine locked points and at 4 nA at ``ss_bcs_cold``
  and ``ss_cold_high``. With it, ``xtrtol`` of 2, 3, 5 and 7, ``gmin=1e-15`` and a 50 ns maximum step
  were tried, and each setting stopped at least one of the runs at typical, 16 nA, and at 4 nA at
  ``ss_cold`` and ``ff_hot`` with 'timestep too small'. At ``ss_cold`` with ``xtrtol=3`` the last
  accepted step of 93 ns carried the reference comparator's ``inverted`` node from 0.40 to 0.62 V
  through the Schmitt decision, 23 us after the supply ramp began, and no shorter step then
  converged. The settle before reset stays at 300 us, because at ``ff_hot`` the thresholds are
  still 0.6 mV from settled at 250 us (0.2 mV at 300 us).

Start-up runs shortened
  The start-up deck ran twice to 1.1 ms, the longest jobs of CI. The loops now oscillate steadily by
  170 to 232 us at the three corners (startup bench, extracted core), so each run ends at 0.7 ms,
  which holds four input periods at 28 nA at ``ss_cold`` after that. A run whose loops have not
  given four rising edges each after 400 us is taken again to 1.1 ms in the same deck, so a loop
  that never settles still reads as a start beyond 1 ms. The planted steering fault, which stops
  the ramps from charging, reads 1100 us at typical that way.

Behavioural model
-----------------

The model (model/) gives each loop's period as its swing between turning points over the up and
down slopes, with the slopes from the steering gains, the node leakage and the ramp capacitance,
the comparator delays as functions of slope, and the compensation scaled to the trim code. Its
parameters come from block runs on the extracted core at the same corner (benches/model/). The
model bench sweeps 0 to 32 nA in 0.1 nA steps and compares the input period at 16 nA with a run of
both loops on transistors.

Model's threshold run started off its operating point at ss_cold
  The model's block runs hold the thresholds at their DC values while a ramp crosses them. At
  ``ss_cold`` the upper thresholds started 12 mV low, because the operating point set each
  comparator's output but left its inner ``inverted`` node free. The decks now set both nodes, and a
  crossing run fails unless it starts within 0.5 mV of the thresholds run.

Comparator delay below zero at low slope
  At 0.5 nA into the ramp the effective rising delay is -8.4 us and the falling delay +16.7 us at
  typical, because the comparator's offset of about 2 mV takes a slow ramp microseconds to cross. The
  model therefore interpolates the measured delay against slope, with its sign, rather than a fitted
  power law, and counts the overshoot of both turning points in the swing.

Planted compensation fault that stopped the model bench
  The first planted circuit fault drew the steering cell's PMOS copy at twice its width. In a run of
  ``.ci/run`` the model bench's steering block run under that fault found no settled operating point
  at ``ss_cold`` and stopped, so the row was not measured there and the fault did not count as
  caught. At 1.5 times the width every corner runs, and the model returns one missing code at each.

Model block runs at ss_cold after the Schmitt decision
  With the Schmitt decision and the select latch in the core, the model's block runs at ``ss_cold``
  fell back to a transient operating point three times: the steering sweep and the loops' start
  found the bias tree at zero current (thresholds near 0.03 V), and the noise deck's dc sweep
  stopped where the Schmitt trigger flips. Every deck that holds the whole bias tree now guides
  ``vth_hi_r`` to 0.45 V with a ``.nodeset``, the noise deck holds the decision low as it already
  held the select node and takes the trip point where the current-limited inverter crosses
  mid-supply, and the free-running loops start from the thresholds of the block runs at 16 nA
  instead of an operating point of the whole converter. A 1 nA crossing at ``ss_cold`` stopped with
  'timestep too small' at a 116 ns step and ran at 50 and 70 ns, so slow crossings take at most a
  50 ns step.
