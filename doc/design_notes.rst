Design notes
============

Each note records a design failure met while building the converter, with its
cause and its fix. Figures name the bench and corner and come from schematic
simulation unless stated otherwise.

Logic
-----

``force`` is a Verilog keyword
   The plan names the logic's input ``force``. Icarus and Yosys reject it,
   because ``force`` is a procedural keyword of Verilog. The logic's port is
   ``force_start``, and the converter's pin keeps the name ``force``.

Logic supply current is above its budget
   OpenSTA's ``report_power`` on the synthesised logic at 60 MHz with the
   default input activity gives 261 uW, or 145 uA at 1.8 V, against 40 uA in
   the plan. About 70 % is clock-pin power of the 47 flops, which see every
   clock edge even while the converter waits. The total still fits the
   specification's 500 uA (see the supply bench). Gating the clock of the
   search register outside a conversion is the intended fix, once the routed
   flow gives a figure to judge it by.

Holder offset of either sign
   The pass device can only raise the top plate. With a negative holder
   offset a pulse is held below the input by the offset, while a forced event
   starts from the switch's smaller injection step, which the holder never
   corrects. The two pedestals differ, so the zero code does not remove the
   offset. The logic now switches the b5 group (32 LSB, 25 mV) to vss one
   clock cycle after the switch opens, in both event types, and restores it
   as trial 1 starts. The holder then always charges from below its balance
   point, and the constant step is taken off the code in the logic.
