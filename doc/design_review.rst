Design review of the attenuator tile
====================================

The attenuator tile adds the outputs of two identical active baluns with
opposite sign, following the phase-cancellation attenuator of "A 0.4–3.3 GHz
low-noise variable gain amplifier with 35 dB tuning range, 4.9 dB NF, and
40 dBm IIP2". Its tuning range therefore rests on how well each balun balances
and how closely the trim can match the two. Before any design work began, the
plan of the tile went through a design review by reviewers who had no part in
writing it. Each finding in the table below is a failing case that they worked
through the plan. The row gives the fix that the plan now carries and the test
or run that must show the fix holds. No requirement of the specification was
eased to make a finding go away.

The last column tells you whether that test or run exists yet, and which row of
``signoff/pending`` keeps it open. When the architecture changes later, the
change goes through the same review before you build on it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - With the pair at gm/ID 14 and the inputs at 0.75 V, the tail node sits
       at 0.20 to 0.24 V. A tail M8 driven straight at VGS 0.7 V then leaves
       saturation with gds/ID of 1.37 per volt at L 0.18 um, so the imbalance
       2 (gds/ID)8 / (gm/ID) is about 0.20 and the calibrated range falls to
       about 18 dB at tt, short of the specification's 20 dB tuning range. The
       auxiliary pair cannot help, because with a fixed tail current it only
       shares the transconductance out differently.
     - High
     - M8 becomes a long-channel mirror output, fed in each balun by an
       identical V-to-I bias cell that VB5 or ``vctrl`` drives. Its gds/ID is
       budgeted at 0.2 per volt or less at every corner, and the plan no
       longer claims that the auxiliary pair helps.
     - The sizing study's imbalance and range at tt, ss and ff, and the rows
       ``tuning_range`` and ``tuning_range_mc``.
     - Replaced in part by T1. The sizing study (``make sizing``,
       2026-12-23) gives M8 a gds/ID of 0.42 to 0.45 per volt at the tail
       node, and M7 balances it, so the extracted balun's amplitude
       imbalance is 0.15, 0.00 and 0.10 dB and the calibrated range on the
       tile schematic is 26.5, 24.5 and 29.8 dB at tt, ss and ff. The bias cell is laid out and
       extracted (``signoff run signoff/vva.toml``); the rows stay open as
       ``vva:spec:tuning_range`` and ``vva:spec:tuning_range_mc`` until the
       tile is laid out.
   * - R2
     - The input device's Cgd adds a phase error 2 w Cgd/gm4 of about
       3.4 degrees at 1 GHz and gm/ID 14, whatever the width. At ``vctrl`` =
       0 V balun B's M4 is off but still couples ``in`` into ``outp``, so a
       balun that shows 1.3 degrees alone shows about 5.1 degrees in the tile
       and fails the specification's 5 degree phase error. Equations (6) and
       (7) of the paper (Section 2.3) leave this term out and disagree with
       .ac by about 4 degrees.
     - High
     - The tile's maximum-gain phase budget includes the off balun's term, and
       the tail node capacitance Cs is sized so that the balun alone and the
       tile lie on opposite sides of zero. The coded equations carry the Cgd
       term, and the error of the printed equations is reported beside them.
     - The equation check against .ac, and the rows ``phase_error``,
       ``phase_error_mc`` and ``balun_phase_error`` run on the schematic of
       the whole tile from the first balun onward.
     - Budgeted, not closed at 2.5 deg (P1). The equations with the Cgd
       term are coded in ``sizing/balance.tcl`` and held against .ac by
       ``tests/test_balance.tcl``. Cs is chosen on the extracted cells (P4):
       the extracted balun alone reads -3.42, -4.92 and -2.45 deg and two
       extracted baluns wired as the tile +4.92, +4.44 and +4.83 deg at tt,
       ss and ff, both within 5 deg by about 0.1 deg at their worst corners
       (P5). ``vva:spec:phase_error`` and ``vva:spec:phase_error_mc``
       stay open until the tile is laid out.
   * - R3
     - At a 100 mV tone one LSB moves the differential residual by about
       0.45 mV. After a preamplifier gain near 9 the rectifier is square-law,
       so the step beside the best code is about 0.3 mV, below the 0.5 mV
       hysteresis and about the size of the hold pedestal, and the search
       stops at the edge of a dead zone or dithers at 16. The XSPICE
       adc_bridge also has no hysteresis and hands UNKNOWN to a two-state
       model.
     - High
     - The step from b+1 to b+2, with the null between b and b+1, is budgeted
       at four times the hysteresis at every corner and on the worst sample. A
       rectifier with conversion gain and a DC gain stage after the filter come
       ahead of the track-and-hold. The comparator is built from summer, hyst
       and adc_bridge, and the hold capacitor is sized from the real step.
     - The detector bench's step figure at the corners and on the worst
       sample, and the rows ``calibrated_code`` and ``calibrated_code_mc``.
     - Partly met. The extracted detector's two-unit step is 2.64 to
       2.92 mV at tt, ss and ff (``det_step2``), and the hold's pedestal
       and droop are at most 0.38 and 0.01 mV on a 1 pF capacitor
       (``signoff sim signoff/vva.toml det``, 2026-12-23). On 40 mismatch
       samples two steps fall under 2 mV, the least 1.90 mV
       (``vva:spec:det_step2_mc``, open; doc/detector.md, Sizing). The
       comparator (``plan:bench:cosim``) and the rows
       ``vva:spec:calibrated_code`` and ``vva:spec:calibrated_code_mc`` are
       not built.
   * - R4
     - Once every finger is its own device the extracted tile holds some
       hundreds of devices, and a transient at 1 GHz costs about 250 ms of CPU
       for each simulated ns. A search of about 1.5 us then takes about 375 s
       a run, or 4.5 CPU hours over 3 corners and 40 samples, and the
       inverted-comparator fault runs to the full step limit.
     - High
     - One extracted calibration run is timed before the benches are written.
       The FSM clock is 100 MHz or more with one clock a step, the detector
       stays near 2 ns, the maximum time step is 20 ps, a run lasts at most
       350 ns, the search is limited to 32 steps, and each fault names a corner
       row. The wall time on two cores is budgeted from that measurement.
     - The step times that the CI script prints, and the calibration bench's
       run time recorded in its issue.
     - Partly built. ``.ci/run`` prints the time of every step it runs
       (layouts, generator rerun, own tests, sign-off). The calibration bench
       is open as ``plan:bench:cosim`` and the inverted-comparator fault as
       ``plan:fault:comparator_inverted``.
   * - R5
     - At maximum gain balun B's loads share balun A's current, so each load
       presents (gm + gmb + gds) at half the current, about 1.4 times the
       plan's gm10 (2.84 mS against 1.98 mS). With the coupling capacitor's
       divider and the 300 fF node, a design sized for -3 dB lands near -6 to
       -7 dB and fails the specification's -6 dB maximum gain. Reaching -3 dB
       and 3 GHz together needs more current than the plan's table allowed.
     - Medium
     - The gain is sized as (gm/ID)6 over twice the load's (gm + gmb + gds)/ID
       at half the current, with the coupling loss budgeted at 0.5 dB and the
       whole output node capacitance counted. Each balun is capped at 2.8 mA
       at tt, and the 1.2 V stack is closed as one budget at every corner.
     - The sizing study's gain prediction compared with .ac of the balun as a
       second simulation, and the rows ``max_gain``, ``bandwidth`` and
       ``supply_current``.
     - Budgeted, the gain not closed at -4 dB (P2). The tile schematic gives
       -5.12, -5.08 and -4.67 dB at tt, ss and ff, with 3.34, 2.90 and
       3.77 GHz, and two extracted baluns behind the extracted input
       network -5.74, -5.89 and -5.27 dB with 2.38, 2.07 and 2.70 GHz (P6).
       The balun draws 2.78 mA at tt and the two baluns with their bias
       6.49 mA at ff. The rows stay open as ``vva:spec:max_gain``,
       ``vva:spec:bandwidth`` and ``vva:spec:supply_current`` until the tile
       is laid out.
   * - R6
     - VB5 follows ``vdd`` but ``vctrl`` does not. At 1.14 V the DAC's taps
       drop to 0.608 and 0.722 V, so the null at VB5 = ``vctrl`` = 0.7 V moves
       from code 16 to code 25, and with a mismatch spread near 3.6 codes
       sigma several of 40 samples land past code 29 and some past 31. The
       plan's 12 % trim range was also wrong, since a tail at gm/ID of 4 or
       more moves by 25 % or more over plus or minus 60 mV.
     - Medium
     - ``vctrl`` is specified ratiometric at 0.583 of ``vdd`` (0.7 V at
       1.2 V), and benches at other supplies drive it that way. The span and
       LSB are recomputed from the real sensitivity through the bias cell, so
       that six sigma stays inside codes 2 to 29.
     - The rows ``trim_headroom`` and ``trim_headroom_mc``, and the crossing
       run at 1.14 V with a short Monte Carlo.
     - Span chosen. The sizing study finds the null of 40 mismatch samples
       at tt with a sigma of 6.54 mV of VB5 and picks taps at 0.633 and
       0.767 V (4.167 mV LSB, an even middle of 4 bars in 36), so six sigma
       is 9.4 codes. With ``vctrl``
       ratiometric the null stays at code 16.00 at 1.14 V, at ss and -40 C
       and at ff and 85 C. The trim DAC is built (``doc/trim_dac.md``). On
       the tile schematic with it, the best code is 16 at tt, ss and ff and
       13 to 19 over 40 samples. The rows stay open as
       ``vva:spec:trim_headroom`` and ``vva:spec:trim_headroom_mc`` until
       the tile is laid out whole, and the tile's crossing run as
       ``plan:run:crossings``. The DAC's own crossing run at 1.14 V holds
       its rows.
   * - R7
     - With ``fell`` stuck low the search goes 16, 17, 16, 17, steps back and
       stops at 16 without raising ``fail``. The nominal best code is 15 or
       16, so ``calibrated_code`` passes with no working detector. At code 31
       a blocked step compares a code with itself, and the pedestal decides.
     - Medium
     - A blocked step counts as a reversal and does not read the comparator.
       The search opens with a two-code excursion, so a working detector must
       report a fall, and it ends in ``fail`` when it has seen none.
     - The Icarus tests with the comparator stuck at each level and with best
       codes 0 and 31, and the row ``calibrated_code``.
     - Not built yet. The FSM is open as ``plan:rtl:sign_sign_fsm``, its
       Icarus tests as ``plan:test:fsm_icarus``, and the row as
       ``vva:spec:calibrated_code``.
   * - R8
     - With the tail current fixed, halving M5 and M7 raises their current
       density by about 1.56, moves gm/ID from about 14 to 12.6 and lowers the
       tail capacitance. The range shifts by about 1 dB or even rises, and
       once R1 is fixed it sits near 30 dB. The planted fault then passes
       ``spec:tuning_range`` and the signoff faults check fails.
     - Medium
     - The sizing study simulates the halved pair on the balun schematic before
       the fault entry is written, with the balance set by the crossed pair as
       in equations (6) and (7). The design is never weakened to make the fault
       fail. If the range holds, the entry stays and ``signoff/pending`` lists
       it as a miss with the analysis.
     - The sizing study's run of the halved pair, and the fault entry
       ``crossed_pair_half``.
     - The case holds. With M5 and M7 at half finger width the tile
       schematic keeps 26.0, 23.1 and 27.5 dB at tt, ss and ff (26.5, 24.5
       and 29.8 dB at full width), so the fault cannot fail
       ``spec:tuning_range``. ``plan:fault:crossed_pair_half`` stays open with
       this result until the tile lands, where the entry is listed as a miss.

