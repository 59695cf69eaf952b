Design notes
============

The first part describes how the converter's timing-critical blocks, the
logic's clocks and the model of the chain work now. The notes below it record
each design failure met while building the converter, with its cause and its
fix. Figures name the bench and corner and
come from schematic simulation unless stated otherwise.

How the holder waits
--------------------

While ``track`` is high the switch ties the array to vin, and the holder
waits at its ready level (``ready`` is wired to ``track``). MGR then takes
the OTA's inverting input from ``ready_level``, which a half-width replica of
the pass device (MRP) holds one Vgs below the anode. The OTA so keeps the
anode one replica Vgs above vin, and the pass device idles at about 0.8 uA,
with 0.39 uA in MRP (operating point of ``stability``'s idle circuit at tt
and 0.2 V, schematic), so it conducts at once when the switch opens. CSH bypasses
the slow pole of MRP and the pair's gate, so the ready level follows the
anode at high frequency.

The idle loop is the same two-stage Miller amplifier, closed through MRP
instead of the array. MRZ shorts the nulling resistor RZ while ``ready`` is
high, because with RZ in place its zero keeps the idle loop's gain above unity
up to the folded cascode's poles. MRZ is an lvt pfet on ``ready_b`` because
stage 1 idles near 1.2 V, where an nfet with its body on vss would stay off.
Opened at the OTA's inverting input, the idle loop has 55.7 to 123.7 degrees of
phase margin with its unity-gain frequency at 19 to 33 MHz over the five
corners, at inputs of 0.2 and 0.45 V (``stability`` in the ``signoff run``
that the README quotes, schematic). The margins above 90 degrees are at
ss_cold, where the pfet conducts least and what is left of RZ adds phase
lead at the crossing. Between events the anode moves by 0.2 to 1.1 mV peak to
peak at tt once its 30 ns running mean is taken off (``convert`` in the same
run).

How the holder stops
--------------------

The holder is a two-stage Miller OTA (folded-cascode first stage, class-AB
pull-up M6 as the second) that drives the array through the diode-connected
lvt pass device MP. Hold follows a rising pulse with a lag, catches up near
the peak, and must stop charging as soon as it passes the input. Three
mechanisms stop it, in the order in which they act.

Crossing detector
   A small comparator inside the holder (devices MX* in ``peak_holder``)
   compares hold with vin while the holder is active. Its lvt PMOS pair
   (16 x 0.5 um, bodies on vdd, 30 uA each at tt) works into diode loads
   with a 0.7 x cross-coupled pair, and a mirror turns the difference into
   ``cross``. MXDB is 3 % narrower than MXDA, which lifts the trip to
   between -1.9 mV (ff_hot) and +1.0 mV (ss_cold) from the crossing,
   measured by a DC sweep of the detector alone at 0.2, 0.45 and 0.7 V.
   When ``cross`` rises, the stop gate pulls stage1 to vdd and opens the
   Miller branch, as ``park`` does, so the anode falls to the follower's
   clamp and the pass device turns off within about 2 ns. A 5 uA
   hysteresis current then holds the stop through the 3 to 5 mV turn-off
   step that the falling anode couples into hold. The detector draws 91 uA
   at tt (59 uA tail, 32 uA in its output branches), but only from the
   switch opening to the stop (``operating_point``, tt, schematic). It
   has no regeneration: from hold passing vin to the stop takes 5.6 to
   6.3 ns at tt and 4.6 to 8.4 ns over the corners, and hold overshoots vin
   by 5.4 to 11.7 mV at tt in that time (``peak_hold``, schematic).

Asynchronous stop in the logic
   The raw flag sets the stop flop through ``peak && window`` without waiting
   for the synchroniser, and ``park`` follows the flop. The window opens on
   trig's rising edge in idle tracking and closes as the search starts, so
   a flag that is already high as the window opens still stops the holder,
   and a flag that is high at re-arm opens nothing. The search starts two
   clock cycles later from the synchronised stop.

Timed stop of a forced event
   A forced event has no flag. The sequencer sets the same stop flop five
   cycles after the switch opens, by which time the crossing detector has
   already stopped the holder on the flat input.

The b5 group is switched to vss on the same edge that opens the switch and
restored as the search starts, so the holder always charges the top plate
from about 25 mV below the input, for a pulse and for ``force`` alike.

