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
     - One group (b5, 32 LSB or 25 mV) is switched to vss a clock cycle
       after the switch opens, in both event types, and restored as trial 1
       starts. The holder then always charges the top plate from well below
       its balance point. The logic takes the group's step off the code.
     - ``convert`` code_error_mismatch. A holder with a forced -4.5 mV
       offset is not run yet.

Runs outside CI
---------------

``make review`` runs these on the schematic with ``benches/review/review.toml``.
The figures below come from one such run of the current design.

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Finding
     - Run
     - Result
   * - DR1
     - 0.3 V pulse at 100 ns, a 0.2 V pulse at 250 ns during its conversion,
       then a 0.1 V pulse at 700 ns, tt (``late_pulse``)
     - Two codes, 640 and 387. The pulse during the conversion starts
       nothing, and the 0.1 V code equals the one in ``convert``, ready
       272.9 ns after its start.
   * - DR8
     - ``convert`` at ss_cold with the first clock edge at 1, 5, 9 and 13 ns
     - All four events converted and reset by 340 ns at every phase. Code
       error 2.2 to 7.6 LSB, gain error -0.16 %.
   * - DR9
     - 0.6 V pulse (0.8 V peak, above full scale) then a 0.1 V pulse, tt
       (``over_range``)
     - Code 991 (the holder stops 26 mV short of the 0.8 V peak), top plate
       at most 0.86 V. The next 0.1 V pulse converts to 387 as usual.
