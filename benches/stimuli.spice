* Converter bench stimuli

* logic edges
.param edge_time = 0.2n

* supply and reference
vdd vdd 0 {vdd}
vrefsource vref_source 0 0.8
rref vref_source vref 10

* 60 MHz clock
.param clock_delay = 5n
.param clock_period = {1 / 60e6}
vclock clock_source 0 pulse(0 {vdd} {clock_delay} {edge_time} {edge_time}
+ {clock_period / 2 - edge_time} {clock_period})
rclock clock_source clk 50

* reset
.param reset_release = 50n
vreset reset_source 0 pwl(0 0 {reset_release} 0 {reset_release + edge_time} {vdd})
rreset reset_source rst_n 50

* CR-RC pulse shape, unit amplitude at t0 + tau
.param tau = 50n
.param baseline = 0.2
.func crrc(t0) {max(time - t0, 0) / tau * exp(1 - max(time - t0, 0) / tau)}