How closely hold follows the pulse decides where it crosses. At tt hold lags
the source by 2.5 to 8.1 mV at the source's peak and crosses 2.0 to 4.2 ns
after it. At the slow corners the lag is 9 to 20 mV and the crossing comes 7
to 12 ns after the peak, the 0.1 V pulse the latest; at the fast corners hold
passes a still-rising input up to 4.3 ns before the peak (``peak_hold`` in
the ``signoff run`` that the README quotes, schematic). The first stage's output current reaches M6 through the 15 kOhm
nulling resistor, so for the first tens of nanoseconds of an event (RZ x CC is
about 20 ns at tt) the loop acts on the error in proportion, and the pass current rises only to about 20 uA for
the 0.1 V pulse and 103 uA for the 0.5 V pulse at ss_hot (``peak_hold``'s
deck with the pass current saved, schematic, run on the holder with its tail
at W 26 and before the idle loop's repair). RS6 degenerates M6 only
lightly (L = 1), so that M6 gives more current for the same stage1 swing.
The nulling resistor also sets where the pulses stop against a flat input:
the pulses are held 3.58 mV below the forced event's level at ss_cold and
4.58 mV above it at ff_hot (pedestal_gap in the ``signoff run`` that the
README quotes), and a smaller RZ raises the pulses at every corner (see
"Code error at other phases of the clock" below).

The table gives hold less the input peak (less vin for the forced event) at
five moments, at tt, from ``peak_hold`` in the ``signoff run`` that the
README quotes. The nominal 25 mV of the b5 step is taken off every figure.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Event
     - At the flag (mV)
     - Before park (mV)
     - Before the restore (mV)
     - After the restore (mV)
     - Hold's maximum (mV)
   * - 0.1 V pulse
     - -1.24
     - -1.25
     - -0.89
     - -1.16
     - +3.61
   * - 0.3 V pulse
     - +0.06
     - -0.04
     - +0.55
     - +0.31
     - +5.05
   * - 0.2 V pulse
     - -0.17
     - -0.20
     - +0.39
     - +0.14
     - +4.97
   * - 0.4 V pulse
     - +0.04
     - -0.21
     - +0.29
     - +0.05
     - +4.80
   * - 0.5 V pulse
     - -0.36
     - -0.76
     - -0.33
     - -0.58
     - +4.10
   * - Forced event
     - no flag
     - -1.30
     - -1.42
     - -1.73
     - no peak

For a pulse the detector stops the holder 3.8 to 16.5 ns before park at tt, so
hold's maximum, 3.6 to 5.1 mV above the peak, comes at the stop, and the
turn-off step then takes hold 4.9 to 5.2 mV down. Park and the restore move
hold by less than 0.6 mV.

How the logic is clocked
------------------------

Only the synchronisers of trig and of the stop, and the latch strobe, run on
the free 60 MHz clock. The sequencer (state, armed, searching, forced, the
wait counter, the strobe enable, ready, busy and the timed stop) and the
search register (trial, search and code) each run on a clock gated by the
kit's ``sky130_fd_sc_hd__dlclkp_1``. ``rtl/clock_gate.sv`` is its
behavioural view for Icarus, a latch transparent while the clock is low and an
AND gate, and ``flow/clock_gate.v`` places the cell itself in the flow.

.. list-table::
   :header-rows: 1

   * - Gated clock
     - Registers
     - Enabled while
   * - sequence_clk
     - sequencer
     - ``state != IDLE``, or not yet armed, or the synchronised trigger or ``force_start`` is high
   * - search_clk
     - trial, search, code
     - ``state == CONVERT``, or ``state == HOLD`` with the synchronised stop high

Each enable is true on every edge at which one of its registers would change
on the free clock, so the gated logic steps exactly as before. An Icarus run
that drove the ungated and the gated logic side by side through 1118
conversions (pulses, forced events, a pulse during a conversion, flag
timeouts, resets in every state and 3000 random events) found no output that
differed in any cycle. The converter's four bench events read the same codes
and ready times (``convert``, tt).

How the model works
-------------------

``model/sylvan_peak_model.sv`` is a real-number model of the chain around the
project's own ``rtl/sar_logic.sv``. It is event-driven in Icarus with a
50 ps step for the input and the holder.

Holder
   While released, the holder raises the top plate towards vin plus its
   pedestal with a first-order lag, and never lowers it. A flat input (the
   forced event) has its own pedestal, and a pulse's pedestal is a quadratic
   in the input's rise since the switch opened.

Array
   Each of the 1024 units has its own value. With the switch open, a
   bottom-plate step dV on group k moves the top plate by C_k dV / C_total,
   where C_total holds every unit and the top plate's fixed capacitance.

Comparators
   The trigger fires at 5/16 vref, and the peak flag is raised when the top
   plate is a threshold above vin. The latch decides on latch_clk's rising
   edge on the top plate less vcm plus its offset, and an input noise can be
   added. The noise is an estimate from a ``.noise`` run of the preamp.

The model bench (``benches/model/model.tcl``, bench ``model``) takes every
parameter from block runs at the corner that signoff sets, through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - unit capacitances
     - ``benches/model/array.sp``, the array's operating point and ngspice's ``show c``
   * - fixed top-plate capacitance
     - ``benches/model/top_plate.sp``, an AC run of every block on the top plate in the conversion state
   * - comparator offset, noise
     - ``benches/model/comparator.sp``, a DC sweep and a ``.noise`` run of the preamp at vcm
   * - holder lag, peak threshold, pedestals
     - ``benches/model/holder.sp``, the whole converter on 0.15, 0.25 and 0.45 V pulses and a forced event

The lag is the top plate's delay behind the largest pulse at half its rise,
and the threshold is the top plate less vin at the flag. The pedestals are
fitted through the model itself: the model runs the holder run's events with
no pedestal, and each event's pedestal is what the transistors held above it.
The bench then runs the ``convert`` deck on the transistors and the model on
the same event table, and prints the difference of each code. The fitting
pulses lie between the convert bench's amplitudes, so the model is judged on
pulses that it was not fitted on. The comparator noise is left out there,
because ngspice's devices make no noise in a transient.

Conversion at 4 MS/s
   The stretch row runs the model with 25 ns shaping and events every
   250 ns (0.3, 0.5 and 0.1 V) and a forced event 350 ns after the last,
   with the comparator noise estimate. The forced event needs its own
   350 ns, because its fixed wait of five cycles makes it 19 cycles
   (317 ns) long. A pulse event takes 241 ns from its start to the code at
   tt, so the next trigger comes just after re-arm. The row is missed at
   ss_cold (-16 LSB on the 0.3 V pulse) and ff_hot (+6 LSB). At ss_cold the
   holder's 11.8 ns lag loses the faster peak. The model with the ss_cold
   parameters and its lag set to 8 ns gives +3 and -2 LSB, so the
   transistors would need a holder about 1.5 times faster at ss_cold. At
   ff_hot the comparator noise estimate of 1.1 mV rms (the preamp gains
   only 0.65 there) moves the zero code, and with no noise the errors are
   +2.6 and +3.2 LSB. A forced event inside the 250 ns period would also
   need a shorter wait or a faster clock.

The ``dnl`` bench reads the units of one mismatch sample from the same array
run and runs a code-density test on the model with the holder bypassed (the
top plate takes the ramp's value as the holder stops), 16 conversions per LSB
from below zero to above full scale. Each code's DNL therefore steps by
1/16 LSB, and the comparator noise is left out, because it would smooth the
histogram. The kit draws each unit's mismatch with a
sigma of 0.47 % over the square root of its area in um² (SKY130 continuous
device models, global mismatch parameters, "MIM capacitor Ca CBCM data"). The
drawn unit of 1.85 x 1.85 um, 2.0 x 2.0 um with the kit's edge growth, gives
0.24 % for each unit and about 0.075 LSB sigma of DNL at the MSB transition.

Logic
-----

``force`` is a Verilog keyword
   The plan names the logic's input ``force``. Icarus and Yosys reject it,
   because ``force`` is a procedural keyword of Verilog. The logic's port is
   ``force_start``, and the converter's pin keeps the name ``force``.

Logic supply current is above its budget
   OpenSTA's ``report_power`` on the synthesised logic at 60 MHz with the
   default input activity gave 151 uA at 1.8 V, against 40 uA in the plan.
   About 70 % was clock-pin power of the flops, which saw every clock edge
   even while the converter waits. The sequencer and the search register are
   now clock-gated (see above), and the figure comes from the routed design
   with the switching activity of 20 events at 2 MS/s (``make power``):
   90.3 uA, of which about 85 uW is the clock network. The same flow on the
   ungated logic gives 104.8 uA. The saving is small for two reasons. At
   2 MS/s an event keeps the sequencer clocked 57 % of the time and the search
   register 37 %. The clock-tree builder also balances the two gated branches
   with delay buffers on the free clock, which toggle at the full rate. With
   the flow's default buffer list the tree used 24 clkbuf_16 cells and the
   logic drew 192 uA, so the tree is built from clkbuf_1 and clkbuf_2 only.
   The figure stays above the budget and is listed in ``signoff/pending``.
   The total meets the specification's 500 uA (supply bench).

Array code later than its budget
   The plan gives the logic 1.5 ns from the rising edge to a new array code.
   The first constraints asked only for a fifth of the period at every
   output, and no run checked the gated clock's insertion delay. With the
   budget set on ``dac[*]``, the routed logic misses it by 1.71 ns at the
   slow Liberty corner (ss, 1.60 V, 100 C): the gated tree takes 1.39 ns and
   the set flop of ``search[9]`` 1.29 ns. Two more trees were tried, with
   clkbuf_4 and clkbuf_8 (-1.52 ns) and with the search register on the free
   clock (-1.35 ns), so the flop's own delay alone nearly fills the budget.
   The strobe leaves the logic 2.4 ns after the falling edge through the same
   tree, which leaves the array 7.8 ns to settle against the plan's 6.5 ns,
   and the converter reads the same codes at ss_hot with both delays added
   (``logic_delay`` in ``make review``). The row stays pending until the
   budget is written as a check of the code against the strobe.

Trigger path untimed
   ``trig`` opens the switch and lowers b5 through the window flop without
   the clock, and the first constraints made it a false path. ``trig`` is now
   a clock of its own, and ``track`` and ``dac[5]`` must follow it within the
   plan's 2 ns. The routed logic meets this with 0.31 ns to spare at the slow
   Liberty corner.

Holder offset of either sign
   The pass device can only raise the top plate. With a negative holder
   offset a pulse is held below the input by the offset, while a forced event
   starts from the switch's smaller injection step, which the holder never
   corrects. The two pedestals differ, so the zero code does not remove the
   offset. The logic now switches the b5 group (32 LSB, 25 mV) to vss one
   clock cycle after the switch opens, in both event types, and restores it
   as trial 1 starts. The holder then always charges from below its balance
   point, and the constant step is taken off the code in the logic.

Bias, reference and array drivers
---------------------------------

Slow vref switch
   With standard-Vt switches (NMOS W 2, PMOS W 4, L 0.15) the major carry
   took 16.2 ns to settle at ss_cold and dipped the top plate by 190 mV at
   ss_hot. The vref switch has only 0.8 V of PMOS gate drive, and the NMOS
   loses most of its overdrive to body effect near vref at the slow, cold
   corner. The switch is now a transmission gate of lvt devices (W 8 and
   W 20, L 0.35) with gate buffers twice as wide, which settles the major
   carry in 5.93 ns at ss_cold (``dac_settle``) and cuts the dip to 40 mV.

Bias current off target
   With a 16.2 kOhm resistor the beta multiplier gave 4.32 uA at tt instead
   of 5 uA. The core runs in moderate inversion, so the current scales nearly
   as 1/R rather than 1/R squared. The resistor was cut to 14.4 kOhm, which
   gives 5.02 uA (``startup``, tt). The output follows the PTAT-like core
   from 3.75 uA (ss_cold) to 6.96 uA (ff_hot).

Start-up path checked
   A copy of the bias with its start-up device disabled stayed at about 5 pA,
   and ``startup`` printed ``settle_us = 999`` for both ramps, so a bias that
   never starts fails the bench.

Comparators
-----------

Slow latch
   The first latch decided in 2.97 ns at tt. The preamp output sat at 0.65 V,
   which left a standard-Vt NMOS input pair almost no gate drive. An lvt input
   pair and a higher preamp load (output near 0.9 V) bring the decision to
   0.78 ns (``comparator``, tt).

Latch memory
   At ff_hot both 1 mV trials repeated the previous cycle's sign. The NAND
   set-reset latch loaded the two StrongARM outputs unequally, depending on
   its held state, so the side that had lost kept losing. Equal inverters now
   buffer both outputs into a NOR set-reset latch.

Trigger and peak comparators latching up
   With the cross-coupled load 1.2 times the diode load, the trigger had more
   than 10 mV of hysteresis and took 14 ns, because its first stage latched.
   A ratio near 1 made the peak comparator slow (7 ns) for the same reason.
   Both now use a ratio of 0.42.

Peak flag slow at ss_cold
   The 0.5 V pulse took 16 ns to flag at ss_cold. With hold at 0.7 V the
   standard-Vt PMOS pair pushed its tail to within 0.15 V of the 1.7 V supply,
   out of saturation. The pair and its loads are now lvt devices.

Peak comparator offset
   Over ten fixed-seed samples the peak comparator's static threshold spreads
   with about 14 mV sigma, against 1.5 mV for holder and comparator together.
   The input pair, the loads and the mirror contribute about equally, and
   sizing alone cannot reach the budget within 20 fF on hold and 5 ns of
   delay. Offset cancellation during idle tracking is needed.

Peak holder and track switch
----------------------------

Stage 1 level too high for the class-AB gate
   With the pull-up's gate driven straight from stage 1, stage 1 had to sit
   near 1.0 V, above the pair's tail at a low hold level. The input device
   went into triode, giving 41 dB of gain and 111 mV of offset. An lvt
   follower now shifts stage 1 down to the pull-up's gate.

Pull-up too weak
   A W 12, L 0.15 pull-up could not source 300 uA, and hold went negative in
   the 300 uA operating point. It was widened to W 80, L 0.35 then; the
   pull-up M6 is now W 24, L 0.75 in two fingers behind RS6 and carries
   43 uA at tt with 10 uA drawn (``operating_point``, schematic).

Ready level by tail-off
   Parking the OTA by turning its tail off left the anode at hold - 0.05 V,
   and the release slewed about 0.5 V through the Miller capacitor, so the
   held value was 70 mV low. In ready the OTA now stays active with its
   inverting input switched from fb to the anode less a 0.25 V shift, which
   holds the pass device just below conduction.

Ready loop oscillation
   That ready loop oscillated rail to rail, because the large zero resistor
   undoes the Miller pole splitting when the anode is lightly loaded. A
   switch shorts the zero resistor while ready.

Plain Miller compensation
   Miller compensation alone gave 12 to 25 degrees at 10 uA through the pass
   device. A 100-square res_high_po zero resistor with a 0.8 pF Miller
   capacitor gave 67 degrees at 10 uA and 50 degrees at 300 uA in the first
   cut (``stability``, tt).

First event read low
   The ready loop had not settled after power-up, so the first event read
   low. The holder benches start in idle tracking with the first event at
   300 ns.

Peak comparator offset cancelled
   The peak comparator now nulls its offset while ``track`` is high, with
   the hold-side input at vin through the closed switch. A nulling device at
   the first stage's output stores the pair, mirror and tail mismatch on a
   24 x 24 um MIM capacitor, and the second stage stores its own offset on a
   coupling capacitor. The 6.5 mV design threshold is applied after storage
   by a 1 x 1 um kick capacitor, and a mask keeps the flag low while tracking
   and for 2 ns after ``track`` falls. Over ten fixed-seed samples at tt the
   static threshold spreads with 0.55 mV sigma, against about 14 mV before
   (``peak_comparator_check``). The comparator gained the port ``track``.

Peak comparator input pair in triode
   The first offset-cancelled comparator had only 0.1 V of drain headroom on
   its input pair at a 0.2 V input, so its first-stage gain was 2 to 3 and its
   thresholds came out at 12 to 45 mV. The pair's bodies moved to vdd, the
   loads to moderate inversion, and the tail to 15 uA.

Threshold kick too strong
   A 2 x 2 um kick capacitor against a 13 x 13 um store gave about 45 mV of
   threshold. A 1 x 1 um kick against a 24 x 24 um store gives the design
   value.

Nulling both stages in one loop
   A single fast loop over both stages (about 2 ns) stored the lag of hold
   behind vin on the leading edge, so the 0.5 V pulse flagged at -6 mV. Each
   stage now stores its own offset, and the nulling loop's time constant is
   about 20 ns.

Threshold spread from the nulling current
   With a 3:4 mirror the nulling current was 1.9 uA with 9 % spread, which
   spread the threshold with 1.1 mV sigma. A 1:2 mirror (about 3.7 uA) gives
   0.55 mV sigma and a faster flag.

Ground-referenced level shift to the pull-up
   The first holder shifted stage 1 down to the class-AB pull-up's gate with
   an lvt follower referenced to ground, while the pull-up needs a drive
   referenced to vdd. At ff_hot the pull-up could not be turned off, so the
   pass device ran at Vgs 0.55 V in ready and pumped hold to 0.64 V, and at
   ss_cold its gate could not fall far enough for 300 uA. The needed shift
   ran from 0.45 V to 0.85 V over the corners, more than one follower
   covers. The first stage is now a folded cascode whose lvt mirror load is
   referenced to vdd, and it drives the pull-up directly. This also cured
   the -25 mV pedestal at tt, which was the first stage's low gain.

Anode far below hold while parked
   After the 0.5 V event at tt the anode fell to hold - 0.55 V during park,
   because the anode sink drew as much current as the follower that holds it
   up. The follower now carries more current than the sink in every state,
   and the drop is at most 135 mV (``peak_hold``, ff_hot).

Parking pumped hold up
   As stage 1 jumped to vdd at park, it kicked the anode up through the
   Miller capacitor, and hold rose by 34 mV at ss_cold. A pfet and nfet pair
   now opens the Miller branch while parked. A pfet alone cut the phase
   margin at 300 uA below zero.

Slow release from ready
   The resistor level shift held the pass device 0.15 V further from
   conduction than planned. The ready level now comes from a half-width
   replica of the pass device, which gave about 2 uA at every corner. That
   current was lowered later (see the whole-converter notes).

Phase margin at 300 uA
   The margin fell as the pull-up's transconductance rose with current. A
   small source resistor on the pull-up and a shorter nulling resistor give
   58 degrees or more at 10 uA and 300 uA at every corner (``stability``).

Gate stress in the bootstrap
   The device that pulls the switch's control node low went to vss, so two
   devices saw vin + vdd (up to 2.4 V) across their oxide. It now goes to
   the bootstrap capacitor's bottom plate, which limits the stress to about
   vdd + 20 mV.

Numerical current from the p-well diode model
   After the second pass the holder missed peak-hold error by up to 22 mV at
   the corners (``peak_hold``, ff_hot), which looked like slow anode
   turn-off. Measuring every branch into hold with 0 V sources showed instead
   that the kit's pw2dn diode model, which stood for the pass device's p-well
   to deep n-well junction, put 1.5 to 2 uA into hold for tens of ns, with a
   sign that changed from event to event. Removing it alone took the ff_hot
   error to -2.7 to +2.2 mV. The current is numerical. The model divides its
   series resistance (``rs = 900e-12``) by the junction area, which is given
   in square microns, so the 48 um2 junction has about 2e-11 Ohm in series.
   The equations at hold then carry terms near 1e10 A, and its current is
   resolved only to microamperes. The same junction with no series resistance
   (the kit's ``pw2dn_noresistor`` model) behaves as a plain capacitor of
   about 20 fF. The junction now stands in the wire-load file as 20 fF from
   hold to vdd, the deep n-well's supply. The review deck
   ``benches/review/pwell_diode.sp`` places the kit's diode, the junction
   without resistance and the capacitor on three floating 8 pF nodes and
   steps them by 50 mV. The node on the kit's diode drifts by 22.5 mV in
   290 ns at tt (38 mV at ff_hot), and the other two do not move. An
   extracted layout will bring the junction back on the kit's model, so it
   must be replaced there too.

Miller slew at ss_cold
   At ss_cold the 0.5 V pulse read 17 mV low, because the pass current
   stopped at about 100 uA. The Miller slew limits it, and the bias block
   gives the tail only about 2.7 uA a unit there instead of 5 uA. The Miller
   capacitor went from 28 x 28 um to 26 x 26 um and the tail from W 16 to
   W 20, which leaves -4.7 mV at ss_cold. A smaller capacitor or a larger
   tail fixed ss_cold but let hold overshoot before the input peak at
   ff_hot, so the flag came up to 3.7 ns early.

Pulse pedestal against flat pedestal
   A pulse is held 5 to 9 mV higher than a flat input at four corners,
   because the loop overshoots after the peak as the pass current falls. The
   zero code comes from a flat input, so the difference appears as code
   error. Raising the ready current closed the gap but fired the flag up to
   18.7 ns early and lifted vin by 4 mV in idle tracking, so it was not
   taken.

Idle loop oscillation
   In idle tracking the holder oscillated at 250 to 300 MHz at tt and at the
   slow corners. Between events the anode swung 91 to 127 mV peak to peak in
   ``convert`` at tt (its 30 ns running mean taken off), and the oscillation
   reached vin through the switch. The device that was to short RZ while
   ready was an nfet (W 1, L 0.15) with its gate on ``ready`` and its body on
   vss. Stage 1 idles near 1.17 V at tt, where that nfet's threshold with body
   effect lies above its 0.63 V of gate drive, so it was off and the whole
   15.6 kOhm stayed in the Miller branch. Its zero held the idle loop's gain
   near +9 dB from 10 to 150 MHz, with CSH passing the anode onto the
   inverting input, until the folded cascode's poles took the phase past
   -180 degrees. Opened at the OTA's inverting input, the idle loop had -2.7
   and -5.7 degrees of phase margin at tt (inputs 0.2 and 0.45 V), -6.2 and
   -10.7 at ss_hot, -13.9 and -17.1 at ss_cold, +2.9 and +0.7 at ff_cold and
   +32.9 and +12.8 at ff_hot (``stability``, schematic). No bench had shown it,
   because ``stability`` held ``ready`` low and measured the charging loop
   alone, and ``convert`` read only the codes. MRZ is now an lvt pfet (W 8,
   L 0.35) on ``ready_b``. At W 1 and W 2 it left 5 and 29 degrees at
   ss_cold, where it conducts least, and at W 4 the ss_cold loop gain stayed
   within 1 dB of unity from 40 to 110 MHz. Removing CSH instead gave -2 to
   +2 degrees at ss_cold. The switch's junctions cost the charging loop at
   most 0.4 degrees.

Whole converter
---------------

First event read before the holder settled
   With the first pulse 50 ns after reset, its code came 50 ns late and
   32 LSB low at tt (``convert``), and 67 ns late at ss_cold. The holder's
   ready loop had not settled from the operating point. The converter
   benches now start their first event 350 ns after reset, inside the 2.3 us
   that the plan gives the whole-converter run.

Ready current disturbs the reset
   The holder's ready level lets about 2 uA through the pass device while the
   switch is closed. Through the switch that puts the top plate 0.2 mV off
   vin, and with the 0.5 V pulse's tail still falling at 0.18 mV/ns at
   t0 + 340 ns the top plate is 0.44 mV from vin (limit 1/2 LSB, 0.39 mV).
   At ff_hot every event misses the reset this way although its code is
   exact. The plan's ready level (Vgs about Vth - 0.15 V) draws a small
   fraction of that current.

0.5 V pulse held low in the converter
   The holder's own bench holds the 0.5 V pulse within 2.4 mV, but in the
   converter it reads 16 LSB low at tt. A run with the anode saved showed
   the top plate stopping 5 mV short of the 0.70 V peak on the steep edge and
   then drooping 7 mV before park, as the anode falls by about 0.3 V and
   couples into hold through the pass device's gate and drain. The holder
   bench parks 17 ns later after the pulse start than the converter does for
   this pulse. Whether that explains the difference is not checked yet.

Ready current lowered, with a cost in code error
   With the third-pass holder the codes were within 5 LSB at tt, but the
   0.5 V event missed its reset by 0.0001 mV at tt, and every event missed
   at ff_hot, because of the 2 uA ready current described above. The
   current source that biases the ready replica (MSH) is now four times
   longer. The top plate's offset from vin on the flat event fell from
   0.23 mV to 0.08 mV through the switch's 113 Ohm, so the pass device now
   idles at about 0.7 uA (``convert``, tt). All four events then
   convert at tt and ff_hot, with the top plate at most 0.29 mV from vin at
   t0 + 340 ns. The forced zero now reads lower against the pulses, so the
   code error grows from 4.8 to 6.6 LSB at tt and to 10.4 LSB at ff_hot.
   The gap is the holder's overshoot after a pulse's peak, which a flat
   input does not have.

Holder stopped by the flag only
   With the stop taken from the synchronised flag, the holder went on
   charging for 33 to 50 ns after the raw flag, and a forced event had no
   such interval. Pulses were held 5.6 to 8.7 mV above their peaks against
   -2.8 mV for the flat event at tt. The stop flop is now set by the raw flag
   inside the window, and park follows it within about 1 ns. That alone left
   a flat input, which the holder approaches from 25 mV below, settling 11 to
   18 mV above vin over 100 ns, because the Miller integrator winds the anode
   down only slowly once the error is small.

Crossing detector, first cut
   A single-ended detector (diode-loaded pair, 1 : 1 output mirror, output
   3 % weaker on the hold side) set a latch that parked the output stage. It
   stopped the flat event at +1.6 mV and the pulses at +1.6 to +4.2 mV at
   tt, and the codes were within 1.8 LSB. At ff_hot the output mirror's
   drain-voltage mismatch moved the trip to -7 mV, so the flat event stopped
   11 mV below vin and the forced zero read 15 LSB low. The trip moved from
   -7 to +2 mV over the corners (DC sweep of the detector alone).

Crossing detector, accurate but slow
   Cross-coupled loads (0.85 x) ahead of an L = 2 output mirror held the DC
   trip to +0.2 to +1.1 mV at every corner and input level, but the output
   branch carried only 2.5 uA. On a 0.5 mV/ns ramp the detector tripped
   13 mV late, so the flat event overshot to +7 mV at ss_hot while the
   pulses, which hardly overshoot there, stopped at their flags. Code error
   was -9.2 LSB at ss_hot and -7.8 LSB at ss_cold (``convert``).

Latch with no operating point
   The latch that held the detector's stop made ``stability`` fail at every
   corner, because ngspice resolved its operating point with the latch set
   and the output stage parked, whatever the node sets. The latch is now a
   hysteresis current in the detector, so the stop has a single state for
   each input. The stability bench shifts hold 10 mV below fb in its loop
   break, so the detector sees hold below vin and the loop has an operating
   point with the pass device on.

Group lowered after the detector had stopped
   With b5 lowered one clock cycle after the switch opened, the detector
   stopped a forced event at once, because hold sat within a millivolt of
   vin until the group fell. The zero code read 33 LSB low at tt. The group
   now falls on the edge that opens the switch.

Crossing detector, third cut
   The cross-coupled loads went to 0.7 x, the output branches to half the
   input devices' width with L = 1 (15 uA against 17.5 uA in the diodes at
   tt), and the tail to 16 units (59 uA at tt, ``operating_point``). On a 0.5 mV/ns ramp the
   detector now trips 1.6 to 4.1 mV past the crossing. The holder's own tail
   went from 10 to 13 units of W 2 (48.9 uA in all at tt, not the nominal
   13 x 5 uA), so it follows the pulses at the slow
   corners more closely. The worst code error is now -5.0 LSB on the 0.1 V
   pulse at ss_hot and ss_cold (``convert`` in ``signoff run``, with the
   extracted comparator), which meets the row with no margin. At ss_cold the
   holder still lags that pulse by about 15 mV at its peak and stops 3.6 mV
   below it. A tail of 16 units
   brought ss_cold to -3.8 LSB but left ss_hot at -5.4 LSB. A tail of 14.5
   units gave -5.0 and -4.2 LSB, but the 0.3 V event's top plate was still
   0.42 mV from vin at t0 + 340 ns at ss_cold, so that event missed its
   reset. The tail stays at 13 units, where that margin is 0.15 mV.

Smaller lowered group
   Lowering b4 (12.5 mV) instead of b5 was tried to shorten the flat event's
   approach. It made ss_hot and ss_cold worse (-6.2 LSB), so b5 stays.

Holder offset over the mismatch samples
   The holder's static offset spreads with 4.9 mV sigma over ten seeds at tt
   (``holder_offset``), three times the 1.5 mV budget, and the crossing
   detector's trip with about 7 mV sigma. Sensitivity runs with the kit's
   mismatch coefficients, made before the holder's tail and detector took
   their present sizes (6.0 mV sigma then), give the contributors: the OTA's input pair
   3.9 mV, its fold sinks 2.6 mV (their gm is 2.2 times the pair's) and its
   mirror loads 3.4 mV. The detector's pair gives 5.5 mV, its diodes 3.3 mV
   and its cross-coupled pair 3.0 mV. Sizing to the budget would take about
   18 times the gate area and put about 2 pF on vin, so offset storage
   during idle tracking, as in the peak comparator, is the intended fix. It
   is not built yet.

Code error at other phases of the clock
   ``convert`` runs with its first clock edge at 5 ns, while pulses meet the
   60 MHz clock at any phase. On the holder before the idle loop's repair,
   ``make review`` stepped the first edge to 1, 5, 9 and 13 ns at ss_cold,
   and the 0.1 V pulse read -5.2 LSB at three of them. The phase moves the
   0.1 and 0.5 V codes by 1 LSB, and the row had no margin left, because at
   the slow corners the pulses are held below their peaks while the forced
   event is held near its input (pedestal_gap). The project's row
   code_error_clock_phase now runs ``convert`` at ss_cold and ss_hot with the
   first edge at 1, 5, 9 and 13 ns inside ``signoff run``. On the present
   holder (idle loop repaired, tail at W 27) it reads -2.4 to +1.8 LSB at
   ss_cold and -2.2 to +0.4 LSB at ss_hot over the four phases (``signoff
   sim``, schematic), so the idle repair alone brought the row back inside
   its limit.

   The slow-corner pedestal itself is not mended. Each sizing tried moved the
   pulses' pedestal against the forced event's the same way at every corner.
   The figures are pedestal_gap at ss_cold and at ff_hot, against -3.58 and
   +4.58 mV (the CI run's ``peak_hold`` decks rerun with the holder patched,
   schematic):

   - RZ of 40 squares instead of 47: -1.02 and +5.32 mV, +3.30 mV at tt and
     +0.53 mV at ss_hot. The ff_hot gap grew by 16 %, and at tt the 0.1 V
     pulse sat 2.26 mV below the mean pedestal, the pattern of the fifth
     tt mismatch sample, which already reads -2.44 mV. Charging margin 56.4 deg
     at ff_cold (``stability``).
   - RZ of 60 squares: -7.01 and +2.94 mV.
   - M7B at W 24 instead of 16: -3.93 and +4.26 mV.
   - The detector's tail MXT at W 40 instead of 32: -3.59 and +4.39 mV.

   None was landed. A nulling resistor that falls at the slow corners against
   the fast ones, or a holder bias that does not drop at ss_cold (3.75 uA
   against 5.02 uA at tt), would move the two ends towards each other; neither
   was tried.

Comparator layout
-----------------

Figures in this section come from the netlists that Magic extracts from
``layout/preamp.tcl`` and ``layout/latch.tcl`` (``comparator``, 1 mV overdrive).

Latch offset from clk coupling
   The first latch layout decided the 1 mV trial with the wrong sign at
   ss_cold. Shared horizontal tracks put clk next to one side of each pair,
   and Magic gave clk 1.60 fF to xp against 1.15 fF to xn, and 0.65 fF to fp
   against 0.30 fF to fn. The latch is now mirrored about its centre, each
   differential pair of tracks lies between like neighbours, both wires of a
   pair have equal lengths, and XM0 is drawn as two halves on either side of
   the input pair. Magic also couples a clk track into inp through a grounded
   shield, so no clk track runs near inp or inn. The lower shield sits farther
   from inp, which brought inp and inn to within 0.01 fF of each other to vss
   in the pair of that cut (now 0.86 and 0.81 fF). xp still carries 0.4 fF
   more than xn to vss.

Input pair fingers
   Split into fingers of W 1 (pair and XM0), the schematic alone slows from
   2.04 to 2.30 ns at ss_cold, because the narrow lvt fingers carry less
   current for their width. The pair is now drawn A B | B A with fingers of
   W 2 and a diffusion break between the two B fingers, so that xp and xn
   each have two unshared drains. On one diffusion (A B B A), xp had both end
   drains and xn one shared drain, and that alone flipped the decision at tt.

Latch decision over 3 ns at ss_cold
   The extracted comparator decides in 3.09 and 3.23 ns at ss_cold, and at
   ff_hot the rising trial repeats the previous decision. Wiring adds about
   6 fF to each of fn, fp, xp and xn, which roughly doubles their
   capacitance. With the latch's wiring capacitance removed, the same
   netlist decides in 2.01 and 2.04 ns at ss_cold. Doubling XM0, the
   inverters and the NOR latch in the extracted netlist gains about 0.15 ns,
   so the sizes are unchanged. The row is not met until a denser latch is
   drawn, with the PMOS row closer to the NMOS row and fewer channel tracks.

Dense latch
   The latch is now drawn from its own diffusion strips rather than kit
   cells, in 207 um2 against about 370 um2 before. XM3 shares its gate poly
   with XM5, and XM4 with XM6, so that each cross-coupled inverter is one
   column through both rows. The PMOS row sits 1.45 um above the NMOS row.
   Each drain node (fn, fp) runs on metal1 from its NMOS to its PMOS drain
   and on li across the centre to the far gate, fn on the lower track and
   fp on the upper, and the gate polys join the inverters in the gap. xp and
   xn rise straight from the pair to XM3, XM4 and the reset devices. The
   input pair is a cross-quad (A over B on the left, B over A on the right)
   with a dummy at each end of both rows, and xp and xn cross once between
   the rows, xn on a metal1 bridge. clk runs on li over the PMOS row and on
   metal2 down both outer sides to XM0, away from the inputs. Magic now
   gives fn and fp about 2.2 fF of wiring each and xp and xn about 1.5 fF,
   and the extracted comparator decides in 2.44 and 2.47 ns at ss_cold.

Falling trial repeated at ss_hot and ff_hot
   With the dense latch, the 1 mV falling trial repeats the previous
   decision at ss_hot and ff_hot, while the rising trial decides in 0.74 and
   0.39 ns. At ff_hot the preamp output differs by only 0.5 to 0.6 mV before
   each 1 mV trial, so a small offset decides the sign. The offset comes
   from the extracted preamp: Magic gives inp 1.84 fF to tail against 0.60 fF
   for inn, and inn 1.05 fF to outp against 0.35 fF from inp to outn. With
   the schematic preamp and the extracted latch, ff_hot decides in 0.47 and
   0.52 ns, and with only the preamp's input coupling capacitors removed it
   decides in 0.50 and 0.44 ns. The schematic latch with the extracted
   preamp fails the same trial. The ss_hot case has not been isolated. The
   preamp's inp track, which runs beside the tail plate, and its inn track,
   which runs beside outp, must be redrawn so that both inputs see the same
   neighbours.

Preamp inputs drawn as images
   The preamp's inp strap now lies above the pair and the inn strap below
   it, both across gates 1 to 8, and neither leaves the strap on a track.
   tail runs on metal2 through the middle of the pair and up the right side,
   so it crosses neither strap, and the outputs leave each side through one
   outn and one outp column, placed point-symmetric about the pair's centre.
   Magic gives inp and inn 0.75 and 0.72 fF to tail, and 0.25 and 0.30 fF
   to vss. Each input still couples about 0.17 fF more to its own drain
   than to the other output (inp 0.33 fF to outn and 0.16 fF to outp, inn
   0.34 fF to outp and 0.16 fF to outn), because every gate contact sits
   beside its own drain column. ss_hot and ff_hot still repeated the
   previous decision in the falling trial. The cause was the output load:
   the outp loop ran outside the outn loop, and outp carried 0.39 fF more
   than outn to ground and the quiet nodes. The old ss_hot failure had the
   same cause. With only the old 1.05 fF from inn to outp set to the
   0.13 fF from inn to outn, the old extraction decides in 0.92 and 0.77 ns
   at ss_hot. The outputs now take the upper and lower tracks in opposite
   order on the two sides, so both joins left of the pair are 6.6 um long.

Balanced preamp outputs at ff_hot
   With outp and outn within 0.03 fF of each other, ss_hot decides in 0.76
   and 0.81 ns, but ff_hot still repeats the falling decision. At ff_hot the
   preamp's tail sits at 1.25 V and its outputs at 1.17 V, so the pair is
   in triode and the preamp gain is about 0.6. The latch sees only 0.55 to
   0.61 mV before each 1 mV trial, and a capacitor added from outn to vss
   in the extracted netlist passes both trials only between 0.17 and
   0.37 fF. At ss_hot the same capacitor may lie between -0.6 and 0.5 fF.
   The upper outn track therefore runs 2.5 um past the other tracks, which
   puts 0.25 fF more on outn than on outp. This trim holds only as long as
   the latch's kickback is unchanged, and the margin at ff_hot stays about
   0.1 fF on either side until the preamp keeps its pair in saturation at
   ff_hot.

   ========  ==============  ===============
   Corner    Rising (ns)     Falling (ns)
   ========  ==============  ===============
   tt        0.83            0.85
   ss_hot    0.78            0.77
   ss_cold   2.46            2.45
   ff_hot    0.44            0.45
   ff_cold   0.90            0.91
   ========  ==============  ===============

Model of the chain
------------------

Forced pedestal read on the switch's kick
   The first model bench took the forced event's pedestal as hold less the
   highest input since the switch opened, as for a pulse. The switch's
   opening kicks vin up by about 5 mV for a nanosecond, so the flat pedestal
   read -6.8 mV instead of -1.3 mV, and the model's zero code was 245 against
   the transistors' 251 (tt). Every pedestal is now the transistors' held
   value less the model's own on the same events, so the input is not read
   for it.

Comparator noise from the input-referred density
   ngspice's input-referred noise density grows without bound above the
   preamp's pole, so its integral (inoise_total) gave 35 mV rms. The output
   total is ngspice's rms value, not its square, and taking its square root
   as well gave 6.2 mV. The estimate is now the output total divided by the
   preamp's low-frequency gain: 0.24 mV rms at tt. At ff_hot the same run
   gives 1.1 mV, because the preamp gains only 0.65 there (see the preamp
   notes above), so the model's fast-rate figure at ff_hot carries about
   1.5 LSB rms of estimated noise.

Model holder and model_agreement
   The row allows 2 LSB between the model's and the transistors' codes. Four
   holder models were tried, each with its figures from the ``model`` bench.

   1. The top plate follows the maximum of vin one delay earlier, plus a
      pedestal linear in the rise, fitted on 0.2 and 0.4 V pulses: 1, 2, 1
      and 3 LSB at tt for the 0.3, 0.5, forced and 0.1 V events. The 0.1 V
      pulse holds 1.4 mV below its peak on the transistors, while the fit
      through the larger pulses predicts 0.2 mV above.
   2. A first-order lag towards vin plus the pedestal, with the pedestals
      fitted through the model on the same pulses: 2, 2, 1 and 3 LSB at tt.
   3. The same, fitted on 0.15 and 0.4 V pulses: 2, 2, 1 and 2 LSB at tt but
      1, 3, 0 and 2 LSB at ss_hot, where the linear pedestal overshoots the
      0.5 V pulse.
   4. The same with a quadratic pedestal through 0.15, 0.25 and 0.45 V
      pulses: at most 2 LSB at every corner (2 at tt, ss_hot and ss_cold, 1 at
      ff_hot and ff_cold), which meets the row with no margin.

   With the peak comparator's rebuilt storage the fourth model missed by
   4 LSB at ss_hot (0.3 V pulse, CI run of that design), and with the
   holder's pull-up degeneration at L = 1 by 6 LSB at ss_cold on the 0.5 V
   pulse and 4 LSB at ss_hot on the 0.1 V pulse (``model`` in the
   ``signoff run`` that the README quotes). At ss_cold the holder run's
   0.15, 0.25 and 0.45 V pulses give pedestals of 3.3, 5.4 and 1.4 mV above
   the model, while the convert run's 0.1, 0.3 and 0.5 V pulses need about
   0.5, 3.8 and 3.4 mV: the two transistor runs disagree by about 2 mV for
   pulses 50 mV apart, so no smooth pedestal carries one run to the other.
   The holder's late stop makes its pedestal uneven in amplitude (R4-1), and
   the row stays in ``signoff/pending``.

   The model reads 1 to 2 LSB high on most pulses. About half of that is the
   holder: at tt the transistors hold the 0.3 V pulse 0.8 mV below the model,
   because the top plate falls by about 3 mV as the holder parks and creeps
   back by only 1 mV before the restore. The rest lies in the conversion,
   which the model takes as ideal charge sharing with an ideal reference.

Model testbench without a reset edge
   In the first model testbench ``rst_n`` was 0 from its declaration, which
   makes no event, so the window flop's asynchronous clear never acted and
   ``track`` stayed unknown until the first trigger. The testbenches now
   drive ``rst_n`` low by an assignment at time zero, as a power-on reset
   does. The logic's reset test (``logic`` bench) checks every output for
   unknowns in this way.

Measurement arithmetic moved to Tcl
   The decks' ``.control`` blocks passed measured times to later commands
   through ``$&``, which keeps six digits (about 10 ps at 2 us), and
   ngspice's ``meas integ`` uses Simpson's rule. The Tcl scripts interpolate
   the saved samples and integrate by trapezoids. The locked figures are
   unchanged at tt, while some unjudged figures moved in their last digits,
   for example the driver current of ``dac_settle`` by 0.1 % and the
   peak comparator's hold charge by 0.3 %.

Crossed comparator fault read as a crash
   The first comparator script stopped with an error when a large-signal
   trial decided wrongly. With the preamp's outputs crossed into the latch,
   every run then gave no figure, which signoff does not count as a caught
   fault. At ff_hot the winner of a timed trial was also already high from
   the wrong trial before it, so no rising edge could be timed. A wrong
   decision in any trial now gives the wrong-decision figure (1e6 ns) for
   every timed trial, and the fault fails latch_decision at every corner.

Holder measurement
------------------

Input peak cut off at the stop
   ``peak_hold`` and ``peak_flag`` took the input peak on vin from the
   switch opening to 0.5 ns before park rose, to stay clear of park's kick on
   vin. A flag raised before the peak parks the holder while vin still
   rises, so the peak was read at the window's end. At ff_hot in mismatch
   sample 6 the flag read about -0.6 ns against a source peak that came 2.1
   to 3.75 ns later. The decks now save the ideal source ahead of the
   300 Ohm (``v(pulse_source)``), which carries none of the switch's or
   park's kicks, and the peak is its maximum from the opening to the switch
   closing. A source still rising at the event's end fails the run. On today's holder the figures moved by at most 0.02 mV and
   not at all in time (``peak_hold`` and ``peak_flag``, tt, schematic),
   because every flag there follows the peak.

Flag charge counted the turn-off step or not
   ``flag_spread_mv`` was hold at the raw flag less hold at the input peak.
   Whether the 3.7 to 4.5 mV turn-off step fell inside that interval
   depended on whether the flag came before or after the crossing detector's
   stop, and this bookkeeping made up 4.5 of the 6.0 mV at tt. The figure is
   now ``hold_max_spread_mv``, the spread over the pulses of hold's maximum
   (b5 step added back while the group is lowered) from the opening to 0.5 ns
   before the restore, less the source's peak: 3.15 mV at tt on today's
   holder. Samples in the first 0.5 ns after the group falls are left out,
   because the step is already added there while the top plate is still on
   its way down.

Crossing taken from park's kick
   The crossing of hold through vin is searched on the raw top plate from
   5 ns after the opening (the trip's reset) to 0.5 ns before the restore,
   whose step lifts the top plate past vin on every event. Park's edge pulls
   vin down by up to 27 mV for about 1 ns. It lifted hold above vin on the
   forced event (``peak_hold``, tt and ss_hot, schematic), after the turn-off
   step had left hold below vin.
   Only the first crossing counts, so a holder that has already stopped is
   read correctly. A holder still running at park whose hold first passes vin
   on that edge would read as a stop within picoseconds of its crossing, so
   the script refuses that event instead.

Peak comparator
---------------

Threshold lost at 0.7 V after storage at the baseline
   With the 1:2 mirror the nulling current was I2 - I1/2, so any tail
   current lost at a higher common mode became threshold. Stored at 0.2 V
   and read at 0.7 V, the threshold fell from 5.53 to -4.54 mV at ss_cold
   with low passives (tail 16.2 uA at 0.2 V, 14.9 uA at 0.7 V, 14.0 uA at
   0.75 V). The mirror is now 1:1 and a fixed source (MF, one bias unit)
   supplies the nulling current, so the stored balance no longer depends on
   the tail. The shift from 0.2 to 0.7 V is now -0.20 to +0.37 mV at the
   five corners and the six crossings (``peak_comparator_check``,
   threshold_shift_mv, schematic).

Wider tail devices slowed the flag
   Tail units of W 16, L 2 cut the tail's loss at 0.75 V to 2.9 % at
   ss_cold with low passives, but their gate-drain coupling moved ``ib``
   by several millivolts on each pulse edge and slowed its recovery, and the
   0.5 V pulse's threshold rose to 16.3 mV at tt. The tail units stay at
   W 2, L 1.

Leading edge stored as offset
   The pulse's leading edge reached the pair before ``track`` fell. Hold
   lags vin by up to 20 mV there, and in the 3.4 ns before the switches
   opened the nulling loop moved gz by 2.3 to 2.8 mV, which cancelled most of
   the kick. This, not the passives, made the 0.5 V pulse flag 3.8 to
   16.3 ns before the static threshold crossing at the slow crossings.
   A faster store switch (lvt, W 1) only halved the error. The vin-side gate
   of the pair is now switched to hold while ``track`` is high (MSWH) and to
   vin while it is low (MSWVN, MSWVP), so both stages store with the pair at
   zero difference. The 0.5 V pulse then flags 4.2 to 6.3 ns after the
   static crossing at every corner and crossing.

Flag latency after the fix
   Without the leading-edge error the comparator's own latency shows. The
   first stage settles with about 3.6 ns (176 kOhm against 20 fF at o, tt),
   and the second stage needs about 2.5 ns to lift s2 to the inverter. The
   0.1 V pulse reads 8.1 mV at tt against 6.6 mV before, and the 0.5 V pulse
   13.7 mV against 8.0 mV. A fourth tail unit takes 0.4 to 0.6 ns off, for
   5 uA more supply, and was not taken. Longer second-stage devices and a
   stronger inverter skew made the flag slower.

Nulling current spread
   With the 1:1 mirror the nulling current spread with 0.90 uA sigma at tt
   (ten seeds), mostly from the mirror, and the threshold with 0.70 mV. The
   mirror is now W 8, L 1 and MZ W 5.33, L 1 at the same current density, so
   o and d1 sit within 5 mV of each other. The threshold spreads with
   0.35 mV sigma over ten seeds at tt. A mirror of W 4, L 1 matched as well
   but put o and d1 at different levels, and at ff_hot the pair's drains,
   only 0.27 V below the tail at 0.2 V, then shifted the threshold by
   1.13 mV between 0.2 and 0.7 V.

False flag after the switches open
   With the slower first stage, the store switches' charge pulled s2 high
   for up to 4.3 ns after ``track`` fell at ff_cold, past the mask. The
   mask inverter is now L = 4, which holds the mask 6.0 ns at ff_cold and
   10.4 ns at ss_cold.


Holder stop, catch-up and offset
--------------------------------

Of the attempts below, the pull-up's degeneration and the wider tail of the
last entry are in the present holder. Figures come from ``peak_hold``, ``convert``, ``stability`` and ``holder_offset``
runs of the schematic, on copies of the holder's netlist.

Trip on the Miller current, not landed
   A crossing trip took its decision from the sign of the Miller current,
   read as the voltage across the nulling resistor RZ (15.6 kOhm at tt),
   which changes sign where the first stage balances. A resistor-loaded
   sense pair (MTA, MTB), a second stage and a push-pull output squared it
   up, and two latches decided: a "charged" latch set by a charging report
   after the opening, and the trip latch set by a stopping report only once
   charged and armed (5 uA into CDL armed it 7 ns after the opening at tt).
   The trip held until park or ready and did not re-arm within an event. An
   early version took "charging" from the sense output's reset level and
   latched the trip 5 ns after the opening on a falling anode, so the output
   was made to read stopping while inactive. The delay from hold passing vin
   to the stop was 4.5 to 5.2 ns at tt in a standalone holder deck (0.1 and
   0.5 V pulses), against 5.6 to 6.3 ns for the crossing detector. About
   1.5 ns of it is the first stage's own lag (its output current trails the
   input error by 1.5 ns at tt, from an ac run of the first stage), 0.8 to
   1 ns the OTA's systematic offset (hold 0.5 to 1.8 mV above vin at
   balance), 1.3 ns the sense comparator and 0.45 ns the latches and the
   stop inverters. A diode-loaded sense pair with cross-coupling gave 3.9 ns,
   a larger sense tail 3.0 ns at tt, a resistor-loaded three-stage sense
   4.5 ns. An auto-zeroed sense stage was dropped: the idle loop follows the
   pulse's leading edge, so the first stage is not balanced when the switch
   opens and the stored zero was 16 mV of RZ voltage off.

Trip on a series sense resistor, not landed
   A trip on the drop that the first stage's output current makes across a
   48-square res_high_po in series with stage1 (clamped by a diode pair),
   latched in the same way, stopped the holder 3.2 to 3.8 ns after hold
   passed vin at tt and 2.9 to 4.4 ns over the corners, against 5.6 to
   6.3 ns for the crossing detector. Peak-hold error was -1.75 to +0.80 mV
   at tt and -2.50 mV at ss_hot, but the 0.1 V pulse's code error at ss_hot
   went from -5.0 to -6 LSB (``convert``), because the forced event then held
   1.6 mV above the pulses. The resistor's pole with the output node (about
   50 fF) also cost 11 to 17 degrees of phase margin at 300 uA.

Detector with hysteresis, not landed
   The detector's cross-coupled pair at 1.05 and 1.2 times its diodes (W 8.4
   and 9.6 against 8, MXDB back to W 8) makes it snap once it flips, but it
   flips only after hold has passed vin by the hysteresis. The stop then
   came 9.7 to 12.1 ns after the crossing at tt and 10.3 to 13.3 ns at
   ss_hot, and a forced event, whose hold closes on vin slowly, stopped
   31.8 ns after its crossing at tt with the larger ratio.

