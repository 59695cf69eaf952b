Design review
=============

The converter plan was reviewed before design work by reviewers who had no
part in it. They worked concrete cases through the plan by reading and
arithmetic, and reported only faults that they could show. Each finding below
changed the plan. The last column names the bench or run that covers it, and
``signoff/pending`` lists every covering row that is not met yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - Typical corner, 0.3 V then 0.5 V at 2 MS/s. A holder re-armed on the
       0.3 V pulse's tail flags a false peak when the tail falls 7 mV below
       the held value, so the 0.5 V pulse is lost or held from its falling
       edge.
     - Idle tracking. The track switch stays closed while waiting, so the
       array follows every tail down. A leading-edge trigger comparator
       (vin above 0.25 V) opens it, and ``peak`` is accepted only after a
       rising ``trig``.
     - ``convert`` (rows converts_typical and converts), events 0.3, 0.5,
       forced zero, 0.1 V at every corner. ``make review``: a pulse during a
       conversion (below).
   * - DR2
     - serious
     - Holder offset +1.5 mV with the OTA released while the switch is
       closed. The offset current lifts vin through the source resistance, so
       the forced zero code carries a pedestal 6 to 10 LSB larger than a
       pulse.
     - The OTA is parked at its ready level whenever the switch is closed
       (``ready`` is wired to ``track``) and released as the switch opens.
     - ``convert`` code_error at every corner and code_error_mismatch.
   * - DR3
     - serious
     - A forced zero 500 ns after the 0.5 V pulse reads the pulse's tail, so
       the 0.1 V code error depends on the event order.
     - Idle tracking follows the tail down before the next event. The bench
       places the forced zero right after the 0.5 V pulse.
     - ``convert`` with that event order.
   * - DR4
     - serious
     - Fast corners, array 6.6 pF. Strap, isolated p-well and offset-sized
       input pairs add 470 to 550 fF to the top plate, a gain error of 5 to
       6.6 %.
     - The strap runs over each unit's own bottom plate, and the top plate's
       capacitance to fixed nodes is held to 130 fF. The OTA's tail is off
       while converting and the comparator inputs are small.
     - ``convert`` gain_error at ff_hot and ff_cold.
   * - DR5
     - serious
     - Slow corners, array 10 pF. Logic delay and settling do not fit the
       half period before the strobe, so the 256-LSB step is short at the
       strobe.
     - DAC code within 1.5 ns of the rising edge, settling to 1/4 LSB within
       6.5 ns, vref decoupling of at most 100 pF behind the 10 Ohm source.
     - ``convert`` code_error at ss_hot and ss_cold.
   * - DR6
     - serious
     - 0.1 V pulse at a 3-sigma threshold: the flag comes 42 ns after the
       peak, and a synchronised flag adds up to 16.7 ns more.
     - The raw comparator output is the ``peak`` port and the measured
       figure. Vthr is 6.5 mV with at most 1.5 mV sigma of combined offset.
     - ``peak_flag`` at every corner and peak_flag_delay_mismatch.
   * - DR7
     - serious
     - The pass device's pole falls with its current, so the loop margin is
       about 9 degrees at 2 uA. An OTA railed low before a pulse reaches
       conduction after the peak.
     - The OTA waits at a ready level just below conduction and has a
       class-AB pull-up. Phase margin is shown at 10 uA and 300 uA, and the
       transient overshoot above the input peak is printed.
     - ``stability`` (peak_loop_phase_margin), ``peak_hold`` with its
       overshoot and the 0.1 V then 0.3 V order.
   * - DR8
     - minor
     - A late flag plus 15 cycles re-arms exactly at 340 ns, so a second
       synchroniser flop or a slow reset misses it.
     - Idle tracking resumes one cycle after the code (at most 310 ns). The
       source is 300 Ohm, so the reset time constant stays under 4.6 ns.
     - ``convert`` (reset by 340 ns). ``make review``: the clock phase
       stepped over one period at ss_cold (below).
   * - DR9
     - minor
     - A fixed park level leaves an empty window for an over-range peak, and
       leaks 0.4 uA at ff_hot.
     - The park level follows the hold node, with the pass device's Vgs at
       most Vth - 0.35 V while converting.
     - ``peak_hold`` at ff_hot, ``convert`` top-plate rows. ``make review``:
       a 0.6 V over-range pulse (below).
   * - DR10
     - minor
     - The 0.5 V pulse's steepest edge needs 227 to 277 uA, beyond a 150 uA
       class-A holder.
     - Class-AB pull-up within 150 uA of quiescent current.
     - ``supply``, ``peak_hold`` at 0.5 V.
   * - DR11
     - minor
     - Budgets were stated at 8 pF while the cap corners give 6.6 to
       10.0 pF.
     - Budgets restated at the cap corners. P-well and pass device budgeted
       at 25 fF.
     - ``convert`` gain_error and code_error at every corner.
   * - R2-1
     - serious
     - Holder offset -4.5 mV and switch injection -2 mV. Pulses are held
       4.5 mV low, while a forced event starts 2 mV low, already above the
       holder's balance point, so the zero code is only 2 mV low. The
       2.5 mV difference leaves 2.6 LSB at 0.1 V after zero removal.
     - One group (b5, 32 LSB or 25 mV) is switched to vss as the switch
       opens, in both event types, and restored as trial 1 starts. The
       holder then always charges the top plate from well below its balance
       point. The logic takes the group's step off the code.
     - ``convert`` code_error_mismatch. ``make review``: the case itself,
       with a -4.5 mV source in series with the holder's input (below).

