* Holder static offset

vsup vdd 0 {vdd}
xbias vdd 0 ib ib_peak ib_trig ib_preamp bias
vref_source vref_ideal 0 0.8
rref vref_ideal vref 10
vcm_source vcm_ideal 0 0.4
rvcm vcm_ideal vcm 5k

* DC input behind 300 Ohm
vsource source 0 0.45
rsource source vin 300

* controls low: OTA active, switch open
rpark park 0 100
rready ready 0 100
rtrack track 0 100

* holder with its loop closed, array at the track code, comparator loads
xhold vin hold hold park ready ib vdd 0 peak_holder
xswitch vin hold track vdd 0 track_switch
xdac hold 0 vref vref vref vref vref vref vref vref vref 0 cdac
xpeak vin hold track ib_peak peak vdd 0 peak_comparator
xpreamp hold vcm preamp_p preamp_n ib_preamp vdd 0 preamp
cpeak peak 0 5f

* pass device current
iload hold 0 dc 1u

* Hold the crossing detector's output low with a bench-only source. The
* detector trips near the crossing, below the nominal offset, and a tripped
* detector parks the output stage and leaves an operating point with no loop.
vclear xhold.cross 0 0

.csparam supply = {vdd}

.control
set num_threads=1

* write each operating point for benches/post/holder_offset.tcl
* print, unlike echo, keeps every digit of a level.
set numdgt=17
echo "supply $&supply" > holder_offset_points.txt
foreach level 0.2 0.45 0.7
  alter vsource dc = $level
  foreach current 0.3e-6 1e-6 10e-6
    alter iload dc = $current
    op
    echo "point $level $current" >> holder_offset_points.txt
    print v(hold) v(vin) v(xhold.stop) v(xhold.cross) v(xhold.anode) >> holder_offset_points.txt
    destroy all
  end
end
.endc

.end
