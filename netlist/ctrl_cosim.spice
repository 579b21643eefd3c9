.subckt ctrl vddd vss en clk code7 code6 code5 code4 code3 code2 code1 code0 ready fast
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0

* input bridges
* thresholds at half the lowest and the highest vddd
ainputs [%vd(en vss) %vd(clk vss) %vd(code7 vss) %vd(code6 vss) %vd(code5 vss) %vd(code4 vss)
+ %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)]
+ [en_pin_logic clk_logic code7_logic code6_logic code5_logic code4_logic
+ code3_logic code2_logic code1_logic code0_logic] ctrl_inputs
.model ctrl_inputs adc_bridge in_low=0.54 in_high=0.66 rise_delay=0.5n fall_delay=0.5n

* power-up reset
* Verilator starts every register at zero and takes the asynchronous reset
* from a fall of en alone, where the silicon's registers follow its level,
* so the model's en is held high for its first 0.1 ns, before the first
* clock edge reaches it through the bridge.
vstartup startup vss pwl(0 1 0.1n 1 0.11n 0)
astartup [%vd(startup vss)] [startup_logic] ctrl_startup
.model ctrl_startup adc_bridge in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p
aenable [en_pin_logic startup_logic] en_logic ctrl_enable
.model ctrl_enable d_or rise_delay=1p fall_delay=1p

* register, decode and sequencer
actrl [en_logic clk_logic code7_logic code6_logic code5_logic code4_logic
+ code3_logic code2_logic code1_logic code0_logic]
+ [ready_logic fast_logic t14_logic t13_logic t12_logic t11_logic t10_logic t9_logic t8_logic
+ t7_logic t6_logic t5_logic t4_logic t3_logic t2_logic t1_logic t0_logic
+ b3_logic b2_logic b1_logic b0_logic] ctrl_rtl
.model ctrl_rtl d_cosim simulation="$ROOT/build/ctrl_cosim.so" delay=0.1n

* output bridges
aoutputs [ready_logic fast_logic t14_logic t13_logic t12_logic t11_logic t10_logic t9_logic t8_logic
+ t7_logic t6_logic t5_logic t4_logic t3_logic t2_logic t1_logic t0_logic
+ b3_logic b2_logic b1_logic b0_logic]
+ [%vd(ready_drive vss) %vd(fast_drive vss) %vd(t14_drive vss) %vd(t13_drive vss) %vd(t12_drive vss)
+ %vd(t11_drive vss) %vd(t10_drive vss) %vd(t9_drive vss) %vd(t8_drive vss) %vd(t7_drive vss)
+ %vd(t6_drive vss) %vd(t5_drive vss) %vd(t4_drive vss) %vd(t3_drive vss) %vd(t2_drive vss)
+ %vd(t1_drive vss) %vd(t0_drive vss) %vd(b3_drive vss) %vd(b2_drive vss) %vd(b1_drive vss)
+ %vd(b0_drive vss)] ctrl_outputs
.model ctrl_outputs dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=0.1n t_fall=0.1n

* output buffers
* The bridges drive kit buffers on vddd, so the outputs swing with that supply.
xready ready ready_drive vddd vss sg13g2_buf_1
xfast fast fast_drive vddd vss sg13g2_buf_1
xt14 t14 t14_drive vddd vss sg13g2_buf_1
xt13 t13 t13_drive vddd vss sg13g2_buf_1
xt12 t12 t12_drive vddd vss sg13g2_buf_1
xt11 t11 t11_drive vddd vss sg13g2_buf_1
xt10 t10 t10_drive vddd vss sg13g2_buf_1
xt9 t9 t9_drive vddd vss sg13g2_buf_1
xt8 t8 t8_drive vddd vss sg13g2_buf_1
xt7 t7 t7_drive vddd vss sg13g2_buf_1
xt6 t6 t6_drive vddd vss sg13g2_buf_1
xt5 t5 t5_drive vddd vss sg13g2_buf_1
xt4 t4 t4_drive vddd vss sg13g2_buf_1
xt3 t3 t3_drive vddd vss sg13g2_buf_1
xt2 t2 t2_drive vddd vss sg13g2_buf_1
xt1 t1 t1_drive vddd vss sg13g2_buf_1
xt0 t0 t0_drive vddd vss sg13g2_buf_1
xb3 b3 b3_drive vddd vss sg13g2_buf_1
xb2 b2 b2_drive vddd vss sg13g2_buf_1
xb1 b1 b1_drive vddd vss sg13g2_buf_1
xb0 b0 b0_drive vddd vss sg13g2_buf_1

.ends