Review of the first built converter
-----------------------------------

A second review read the built schematics, benches and logic with the logs of
their runs, and checked the revised sequencing by reading and arithmetic. Its
findings changed the holder, the logic and the holder benches.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3-1
     - serious
     - The holder was parked two synchroniser flops and a sequencer edge
       after the raw flag (33 to 50 ns) and went on charging the array
       meanwhile, while a forced event had no such interval. At tt pulses
       were held 5.6 to 8.7 mV above their peaks against -2.8 mV for the
       flat event, and the codes moved with the clock phase.
     - The raw flag sets a stop flop in the logic asynchronously, and
       ``park`` follows it. A forced event is stopped by the holder's
       crossing detector and then by the same flop, five cycles after the
       switch opens.
     - ``peak_hold`` on the converter's sequence with the project row
       pedestal_gap, and code_error at every corner.
   * - R3-2
     - serious
     - Stopping at the flag leaves the charge that arrives between the input
       peak and the flag, which grows with the flag delay (about 6 LSB at
       ss_hot after zero removal and gain normalisation).
     - A crossing detector in the holder parks the output stage as soon as
       hold passes vin, with a trip within -1.9 and +1.0 mV of the
       crossing over the corners.
     - ``peak_hold`` with the project row flag_charge_spread (hold at the
       flag less hold at the input peak, over 0.1 to 0.5 V).
   * - R3-3
     - serious
     - The holder benches did not run the converter's sequence (fixed park
       and b5 edges, no b5 step or wire loads in ``peak_flag``), and
       ``convert`` ran one clock phase.
     - ``peak_hold`` and ``peak_flag`` run the whole converter with the
       compiled logic in d_cosim, and their arithmetic is in Tcl post
       scripts with their own tests (``make check-post``).
     - Every accuracy row. ``make review``: ``convert`` over four clock
       phases at ss_cold and ff_hot (below).
   * - R3-4
     - serious
     - The holder's offset is about four times its 1.5 mV budget, so a
       high-offset sample flags before the peak at ff_hot and a low one late
       at ss_hot.
     - Contributors found (below). Offset storage during idle tracking is
       the intended fix and is not built, so the rows stay open.
     - Project rows peak_flag_delay_mismatch_ff_hot and
       peak_flag_delay_mismatch_ss_hot (10 samples each). ``make review``:
       ``holder_offset`` over ten seeds.
   * - R3-5
     - serious
     - A stop left set at re-arm parks the holder through the next event. A
       flag that rises before an edge-triggered set can see it is lost. The
       stop's own pull-down can drop the flag and raise it again.
     - A window flop set by trig's leading edge in idle tracking and cleared
       as the search starts, a stop set by the level of flag and window, a
       clear at the search and on rst_n, and the search started from the
       synchronised stop.
     - ``make review``: ``rearm`` and ``convert`` with a clock edge just
       before the 0.5 V trigger (below). The ``logic`` bench in CI: a flag
       already high as the window opens, a flag 3 ns after the opening, a
       flag held high through re-arm and a flag that bounces four times
       across a clock edge, on the model (row logic_bench).
   * - R3-6
     - moderate
     - The kit's pw2dn model divides its series resistance by an area in
       square microns, so the current into hold is resolved only to
       microamperes. The 20 fF stand-in returned to vss instead of the deep
       n-well on vdd.
     - The junction stands in the wire-load file as 20 fF from hold to vdd.
       An extracted holder must replace the kit's diode the same way.
     - ``make review``: ``pwell_diode`` (below).
   * - R3-7
     - minor
     - Code 991 in the over-range run is 1023 less the 32 LSB of the b5
       correction, so every peak above about 0.775 V reads 991.
     - A limit of the design, stated in the README: any peak above full
       scale less the lowered group reads 991.
     - ``make review``: ``over_range`` (below).