So far the generator library has all its generators and the ring and dummy
check, with their layout benches, the sizing study has chosen every size of
the balun and its bias cell, and the balun, the bias cell, the trim DAC and
the input network are drawn; the detector, the track-and-hold and the tile
as a whole are not. When the test or run of a finding lands, you update
that finding's row in this table to say so. Its pending row
leaves ``signoff/pending`` only then.

Second review
-------------

A second reading of the plan against the specification gave four more cases.
None of the parts they concern is built yet, so each rule below is carried by
the part's pending row until the part lands with a bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 15 15

   * - ID
     - Failing case
     - Rule for the part
     - Shortest run so far
     - Status
   * - S1
     - The specification's corners pair slow with hot and fast with cold, so
       process and temperature move the threshold in opposite directions. At
       slow and cold, or fast and hot, they add, and a V-to-I bias cell with a
       quarter volt across its resistor loses or gains tail current that no
       corner row sees. Bandwidth can then fall at slow and cold, and supply
       current rise at fast and hot.
     - The headroom, current and bandwidth budgets are closed at ss and ff at
       both -40 C and 85 C, and at 1.14 V, and a make target runs the tile
       benches at these crossings outside CI.
     - ``tclsh sizing/crossings_probe.tcl`` (2026-12-22): one NMOS (10 um
       by 0.5 um) over an rppd source resistor (2.38 kohm at tt), gate at
       0.583 of ``vdd``. It draws 103.2 uA at tt and 27 C, 87.6 uA at ss and
       85 C, but 79.1 uA at ss and -40 C and 69.9 uA there at 1.14 V, a third
       less. At ff it draws 121.7 uA at -40 C and 128.4 uA at 85 C. The case
       holds.
     - Not built yet, ``plan:run:crossings`` and ``plan:cell:bias``.
   * - S2
     - Far from the null the square law asks the detector for hundreds of
       millivolts, so a gain stage sized for the null saturates, two codes far
       out read the same, and a search that starts 14 codes from the null can
       stop early. The mismatch samples rarely reach that far.
     - ``det_out`` falls by at least four times the comparator hysteresis on
       every step from code 18 down to a best code of 2, and from 16 up to 29,
       at the highest detector gain, shown by a bench that shifts ``vctrl``.
     - The detector bench steps the residual from 16.5 down to 0.5 LSB
       units, with the null half a code beyond the best code, so that
       the sweeps from 18 to 2 and from 16 to 29 share its levels; the
       least fall is printed as ``range_fall_mv``.
     - Met at tt, ss and ff: 2.98 to 3.12 mV (``det_range_fall``). At ss,
       -40 C and 1.14 V it falls short (``det_range_fall_crossing``, open).
   * - S3
     - With the null midway between codes b and b+1 the step from b+1 to b+2
       is 1.5² - 0.5² = 2 square-law units, not three, so a detector sized on
       three units can lose the step to pedestal, droop and hysteresis and
       settle two codes out.
     - The detector is sized so that two square-law units are at least four
       times the hysteresis, with the null midway between codes, at every
       corner and on the worst mismatch sample.
     - The arithmetic above, and the detector bench with the null midway
       between codes (``step2_mv``).
     - Met at tt, ss and ff; on 40 mismatch samples two steps fall short
       (``vva:spec:det_step2_mc``, open).
   * - S4
     - The FSM pulses ``sample`` only after a step, so the first comparison
       reads a hold capacitor that was never sampled. With a dead detector
       that first read can count as the required fall, and the search then
       ends with ``done`` and no ``fail``.
     - On ``start`` the FSM sets code 16, waits for the detector to settle and
       pulses ``sample`` before its first step, and it counts falls only from
       comparisons made after that.
     - None, the FSM is not written.
     - Not built yet, ``plan:rtl:sign_sign_fsm`` and ``plan:test:fsm_icarus``.

