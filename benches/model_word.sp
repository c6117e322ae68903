abecam model, one word block run

* ---------------------------------------------------------------------------
* model_word.sp    stage delays and charges of one word
* ---------------------------------------------------------------------------

* python/model_bench.py adds the corner and the cells, and sets the edge
* parameters from the clock buffer block run of the same corner.

.param vdd=1.2
.param clk_ns=0.30 pre_rise_ns=0.10 pre_fall_ns=0.20 pre_fall_at_ns=0.35
+ lck_rise_at_ns=0.25 lck_fall_at_ns=0.20
.param pre_ramp='pre_rise_ns/0.8*1n' pre_fall_ramp='pre_fall_ns/0.8*1n' lck_ramp='pre_rise_ns/0.8*1n'
.option method=gear reltol=1e-4

* supply
VDD VDD 0 {vdd}
VSS VSS 0 0

* PRE and LCK as the clock buffer gives them, 5 ns cycle, CLK rising at 2.5 ns
VPRE PRE VSS PULSE(0 {vdd} {2.5n + clk_ns*1n - pre_ramp/2} {pre_ramp} {pre_fall_ramp}
+ {2.5n + (pre_fall_at_ns - clk_ns)*1n - pre_ramp/2 - pre_fall_ramp/2} 5n)
VLCK LCK VSS PULSE(0 {vdd} {2.5n + lck_rise_at_ns*1n - lck_ramp/2} {lck_ramp} {lck_ramp}
+ {2.5n + (lck_fall_at_ns - lck_rise_at_ns)*1n - lck_ramp} 5n)

* bit lines held by idle write drivers, word line off
VBL  BL  VSS {vdd}
VBLB BLB VSS {vdd}
VWL  WL  VSS 0

* Entry A5C3. Keys, launched 1.25 ns after CLK falls: cycles 0 to 2 miss
* in bit 0 (segment 1), cycle 3 misses in bit 15 (far end of M2), cycles 4
* and 5 hit. The miss cycle is read in cycle 1, whose window holds no key
* change: the first segment-2 pull-down to open charges TAIL once, which
* the macro does not pay again while segment 1 keeps missing.
VK0  SL0  VSS PWL(0 0 16.25n 0 16.30n {vdd})
VK0B SLB0 VSS PWL(0 {vdd} 16.25n {vdd} 16.30n 0)
VK15  SL15  VSS PWL(0 {vdd} 16.25n {vdd} 16.30n 0 21.25n 0 21.30n {vdd})
VK15B SLB15 VSS PWL(0 0 16.25n 0 16.30n {vdd} 21.25n {vdd} 21.30n 0)
VK1  SL1  VSS {vdd}
VK1B SLB1 VSS 0
VK2  SL2  VSS 0
VK2B SLB2 VSS {vdd}
VK3  SL3  VSS 0
VK3B SLB3 VSS {vdd}
VK4  SL4  VSS 0
VK4B SLB4 VSS {vdd}
VK5  SL5  VSS 0
VK5B SLB5 VSS {vdd}
VK6  SL6  VSS {vdd}
VK6B SLB6 VSS 0
VK7  SL7  VSS {vdd}
VK7B SLB7 VSS 0
VK8  SL8  VSS {vdd}
VK8B SLB8 VSS 0
VK9  SL9  VSS 0
VK9B SLB9 VSS {vdd}
VK10  SL10  VSS {vdd}
VK10B SLB10 VSS 0
VK11  SL11  VSS 0
VK11B SLB11 VSS {vdd}
VK12  SL12  VSS 0
VK12B SLB12 VSS {vdd}
VK13  SL13  VSS {vdd}
VK13B SLB13 VSS 0
VK14  SL14  VSS 0
VK14B SLB14 VSS {vdd}

* the pair, both rows holding the word
XW BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL
+ BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB WL WL
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH MATCH1 VDD VSS cam_pair
CM  MATCH  VSS 5f                 $ output routing and a flip-flop input
CM1 MATCH1 VSS 5f