Faster detector output, not landed
   The detector's output mirror at L = 0.5 (MXNA, MXNB W 4; MXPM, MXPO W 8;
   8.7 uA in each branch at tt instead of 15 uA, a quarter of the gate
   area on ``cross``) stopped the pulses 1.7 to 3.8 ns after their
   crossings at ss_hot and ss_cold instead of 6.6 to 8.3 ns, and code error
   went to -3.6 to +2.2 LSB with peak-hold error -2.11 to +1.83 mV over the
   corners (``signoff run`` on that netlist). But its trip moved to about 2
   to 3 mV below the crossing (the forced event stopped 2.2 mV below vin at
   tt, before it crossed), and its mirror matches worse: under mismatch
   some samples stopped below the peak, and the flag, which waits for vin
   to fall below hold by its threshold, came late. peak_flag_delay_mismatch
   failed at tt (45.9 ns, 5 of 30 values outside) and at ff_hot (52.9 ns,
   6 of 30). The same mirror at L = 0.75 (W 6 and 12) stopped the pulses
   3.5 to 3.8 ns after the crossing at tt and 4.9 to 6.0 ns at ss_hot and
   ss_cold (``peak_hold`` on that netlist, nominal only), but at ff_hot the
   forced event again stopped 1.6 mV below vin before it crossed, the case
   that failed the flag rows under mismatch; it was not run on the whole
   row set. A faster output needs its trip set near the crossing by the
   devices' symmetry before it can land. A likely cause, not checked by a
   run, is that the shorter output devices feel the different drain
   voltages of the two mirror halves more (the PMOS diode at about 0.75 V
   against the output near 0.9 V at the trip).