Third review
------------

A review of the landed primitives against the plan, with operating-point
sweeps of sg13_lv_nmos at 2 mA, changed two parts of the plan. No limit moved.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - With the tail node at 0.22 to 0.25 V, M8's gds/ID is 0.40 to 0.57 per
       volt at L 1 to 4 um, and reaches 0.2 per volt only at 0.4 V and
       L 4 um, so R1's budget cannot be met. R1's claim that the auxiliary
       pair cannot help was wrong: with gm4 = gm6 the sides balance when
       gm7 = gm5 + gs.
     - High
     - M7 is drawn larger than M5 by the tail's conductance at tt. The spread
       of gs over the corners and its capacitive part are held by the 0.3 dB
       amplitude budget and the phase budget.
     - The sizing study's balance at tt, ss and ff, the rows
       ``balun_phase_error`` and ``tuning_range``, and the fault
       ``crossed_pair_half``.
     - Sized. M7 has 12 units against M5's 4, chosen on the extracted
       baluns; the extracted balun's imbalance is 0.15, 0.00 and 0.10 dB at
       tt, ss and ff. The fault does not fail its
       row (R8).
   * - T2
     - The extracted ``mirror_tail`` with a diode-connected M9 near 0.45 V
       and M8 on the tail node is -10.4 % (tt), -15.6 % (ss) and -8.2 % (ff)
       from its ratio.
     - High
     - M9 sits under a replica of the main device at M4's current density,
       with its gate at the input common mode, and M9's gate is taken from the
       replica's drain.
     - The mirror bench with the replica in the reference path, and the row
       ``mirror_ratio_error``.
     - Met at the locked corners. The replica (104 um at L 0.13 um) now
       sits in the balun with M9 and M8 (U5), at the density that gives M4's
       VGS at its own lower VDS. On the extracted test cell ``mirror_tail``
       the tail is -0.20, -0.46 and -0.10 % from its ratio at tt, ss and ff,
       and ``bench/balun.sp`` reads the extracted balun's tail -0.55, -0.60
       and -0.69 % from eight times the reference current that it measures
       (``signoff run`` and ``signoff sim`` on 2026-12-23). At the crossings
       the tail is -1.18 % at ss, -40 C and 1.14 V, and the replica leaves
       saturation at 85 C and 1.14 V (92 mV at ff), both listed as rows of
       the project's own configuration.

