Design review
=============

This table holds the results of the design reviews of the delay line and where each failing case stands in this
project. The cases come from the design review of the first plan (DR), a second review of the plan and the
specification (R2), the stage rework review (SR), the line review (LR), the edge and acceptance review (ER) and
faults found in the project's own runs (BR). Where the part that covers a case is not built yet, the row names that
part with its pending row or open issue. Severity is high where a binding specification row, the CI budget or a
sign-off verdict would be wrong or fail, medium where a figure could be wrong at some corners or a stretch row is
lost, and low for accuracy, convenience or run time outside CI.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 24 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - DR-1
     - A whole ``signoff run`` of ``delay_line_sg13g2`` as first planned repeated a secant search of up to 8
       transients in the lock, jitter and EMI benches, about 1,080 transients per kit. On a finger-level stand-in
       for the extracted line this came to about 580 CPU minutes on SG13G2 and 205 on SKY130, against 60 for both.
     - high
     - The lock search starts from a per-corner table of bracketing control voltages, runs in one ngspice process
       and stops after four short transients. Mismatch samples start from their corner's entry, the time step
       comes from an accuracy run, the tables keep the twelve corners of the specification and the EMI rows run at
       three.
     - ``.ci/run`` prints the CPU time of pytest and of each ``signoff run``. The start table is
       ``benches/lock_start.csv`` (``make lock-table``, ``bandspread/bench/lock_table.py``), the line is simulated
       from its C extraction with equal fingers merged (``bandspread/netlist/fingers.py``) and the step comes from
       ``benches/step_study.sh`` (delay line datasheet, Benches).
     - covered on SKY130. ``signoff run signoff/delay_line_sky130.toml`` took 29.4 CPU minutes in ``.ci/run`` at
       commit 2ec61a8, against its 50, and 50.6 in a run on a shared machine (issue 16). The SG13G2 line is not
       built yet.
   * - DR-2
     - The jitter row at any SG13G2 corner, with 200 edges of tap 16 and a 2 ps trnoise step, took about 50 CPU
       minutes per run, over the default 30-minute run limit of signoff.
     - high
     - The trnoise step is the largest that the static study shows within 1 dB of ``.noise`` (about 10 ps), both
       edges are counted and at least 100 edges are simulated. The bench prints the upper 95 % bound of the rms, so
       the shorter run cannot pass a line near the limit.
     - ``bandspread/bench/jitter.py`` (the ``jitter`` and ``noise_static`` benches), ``make noise-step``
       (``bandspread/studies/noise_step.py``, ``doc/noise_step_sky130.md``) and ``tests/test_noise.py`` for the
       bound, the windows and the step study's pick. Not built on SG13G2 (pending row
       ``delay_line_sg13g2:spec:jitter``).
     - covered on SKY130. The step is 20 ps, the largest of 100, 50, 20 and 10 ps within 1 dB at every corner
       (``make noise-step`` at commit b01025a). A jitter run takes 54 to 65 s of ngspice CPU for 300 edges of tap
       16 and 100 more with the stage sources alone, and the whole SKY130 sign-off 35.6 CPU minutes in ``.ci/run`` at commit 5cd163b (delay line
       datasheet, Noise and jitter, Sign-off). The bound assumes independent edges, and the bias noise's slow
       wander spreads the runs wider than it allows: trnoise runs at ff_125C_1v80 read 2.18 to 3.39 ps, so one
       with fixed seeds takes its place in the sign-off.
   * - DR-3
     - One trnoise density from a static case at 27 °C was used at every corner, although thermal noise power is
       1.33 times higher at 125 °C and gm moves with corner and lock point, so a 2.3 ps line could pass the 2 ps
       row. The study could not run in pytest, which has no extracted netlist and, with an empty ``HOME``, no
       ``.spiceinit`` for the SG13G2 OSDI models.
     - high
     - The jitter deck sizes its own density at each corner and lock point (``.noise``, ``alterparam``,
       ``reset``). The static study of trnoise against ``.noise`` is a ``command`` bench on the extracted netlist
       with a binding 1 dB row, and pytest holds only its arithmetic. Tests that start ngspice write their own
       ``.spiceinit``.
     - the ``jitter`` bench sizes the stage density from ``.noise`` and an ac run of stage 8 cut out of the extracted
       line and held at its switching point, and each bias role's from ``.noise`` of its drain current, all at the
       corner's lock point, in the same ngspice process (``alterparam``, ``reset``). The ``noise_static`` bench
       and its binding row. ``tests/test_noise.py`` holds the arithmetic on committed cases and starts ngspice
       with its own ``.spiceinit`` for the sources' level.
     - covered on SKY130: ``noise_static`` within -0.11 to -0.74 dB at every corner, stage white densities 0.92 to
       4.47 pA/rtHz over the corners. The sources are drawn from fixed seeds, since ngspice's trnoise cannot be
       seeded and moved the verdict from run to run (delay line datasheet, Noise and jitter). Not built on
       SG13G2.
   * - DR-4
     - The lock bench read the rising edge of tap k against the rising edge of tap 0. Odd taps are inverted, so
       they read about ±50 %, and a slightly negative residual moved tap 16 by a whole period (-99.9 %). The EMI
       tap delays had no polarity either.
     - high
     - Each tap edge is paired with the tap 0 edge that it came from, counted by edge number, and tap errors are
       printed as magnitudes (``bandspread/bench/edges.py``). The EMI output states the polarity of each edge and
       the model inverts odd taps.
     - ``tests/test_bench.py`` covers odd taps, residuals of either sign, unequal delays in both orders and a tap
       that misses an edge. A second simulation agreed with the lock bench within 0.046 % of the period on the
       schematic and within 0.016 % on the extracted line (delay line datasheet, Benches).
     - covered for the lock bench. The EMI model is not built yet (pending row ``bandspread:emi_model``).
   * - DR-5
     - The probe's stage pulled up in 68 ps and down in 36 ps, because the mirrored pfet current did not match at
       minimum length. With correct pairing, odd taps read up to 2.08 % at SS, 125 °C and 1.08 V before mismatch,
       and the duty cycle of tap 0 52.5 %.
     - high
     - A sizing rule keeps the rise and fall delays of a stage within 1 % of the period of each other at lock, with
       tap error and duty on every tap as the judges. On SKY130 the sizing study reads rise minus fall of up to
       36.2 ps at ff_125C_1v80, about 1.8 % of the period, so the rule is left to the tap error and duty rows of
       the lock bench (delay line datasheet, SKY130, Sizing).
     - tap error and duty on every tap and both edges at all twelve corners, on the extracted line (delay line
       datasheet, Sign-off)
     - covered on SKY130, tap error 1.736 % at most (ss_125C_1v80) and duty 47.98 to 51.95 %. The SG13G2
       schematic reads rise minus fall within ±4 ps.
   * - DR-6
     - On SG13G2 at SS and 1.08 V, with the front dummy, the load dummy and buffered taps, tap 0 to tap 16 read
       0.829 ns at 125 °C and 0.872 ns with 1 fF more on every stage node, against 0.85 ns. The first rows measured
       from the input, which adds a stage (0.921 ns) and lets a broken line pass at the slow end.
     - high
     - Both range rows are measured from tap 0 to tap 16. Sizing is done at both SS low-supply corners with the
       wiring of the drawn stage, the bias drives the starving gates toward the rails at the top of the range, and
       the supply current is kept 10 % inside its limit.
     - the SG13G2 sizing study at all twelve corners with 3.0 fF on every stage node, the drawn stage's 2.956 fF
       (``bandspread/studies/sizing.py``, delay line datasheet, SG13G2, Sizing). The range bench on SG13G2 is not
       built yet (pending row ``delay_line_sg13g2:spec:delay_fast``).
     - covered on the schematic, 0.793 ns at ss_125C_1v08 against 0.8075 ns. The SG13G2 line is not built yet.
   * - DR-7
     - A fixed nfet floor leg cannot hold the bottom of the range (``vctrl`` at 0.2 V) at both ends. It must be
       under about 0.93 um to stay slower than 1.15 ns at FF, -40 °C and 1.2 V, but at SS, 125 °C and 1.08 V tap 16
       never switches below 1.5 um. The range bench then finds no edge, and a search started at the range end voids
       every row of the lock benches.
     - high
     - The floor was first to be set by a kit poly resistor. After the stage rework review (SR-3) it is a current
       referenced to the clock. The lock search brackets inside the range, is clamped to it and prints no figure
       when it cannot lock inside the range.
     - the range bench on the extracted SKY130 line at all twelve corners, on settled edges and the swing of tap 16
       (delay line datasheet, Sign-off). ``tests/test_bench.py`` covers a target outside the range, clamping to
       the range and a tap 16 that swings short.
     - covered on SKY130, slow end 2.481 ns at least (tt_125C_1v80). The stretch row below two periods is missed
       at ss_n40C_1v62 (4.509 ns), and on RC tap 16 misses an edge there (delay line datasheet, Extraction).
   * - DR-8
     - ``signoff run`` on a stand-in ``primitives_sky130`` ended in "the configuration has no [[spec]] row" and
       on ``charge_pump_sky130`` in "no binding row is measured by a bench", both ``SIGNOFF FAIL``.
     - high
     - The primitives tables hold binding rows for the ratio error of the mirror (1 %) and the systematic offset of
       the pair (0.5 mV), and the charge pump tables binding up and down currents (16 to 24 uA over the output
       range). A guard ring test cell with no transistor is extracted with ``parasitics = "c"``.
     - not built yet: the primitives and charge pump configurations (pending rows ``primitives_sky130:*``,
       ``primitives_sg13g2:*``, ``charge_pump_sky130:*`` and ``charge_pump_sg13g2:*``)
     - not built yet
   * - DR-9
     - A charge pump bench that failed in 13 of 13 runs showed only "note: stretch row current_mismatch, not
       measured", and a crashed EMI post script could end the same way in ``SIGNOFF PASS``.
     - medium
     - ``make test`` reads each ``report.json`` and fails when a stretch row of a built configuration has no
       figure. The check is product code with tests (``bandspread/checks/stretch.py``).
     - ``make test`` runs ``python -m bandspread.checks.stretch`` on each report, and ``tests/test_stretch.py``
       covers the check.
     - covered. A stretch row whose bench is not built yet is printed as not built, because signoff refuses a
       pending row for it.
   * - DR-10
     - ``make monte-carlo-500`` as planned ran 1,000 lock searches of 8 transients on extracted netlists, about 53
       CPU hours on SG13G2 and 19 on SKY130.
     - low
     - 500 samples at the worse of the two mismatch corners with the lock started from the table, about 4 CPU
       hours or half an hour on eight cores.
     - not built yet: the ``make monte-carlo-500`` target (pending row ``bandspread:monte_carlo_500``)
     - not built yet
   * - DR-11
     - With SKY130 starving devices of 4 and 8 um at 0.15 um, the stage delay spread was 5.6 % and the worst tap
       error over 24 seeds 1.48 %. 80 samples of 32 values should reach about 1.8 to 2 %.
     - high
     - The SKY130 starving devices get about four times the W·L, paid for from the margin of the fast end, and
       the 40-sample row is judged from the first issue on. They now have 4.8 um² (nfet) and 9.6 um² (pfet) of gate
       area.
     - ``tap_error_mismatch``, 40 samples at each SS low-supply corner on the extracted line, locked on both
       edges of tap 16 (delay line datasheet, Mismatch of the whole line)
     - met on SKY130 at commit e66b90d, 1.799 % worst (ss_n40C_1v62, sample 4) and 1.629 % at ss_125C_1v62, no
       sample over 2 %. Not built yet on SG13G2.
   * - DR-12
     - xschem 3.4.7 writes the top cell as a commented ``**.subckt`` line unless ``top_is_subckt`` is set, so
       benches and LVS find no ``delay_line``.
     - high
     - ``xschem/xschemrc`` sets ``top_is_subckt``, and a test checks that each netlist defines its top cell.
     - ``tests/test_netlist.py::test_top_cell_ports`` and ``test_missing_top_cell``
     - covered
   * - DR-13
     - With 16 perfect taps rounded to the nearest tap, the fifth harmonic is attenuated by 27.35 dB at 1 GHz and
       24.83 dB at 500 MHz, against stretch rows of 29 and 26 dB. Ideal timing gives 29.84 and 26.82 dB.
     - medium
     - The model adds a first-order noise-shaped sequencer, which gives 30.8 and 27.7 dB on the same ideal taps
       and is used by the stretch row. The rounded figure is printed beside it, with the period change that each
       sequencer adds.
     - not built yet: the EMI model (pending row ``bandspread:emi_model``)
     - not built yet

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 24 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - R2-1
     - Mismatch is sampled only at SS, where the starving devices matter least. The mismatch probe gave 0.706 % of
       the period at ff_n40C_1v62 against 0.452 % at ss_n40C_1v62 with the first stage, and 0.252 % at
       ff_n40C_1v80 against 0.120 % at ss_n40C_1v62 with the present one.
     - medium
     - On SKY130 the stretch row ``tap_error_mismatch_ff`` runs 40 samples at ff_n40C_1v80. It is a stretch row,
       since the pending list takes no new row. On SG13G2 the same is asked at
       ff_125C_1v20, where the probe reads 0.183 %.
     - every SKY130 sign-off run prints ``tap_error_mismatch_ff`` (delay line datasheet, Sign-off). On SG13G2 not
       built yet: the lock bench (pending row ``delay_line_sg13g2:spec:tap_error_mismatch``).
     - met on SKY130 at commit f574d8b, 1.994 % worst (sample 18), with no margin to speak of; 2.339 % at commit
       e66b90d. Not built yet on SG13G2.
   * - R2-2
     - The jitter figure leaves out bias noise, which moves all stages together.
     - high
     - trnoise sources on the bias devices (diodes, mirror, ctrl_n and the clocked floor), sized from ``.noise`` of
       the bias at the same corner and lock point (SR-5).
     - the ``jitter`` bench, as SR-5
     - covered on SKY130, as SR-5. Not built on SG13G2 (pending row ``delay_line_sg13g2:spec:jitter``).
   * - R2-3
     - A line that stops passing the clock at the bottom of the range can still pass ``delay_slow``. On the
       schematic with the first stage, the third rising edge at ff_n40C_1v80 crossed the line in 2.798 ns while
       the fifteenth never reached tap 16.
     - high
     - The range bench prints no slow delay unless every tap comes within 10 % of each rail between every two
       crossings in its last two periods, and refuses edges that a stage missed.
     - ``tests/test_bench.py`` covers a tap 16 and an inner tap that swing short and a tap that misses an edge. On the extracted
       line with diode_n of 2.0 um the range bench printed no slow delay at ss_n40C_1v62, which led to diode_n of
       1.6 um (delay line datasheet, SKY130, Bottom of the control range).
     - covered on SKY130. The SG13G2 range bench is not built yet (pending row
       ``delay_line_sg13g2:spec:delay_slow``).
   * - R2-4
     - The up input of the pump is naturally active low, and nothing checks the pump with both inputs idle.
     - medium
     - The port is ``up_n``, active low, in the port table, and the pump bench checks near-zero output current
       with both inputs idle (``up_n`` high, ``down`` low).
     - not built yet: the charge pump (pending rows ``charge_pump_sky130:*`` and ``charge_pump_sg13g2:*``)
     - not built yet
   * - R2-5
     - Signed ratio and mismatch errors can pass a row that bounds only the maximum, because a large negative
       error lies below a positive limit.
     - high
     - The benches print magnitudes and are tested with outputs of mixed sign, where only the negative one is past
       the limit.
     - not built yet: the mirror and pump benches (pending rows ``primitives_sky130:*``, ``primitives_sg13g2:*``,
       ``charge_pump_sky130:*`` and ``charge_pump_sg13g2:*``). The lock bench of the delay line already prints
       tap errors as magnitudes (DR-4).
     - not built yet

