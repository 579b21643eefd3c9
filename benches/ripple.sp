iritxdac ripple: analog supply rejection at mid-scale and full scale
.include $ROOT/benches/fixture.spice
.include $ROOT/build/wires.spice
.param code=128

* 20 mV of ripple; .ac is linear, so unit magnitude gives the ratio
vdda vdda 0 dc {vdd} ac 1
vddd vddd 0 {vddd}

xref vdda iref refsource
xbias vdda vddd 0 iref vddd 0 vbn vcn ivlow bias
xclkbuf vddd 0 0 vddd ivlow clk_l vlow clkbuf
xloadp vdda outp load
xloadn vdda outn load

* drivers held at the code by their set and clear inputs, through 50 ohm
rdata data 0 50
bset0 set0_source 0 v = {code} >= 16 ? 0 : v(vddd)
bclear0 clear0_source 0 v = {code} >= 16 ? v(vddd) : 0
bset1 set1_source 0 v = {code} >= 32 ? 0 : v(vddd)
bclear1 clear1_source 0 v = {code} >= 32 ? v(vddd) : 0
bset2 set2_source 0 v = {code} >= 48 ? 0 : v(vddd)
bclear2 clear2_source 0 v = {code} >= 48 ? v(vddd) : 0
bset3 set3_source 0 v = {code} >= 64 ? 0 : v(vddd)
bclear3 clear3_source 0 v = {code} >= 64 ? v(vddd) : 0
bset4 set4_source 0 v = {code} >= 80 ? 0 : v(vddd)
bclear4 clear4_source 0 v = {code} >= 80 ? v(vddd) : 0
bset5 set5_source 0 v = {code} >= 96 ? 0 : v(vddd)
bclear5 clear5_source 0 v = {code} >= 96 ? v(vddd) : 0
bset6 set6_source 0 v = {code} >= 112 ? 0 : v(vddd)
bclear6 clear6_source 0 v = {code} >= 112 ? v(vddd) : 0
bset7 set7_source 0 v = {code} >= 128 ? 0 : v(vddd)
bclear7 clear7_source 0 v = {code} >= 128 ? v(vddd) : 0
bset8 set8_source 0 v = {code} >= 144 ? 0 : v(vddd)
bclear8 clear8_source 0 v = {code} >= 144 ? v(vddd) : 0
bset9 set9_source 0 v = {code} >= 160 ? 0 : v(vddd)
bclear9 clear9_source 0 v = {code} >= 160 ? v(vddd) : 0
bset10 set10_source 0 v = {code} >= 176 ? 0 : v(vddd)
bclear10 clear10_source 0 v = {code} >= 176 ? v(vddd) : 0
bset11 set11_source 0 v = {code} >= 192 ? 0 : v(vddd)
bclear11 clear11_source 0 v = {code} >= 192 ? v(vddd) : 0
bset12 set12_source 0 v = {code} >= 208 ? 0 : v(vddd)
bclear12 clear12_source 0 v = {code} >= 208 ? v(vddd) : 0
bset13 set13_source 0 v = {code} >= 224 ? 0 : v(vddd)
bclear13 clear13_source 0 v = {code} >= 224 ? v(vddd) : 0
bset14 set14_source 0 v = {code} >= 240 ? 0 : v(vddd)
bclear14 clear14_source 0 v = {code} >= 240 ? v(vddd) : 0
bset15 set15_source 0 v = floor({code} / 1) - 2 * floor({code} / 2) > 0.5 ? 0 : v(vddd)
bclear15 clear15_source 0 v = floor({code} / 1) - 2 * floor({code} / 2) > 0.5 ? v(vddd) : 0
bset16 set16_source 0 v = floor({code} / 2) - 2 * floor({code} / 4) > 0.5 ? 0 : v(vddd)
bclear16 clear16_source 0 v = floor({code} / 2) - 2 * floor({code} / 4) > 0.5 ? v(vddd) : 0
bset17 set17_source 0 v = floor({code} / 4) - 2 * floor({code} / 8) > 0.5 ? 0 : v(vddd)
bclear17 clear17_source 0 v = floor({code} / 4) - 2 * floor({code} / 8) > 0.5 ? v(vddd) : 0
bset18 set18_source 0 v = floor({code} / 8) - 2 * floor({code} / 16) > 0.5 ? 0 : v(vddd)
bclear18 clear18_source 0 v = floor({code} / 8) - 2 * floor({code} / 16) > 0.5 ? v(vddd) : 0
rset0 set0_source set0 50
rclear0 clear0_source clear0 50
rset1 set1_source set1 50
rclear1 clear1_source clear1 50
rset2 set2_source set2 50
rclear2 clear2_source clear2 50
rset3 set3_source set3 50
rclear3 clear3_source clear3 50
rset4 set4_source set4 50
rclear4 clear4_source clear4 50
rset5 set5_source set5 50
rclear5 clear5_source clear5 50
rset6 set6_source set6 50
rclear6 clear6_source clear6 50
rset7 set7_source set7 50
rclear7 clear7_source clear7 50
rset8 set8_source set8 50
rclear8 clear8_source clear8 50
rset9 set9_source set9 50
rclear9 clear9_source clear9 50
rset10 set10_source set10 50
rclear10 clear10_source clear10 50
rset11 set11_source set11 50
rclear11 clear11_source clear11 50
rset12 set12_source set12 50
rclear12 clear12_source clear12 50
rset13 set13_source set13 50
rclear13 clear13_source clear13 50
rset14 set14_source set14 50
rclear14 clear14_source clear14 50
rset15 set15_source set15 50
rclear15 clear15_source clear15 50
rset16 set16_source set16 50
rclear16 clear16_source clear16 50
rset17 set17_source set17 50
rclear17 clear17_source clear17 50
rset18 set18_source set18 50
rclear18 clear18_source clear18 50
xdriver0 vddd 0 vlow clk_l data set0 clear0 gp0 gn0 driver
xdriver1 vddd 0 vlow clk_l data set1 clear1 gp1 gn1 driver
xdriver2 vddd 0 vlow clk_l data set2 clear2 gp2 gn2 driver
xdriver3 vddd 0 vlow clk_l data set3 clear3 gp3 gn3 driver
xdriver4 vddd 0 vlow clk_l data set4 clear4 gp4 gn4 driver
xdriver5 vddd 0 vlow clk_l data set5 clear5 gp5 gn5 driver
xdriver6 vddd 0 vlow clk_l data set6 clear6 gp6 gn6 driver
xdriver7 vddd 0 vlow clk_l data set7 clear7 gp7 gn7 driver
xdriver8 vddd 0 vlow clk_l data set8 clear8 gp8 gn8 driver
xdriver9 vddd 0 vlow clk_l data set9 clear9 gp9 gn9 driver
xdriver10 vddd 0 vlow clk_l data set10 clear10 gp10 gn10 driver
xdriver11 vddd 0 vlow clk_l data set11 clear11 gp11 gn11 driver
xdriver12 vddd 0 vlow clk_l data set12 clear12 gp12 gn12 driver
xdriver13 vddd 0 vlow clk_l data set13 clear13 gp13 gn13 driver
xdriver14 vddd 0 vlow clk_l data set14 clear14 gp14 gn14 driver
xdriver15 vddd 0 vlow clk_l data set15 clear15 gp15 gn15 driver
xdriver16 vddd 0 vlow clk_l data set16 clear16 gp16 gn16 driver
xdriver17 vddd 0 vlow clk_l data set17 clear17 gp17 gn17 driver
xdriver18 vddd 0 vlow clk_l data set18 clear18 gp18 gn18 driver
xbias_wires 0 vbn vcn ivlow vddd 0 bias_wires
xwires 0 clk_l vlow gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7 gn7 gp8 gn8 gp9 gn9 gp10 gn10 gp11 gn11 gp12 gn12 gp13 gn13 gp14 gn14 gp15 gn15 gp16 gn16 gp17 gn17 gp18 gn18 wires rails={driver_rails}

