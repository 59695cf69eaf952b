* holder loop stability
* Holds peak_holder, track_switch (open) and cdac with the comparator input loads.
* The loop is broken at hold, and a DC current drawn from hold sets the pass device current.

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

* sweep
.param fstart = 10
.param fstop = 1g
.csparam fstart = {fstart}
.csparam fstop = {fstop}

.control
set num_threads=1
save v(hold) v(fb)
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
.endc
.end