Sizing study
------------

The sizing study (``make sizing``) found three budgets of the plan that the
sized design does not close, and the extracted balun a fourth case. The
first three are not specification rows, and each is printed in
``doc/sizing.md`` with its margin to the row it protects. The extracted
baluns (``bench/baluns.sp``, 2026-12-23) added P5, and P6 records the
changes of the plan made for them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - P1
     - M5 and M7 share M4's VGS but see 0.91 V of VDS, and at L 0.13 um that
       lowers their gm/ID by about 2.6. Holding them above 14 puts M4 at
       gm/ID 16.9, where the off balun's Cgd term is 5.1 deg at tt, not the
       3.4 deg of R2. No Cs puts both the balun alone and the tile at maximum
       gain within 2.5 deg.
     - Medium
     - None in the sizing. The lever of a longer channel for M5 and M7 was
       tried and does not exist in this process: at VGS 0.50 V and VDS
       0.91 V the tables give gm/ID 14.2 at L 0.13 um and 8.5 at L 0.5 um,
       since the shorter channel has the higher threshold, so the longer
       pair would sit further from 14 (``doc/sizing.md``, Trials).
     - The rows ``phase_error``, ``phase_error_mc``, ``balun_phase_error``
       and ``baluns_phase_error``.
     - Open, see P5. On the schematic the balun alone is -3.02, -4.66 and
       -1.91 deg and the tile +1.97, +1.02 and +2.38 deg at tt, ss and ff.
   * - P2
     - With the loads above gm/ID 14 at M4's current, the tile schematic's
       maximum gain was -4.47 dB at tt, short of the -4 dB budget, and the
       extracted baluns lost 0.6 to 0.8 dB more.
     - Low
     - The changes of P6, chosen for the extracted baluns' gain and
       bandwidth together; the schematic now reads -5.12 dB at tt.
     - The rows ``baluns_max_gain``, ``max_gain`` and ``bandwidth``.
     - Open with the tile; the extracted baluns keep 0.11 dB at ss.
   * - P3
     - The tail node is 0.050 V above M8's saturation voltage at ss, short of
       0.1 V. Raising the common mode or widening M8 gains margin but takes
       the replica out of saturation at ff and 85 C, which raises the
       mirror's error there.
     - Low
     - None; M7 balances the tail's conductance (T1).
     - The rows ``tuning_range`` and ``tuning_range_mc`` over the corners.
     - Open with the balun.
   * - P4
     - The extracted balun (``bench/balun.sp``, ``signoff sim`` on
       2026-12-22) reads +1.34, +0.68 and +1.42 deg at tt, ss and ff against
       -2.18, -3.53 and -1.30 deg on its schematic, and 0.29 to 0.43 dB of
       imbalance. Cs was chosen on the schematic so that the balun and the
       tile at maximum gain lie on opposite sides of zero. With the off
       balun's term of about +5.1 deg the extracted tile would read near
       +6.5 deg at tt, over the specification's 5 deg.
     - High
     - The wiring that sets the shift was found (U1, U2) and redrawn, and Cs
       was chosen again on the extracted cells: 6 units of 5 x 5.25 um.
     - The rows ``baluns_phase_error`` and ``balun_phase_error`` on the
       extracted cells, and ``phase_error`` on the tile once it is laid out.
     - Met on the extracted baluns (``signoff run signoff/vva.toml``,
       2026-12-23): two baluns wired as the tile read +4.92, +4.44 and
       +4.83 deg at tt, ss and ff, and the balun alone -3.42, -4.92 and
       -2.45 deg. The first drawing read +14.3 deg in the same bench at tt,
       not the estimated +6.5 deg. ``phase_error`` stays open until the
       tile is laid out.
   * - P5
     - On the extracted cells the off balun's feedthrough puts the tile at
       maximum gain 8.3 deg above the balun alone at tt and 9.4 deg at ss,
       and Cs moves both alike. ``baluns_phase_error`` and
       ``balun_phase_error`` hold only with the tile at tt and the balun
       alone at ss each within about 0.1 deg of 5 deg, and 22 of 40
       mismatch samples of the tile exceed 5 deg (4.36 to 5.83 deg).
     - High
     - None found in this architecture. M4's Cgd is set by its gm/ID, which
       M5 and M7 hold at 16.9 (P1). Every trial is listed in
       ``doc/sizing.md`` (Trials). A cascode on the main pair, which would
       keep the off balun's Cgd from the outputs, would change the
       architecture and the 1.2 V stack, and has not been studied.
     - The rows ``baluns_phase_error``, ``balun_phase_error`` and
       ``baluns_phase_error_mc``.
     - Open. ``vva:spec:baluns_phase_error_mc`` stays in
       ``signoff/pending`` with its figure.
   * - P6
     - With the first drawing's gate-source coupling of the loads (36 fF)
       removed by the track rule (U1), the extracted baluns lose 0.3 dB at
       1 GHz, and at ss they reach only -6.22 dB and 1.93 GHz against the
       specification's -6 dB and 2 GHz.
     - High
     - Changes of the plan, made on the extracted cells and not reviewed by
       others: a cap_cmim of 30.7 fF from each load's gate to its source
       with RD4 at 1.41 kohm (2.5 um), the coupling capacitor sized for
       0.3 dB of loss (403 units), the reference decoupling at 0.03 of the
       gate load (521 units), M7 at 12 units, and the input network laid
       out from the library (95,563 um2, most of it those capacitors).
     - The rows ``baluns_max_gain`` and ``baluns_bandwidth``, and
       ``max_gain`` and ``bandwidth`` once the tile is laid out.
     - Met on the extracted baluns: -5.74, -5.89 and -5.27 dB and 2.38,
       2.07 and 2.70 GHz at tt, ss and ff. The area adds to a tile that was
       already over its stretch row.