xcore outp outn vbn vcn 0 gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7 gn7 gp8 gn8 gp9 gn9 gp10 gn10 gp11 gn11 gp12 gn12 gp13 gn13 gp14 gn14 gp15 gn15 gp16 gn16 gp17 gn17 gp18 gn18 core

* saturation probes: kit devices of the unit's, cascode's and switch's sizes,
* biased at the node voltages of the core and read for the saturation voltage.
* The extracted core renumbers its devices, so they cannot be read in place,
* and of the units' inner nodes only the one-unit cell's (xu240) keeps its
* name, so it stands for every unit's source; the cascodes and switches are
* probed in cell 0 and in cell 15. The probes take no mismatch draw of their
* own (mm_ok=0): each reads the nominal device at the mismatched circuit's
* voltages, which is off by the real device's threshold draw (sigma 3 mV for
* the cascode, 8 mV for the one-unit switch). They come last in the netlist,
* so the circuit's draws keep their order.
bprobe_com0 probe_com0 0 v = v(xcore.com0)
bprobe_com15 probe_com15 0 v = v(xcore.com15)
bprobe_drain240 probe_drain240 0 v = v(xcore.xu240.drain)
bprobe_outp probe_outp 0 v = v(outp)
bprobe_gate0 probe_gate0 0 v = v(gp0)
bprobe_gate15 probe_gate15 0 v = v(gp15)
bprobe_vbn probe_vbn 0 v = v(vbn)
bprobe_vcn probe_vcn 0 v = v(vcn)
xprobe_cascode0 probe_com0 probe_vcn probe_drain240 0 sg13_lv_nmos w=3u l=0.5u ng=1 mm_ok=0
xprobe_switch0 probe_outp probe_gate0 probe_com0 0 sg13_lv_nmos w=2u l=0.13u ng=1 mm_ok=0
xprobe_source240 probe_drain240 probe_vbn 0 0 sg13_lv_nmos w=3u l=2.35u ng=1 mm_ok=0
xprobe_cascode240 probe_com15 probe_vcn probe_drain240 0 sg13_lv_nmos w=3u l=0.5u ng=1 mm_ok=0
xprobe_switch15 probe_outp probe_gate15 probe_com15 0 sg13_lv_nmos w=2u l=0.13u ng=1 mm_ok=0

