Sylvan-Peak datasheet
=====================

Sylvan-Peak is a 10-bit peak-sensing SAR converter for one channel of a SiPM
calorimeter readout, on SKY130 at 1.8 V. You feed it the shaped pulse of the
channel, and it returns the pulse's peak as a code within 500 ns of the
pulse's start, reset included, so it serves an event rate of 2 MS/s. The peak
holder charges the top plate of the SAR capacitor array itself, and the
search runs on that same charge, so the peak is never sampled a second time.

Operation
---------

The converter waits in idle tracking, with the track switch closed and the
array following the input. When the input rises 50 mV above its 0.2 V
baseline, the trigger comparator opens the switch and releases the holder,
which charges the array up to the input's peak through a diode-connected pass
device. Once the input has fallen 6.5 mV below the held value, the peak
comparator raises ``peak``, and the logic stops the holder at once and starts
the search on the next clock edges. Ten trials follow, one a clock cycle, and
the code is presented with ``ready``. The switch then closes, and the
converter is armed for the next pulse one cycle later.

A pulse that starts while an event is under way is ignored, and an input that
is still above the trigger level when tracking resumes starts nothing. If no
flag comes within 12 cycles of ``busy`` rising (about 14.5 cycles after the
trigger, because the trigger is synchronised first), the logic converts
anyway. Asserting ``force`` starts an event without a trigger, which gives
you the code of zero amplitude (about 251 at typical). Subtract it from every
pulse's code.

The code is ``code = Vp x 1024 / vref``, where Vp is the held peak, so the
0.2 V baseline reads about 256. While the holder works, the logic switches the
b5 group to vss, which puts the top plate 32 LSB below the input. Restoring
the group for the first trial adds the 32 LSB back, and the logic takes them
off the result, so the largest code is 991.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vin
     - in
     - Shaped pulse, 0.2 V baseline, 0.1 to 0.5 V amplitude
   * - vref
     - in
     - 0.8 V reference, sets full scale (LSB 0.78 mV)
   * - clk
     - in
     - 60 MHz clock
   * - rst_n
     - in
     - Asynchronous reset, active low
   * - force
     - in
     - Starts an event without a trigger
   * - code[9:0]
     - out
     - Result, valid while ``ready`` is high
   * - ready
     - out
     - Rises with a new code and falls when the next event starts
   * - peak
     - out
     - Raw peak flag, for time-stamping. In a pulse event only its first
       rise marks the peak: the peak comparator goes on comparing vin with
       the top plate while the search switches the array, so the flag can
       rise again during the search, as it does for three or four of the
       five pulses of ``peak_hold`` at each corner (schematic, in the run of
       the table below). In a forced event it marks nothing, and it rises
       during the search in that run at every corner
   * - busy
     - out
     - High from an accepted trigger or force until the code
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V

Event timing
------------

Clock edges are counted in 60 MHz cycles. The times are those of the 0.3 V
pulse and of the forced event at typical (``convert`` bench).

.. list-table::
   :header-rows: 1

   * - Step
     - Pulse
     - Forced event
   * - Switch opens, holder released
     - trig's rising edge, without the clock (about 9 ns after the pulse starts)
     - first rising edge with ``force`` high (edge 0)
   * - Holder stops
     - raw flag through the stop flop, about 8 ns after the input peak
     - stop flop at edge 5
   * - Search starts, trial 1
     - third rising edge after the stop
     - edge 8
   * - Trials
     - one a cycle, array switched on the rising edge, latch strobed on the falling edge
     - the same
   * - Code and ``ready``, switch closed
     - tenth edge after the search starts (about 273 ns after the pulse starts)
     - edge 18
   * - Armed for the next trigger
     - next edge
     - edge 19

Launch ``force`` and the release of ``rst_n`` from the rising edge of ``clk``,
because ``force`` enters the enable of a clock gate in the logic. Hold
``force`` high until ``busy`` rises, because a ``force`` that is high only on
the edge that re-arms the logic starts nothing. Keep ``rst_n`` low for at
least one clock cycle after the supply is up. The codes are wrong for the
first microseconds after the supply and the reference are up, while the
reference's divider settles vcm and vtrig, and in that time an event can start
without an input. Discard the events of that time. No bench of the project
measures how long the divider takes to settle, so the time to wait is not
given here.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.7
     - 1.8
     - 1.9
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Reference vref
     -
     - 0.8
     -
     - V
   * - Clock
     -
     - 60
     -
     - MHz
   * - Input baseline
     -
     - 0.2
     -
     - V
   * - Pulse amplitude (CR-RC, 50 ns)
     - 0.1
     -
     - 0.5
     - V
   * - Source impedance of vin
     -
     - 300
     -
     - Ohm
   * - Event rate
     -
     -
     - 2
     - MS/s

Characteristics
---------------

The table is written by ``make datasheet`` from the figures that
``signoff run signoff/sylvan_peak.toml`` and ``signoff run
signoff/comparator.toml`` leave in ``spec/values.csv``, here from the CI run
that the README's results table quotes. Min and max are taken
over the five corners (tt, ss_hot, ss_cold, ff_hot, ff_cold) and, where the
condition says so, over the fixed-seed mismatch samples. Typ is the figure at
tt without mismatch, the largest in size where tt gives one for each pulse.
The last column names the bench and whether the figure comes from the
schematics (with the preamp and latch extracted from their drawn layouts), the
drawn comparator alone, the model of the chain, or the logic. Rows that do
not meet the specification are listed in ``signoff/pending`` with their
reasons.

.. include:: datasheet_tables.rst

The model of the chain is ``model/sylvan_peak_model.sv``. It runs the
project's own SAR logic and takes every parameter from block simulations at
the same corner: each unit capacitor's value from the array, the top plate's
fixed capacitance from the blocks on it, the comparator's offset, the
holder's pedestals and lag from a holder run on the converter's sequence. The
comparator noise of the model is an estimate from a ``.noise`` run of the
preamp, because ngspice has no periodic noise analysis.

Curves
------

.. figure:: code_error.png

   Code error of the 0.1 and 0.3 V pulses against amplitude at the five
   corners, after zero-code subtraction and gain normalisation to the 0.5 V
   pulse (``convert``, schematic with the extracted comparator).

.. figure:: held_value.png

   Held value less the input peak and the pulses' mean pedestal, against
   amplitude at the five corners (``peak_hold``, schematic with the extracted
   comparator).

.. figure:: dnl_worst.png

   DNL of the worst of the 40 capacitor-mismatch draws (``dnl``, model).

.. figure:: latch_overdrive.png

   Latch decision time against overdrive at the slow cold corner (extracted
   comparator, ``make plots``).

.. figure:: preamp_layout.png

   The drawn preamp.

.. figure:: latch_layout.png

   The drawn latch.

Input above full scale
----------------------

An input above full scale saturates. Any peak above about 0.775 V (an
amplitude above about 0.575 V on the 0.2 V baseline) reads 991, which is 1023
less the 32 LSB of the lowered group. The holder still holds such a peak, and
the next event converts normally.