Fourth review
-------------

A review of the landed balun, bias cell and trim DAC by measurement on
their extracted netlists changed the plan in five places. The repairs are
made in the generator library and the balun; the tail mirror's repair is
still to come.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - U1
     - Gate and drain tracks lay side by side and every gate riser ran
       0.27 um from a drain riser, so quad_core extracted 76 fF from ``in``
       to ``outn``, and the tile with extracted baluns read 14.3 deg at
       maximum gain.
     - High
     - Drain tracks nearest the row, gate tracks beyond a 1.2 um space,
       gates rising only at a unit's outer columns, every riser stopping at
       its own track, in every array the library draws.
     - The bench ``baluns`` and its rows; the couplings of quad_core in
       ``doc/sizing.md``.
     - Fixed. quad_core's ``in``-``outn`` is 6.8 fF, and with Cs chosen
       again the rows hold (P4, P5).
   * - U2
     - Each extracted balun put about 275 fF of wiring on each output,
       against 120 fF for both baluns, the detector and the tile's wiring.
     - High
     - Outputs routed short and apart; the extracted capacitance of each
       output reported and held to the budget.
     - The rows ``baluns_max_gain`` and ``baluns_bandwidth``; the output
       table in ``doc/sizing.md``.
     - In part. Each output of one balun now carries 94 fF, so two carry
       about 188 fF and the 120 fF budget does not close; most of the rest
       is the contact columns of the main pair and the loads. The rows are
       met with the changes of P6.
   * - U3
     - Magic writes each finger as its own device with ``pre_layout=0``,
       which carries more gate-drain charge than the schematic's form.
     - Medium
     - The study reads device capacitances in the form that extraction
       writes, and is held against the extracted benches.
     - The comparison table of ``doc/sizing.md``.
     - In part. The operating-point tables are swept on one finger with
       ``pre_layout=0``; the study's own simulations still run the
       schematic's form, and the table holds both extracted benches beside
       them.
   * - U4
     - ``nb`` coupled 53 fF to ``s`` in M8's rows, and moved the balun's
       imbalance by 0.18 dB.
     - Medium
     - ``nb`` decoupled by a cap_cmim inside the balun, and M8's rows kept
       to the track rule of U1.
     - The balun bench's imbalance against its 0.3 dB budget.
     - Fixed. ``nb`` has 8 cap_cmim units (about 0.3 pF) to ``vss``, the
       fewest at which the wiring's 28 fF from ``s`` to ``nb`` moves the
       schematic balun's imbalance by at most a third of the budget
       (0.086 dB at ff, ``make sizing`` on 2026-12-23). The extracted
       balun's imbalance is 0.12, -0.05 and 0.07 dB at tt, ss and ff
       (``signoff sim`` on 2026-12-23).
   * - U5
     - M8 and M9 are drawn in different cells with different wiring, and
       the test cell ``mirror_tail`` still has a diode-connected M9.
     - Medium
     - M9 and M8 in one ratioed mirror inside the balun, the replica
       beside the main quad.
     - The row ``mirror_ratio_error``, and the balun bench's tail ratio
       against the reference current itself.
     - Fixed. One procedure draws the mirror array (two rows of one M9
       unit between eight M8 units) and the replica for both the balun and
       ``mirror_tail``, and a ground plate over the array holds every unit's
       source within 0.42 mV of the pin. The bias cell now holds only the
       V-to-I cell and the PMOS mirror, whose L is 2 um and whose diode VSD
       matches the output's (its error is within 0.35 % at tt, ss and ff).