Faster loop, not landed
   With the Miller capacitor at 22 x 22 um instead of 26 x 26 (and RS6 at
   L = 1), hold caught up earlier: at ss_hot the 0.1 V pulse lagged 9.1 mV
   at the source's peak instead of 15.6 mV, and the larger pulses crossed
   within 1.7 ns of their peaks. With the detector's 6.8 to 7.9 ns
   stop delay the closer approach only moved the error to the overshoot:
   peak-hold error -4.19 to +3.07 mV and hold's maximum spread 7.1 mV at
   ss_hot. Phase margin was 47.9 deg at ff_cold. A nulling resistor of 24
   squares instead of 47 made the loop ring (peak-hold error -12.0 to
   +10.7 mV at ss_hot), and 65 or 90 squares lost phase margin (24 to
   40 deg at the fast corners); a tail of 39 um instead of 26 um gave 41.2
   deg at ff_cold. The phase margins over the Miller capacitor and the
   nulling resistor, with RS6 at L = 5, from ``stability`` (least of the
   10 uA and 300 uA points):

   =================  =======  =======  =======  =======  =======
   CC, RZ (squares)    tt       ss_hot   ss_cold  ff_hot   ff_cold
   =================  =======  =======  =======  =======  =======
   26 x 26, 47         62.1     63.6     69.9     56.6     56.8
   22 x 22, 47         53.8     55.6     62.5     48.2     51.6
   22 x 22, 65         45.4     54.6     53.9     39.8     39.4
   22 x 22, 90         30.7     41.1     39.2     25.5     24.9
   19 x 19, 47         46.4     48.5     55.4     41.1     44.1
   19 x 19, 65         43.9     52.6     52.2     38.3     38.0
   =================  =======  =======  =======  =======  =======

   A faster loop needs a faster stop first: the two together are what the
   crossing rows ask of the holder.