Review of the clock-gated logic
-------------------------------

Clock gating of the sequencer and the search register changed the logic's
structure, so it was reviewed in the same way by a reviewer who had only the
specification, the plan and the change. The reviewer also drove the gated
logic and an ungated copy side by side in Icarus for 120,000 cycles (about
6,100 events, random trigger, flag, force and reset times) and found no
output that differed.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - serious
     - Any trial at the slow corner. The plan gives the logic 1.5 ns from
       the rising edge to the new DAC code, but the constraints only asked
       for a fifth of the period at every output, so no check saw the gate's
       added insertion delay. Routed, the code reaches ``dac[9]`` 2.96 ns
       after the edge at the slow Liberty corner (ss, 1.60 V, 100 C). The
       gated clock tree takes 1.39 ns of this and the set flop's
       clock-to-output delay 1.29 ns.
     - The constraints now hold ``dac[*]`` to 1.5 ns after the rising edge,
       and the routed logic misses it by 1.71 ns. Larger clock buffers give
       -1.52 ns and the search register on the free clock -1.35 ns. The
       strobe leaves the logic 2.4 ns after the falling edge through the same
       tree, so the array still gets 7.8 ns to settle, against the plan's
       6.5 ns. A check of the code against the strobe would replace the fixed
       1.5 ns and is not set up.
     - ``flow`` (row flow_setup_slack, pending). ``make review``:
       ``logic_delay`` at ss_hot (below).
   * - G2
     - medium
     - The trigger opens the switch and lowers b5 through the window flop
       without the clock, within 2 ns of the crossing in the plan, and the
       constraints declared ``trig`` a false path, so this path was never
       timed.
     - ``trig`` is a clock of its own in the constraints, and ``track`` and
       ``dac[5]`` must follow it within 2 ns. The routed logic meets it
       with 0.31 ns to spare at the slow Liberty corner. The flag's path to
       ``park`` has no budget in the plan and stays untimed (1.9 ns at the
       slow corner).
     - ``flow`` (row flow_setup_slack)
   * - G3
     - low
     - ``force`` enters the sequencer gate's enable. A ``force`` that is
       not launched from ``clk`` could change inside the gate's setup
       window and cut a runt pulse on the gated clock.
     - The datasheet states that ``force`` and the release of ``rst_n``
       must be launched from ``clk``, as the constraints assume.
     - ``doc/datasheet.rst``
   * - G4
     - low
     - A ``force`` that is high only on the edge that re-arms the logic, or
       only while ``busy`` is high, starts nothing. The ungated logic did the
       same.
     - The datasheet states that ``force`` must be held until ``busy``
       rises.
     - ``doc/datasheet.rst``
   * - G5
     - low
     - The plan's description of sar_logic does not show the gates.
     - ``doc/design_notes.rst`` describes both gated clocks and their
       enables.
     - ``doc/design_notes.rst``

Review of the holder on the converter's sequence
------------------------------------------------

