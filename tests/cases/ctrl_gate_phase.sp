ctrl clock gate: en rising at one phase of the running clock

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/ctrl_cells.spice

.param vddd=1.2
.param phase=0.3n
.options method=gear reltol=1e-4

* supplies
vddd vddd 0 {vddd}
vss vss 0 0

* clock, rising at 2.5 ns + k x 5 ns
vclk clk_source 0 pulse(0 {vddd} 2.5n 50p 50p 2.45n 5n)
rclk clk_source clk 50

* enable, rising at the phase after the clock's edge at 12.5 ns
ven en_source 0 pwl(0 0 {12.5n + phase} 0 {12.55n + phase} {vddd})
ren en_source en 50

* code 0
vcode code 0 0

xctrl vddd vss en clk code code code code code code code code ready fast
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 ctrl

.control
set num_threads=1
tran 50p 35n 0 250p
set wr_singlescale
set wr_vecnames
wrdata ctrl_gate.txt v(vddd) v(clk) v(en) v(xctrl.clk_gated)
.endc

.end