.ic v(xw.x0.xb0.d)={vdd} v(xw.x0.xb0.db)=0 v(xw.x0.xb1.d)={vdd} v(xw.x0.xb1.db)=0 v(xw.x0.xb2.d)=0 v(xw.x0.xb2.db)={vdd} v(xw.x0.xb3.d)=0 v(xw.x0.xb3.db)={vdd}
+ v(xw.x0.xb4.d)=0 v(xw.x0.xb4.db)={vdd} v(xw.x0.xb5.d)=0 v(xw.x0.xb5.db)={vdd} v(xw.x0.xb6.d)={vdd} v(xw.x0.xb6.db)=0 v(xw.x0.xb7.d)={vdd} v(xw.x0.xb7.db)=0
+ v(xw.x0.xb8.d)={vdd} v(xw.x0.xb8.db)=0 v(xw.x0.xb9.d)=0 v(xw.x0.xb9.db)={vdd} v(xw.x0.xb10.d)={vdd} v(xw.x0.xb10.db)=0 v(xw.x0.xb11.d)=0 v(xw.x0.xb11.db)={vdd}
+ v(xw.x0.xb12.d)=0 v(xw.x0.xb12.db)={vdd} v(xw.x0.xb13.d)={vdd} v(xw.x0.xb13.db)=0 v(xw.x0.xb14.d)=0 v(xw.x0.xb14.db)={vdd} v(xw.x0.xb15.d)={vdd} v(xw.x0.xb15.db)=0
.ic v(xw.x1.xb0.d)={vdd} v(xw.x1.xb0.db)=0 v(xw.x1.xb1.d)={vdd} v(xw.x1.xb1.db)=0 v(xw.x1.xb2.d)=0 v(xw.x1.xb2.db)={vdd} v(xw.x1.xb3.d)=0 v(xw.x1.xb3.db)={vdd}
+ v(xw.x1.xb4.d)=0 v(xw.x1.xb4.db)={vdd} v(xw.x1.xb5.d)=0 v(xw.x1.xb5.db)={vdd} v(xw.x1.xb6.d)={vdd} v(xw.x1.xb6.db)=0 v(xw.x1.xb7.d)={vdd} v(xw.x1.xb7.db)=0
+ v(xw.x1.xb8.d)={vdd} v(xw.x1.xb8.db)=0 v(xw.x1.xb9.d)=0 v(xw.x1.xb9.db)={vdd} v(xw.x1.xb10.d)={vdd} v(xw.x1.xb10.db)=0 v(xw.x1.xb11.d)=0 v(xw.x1.xb11.db)={vdd}
+ v(xw.x1.xb12.d)=0 v(xw.x1.xb12.db)={vdd} v(xw.x1.xb13.d)={vdd} v(xw.x1.xb13.db)=0 v(xw.x1.xb14.d)=0 v(xw.x1.xb14.db)={vdd} v(xw.x1.xb15.d)={vdd} v(xw.x1.xb15.db)=0

.tran 5p 32.5n
.save v(pre) v(lck) v(match) v(xw.x0.m1) v(xw.x0.m2) v(xw.x0.ml) v(xw.x0.xctrl.m1b) v(xw.x0.rm) v(xw.x0.xctrl.evl) i(vdd)

* stage delays of the hit after a miss, cycle 4 (PRE rising near 22.8 ns)
.meas tran t_pre when v(pre)='0.5*vdd'           rise=1 from=22.5n to=25n
.meas tran t_m1  when v(xw.x0.m1)='0.5*vdd'         fall=1 from=22.5n to=25n
.meas tran t_m1b when v(xw.x0.xctrl.m1b)='0.5*vdd'  rise=1 from=22.5n to=25n
.meas tran t_rm  when v(xw.x0.rm)='0.5*vdd'   fall=1 from=22.5n to=25n
.meas tran t_evl when v(xw.x0.xctrl.evl)='0.5*vdd'  rise=1 from=22.5n to=25n
.meas tran t_ml  when v(xw.x0.ml)='0.5*vdd'         fall=1 from=22.5n to=25n
.meas tran t_match when v(match)='0.5*vdd'       rise=1 from=22.5n to=25n
.meas tran chain_ns param='(t_m1 - t_pre)*1e9'
.meas tran m1_ns    param='(t_m1b - t_m1)*1e9'
.meas tran rm_ns    param='(t_rm - t_m1b)*1e9'
.meas tran evl_ns   param='(t_evl - t_rm)*1e9'
.meas tran ml_ns    param='(t_ml - t_evl)*1e9'
.meas tran sense_ns param='(t_match - t_ml)*1e9'

* M2 of the far-end one-bit miss, cycle 3
.meas tran t_m1b_miss when v(xw.x0.xctrl.m1b)='0.5*vdd' rise=1 from=17.5n to=20n
.meas tran t_m2_miss  when v(xw.x0.m2)='0.5*vdd'        fall=1 from=17.5n to=20n
.meas tran m2_ns param='(t_m2_miss - t_m1b_miss)*1e9'

* charge from VDD in each cycle, CLK rising to CLK rising
* Both rows of the pair make the same search, so one word draws half.
.meas tran q1 integ i(vdd) from=7.5n  to=12.5n
.meas tran q3 integ i(vdd) from=17.5n to=22.5n
.meas tran q4 integ i(vdd) from=22.5n to=27.5n
.meas tran q5 integ i(vdd) from=27.5n to=32.5n
.meas tran miss_fc          param='-q1*1e15/2'
.meas tran segment2_miss_fc param='-q3*1e15/2'
.meas tran hit_first_fc     param='-q4*1e15/2'
.meas tran hit_again_fc     param='-q5*1e15/2'

* MATCH at the end of each searched cycle, as bits
.meas tran match_c2 find v(match) at=17.4n
.meas tran match_c3 find v(match) at=22.4n
.meas tran match_c4 find v(match) at=27.4n
.meas tran match_c5 find v(match) at=32.4n

.end