A third review ran the project's own ``peak_hold`` bench with more nodes saved
and read the holder, the peak comparator and the holder benches; a further
reader checked the revised holder plan by hand arithmetic (P4 rows). Figures
in the "Covered by" column come from the ``signoff run`` that the README
quotes unless another run is named, all on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R4-1
     - serious
     - The crossing detector has no regeneration: from hold passing vin to
       the holder's stop takes 5.6 to 6.3 ns at tt and 6.4 to 8.0 ns at
       ss_hot while hold closes on vin at 1 to 2.6 mV/ns, so hold overshoots
       by 5.8 to 14 mV, more for larger pulses. At ss_hot the 0.1 V pulse's
       hold lags 17 mV at the peak, crosses 15 ns after it and stops below
       it.
     - Not mended. A regenerative trip that stops the holder within about
       1 ns of the crossing is the fix. Two trips on the first stage's
       output current (3.2 to 5.2 ns), a detector with hysteresis (9.7
       to 13.3 ns) and a faster detector output (1.7 to 3.8 ns, but a trip
       2 to 3 mV early that failed the flag-delay rows under mismatch) were
       tried and not landed (``doc/design_notes.rst``,
       "Holder stop, catch-up and offset"). RS6 at L = 1 moved where each
       pulse stops enough to meet peak_hold_error at every corner, without
       changing the delay. With the idle loop repaired and the tail at W 27
       it is -2.36 to +1.61 mV.
     - ``peak_hold`` prints each event's crossing, stop, delay and hold less
       vin at the stop; project row holder_stop_delay (4.6 to 8.4 ns,
       pending). Catch-up at 10 uA and below at ss_hot: the 0.1 V pulse's
       pass current peaks at 20 uA and its lag at the peak is 15.6 mV
       (``doc/design_notes.rst``, "How the holder stops").
   * - R4-2
     - serious
     - The OTA (5.0 mV sigma) and the separate crossing detector (7.4 mV)
       have independent offsets, so the 8.9 mV between them decides which
       mechanism ends each event.
     - Not mended. A trip on the OTA's own first-stage current was built
       and not landed (R4-1). Sizing the OTA for offset reached 1.2 to
       2.9 mV sigma only at 25 to 51.5 deg of phase margin at tt, or with
       ringing (design notes).
     - ``holder_offset`` over ten seeds at tt: 5.17 mV sigma before the RS6
       change and 4.94 mV after, each seed about 0.2 mV higher.
       peak_hold_error_mismatch met;
       peak_flag_delay_mismatch_ss_hot pending (40.5 ns in sample 9); row
       holder_offset_storage in ``signoff/pending``.
   * - R4-3
     - serious
     - The peak comparator stored its balance at the baseline through a 1:2
       mirror with a stored nulling current, so a tail that loses current at
       a higher common mode turned into threshold: stored at 0.2 V and read
       at 0.7 V, 6.26 mV at tt.
     - A 1:1 mirror with a fixed nulling source (MF), so the stored balance
       does not depend on the tail; the pair's vin-side gate sees hold while
       tracking, so both stages store at zero difference.
     - ``peak_comparator_check``, stored at 0.2 V and read at 0.7 V, with
       project row peak_comparator_threshold_shift: -0.06 to +0.37 mV at the
       five corners; ``make crossings``: -0.20 to +0.33 mV and flag delays
       of 4.2 to 5.8 ns at the six crossings.
   * - R4-4
     - serious
     - The input peak was looked for only until 0.5 ns before park, so an
       early flag read about -0.6 ns while the source's real peak came 2 to
       3.75 ns later.
     - The decks save the ideal source ahead of the 300 Ohm, and the peak is
       its maximum from the opening to the switch closing; a source still
       rising at the event's end fails the run.
     - ``make check-post``: the cases "input_peak: the source's peak after
       an early stop" and "a source still rising at the event's end fails";
       peak_flag_delay and peak_hold_error.
   * - R4-5
     - moderate
     - flag_charge_spread counted the 4 mV turn-off step or not, depending
       on whether the flag came before or after the stop.
     - The row judges the spread over the pulses of hold's maximum less the
       source's peak, with the same 1 mV limit, and its text says so.
     - ``peak_hold`` figure hold_max_spread_mv: 1.44 mV at tt, up to
       3.95 mV at ss_cold (row flag_charge_spread, pending).
   * - R4-6
     - moderate
     - Sizing comments that a tt operating point contradicted: the OTA tail
       "13 x 5 uA" carries 48.9 uA, the detector tail "16 x 5 uA" 59.2 uA,
       the detector 91 uA, not 80; the output branches are 0.86 of the
       input current, not half.
     - Every current in the comments of ``peak_holder`` and
       ``peak_comparator`` is now the one the operating point gives, and the
       stale notes are corrected.
     - ``make review``: ``operating_point`` at tt (holder loop closed at
       0.45 V with 10 uA drawn; peak comparator storing), read against the
       comments.
   * - R4-7
     - minor
     - The pass device's turn-off step (-3.7 to -4.5 mV) delays the 0.1 V
       flag by about 5 ns at ss_hot.
     - Not changed: the flag-delay rows at ss_hot miss for the 0.1 V
       pulse's late crossing (15 ns after the peak), which the step does
       not set.
     - peak_flag_delay (met, 33.4 ns at most) and
       peak_flag_delay_mismatch_ss_hot (pending).
   * - P4-1
     - serious
     - A regenerative trip released at the opening would latch on the
       switch's -73 to -115 mV spike on vin and leave hold 25 mV low.
     - No regenerative trip is landed. The present detector is enabled at
       the opening and its ``cross`` is held low while inactive.
     - ``make review``: ``opening_spike`` at tt, the peak_hold sequence with
       the dip on vin at each opening deepened from -56..-77 mV to
       -120..-139 mV. Every event stops 5.6 to 6.3 ns after its crossing as
       without it, peak-hold error -0.91 to +0.69 mV against -0.93 to
       +0.68 mV.
   * - P4-2
     - serious
     - A trip on a node voltage (stage 1 or the anode) moves too little in
       1 ns to act at the crossing.
     - The trips tried sensed the first stage's output current (design
       notes); none is landed.
     - ``peak_hold`` stop delays (R4-1).
   * - P4-3
     - serious
     - With a stop at the crossing, the lag at the peak becomes error: at
       ss_hot the 0.1 V pulse lags 17 mV and crosses 15 ns after its peak.
     - Not met: the lag at the peak is 4.4 to 9.5 mV at tt and 12 to 24 mV
       at the slow corners; a loop fast enough to halve it (Miller
       capacitor 22 x 22) only moved the error to the overshoot while the
       stop is slow (design notes).
     - ``peak_hold`` prints the lag at the source's peak and the crossing
       time after it for every event.
   * - P4-4
     - serious
     - Sizing the pair and mirror for offset costs 11 to 26 degrees of
       phase against 11.6 degrees of room.
     - The mirror stays 8 x 1; the sizes tried and their margins are in the
       design notes.
     - peak_loop_phase_margin at every corner, with the input at 0.45 and
       0.7 V: 48.2 deg at least (ff_cold, 0.45 V); at ss_cold with hold at
       0.7 V, 70.5 deg at 10 uA and 84.5 deg at 300 uA, where the loop gain
       falls to 40.9 dB (31.5 dB at ss_hot). ``make crossings`` gave
       51.7 deg at least on the holder with its tail at W 26, and was not
       repeated. The 0.5 V edge's slew at ss_cold is not run on its own.
   * - I1
     - serious
     - Idle tracking at tt and the slow corners: the holder oscillates near
       270 MHz, because the nfet meant to short RZ while ready stays off.
     - MRZ is an lvt pfet on ``ready_b``.
     - peak_idle_loop_phase_margin; ``convert`` prints anode_idle_swing_mv.
   * - C1
     - minor
     - code_error was run at one clock phase; at ss_cold the 0.1 V pulse read
       -5.2 LSB at other phases.
     - After the idle repair it holds; the slow-corner pedestal is not mended.
     - code_error_clock_phase: ss_cold and ss_hot, first edge at 1, 5, 9,
       13 ns.