Sizing the OTA for offset, not landed
   Sizing the OTA for 1.4 mV sigma costs phase margin at 300 uA. With the
   kit's coefficients (pfet_01v8_lvt 10.9 mV um, nfet_01v8 3.36 mV um) the
   lvt mirror (8 x 1, gm 0.13 mS at tt) and the sinks (gm 0.53 mS) dominate,
   not the pair (``operating_point``, tt). The figures (``holder_offset``,
   tt, ten seeds, 0.45 V and 1 uA; phase margin from ``stability`` at tt):

   ========================================  ==============  ================
   Pair, sinks, mirror                        Offset sigma    Phase margin, tt
   ========================================  ==============  ================
   32 x 0.5, 16 x 1, 8 x 1 (landed)           5.17 mV         62 deg
   64 x 1.5, 32 x 3, 8 x 1                    2.88 mV         51.5 deg
   64 x 1.5, 32 x 3, 4 x 2                    2.15 mV         47.1 deg
   96 x 2, 32 x 3, 6 x 1.5                    2.09 mV         41.2 deg
   80 x 1.5, 36 x 4.5, 4 x 2                  1.58 mV         42.0 deg
   128 x 2.5, 36 x 4.5, 3 x 3                 1.21 mV         25.0 deg
   ========================================  ==============  ================

   The large pair costs phase through its tail node, whose well capacitance
   ties to the pair's shared body and delays the first stage's output (ac
   run of the first stage: 1.36 ns against 0.58 ns). A cascode on the pair
   drains did not help, and a regular pfet mirror does not fit, because its
   Vsg at W/L 2 is 1.67 V at tt. With 64 x 1.5, 32 x 3, 8 x 1, MGF W 8 and
   RS6 at L = 7 the offset was 2.88 mV sigma (ten offsets -0.77, 0.27, 1.24,
   6.01, 1.77, -1.43, 2.33, 5.39, 0.63, -3.29 mV) with 46.3 deg at ff_hot;
   pair 64 x 1, sinks 32 x 4 gave 2.3 mV but 34.6 deg at ff_hot; pair
   48 x 1 with a 40-square nulling resistor gave 2.56 mV and 45.8 deg but
   overshot by up to 28 mV at the stop on the 0.5 V pulse; 80 x 1.5,
   36 x 4.5, 4 x 2 with RS6 at L = 10 overshot the 0.5 V pulse's peak by
   40 mV at tt. The 1.4 mV aim stays missed after these attempts.

