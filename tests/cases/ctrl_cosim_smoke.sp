ctrl smoke test at 200 MHz

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/netlist/ctrl_cosim.spice

.param vddd=1.2
.options method=gear reltol=1e-4

* supplies
vddd vddd 0 {vddd}
vss vss 0 0

* clock, rising at 2.5 ns + k x 5 ns
vclk clk_source 0 pulse(0 {vddd} 2.5n 50p 50p 2.45n 5n)
rclk clk_source clk 50

* enable
ven en_source 0 pwl(0 0 20n 0 20.05n {vddd})
ren en_source en 50

* code bits toggle every 1, 2, 3, 5, 7, 11, 13 and 4 cycles, on falling edges
vcode7 code7_source 0 pulse(0 {vddd} 5n 50p 50p 4.95n 10n)
rcode7 code7_source code7 50
vcode6 code6_source 0 pulse(0 {vddd} 5n 50p 50p 9.95n 20n)
rcode6 code6_source code6 50
vcode5 code5_source 0 pulse(0 {vddd} 5n 50p 50p 14.95n 30n)
rcode5 code5_source code5 50
vcode4 code4_source 0 pulse(0 {vddd} 5n 50p 50p 24.95n 50n)
rcode4 code4_source code4 50
vcode3 code3_source 0 pulse(0 {vddd} 5n 50p 50p 34.95n 70n)
rcode3 code3_source code3 50
vcode2 code2_source 0 pulse(0 {vddd} 5n 50p 50p 54.95n 110n)
rcode2 code2_source code2 50
vcode1 code1_source 0 pulse(0 {vddd} 5n 50p 50p 64.95n 130n)
rcode1 code1_source code1 50
vcode0 code0_source 0 pulse(0 {vddd} 5n 50p 50p 19.95n 40n)
rcode0 code0_source code0 50

xctrl vddd vss en clk code7 code6 code5 code4 code3 code2 code1 code0 ready fast
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 ctrl

* output loads, one gate each
xload_ready ready_load ready vddd vss sg13g2_inv_1
xload_fast fast_load fast vddd vss sg13g2_inv_1
xload_t14 t14_load t14 vddd vss sg13g2_inv_1
xload_t13 t13_load t13 vddd vss sg13g2_inv_1
xload_t12 t12_load t12 vddd vss sg13g2_inv_1
xload_t11 t11_load t11 vddd vss sg13g2_inv_1
xload_t10 t10_load t10 vddd vss sg13g2_inv_1
xload_t9 t9_load t9 vddd vss sg13g2_inv_1
xload_t8 t8_load t8 vddd vss sg13g2_inv_1
xload_t7 t7_load t7 vddd vss sg13g2_inv_1
xload_t6 t6_load t6 vddd vss sg13g2_inv_1
xload_t5 t5_load t5 vddd vss sg13g2_inv_1
xload_t4 t4_load t4 vddd vss sg13g2_inv_1
xload_t3 t3_load t3 vddd vss sg13g2_inv_1
xload_t2 t2_load t2 vddd vss sg13g2_inv_1
xload_t1 t1_load t1 vddd vss sg13g2_inv_1
xload_t0 t0_load t0 vddd vss sg13g2_inv_1
xload_b3 b3_load b3 vddd vss sg13g2_inv_1
xload_b2 b2_load b2 vddd vss sg13g2_inv_1
xload_b1 b1_load b1 vddd vss sg13g2_inv_1
xload_b0 b0_load b0 vddd vss sg13g2_inv_1

.control
set num_threads=1
tran 50p 300n 0 500p
set wr_singlescale
set wr_vecnames
wrdata ctrl_smoke.txt v(vddd) v(en) v(clk) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(ready) v(fast) v(t14) v(t13) v(t12) v(t11) v(t10) v(t9) v(t8) v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
+ v(b3) v(b2) v(b1) v(b0)
.endc

.end
