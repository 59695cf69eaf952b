* Operating point of the holder and the peak comparator, tt, for the sizing
* comments: holder loop closed at 0.45 V with 10 uA drawn from hold, output
* stage active; peak comparator storing (track high) at the same input.

vsup vdd 0 {vdd}
xbias vdd 0 ib ib_peak ib_trig ib_preamp bias
vref_source vref_ideal 0 0.8
rref vref_ideal vref 10
vcm_source vcm_ideal 0 0.4
rvcm vcm_ideal vcm 5k

* DC input behind 300 Ohm
vsource source 0 0.45
rsource source vin 300

* holder controls low: OTA active, switch open
rpark park 0 100
rready ready 0 100
vtrack track 0 0

* holder with its loop closed, array at the track code, comparator loads
xhold vin hold hold park ready ib vdd 0 peak_holder
xswitch vin hold track vdd 0 track_switch
xdac hold 0 vref vref vref vref vref vref vref vref vref 0 cdac
xpeak vin hold track ib_peak peak vdd 0 peak_comparator
xpreamp hold vcm preamp_p preamp_n ib_preamp vdd 0 preamp
cpeak peak 0 5f

* pass device current
iload hold 0 dc 10u

* Hold the crossing detector's output low, as in holder_offset: a tripped
* detector parks the output stage and leaves an operating point with no loop.
vclear xhold.cross 0 0

.control
set num_threads=1
set numdgt=6

* each device line: instance, then drain current, gm and gate capacitance
op
echo "state holder active at 0.45 V, 10 uA drawn" > operating_points.txt
print v(hold) v(vin) v(xhold.anode) v(xhold.stage1) >> operating_points.txt
foreach device m.xhold.xmt.msky130_fd_pr__pfet_01v8 m.xhold.xm1.msky130_fd_pr__pfet_01v8_lvt m.xhold.xm2.msky130_fd_pr__pfet_01v8_lvt m.xhold.xms1.msky130_fd_pr__nfet_01v8 m.xhold.xms2.msky130_fd_pr__nfet_01v8 m.xhold.xmc1.msky130_fd_pr__nfet_01v8 m.xhold.xmc2.msky130_fd_pr__nfet_01v8 m.xhold.xmla.msky130_fd_pr__pfet_01v8_lvt m.xhold.xmlb.msky130_fd_pr__pfet_01v8_lvt m.xhold.xm6.msky130_fd_pr__pfet_01v8_lvt m.xhold.xm7.msky130_fd_pr__nfet_01v8 m.xhold.xm7b.msky130_fd_pr__nfet_01v8 m.xhold.xmf.msky130_fd_pr__pfet_01v8 m.xhold.xmf1.msky130_fd_pr__pfet_01v8_lvt m.xhold.xmf3.msky130_fd_pr__pfet_01v8_lvt m.xhold.xmfb.msky130_fd_pr__pfet_01v8 m.xhold.xmp.msky130_fd_pr__nfet_01v8_lvt m.xhold.xmxt.msky130_fd_pr__pfet_01v8 m.xhold.xmxa.msky130_fd_pr__pfet_01v8_lvt m.xhold.xmxb.msky130_fd_pr__pfet_01v8_lvt m.xhold.xmxda.msky130_fd_pr__nfet_01v8_lvt m.xhold.xmxdb.msky130_fd_pr__nfet_01v8_lvt m.xhold.xmxna.msky130_fd_pr__nfet_01v8_lvt m.xhold.xmxpm.msky130_fd_pr__pfet_01v8_lvt m.xhold.xmxpo.msky130_fd_pr__pfet_01v8_lvt m.xhold.xmxnb.msky130_fd_pr__nfet_01v8_lvt m.xhold.xmxca.msky130_fd_pr__nfet_01v8_lvt m.xhold.xmxcb.msky130_fd_pr__nfet_01v8_lvt
  echo "device $device" >> operating_points.txt
  print @{$device}[id] @{$device}[gm] @{$device}[cgg] >> operating_points.txt
end

alter vtrack dc = $&supply
op
echo "state peak comparator storing, track high" >> operating_points.txt
foreach device m.xpeak.xms.msky130_fd_pr__pfet_01v8 m.xpeak.xm1.msky130_fd_pr__pfet_01v8_lvt m.xpeak.xm2.msky130_fd_pr__pfet_01v8_lvt m.xpeak.xm3.msky130_fd_pr__nfet_01v8_lvt m.xpeak.xm4.msky130_fd_pr__nfet_01v8_lvt m.xpeak.xmz.msky130_fd_pr__nfet_01v8_lvt m.xpeak.xmc.msky130_fd_pr__nfet_01v8_lvt m.xpeak.xmf.msky130_fd_pr__pfet_01v8
  echo "device $device" >> operating_points.txt
  print @{$device}[id] @{$device}[gm] @{$device}[cgg] >> operating_points.txt
end
.endc

.csparam supply = {vdd}
.end