Runs outside CI
---------------

``make review`` runs these with ``benches/review/review.toml``, on the
schematics of every block, the comparator included. The rows DR1 to R3-6
come from one such run made before the peak comparator's storage was rebuilt
and the holder's pull-up degeneration went to L = 1, and were not repeated
since, except R3-4 (``holder_offset``, repeated on the present holder). The
rows R4-6 and P4-1 come from runs of the present design.

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Finding
     - Run
     - Result
   * - DR1
     - 0.3 V pulse at 100 ns, a 0.2 V pulse at 250 ns during its conversion,
       then a 0.1 V pulse at 700 ns, tt (``late_pulse``)
     - Two codes, 638 and 381. The pulse during the conversion starts
       nothing, and the 0.1 V code is within 1 LSB of the one in
       ``convert``, ready 289.6 ns after its start.
   * - DR8, R3-3
     - ``convert`` with the first clock edge at 1, 5, 9 and 13 ns at ff_hot
       (``signoff run`` steps the same phases at ss_cold and ss_hot, row
       code_error_clock_phase)
     - All four events converted and reset by 340 ns at every phase. The
       codes move by at most 1 LSB with the phase. Code error +1.4 to +2.8
       LSB at ff_hot.
   * - G1
     - ``convert`` at ss_hot with the array code delayed by 2.9 ns and the
       strobe by 2.4 ns in a copy of the converter's top level, the routed
       logic's delays at the slow Liberty corner (``logic_delay``)
     - Codes 640, 898, 253 and 377, all four events in time. ``convert`` at
       ss_hot in ``signoff run``, with the extracted comparator and no
       delays, reads the same codes.
   * - DR9, R3-7
     - 0.6 V pulse (0.8 V peak, above full scale) then a 0.1 V pulse, tt
       (``over_range``)
     - Code 991, the saturation of the b5 correction. The top plate reaches
       0.86 V, and the next 0.1 V pulse converts to 381.
   * - R2-1
     - ``convert``'s four events with a -4.5 mV source in series with the
       holder's input, tt (``holder_offset_case``), against the same deck
       with the source at 0 V
     - Codes 637, 896, 246 and 374 against 643, 901, 251 and 381. Every code
       moves down by 5 to 7 LSB, the zero code included, so code error is
       -2.0 to +1.0 LSB with the offset and 0 to +2.0 LSB without it.
   * - R3-4
     - Holder loop closed, DC input at 0.2, 0.45 and 0.7 V, 0.3 to 10 uA
       drawn from hold, ten seeds at tt (``holder_offset``), and a 1 mV
       source at each matched device's gate in copies of the netlist
     - 4.9 mV sigma over the seeds (-7.9 to +8.6 mV) on the present holder.
       On the holder before its tail and detector were resized, +1.1 to
       +1.7 mV without mismatch and 6.0 mV sigma. The contributors, taken
       on that holder, are in the table below.
   * - R3-5
     - 0.5 V pulse, then a 0.3 V pulse 60 ns after the first re-arm, tt
       (``rearm``)
     - The flag is still high (1.8 V) 0.5 ns before the first re-arm. Codes
       902 and 647 (643 for the 0.3 V pulse alone, plus the first pulse's
       tail), the second ready 262.9 ns after its start.
   * - R3-5
     - ``convert`` with the first clock edge at 6.6 ns, which puts a rising
       edge 0.3 ns before the 0.5 V trigger at tt
     - All four events converted, codes 643, 901, 251 and 381 as with the
       usual phase within 1 LSB.
   * - R3-6
     - The kit's pw2dn diode, the same junction with no series resistance,
       and a linear 20 fF, each to vdd from a floating 8 pF node stepped by
       50 mV, tt (``pwell_diode``)
     - The node on the kit's diode drifts by 22.5 mV in 290 ns (38.1 mV at
       ff_hot and 45.3 mV at ss_cold), and the other two move by less than
       0.1 uV.
   * - R4-6
     - Holder loop closed at 0.45 V with 10 uA drawn from hold, peak
       comparator storing with track high, tt (``operating_point``)
     - OTA tail 48.9 uA, pair 24.4 uA each at gm/Id 12.2, fold sinks
       42.5 uA, cascode branches 18 uA, M6 43 uA, M7 5.1 uA, M7B 28 uA,
       MF1 60 uA; detector tail 59 uA, pair 30 uA each, diodes 17.5 uA,
       output branches 15 uA; pass device gm/Id 23. Peak comparator tail
       14.8 uA, second-stage load 3.2 uA, nulling source 5.0 uA, 7.3 fF of
       gate on hold. The comments of both schematics now give these.
   * - P4-1
     - ``peak_hold``'s sequence with a device 1.5 times the switch's width,
       drain and source on vin, its gate on a copy of the switch's gate, tt
       (``opening_spike``)
     - The dip on vin as the switch opens goes from -56..-77 mV to
       -120..-139 mV. The holder stops 5.6 to 6.3 ns after each crossing
       and holds within -0.91 and +0.69 mV of the peaks, as without it.

