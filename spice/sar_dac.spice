* SAR capacitor DAC with bottom-plate drivers

.include spice/wires.spice

.subckt sar_dac top dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vref vdd vss

* place the array
xarray top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vss cdac

* place the bottom-plate drivers
* Each dac_driver is sized for 32 units. Groups b9 to b6 repeat it 16, 8, 4 and 2 times, and b5 to b0 use one each.
xdrv9_0 dac9 b9 vref vdd vss dac_driver
xdrv9_1 dac9 b9 vref vdd vss dac_driver
xdrv9_2 dac9 b9 vref vdd vss dac_driver
xdrv9_3 dac9 b9 vref vdd vss dac_driver
xdrv9_4 dac9 b9 vref vdd vss dac_driver
xdrv9_5 dac9 b9 vref vdd vss dac_driver
xdrv9_6 dac9 b9 vref vdd vss dac_driver
xdrv9_7 dac9 b9 vref vdd vss dac_driver
xdrv9_8 dac9 b9 vref vdd vss dac_driver
xdrv9_9 dac9 b9 vref vdd vss dac_driver
xdrv9_10 dac9 b9 vref vdd vss dac_driver
xdrv9_11 dac9 b9 vref vdd vss dac_driver
xdrv9_12 dac9 b9 vref vdd vss dac_driver
xdrv9_13 dac9 b9 vref vdd vss dac_driver
xdrv9_14 dac9 b9 vref vdd vss dac_driver
xdrv9_15 dac9 b9 vref vdd vss dac_driver

xdrv8_0 dac8 b8 vref vdd vss dac_driver
xdrv8_1 dac8 b8 vref vdd vss dac_driver
xdrv8_2 dac8 b8 vref vdd vss dac_driver
xdrv8_3 dac8 b8 vref vdd vss dac_driver
xdrv8_4 dac8 b8 vref vdd vss dac_driver
xdrv8_5 dac8 b8 vref vdd vss dac_driver
xdrv8_6 dac8 b8 vref vdd vss dac_driver
xdrv8_7 dac8 b8 vref vdd vss dac_driver

xdrv7_0 dac7 b7 vref vdd vss dac_driver
xdrv7_1 dac7 b7 vref vdd vss dac_driver
xdrv7_2 dac7 b7 vref vdd vss dac_driver
xdrv7_3 dac7 b7 vref vdd vss dac_driver

xdrv6_0 dac6 b6 vref vdd vss dac_driver
xdrv6_1 dac6 b6 vref vdd vss dac_driver

xdrv5_0 dac5 b5 vref vdd vss dac_driver

xdrv4_0 dac4 b4 vref vdd vss dac_driver

xdrv3_0 dac3 b3 vref vdd vss dac_driver

xdrv2_0 dac2 b2 vref vdd vss dac_driver

xdrv1_0 dac1 b1 vref vdd vss dac_driver

xdrv0_0 dac0 b0 vref vdd vss dac_driver

* bottom-plate routing
xwires b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vss wires_dac

.ends sar_dac