Light degeneration of the pull-up to L = 1
   RS6 went from L = 5 to L = 1, so that M6 gives more current for the same
   stage1 swing while the loop catches up. The worst phase margin went from
   56.6 deg (ff_hot) to 49.9 deg (ff_cold), and the ten holder offsets at
   tt, -2.04, -2.98, 1.52, 7.88, 4.98, -3.82, 0.88, 8.65, 1.44 and -7.34 mV,
   moved by about +0.2 mV each (signoff's sigma over the seeds 4.94 mV,
   against 5.17 mV before). In the ``signoff run`` made then, against the CI
   run before it on the same peak comparator:
   peak_hold_error -2.48 to +1.62 mV over the corners (was -2.66 to
   +1.90 mV), peak_hold_error_mismatch -1.80 to +0.92 mV (was -2.96 mV), code
   error -5.0 to +1.8 LSB (was -5.2 to +1.4 LSB) and the ff_hot flag-delay
   row under mismatch 0.23 ns at least (was -0.43 ns). The lag at the peak
   hardly moved (15.6 against 17.0 mV for the 0.1 V pulse at ss_hot); the
   gain is in where each pulse stops. RS6 at L = 2 gave about half of it.

Peak-hold error at ss_cold after the idle repair
   With the idle loop quiet, each event starts from the settled ready level
   instead of a random phase of the oscillation, and the 0.5 V pulse at
   ss_cold was held 2.51 mV below the mean pedestal (``signoff run``), just
   outside the 2.5 mV of peak_hold_error, against 2.48 mV before. MRZ at W 4
   and W 6 gave 2.51 mV too (``peak_hold`` at ss_cold). RS6 halved, as two
   L = 1 resistors in parallel, gave 2.98 mV. RS6 at L = 1.5 gave 2.33 mV at
   ss_cold, but the fifth mismatch sample at tt then read -2.51 mV (it was
   -2.41 mV at L = 1), and L = 1.25 gave -2.42 and -2.46 mV. The tail at
   W 28 gave 2.22 mV but cut the charging loop's margin at ff_cold to
   46.9 degrees. The tail went from W 26 to W 27 (50.7 uA at tt), which gives
   -2.36 mV at ss_cold and -2.44 mV in the fifth sample at tt (``peak_hold``,
   samples 1 to 5), and 48.2 degrees of charging margin at ff_cold.