Holder offset contributors
--------------------------

The figures were taken on the holder before its tail went from 10 to 13
units and its detector was resized. Sigma of Vth comes from the kit's mismatch coefficients (``sw_mm_vth0`` in the
combined models, divided by the square root of W x L). The gain is the shift
of the holder's offset for 1 mV at one device's gate, at vin 0.45 V and 1 uA.

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 12 14

   * - Group
     - W x L (um)
     - Sigma Vth (mV)
     - Gain
     - Input-referred sigma (mV)
   * - OTA input pair M1, M2
     - 32 x 0.5
     - 2.72
     - 1.00
     - 3.85
   * - OTA fold sinks MS1, MS2
     - 16 x 1
     - 0.84
     - 2.2
     - 2.61
   * - OTA cascodes MC1, MC2
     - 16 x 0.5
     - 1.19
     - 0.07
     - 0.12
   * - OTA mirror loads MLA, MLB
     - 8 x 1
     - 3.85
     - 0.62
     - 3.40
   * - OTA total
     -
     -
     -
     - 5.77
   * - Detector pair MXA, MXB
     - 16 x 0.5
     - 3.85
     - 1.00
     - 5.45
   * - Detector diodes MXDA, MXDB
     - 8 x 0.5
     - 2.73
     - 0.85
     - 3.28
   * - Detector cross-coupled pair MXCA, MXCB
     - 6.8 x 0.5
     - 2.96
     - 0.73
     - 3.03
   * - Detector total
     -
     -
     -
     - 7.08