.control
set num_threads=1
ac lin 1 10meg 10meg
let rejection = -db(v(outn) - v(outp))
set midscale = "$&rejection"
ac lin 1 100meg 100meg
let rejection = -db(v(outn) - v(outp))
set midscale_100mhz = "$&rejection"
alterparam code=255
reset

* saturation margins at full scale, in mV over the device's vdss
op
let unit_margin_mv = 1e3 * (@n.xprobe_source240.nsg13_lv_nmos[vds] - @n.xprobe_source240.nsg13_lv_nmos[vdss])
let cascode_margin_mv = 1e3 * min(@n.xprobe_cascode0.nsg13_lv_nmos[vds] - @n.xprobe_cascode0.nsg13_lv_nmos[vdss], @n.xprobe_cascode240.nsg13_lv_nmos[vds] - @n.xprobe_cascode240.nsg13_lv_nmos[vdss])
let switch_margin_mv = 1e3 * min(@n.xprobe_switch0.nsg13_lv_nmos[vds] - @n.xprobe_switch0.nsg13_lv_nmos[vdss], @n.xprobe_switch15.nsg13_lv_nmos[vds] - @n.xprobe_switch15.nsg13_lv_nmos[vdss])
print unit_margin_mv cascode_margin_mv switch_margin_mv

if unit_margin_mv < 50 or cascode_margin_mv < 50 or switch_margin_mv < 50
  echo "ripple: a unit, cascode or switch is within 50 mV of saturation at full scale"
  quit 1
end

ac lin 1 10meg 10meg
let rejection = -db(v(outn) - v(outp))
set fullscale = "$&rejection"
ac lin 1 100meg 100meg
let rejection = -db(v(outn) - v(outp))
let worst = min(rejection, $midscale_100mhz)
echo "midscale_db = $midscale"
echo "fullscale_db = $fullscale"
echo "worst_100mhz_db = $&worst"
* analysis CPU time and elapsed wall time of this run, read for the CI time table
rusage
.endc
.end
