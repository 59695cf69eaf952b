* Comparator, preamplifier and latch

.subckt comparator inp inn clk outp outn ib vdd vss
xpre inp inn prep pren ib vdd vss preamp
xlat prep pren clk outp outn vdd vss latch
.ends comparator
