* holder loop stability
* The charging loop holds peak_holder, track_switch (open) and cdac with the
* comparator input loads. It is broken at hold, and a DC current drawn from hold
* sets the pass device current. The idle loop is measured on a copy of the
* holder opened at the OTA's inverting input, in idle tracking.

vsup vdd 0 {vdd}
vsrc src 0 0.45
rsrc src vin 300
vref_src vref_ideal 0 0.8
rref vref_ideal vref 10
xbias vdd 0 ib ib_peak ib_trig ib_preamp bias
vcmsource vcm_source 0 0.4
rvcm vcm_source vcm 5k
cvcm vcm 0 10p

* controls low: OTA active, switch open
rpark park 0 100
rready ready 0 100
rtrack track 0 100

xhold vin fb hold park ready ib vdd 0 peak_holder
xswitch vin hold track vdd 0 track_switch
xdac hold 0 vref vref vref vref vref vref vref vref vref 0 cdac
xpeak vin hold track ib_peak peak vdd 0 peak_comparator
xpreamp hold vcm preamp_p preamp_n ib_preamp vdd 0 preamp
cpeak peak 0 5f

* loop break
* The loop settles with hold 10 mV below fb, so the holder's crossing detector
* sees hold below vin and leaves the output stage running. Without the shift
* the loop has no operating point with the pass device on.
vshift hold_shift hold dc 10m
* The crossing detector's output is held low with a bench-only source, as in
* holder_offset. Without it, at ss, 1.7 V, -20 C with low passives and the
* input at 0.7 V, the loop gain at 10 uA stayed at -8.8 dB at every
* frequency: the output stage was parked, as a tripped detector parks it.
vclear xhold.cross 0 0
lbreak hold_shift fb 1g
cinject fb inject 1
vinject inject 0 dc 0 ac 1
iload hold 0 dc 10u

* idle tracking loop
* Track and ready are high and the switch is closed, so gate1 takes the ready
* level. The copy of the holder that make writes opens gate1 from M1's gate.
* Copy a injects a voltage in series there and copy b a current, and the deck
* combines the two (Tian's method), so the loading on both sides stays. Each
* copy has its own reference source and controls, so the injections stay apart.
* The opened loop's phase starts at -180 degrees, because the anode still
* reaches the OTA's other input through the pass device, the switch and the
* source resistance, a positive loop whose gain exceeds one at low frequency.
* Its margin is read at the 0 dB crossing as the charging loop's is.
.include spice/wires.spice
.include build/bench/peak_holder_open_gate1.spice
vidle idle_src 0 0.2

rtrack_a vdd track_a 100
rpark_a park_a 0 100
vref_a_src vref_a_ideal 0 0.8
rref_a vref_a_ideal vref_a 10
xbias_a vdd 0 ib_a ib_peak_a ib_trig_a ib_preamp_a bias
xreference_a vref_a vcm_a vtrig_a 0 reference
rsource_a idle_src vin_a 300
xhold_a vin_a top_a top_a park_a track_a ib_a vdd 0 return_a forward_a peak_holder_open_gate1
vbreak_a return_a forward_a dc 0 ac 1
xswitch_a vin_a top_a track_a vdd 0 track_switch
xdac_a top_a 0 vref_a vref_a vref_a vref_a vref_a vref_a vref_a vref_a vref_a 0 cdac
xpeak_a vin_a top_a track_a ib_peak_a peak_a vdd 0 peak_comparator
xtrigger_a vin_a vtrig_a ib_trig_a trig_a vdd 0 trigger_comparator
xpreamp_a top_a vcm_a preamp_p_a preamp_n_a ib_preamp_a vdd 0 preamp
xwires_a top_a vin_a vcm_a vtrig_a track_a park_a 0 trig_a peak_a 0
+ 0 0 0 0 0 0 0 0 0 0 vdd 0 wires_top

rtrack_b vdd track_b 100
rpark_b park_b 0 100
vref_b_src vref_b_ideal 0 0.8
rref_b vref_b_ideal vref_b 10
xbias_b vdd 0 ib_b ib_peak_b ib_trig_b ib_preamp_b bias
xreference_b vref_b vcm_b vtrig_b 0 reference
rsource_b idle_src vin_b 300
xhold_b vin_b top_b top_b park_b track_b ib_b vdd 0 return_b forward_b peak_holder_open_gate1
vbreak_b return_b forward_b dc 0
ibreak_b 0 forward_b dc 0 ac 1
xswitch_b vin_b top_b track_b vdd 0 track_switch
xdac_b top_b 0 vref_b vref_b vref_b vref_b vref_b vref_b vref_b vref_b vref_b 0 cdac
xpeak_b vin_b top_b track_b ib_peak_b peak_b vdd 0 peak_comparator
xtrigger_b vin_b vtrig_b ib_trig_b trig_b vdd 0 trigger_comparator
xpreamp_b top_b vcm_b preamp_p_b preamp_n_b ib_preamp_b vdd 0 preamp
xwires_b top_b vin_b vcm_b vtrig_b track_b park_b 0 trig_b peak_b 0
+ 0 0 0 0 0 0 0 0 0 0 vdd 0 wires_top

* DC convergence
* At ff, 1.9 V, -20 C with 300 uA drawn, the operating point fails its gmin
* and source stepping without a shunt on every node, and the loop gain is read
* about a false operating point. A 1 TOhm shunt draws at most 2 pA and moves
* the other margins by 0.2 deg at most.
.option rshunt=1e12

* sweep
.param fstart = 10
.param fstop = 1g
.csparam fstart = {fstart}
.csparam fstop = {fstop}

.control
set num_threads=1
save v(hold) v(fb) v(return_a) v(forward_a) i(vbreak_b)
set wr_singlescale
set wr_vecnames

* write the loop gain at each input level and pass device current for
* benches/post/stability.tcl; hold at 0.7 V is the pair's least headroom
echo "sweep $&fstart $&fstop" > stability_runs.txt
let run = 0
foreach level 0.45 0.7
  alter vsrc dc = $level
  foreach current 10e-6 300e-6
    alter iload dc = $current
    ac dec 40 $&fstart $&fstop
    let run = run + 1
    let loop = -v(hold)/v(fb)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    echo "run $&run $current $level" >> stability_runs.txt
    wrdata stability_{$&run}.txt loop_db loop_phase
    destroy all
  end
end

* write the idle loop at each input level
* Tv is the voltage loop gain of copy a and Ti the ratio of the return side's
* current to the forward side's in copy b.
foreach level 0.2 0.45
  alter vidle dc = $level
  ac dec 40 $&fstart $&fstop
  let run = run + 1
  let voltage_gain = -v(return_a)/v(forward_a)
  let current_gain = -i(vbreak_b)/(1 + i(vbreak_b))
  let loop = (voltage_gain*current_gain - 1)/(voltage_gain + current_gain + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  echo "idle $&run $level" >> stability_runs.txt
  wrdata stability_{$&run}.txt loop_db loop_phase
  destroy all
end
.endc
.end