Stage rework review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 24 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - SR-1
     - The bias settles over many periods. At ff_n40C_1v80 on SKY130 (ideal 18 uA floor, 10 fF per node) tap 0 to
       tap 16 moved from 1.837 to 1.919 ns between the third and fifteenth edge. A lock taken after one period of
       settling is then off by up to 4 % of the period, and the creep adds to the measured jitter.
     - high
     - The bias nodes get a time constant short against the period, shown by the third edge lying within 0.1 % of
       the period of the settled delay at every corner. Benches judge settled edges only. The bias current that
       this takes is LR-3.
     - the third-edge rule of the sizing study at both ends of the range. The range and lock benches count the line
       settled only when three successive periods agree within half the lock residual, on edges launched two
       periods or more after a step of ``vctrl`` (delay line datasheet, Benches, and ``tests/test_bench.py``).
     - partly. The benches judge settled edges only, and the top of the range settles by the third edge on both
       kits. The bottom of the range misses the rule (delay line datasheet, Settling).
   * - SR-2
     - The probes stood in for the load with an ideal 10 fF, but the kit's MIM capacitor of about 2 um square is
       7.7 to 12.3 fF over its corners, and the drawn stage adds about 1.45 fF of wiring. At ss_n40C_1v62 the probe's
       fast end of 1.455 ns becomes about 1.70 ns, at the limit, and at FF the lighter node takes the slow end
       under 2.3 ns.
     - high
     - The studies place the kit's capacitor device at the corner's capacitor model with the extracted wiring, and
       the margin of the fast end is restored by drive or a smaller capacitor.
     - ``bandspread/studies/sizing.py`` with the MIM device at the corner's model and 3.2 fF of wiring on every
       stage node. ``make wiring`` fails if the drawn stage exceeds it, and ``tests/test_wiring.py`` covers the
       check.
     - covered on the schematic at commit b365bd9, fast end 1.472 ns against the 1.615 ns rule. On RC the fast end
       reads 1.678 ns (LR-2).
   * - SR-3
     - With the heavier node, floor legs of a resistor in series with an nfet spread the slow end by 1.95 to 2.84
       over the corners, against at most 1.66 for 2.3 ns with 5 % margin and below two periods. At 6.459 ns
       (ss_n40C_1v62) a loop that starts at the slow end meets three periods first and can lock there.
     - high
     - The floor is a current referenced to the clock, a switched capacitor clocked by ``clk`` and built from the
       load capacitor of the stage. It was chosen over a replica stage because it holds no loop to stabilise.
       SG13G2 takes the same floor with a short diode and a long floor_n.
     - the floor study with three recorded attempts (``bandspread/studies/floor_study.py``, delay line datasheet,
       SKY130, Bottom of the control range, and SG13G2, Bottom of the control range), then the range bench on the
       extracted SKY130 line
     - partly. SKY130 meets 2.3 ns (2.481 ns at least) but misses the two-period stretch row at ss_n40C_1v62
       (4.509 ns). Met on the SG13G2 schematic, 1.238 to 1.969 ns.
   * - SR-4
     - On SG13G2 each fF on every stage node costs 43 ps of fast end at ss_125C_1v08 (0.817, 0.904 and 0.991 ns
       with 0, 2 and 4 fF) against 0.85 ns, with the starving gates at ideal rails. Without a capacitor the floor
       window is at most about ±2 % wide.
     - high
     - The load capacitor is a row of the size table with a count of 0 on SG13G2, so both kits keep one topology.
       SG13G2 takes the clocked floor with a short diode and a long floor_n, and the bias drives the starving gates
       toward the rails at the top of the range.
     - ``tests/test_netlist_kits.py`` and ``tests/test_layout.py`` for the load capacitor left out of the netlist
       and the layout, and the SG13G2 sizing and floor studies (delay line datasheet, SG13G2)
     - covered on the schematic, slow end 1.238 to 1.969 ns and fast end 0.793 ns at most. The starving gates
       stand near the rails but not at them (delay line datasheet, SG13G2, Sizing).
   * - SR-5
     - On SG13G2 at ff_125C_1v20 near lock, ``.noise`` gives 180 uV rms on ``vbn`` and 261 uV rms on ``vbp``,
       which move the line delay by about 1.0 ps together and up to 1.3 ps if correlated, against the 2 ps limit.
       Sources on the stage outputs alone cannot show it.
     - high
     - trnoise sources on the bias devices (diodes, mirror, ctrl_n and the floor), sized from ``.noise`` of the bias
       at the lock point, and one check of the jitter of the whole line against a second simulation.
     - sources on every bias role in the ``jitter`` bench (``bandspread/netlist/noise.py``), its bias share
       printed as ``jitter_bias_ps``, and ``make jitter-check`` (``bandspread/studies/jitter_check.py``), a deck
       written apart with ngspice's trnoise at tt_n40C_1v80
     - covered on SKY130. The bias carries 52 to 96 % of the jitter power; the line meets 3 ps with 2.89 ps at
       ff_n40C_1v80 for the fixed seeds (commit f574d8b), and the second simulation reads 1.78 and 1.93 ps against the bench's
       2.34 ps at tt_n40C_1v80 (commits b01025a and 5cd163b). With other draws the row is missed at FF in about one run in
       seven; the bias noise is set by the bias nodes' capacitance, and three changes of the bias did not cut it
       within the lock's budget (delay line datasheet, Noise and jitter). Not built on SG13G2.