Review of the library
---------------------

The cases below concern the landed library, its benches and its own tests.
Each was shown by a run on the extracted test cells at tt unless stated. The figures after each fix are from ``signoff run
signoff/primitives.toml`` on 2026-12-22 unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - The mirror bench held the tail mirror's output at its diode's voltage
       (about 0.5 V), but in the tile M8's drain is the quad's tail node. Held
       at 0.22 V the tail mirror delivered 13.3 % less than its drawn ratio at
       tt. The bias mirror was also held at its own diode's voltage, not at
       M9's gate.
     - High
     - ``bench/mirror.sp`` now measures each mirror where the tile uses it.
       The bias mirror feeds M9's diode, and the tail mirror's output is the
       tail node of ``quad_core`` at the input and output common modes, with a
       stand-in for the auxiliary pair's share of the tail current. The sizing
       study holds its R1 budget at this tail node, not at the diode voltage.
     - Row ``mirror_ratio_error``, and the own tests
       ``tail_ratio_at_tail_node`` and ``tail_node_range``.
     - Met. With the replica in the test cell (T2, U5) the tail node sits
       at 0.291, 0.273 and 0.304 V at tt, ss and ff, where the tail mirror is
       off by -0.20, -0.46 and -0.10 % and the bias mirror by +0.01, -0.27
       and +0.35 % (``signoff run signoff/primitives.toml`` on 2026-12-23).
   * - L2
     - In ``mirror_tail`` the whole 2.25 mA left through the source track and
       reached the ``vss`` port on the guard ring through one via1 and one
       via2 cut at each end. The sources sat up to 23.5 mV above the pin,
       which took that much of M8's headroom, and the ratio depended on the
       pin a router would pick. The sources of ``mirror_bias_p`` sat up to
       4.7 mV below ``vdd``. Both figures are from the new mirror bench on
       the cells of commit cc7d04c at tt.
     - High
     - ``guard_ring`` labels the ring only when no track of its net carries
       current, so the supply port sits on the source track. A mirror's source
       track is 2 um wide, and every source column has a via1 cut every
       0.42 um along the finger and a column of via2 cuts across the track.
     - Own row ``mirror_source_drop`` (at most 2 mV), fed by
       ``check/source_drop.tcl``, which ``tests/test_source_drop.tcl`` holds
       against a hand calculation and bad inputs. The fault
       ``ring_port_label`` puts the port back on the ring and must fail that
       row.
     - Fixed. The largest drop is 0.42 mV in ``mirror_tail`` (ff) and
       0.31 mV in ``mirror_bias_p`` (``signoff run`` on 2026-12-23). Since
       the tail mirror has a ground plate, the fault ``ring_port_label`` now
       puts ``mirror_tail``'s ground port on its array's ring, and
       ``signoff run`` catches it. The library's own ring label rule, planted
       wrong, raises ``mirror_bias_p``'s drop from 0.31 to 1.70 mV only,
       under the 2 mV row, so no gate catches that form of the fault.
   * - L3
     - ``pair_load`` had an offset of 52 to 85 uV. Each output track had its
       port on the centre line, so the outer A units sat 1.5 unit pitches
       from their port and the inner B units 0.5. The README blamed the
       ``vdd`` track.
     - Medium
     - ``cc_pair`` moves each drain port along its track until both devices
       see the same mean resistance to it. The balance counts the risers as
       well, because the B drain track lies one pitch farther from the row,
       which alone gives about -23 uV. Wider output tracks were tried first
       and only traded one term for the other (-18 uV at 1.2 um, -58 uV at
       2 um). The README is corrected.
     - Row ``pair_offset`` and the own tests ``pair_offset_known_a`` and
       ``pair_offset_known_b``.
     - Fixed. The offset is 3.0 uV at worst (ff), against 70 uV at tt with
       both ports on the centre line after the L2 changes (``signoff sim
       signoff/primitives.toml pair --corner tt``).
   * - L4
     - The generators drew the wrong cell when sizes changed. With M4 and M6
       at 3 units the quad drew 2 units each. With M8 at 3 units the mirror
       drew both devices twice and LVS failed. The cell scripts divided unit
       counts as integers, so 6 output units over 4 would draw a ratio of 1.
     - High
     - Every generator refuses a size that it cannot draw exactly, with an
       error naming the generator, the parameter and the value. The mirror
       takes both unit counts and refuses two odd counts and a ratio that is
       not whole or above 8. Unit widths below 0.3 um are refused, since the
       kit's generator then widens the diffusion and moves the contacts. The
       schematic scripts refuse a unit or finger count that is not whole.
     - ``tests/test_refusals.sh``, 36 cases, each limit next to a drawable
       neighbour.
     - Fixed. Units 0.30 to 0.40 um wide are drawn exactly but fail the
       kit's Metal1 area and spacing rules (a probe on a two-finger quad), and
       no test cell uses them. This is not mended yet.
   * - L5
     - ``tests/run`` skipped a test script that was not executable, passed
       when no script ran, and accepted a crash of a whole script once any
       listed miss named it.
     - High
     - A script that is not executable fails, a run with no script fails, a
       non-zero exit counts only when that script printed a listed-miss FAIL,
       and every script must end with ``CASES n`` giving its case count.
     - ``tests/test_runner.sh``, 14 cases on made-up scripts.
     - Fixed.
   * - L6
     - The own tests compared ``offset_signed_uv``, ``tail_error_pct`` and
       ``bias_error_pct`` in their known cases, but signoff judges
       ``offset_uv`` and ``ratio_error_pct``. Halving either judged figure in
       its bench left the own tests passing.
     - Medium
     - Each known case also compares the judged figure: ``offset_uv`` in the
       quad and pair, and each printed ``ratio_error_pct`` of the mirror bench,
       tail first and bias second.
     - ``tests/test_bench_figures.tcl`` and ``tests/test_mirror_figures.tcl``.
     - Fixed. Halving ``offset_uv`` in both offset benches, or
       ``ratio_error_pct`` in the mirror bench, fails four and two cases.
   * - L7
     - The README listed cap_cmim arrays, which are not built, and left the
       mirror and the rppd string out of its tables. This document said that
       only the pair, the quad and the substrate ring existed. The currents of
       row S1 named no deck and did not reproduce.
     - Medium
     - Both documents describe what is built. Row S1 carries the figures of
       the committed probe ``sizing/crossings_probe.tcl``.
     - Reading both documents against the repository.
     - Fixed.
   * - L8
     - The detector guide's wait after a code change suits its bench,
       whose residual steps at once, not the tile, where VB5 and balun A's
       bias settle slowly.
     - High
     - The guide gives none yet.
     - The calibration bench.
     - Open, ``vva:spec:calibrated_code``.
