.subckt iritxdac code7 code6 code5 code4 code3 code2 code1 code0 clk en iref outp outn ready vdda vddd vss

* logic
xctrl vddd vss en clk code7 code6 code5 code4 code3 code2 code1 code0 ready fast t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 ctrl

* analog
xbias vdda vddd vss iref en fast vbn vcn ivlow bias
xclkbuf vddd vss clk en ivlow clk_l vlow clkbuf
xcore outp outn vbn vcn vss gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7 gn7 gp8 gn8 gp9 gn9 gp10 gn10 gp11 gn11 gp12 gn12 gp13 gn13 gp14 gn14 gp15 gn15 gp16 gn16 gp17 gn17 gp18 gn18 core

* latches and drivers; en low sets cells 0 to 7 and clears the rest, which is code 128
xdrv0 vddd vss vlow clk_l t0 en vddd gp0 gn0 driver
xdrv1 vddd vss vlow clk_l t1 en vddd gp1 gn1 driver
xdrv2 vddd vss vlow clk_l t2 en vddd gp2 gn2 driver
xdrv3 vddd vss vlow clk_l t3 en vddd gp3 gn3 driver
xdrv4 vddd vss vlow clk_l t4 en vddd gp4 gn4 driver
xdrv5 vddd vss vlow clk_l t5 en vddd gp5 gn5 driver
xdrv6 vddd vss vlow clk_l t6 en vddd gp6 gn6 driver
xdrv7 vddd vss vlow clk_l t7 en vddd gp7 gn7 driver
xdrv8 vddd vss vlow clk_l t8 vddd en gp8 gn8 driver
xdrv9 vddd vss vlow clk_l t9 vddd en gp9 gn9 driver
xdrv10 vddd vss vlow clk_l t10 vddd en gp10 gn10 driver
xdrv11 vddd vss vlow clk_l t11 vddd en gp11 gn11 driver
xdrv12 vddd vss vlow clk_l t12 vddd en gp12 gn12 driver
xdrv13 vddd vss vlow clk_l t13 vddd en gp13 gn13 driver
xdrv14 vddd vss vlow clk_l t14 vddd en gp14 gn14 driver
xdrv15 vddd vss vlow clk_l b0 vddd en gp15 gn15 driver
xdrv16 vddd vss vlow clk_l b1 vddd en gp16 gn16 driver
xdrv17 vddd vss vlow clk_l b2 vddd en gp17 gn17 driver
xdrv18 vddd vss vlow clk_l b3 vddd en gp18 gn18 driver

* top-level wires, estimated from the floorplan
xbias_wires vss vbn vcn ivlow en fast bias_wires
xwires vss clk_l vlow gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7 gn7 gp8 gn8 gp9 gn9 gp10 gn10 gp11 gn11 gp12 gn12 gp13 gn13 gp14 gn14 gp15 gn15 gp16 gn16 gp17 gn17 gp18 gn18 wires rails={driver_rails}
.ends iritxdac