The detector's figures were taken before its cross-coupled pair and its
output mirror were resized to their present sizes. Sizing every group to the 1.5 mV budget would take about
18 times the gate area and put about 2 pF on vin, so storing both offsets
during idle tracking is the intended fix.

Corner crossings
----------------

``make crossings`` runs each block's shortest bench once at the crossings of
process, supply, temperature and passives that the specification's ranges
allow, with ``benches/review/crossings.toml``. The comparator is simulated
from its extracted layout, every other block from its schematic. The limits
are those of the project's rows, and for ``peak_comparator_check`` (but its
threshold shift, which has a project row) and ``dac_settle``, those that the converter's budgets give
(no false flag, a flag 0 to 40 ns after the static threshold crossing,
settling within 8 ns of the clock edge).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Bench and figure
     - ss, 1.7 V, -20 C, typical R and C
     - ff, 1.7 V, 85 C, low R and C
     - ff, 1.9 V, 85 C, high R and C
     - ff, 1.9 V, -20 C, high R and C
     - ss, 1.7 V, 85 C, low R and C
     - ss, 1.7 V, -20 C, low R and C
   * - ``comparator`` decision (ns, at most 3)
     - 2.04
     - 0.52
     - 0.51
     - 1.31
     - 0.72
     - 1.65
   * - ``stability`` phase margin, input at 0.45 and 0.7 V (deg, at least 45)
     - 56.7
     - 54.7
     - 57.8
     - 59.6
     - 52.7
     - 51.7
   * - ``startup`` settling (us, at most 5)
     - 0.98
     - 0.12
     - 1.27
     - 2.27
     - 0.13
     - 0.74
   * - ``peak_comparator_check`` false flags (at most 0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``peak_comparator_check`` flag delay (ns, 0 to 40)
     - 5.32
     - 4.19
     - 5.12
     - 5.23
     - 4.66
     - 4.79
   * - ``peak_comparator_check`` threshold shift, 0.2 to 0.7 V (mV, within 1)
     - +0.32
     - -0.20
     - -0.17
     - +0.33
     - +0.05
     - +0.26
   * - ``dac_settle`` settling (ns, at most 8)
     - 5.45
     - 4.93
     - 5.71
     - 5.60
     - 5.12
     - 5.00

Every block works at every crossing, in one ``make crossings`` run on the
present schematics (the comparator extracted). The peak comparator, which
missed at the three slow crossings with typical or low passives before its
storage was rebuilt (its 0.5 V pulse flagged 3.8 to 16.3 ns before the static
threshold crossing), now flags 4.2 to 5.8 ns after it at every crossing, and
its threshold moves by -0.20 to +0.33 mV between storage at 0.2 V and use at
0.7 V.