Line review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 24 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - LR-1
     - The first tap error budget gave every stage edge 1.6 ps and counted only the starving devices. A 40-sample
       chain at ss_n40C_1v62 with only the inverters and tap buffers mismatched gave 1.26 to 1.41 ps per stage
       edge and 6 to 8 ps per tap buffer, 2.11 % worst on random error alone.
     - high
     - The budget is ``systematic + 2.5 sqrt(32 s_edge² + 2 s_buffer²)`` with at most 0.6 % systematic and 1.1 %
       random, and every device group (starving, inverter, buffer, bias) is sized from the mismatch study.
     - ``python -m bandspread.studies.tap_budget`` at ss_125C_1v62 and ss_n40C_1v62, 18 seeds, every group and
       every group at once, with ``tests/test_tap_budget.py``; ``python -m bandspread.studies.device_mismatch``
       (the device mismatch table) with ``tests/test_device_mismatch.py``; merged fingers carry ``mult``, with
       ``tests/test_fingers.py``; the sign-off's 40 samples at commit de6551d (delay line datasheet, Mismatch and
       Mismatch of the whole line)
     - open: the budget is built and the tap buffer sized from it. With the lock on both edges the formula counts 8
       stage edges (ER-W) and the random part is 1.23 to 1.25 % against 1.1 %, set by the inverters; the systematic
       part reaches 0.96 % at ff_n40C_1v80 against 0.6 %. The row itself is met (1.799 % worst, commit e66b90d).
   * - LR-2
     - At ss_n40C_1v62 the SKY130 line reads 1.470 ns on C and 1.872 ns on RC against 1.7 ns (1.723 ns at
       ss_125C_1v62). With the internal nodes shorted it still reads 1.661 ns, over the 1.615 ns sizing rule, so
       a schematic gate with a capacitance allowance approves a line that fails after extraction.
     - high
     - The sizing study runs the line from the RC extraction of the drawn stage. Each of the three shares of the
       loss (internal nodes, stage nodes with the taps, rails with the bias nets) is cut in the layout, and the
       starving devices are lengthened only once the RC fast end meets 1.615 ns.
     - The stage is drawn for resistance at commit 8e31c32 (two-finger inverter, straps, ``vss`` plate, wide
       ``vdd``, the bias's bars on metal 1), and ``make rc-shares`` measures the three shares: 224, 82 and 96 ps
       before, 96, 63 and 38 ps after (delay line datasheet, Extraction). The RC fast end at ss_n40C_1v62 reads
       1.678 ns in the range bench on the reduced RC netlist (``signoff sim`` at commit 46c6783), and with the
       buffer and capacitor of commit de6551d 1.655 ns on the full RC netlist, the range bench run at all twelve
       corners (delay line datasheet, Sizing). The sizing study on the stages' RC extraction is not built.
     - open: 1.655 ns meets the 1.7 ns row but not the 1.615 ns rule; no sizing study on RC
   * - LR-3
     - On SG13G2 at ff_125C_1v20 the starving gates on ``vbp`` have a small-step time constant of 16.5 ns with the
       2 um diode at 5 uA. Settling within one period needs about 165 uA, which takes the supply from 0.889 mA to
       about 1.04 mA. On SKY130 with 1 um starving devices the diodes would need about 350 uA (``vbp``) and 150 to
       200 uA (``vbn``) on a 0.535 mA line.
     - high
     - The bias current is chosen with the supply row, which the sizing gate counts with the bias. A low-impedance
       driver is allowed with its current counted, and the benches keep judging settled edges, with their periods
       per run measured against the CPU budget.
     - the bias term of the tap error budget, 0.028 to 0.057 % of the period per stage edge and 0.052 to
       0.065 % on the largest tap edge at the SS low-supply corners; the sign-off's supply row, 0.683 mA at most
       (ff_125C_1v80, commit de6551d), with the bias's own current
     - open: the bias current is unchanged, since its mismatch term is small against the inverters'; its settling
       stays as in SR-1, and the starving devices were not lengthened (LR-2)
   * - LR-4
     - An RC lock period costs about five times the 0.24 s of a C one, so 120 mismatch lock runs of 20 periods
       take about 48 CPU minutes, and the settling rule of the bench needs about 27 periods. A further reduction of
       the RC netlist shorts real resistance (80 to 237 ps of fast end per group), and one checked only at the lock
       point would miss the top and the bottom of the range.
     - high
     - CI signs off each line on its C extraction within the budget, and the same ``signoff run`` on the line's
       RC extraction is the acceptance outside CI (``make signoff-rc``, ER-1). A reduction is allowed only where it
       passes the check against the full RC netlist at the top, the lock point and the bottom at ss_n40C_1v62,
       within 0.1 % of the period on every tap edge. The budget is 50 CPU minutes for the SKY130 line and 60 for
       SG13G2, and a budget is never a 'tool:' row.
     - ``bandspread/netlist/reduce.py`` prunes resistors below 1e-3 of the conductance at both their nodes, with
       ``tests/test_reduce.py``; ``make rc-check`` at commit 1cc9795, 0.005, 0.006 and 0.042 % at the top, the lock
       point and the bottom, with ``tests/test_rc_line.py`` (delay line datasheet, Extraction). The reduction before
       it, equal fingers merged and high rail branches opened, failed the check by up to 0.9 % of the period, and
       every reduction tried that collapses rail resistance moved the fast end by 26 to 33 ps. ``make signoff-rc``
       at commit 1cc9795: 618.6 CPU minutes, 101 min wall on eight cores, 52.2 periods a lock run on the mean at
       4.7 s a period (delay line datasheet, Sign-off).
     - covered on SKY130: every built row is met on RC. The sign-off on C took 21.1 CPU minutes in ``.ci/run`` at
       commit 36bd2ca at 0.19 s a lock period, and 50.1 to 56.3 at 0.45 to 0.53 s on the machine of the runs at
       e66b90d to bb7cb47, with the same 38.6 periods a lock run on the mean, so it meets its 50 minutes only on
       the faster machine (delay line datasheet, Sign-off). Not built yet on SG13G2.
   * - LR-5
     - The drawn SG13G2 stage is 9.20 × 22.92 um and the bias 10.78 × 36.06 um (delay line datasheet, SG13G2,
       Layout). In one row with the bias setting the height the line is about 164 × 36 um, 5,931 um² at commit
       ad47472 (``make gds``, the bounding box of the line's GDS) against 4000 um², and about 3,700 um² with the
       bias at the height of the stage.
     - high
     - The bias is floorplanned to the height of the stage or folded beside the row, and the sizing study carries
       an area estimate of the line of each kit as a gate beside the supply current.
     - not built yet: the layout of the whole SG13G2 line (pending row ``delay_line_sg13g2:spec:area``)
     - not built yet

Edge and acceptance review
--------------------------

ER-W is the finding that opens this review: the walk of the rise and fall differences on the falling edge of tap 16.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 24 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - ER-W
     - The stages invert, so the two edges of tap 16 differ by the sum D of the sixteen stages' rise and fall
       differences. The lock held the rising edge of tap 16 to one period, so all of D lay on the falling edge, and
       ``tap_error_mismatch`` read 3.154 and 3.172 % at the SS low-supply corners (commit b224752).
     - high
     - The lock holds the mean of the rising-edge and falling-edge delays of tap 16, each against the tap 0 edge of
       its own sense, to one period, where the loop's detector of both edges settles, so each edge carries D/2. The
       bench prints ``tap16_rise_pct`` and ``tap16_fall_pct``.
     - ``tests/test_bench.py`` (tables of a known D of either sign, a search on both edges and on the rising edge,
       falling edges missing or one short); ``python -m bandspread.studies.lock_edges`` on sample 4 at
       ss_n40C_1v62, within 0.070 % of the first-order estimate from the rising-edge lock, with
       ``tests/test_lock_edges.py``; ``signoff run signoff/delay_line_sky130.toml`` at commit e66b90d (delay line
       datasheet, Benches and Mismatch of the whole line)
     - covered on SKY130: 1.799 and 1.629 % worst, no sample over 2 %. Not built yet on SG13G2.
   * - ER-1
     - At ss_n40C_1v62 the fast end reads 1.465 ns on C and 1.655 ns on RC. A layout change that narrows the vss
       plate or the vdd rail could take RC near 1.71 ns while C and CI pass, and a bench change moves every figure
       without touching the layout.
     - high
     - ``make signoff-rc`` commits a record with a digest of the line's layout as built, and a check in
       ``make test`` fails when the record does not match the build and no ``bandspread:rc_acceptance`` row is
       pending.
     - ``tests/test_rc_record.py`` (a record that matches, a stale one with and without the whole row listed, a
       digest that differs by one shape, a missing or garbled record); ``make rc-record`` in ``make test``;
       ``make signoff-rc`` at commit 1cc9795, whose record ``make test`` holds (delay line datasheet, Sign-off)
     - covered on SKY130 for the layout: the floor changed at commit f574d8b, the record of commit 1cc9795 no
       longer matches the line, and ``bandspread:rc_acceptance:delay_line_sky130`` lists it whole. The digest is of
       the layout only, so a change of bench, netlist or model that leaves the layout as it is does not stale the
       record.
   * - ER-2
     - With the lock on both edges ``tap_error_mismatch`` passes on C with 0.2 % to spare, so its pending row must
       go, while C and RC differ by up to 0.11 % on the nominal worst tap error and by 11 to 17 % on the fast end.
     - high
     - The locked pending list holds ``bandspread:rc_acceptance``, narrowed to the configuration and row that the
       RC record shows missed; the record check fails on a miss that is not listed and on a listed row that is met.
     - ``tests/test_rc_record.py`` (a missed row listed and not listed, a listed row that is met, a row open on RC
       and not listed, a whole row beside a matching record, a stretch row missed); ``make signoff-rc`` at commit
       1cc9795: ``tap_error_mismatch`` 1.346 % on RC against 1.799 % on C, every built row met (delay line
       datasheet, Sign-off)
     - covered on SKY130 up to commit f574d8b, whose floor stales the record; ``bandspread:rc_acceptance`` lists
       the SKY130 line whole and the SG13G2 line, which has no record yet
   * - ER-3
     - ``signoff`` passes the ``-D`` values into every fault copy, and the build of ``half_starving_nfet`` rebuilds
       only the C netlist, so an RC run compares the old RC netlist with the patched schematic and fails a sound
       line.
     - high
     - The fault's build target is a variable of the configuration, C by default, which ``make signoff-rc`` sets to
       its RC extract-and-reduce target.
     - ``[vars] fault_build`` of ``signoff/delay_line_sky130.toml``, ``make gds netlist extracted`` by default,
       which ``half_starving_nfet`` runs as its build; ``make signoff-rc`` at commit 1cc9795 sets it to
       ``make rc-extracted``, and the fault's copy rebuilt the RC netlist (22,941 resistors against 22,946) and was
       caught by ``spec:tap_error`` at 5.896 % (delay line datasheet, Sign-off)
     - covered on SKY130
   * - ER-4
     - The duty cycle of tap 16 differs from tap 0's by D, which the lock on both edges does not split. A sample at
       the 2 % tap error limit by D/2 alone has a duty of 46 %, and the duty row is judged at the plain corners only.
     - medium
     - A stretch row holds the duty on the 40 samples of ``tap_error_mismatch``, and the budget sizes the random
       part of D so that 2.5 sigma of D plus the nominal duty offset stays within 3 %.
     - the stretch row ``duty_mismatch`` in every SKY130 sign-off run; the duty of tap 16 against tap 0's plus D on
       sample 4 at ss_n40C_1v62 (51.827 against 49.781 + 2.046 %) (delay line datasheet, Mismatch of the whole
       line)
     - met on SKY130 at commit f574d8b: 47.38 to 52.49 %, sample 26 the widest at both SS low-supply corners
       (46.68 to 53.31 % before, at commit e66b90d). Not built yet on SG13G2.
   * - BR-1
     - At ss_n40C_1v62, 14 of 40 mismatch samples lost their pulses at the bottom of the range.
     - high
     - Low-Vt dump switch; floor_n 3.0 um long.
     - row ``delay_slow_mismatch`` (delay line datasheet, Bottom of the control range)
     - covered on SKY130. Not run on SG13G2, whose range bench is not built yet.
   * - BR-2
     - A 45 % clock loses 2 of 40 mismatch samples' pulses at ff_n40C_1v62, bottom of the range.
     - low
     - None; specified for a 50 % clock.
     - range bench (delay line datasheet, Bottom of the control range)
     - open; SG13G2 not run
   * - ER-5
     - A detector of both edges feeding one pump settles the mean error at -m (t_on + D/4). The pump's binding rows
       allow m up to 40 %, and with D at 3.6 % and m at 22 % the tap error grows by 0.198 % of the period.
     - medium
     - The budget carries m D/4, the pump is designed for m of at most 5 % over its output range, and the loop of
       the next release gets a binding mismatch limit.
     - not built yet: the charge pump (pending rows ``charge_pump_sky130:*`` and ``charge_pump_sg13g2:*``); at
       m = 5 % and the largest D of the SKY130 samples (3.09 %) the term is 0.039 % of the period
     - not built yet
