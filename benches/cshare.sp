abecam charge sharing, chain emptied by the previous search

* ---------------------------------------------------------------------------
* cshare.sp    segment-1 charge sharing at the setup limit
* ---------------------------------------------------------------------------

.include column_rig.sp
.include ../cells/cam_word.sp
.include ../cells/cam_pair.sp

.param vdd=1.2

* The direct operating point never converges here, so noopiter goes straight
* to gmin stepping, and KLU factors the extracted rows faster than Sparse.
.option method=gear reltol=1e-4 klu noopiter trtol=1

* supply and clock
VDD VDD 0 {vdd}
VSS VSS 0 0
XCLK CLK VSS pin v0=0 v1={vdd} v2=0 t1=2.5n t2=5n

* key: A5CB in the previous search, A5C2 at the setup limit, 1.0 ns before CLK rises
XK0  KEY0  VSS pin v0={vdd} v1=0 v2=0 t1=1.5n t2=9n
XK1  KEY1  VSS pin v0={vdd} v1={vdd} v2={vdd} t1=1.5n t2=9n
XK2  KEY2  VSS pin v0=0 v1=0 v2=0 t1=1.5n t2=9n
XK3  KEY3  VSS pin v0={vdd} v1=0 v2=0 t1=1.5n t2=9n
XK4  KEY4  VSS pin v0=0 v1=0 v2=0 t1=1.5n t2=9n
XK5  KEY5  VSS pin v0=0 v1=0 v2=0 t1=1.5n t2=9n
XK6  KEY6  VSS pin v0={vdd} v1={vdd} v2={vdd} t1=1.5n t2=9n
XK7  KEY7  VSS pin v0={vdd} v1={vdd} v2={vdd} t1=1.5n t2=9n
XK8  KEY8  VSS pin v0={vdd} v1={vdd} v2={vdd} t1=1.5n t2=9n
XK9  KEY9  VSS pin v0=0 v1=0 v2=0 t1=1.5n t2=9n
XK10 KEY10 VSS pin v0={vdd} v1={vdd} v2={vdd} t1=1.5n t2=9n
XK11 KEY11 VSS pin v0=0 v1=0 v2=0 t1=1.5n t2=9n
XK12 KEY12 VSS pin v0=0 v1=0 v2=0 t1=1.5n t2=9n
XK13 KEY13 VSS pin v0={vdd} v1={vdd} v2={vdd} t1=1.5n t2=9n
XK14 KEY14 VSS pin v0=0 v1=0 v2=0 t1=1.5n t2=9n
XK15 KEY15 VSS pin v0={vdd} v1={vdd} v2={vdd} t1=1.5n t2=9n

* write port idle
XWE WE VSS pin
XA0 A0 VSS pin
XA1 A1 VSS pin
XA2 A2 VSS pin
XA3 A3 VSS pin
XD0  DIN0  VSS pin
XD1  DIN1  VSS pin
XD2  DIN2  VSS pin
XD3  DIN3  VSS pin
XD4  DIN4  VSS pin
XD5  DIN5  VSS pin
XD6  DIN6  VSS pin
XD7  DIN7  VSS pin
XD8  DIN8  VSS pin
XD9  DIN9  VSS pin
XD10 DIN10 VSS pin
XD11 DIN11 VSS pin
XD12 DIN12 VSS pin
XD13 DIN13 VSS pin
XD14 DIN14 VSS pin
XD15 DIN15 VSS pin

* drivers and the other words
XRIG VDD VSS CLK
+ KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15
+ WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ PRE LCK WL0 WL1
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ column_rig

* pair: charge-sharing word A5C3 in X0, missing only in bit 0 next to N1;
* hit word A5C2 in X1
XPAIR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH_CS MATCH_HIT VDD VSS cam_pair
CMC MATCH_CS VSS 5f             $ output routing and a flip-flop input
CMH MATCH_HIT VSS 5f

* Nets inside a word carry their extracted names (xb0_d, xctrl_m1b), because
* signoff renames probes only below an instance of a listed cell, and cam_word
* sits inside the pair. The same names hold when cam_pair itself is listed.
.ic v(xpair.x0.xb0_d)={vdd} v(xpair.x0.xb0_db)=0 v(xpair.x0.xb1_d)={vdd} v(xpair.x0.xb1_db)=0 v(xpair.x0.xb2_d)=0 v(xpair.x0.xb2_db)={vdd} v(xpair.x0.xb3_d)=0 v(xpair.x0.xb3_db)={vdd}
+ v(xpair.x0.xb4_d)=0 v(xpair.x0.xb4_db)={vdd} v(xpair.x0.xb5_d)=0 v(xpair.x0.xb5_db)={vdd} v(xpair.x0.xb6_d)={vdd} v(xpair.x0.xb6_db)=0 v(xpair.x0.xb7_d)={vdd} v(xpair.x0.xb7_db)=0
+ v(xpair.x0.xb8_d)={vdd} v(xpair.x0.xb8_db)=0 v(xpair.x0.xb9_d)=0 v(xpair.x0.xb9_db)={vdd} v(xpair.x0.xb10_d)={vdd} v(xpair.x0.xb10_db)=0 v(xpair.x0.xb11_d)=0 v(xpair.x0.xb11_db)={vdd}
+ v(xpair.x0.xb12_d)=0 v(xpair.x0.xb12_db)={vdd} v(xpair.x0.xb13_d)={vdd} v(xpair.x0.xb13_db)=0 v(xpair.x0.xb14_d)=0 v(xpair.x0.xb14_db)={vdd} v(xpair.x0.xb15_d)={vdd} v(xpair.x0.xb15_db)=0
.ic v(xpair.x1.xb0_d)=0 v(xpair.x1.xb0_db)={vdd} v(xpair.x1.xb1_d)={vdd} v(xpair.x1.xb1_db)=0 v(xpair.x1.xb2_d)=0 v(xpair.x1.xb2_db)={vdd} v(xpair.x1.xb3_d)=0 v(xpair.x1.xb3_db)={vdd}
+ v(xpair.x1.xb4_d)=0 v(xpair.x1.xb4_db)={vdd} v(xpair.x1.xb5_d)=0 v(xpair.x1.xb5_db)={vdd} v(xpair.x1.xb6_d)={vdd} v(xpair.x1.xb6_db)=0 v(xpair.x1.xb7_d)={vdd} v(xpair.x1.xb7_db)=0
+ v(xpair.x1.xb8_d)={vdd} v(xpair.x1.xb8_db)=0 v(xpair.x1.xb9_d)=0 v(xpair.x1.xb9_db)={vdd} v(xpair.x1.xb10_d)={vdd} v(xpair.x1.xb10_db)=0 v(xpair.x1.xb11_d)=0 v(xpair.x1.xb11_db)={vdd}
+ v(xpair.x1.xb12_d)=0 v(xpair.x1.xb12_db)={vdd} v(xpair.x1.xb13_d)={vdd} v(xpair.x1.xb13_db)=0 v(xpair.x1.xb14_d)=0 v(xpair.x1.xb14_db)={vdd} v(xpair.x1.xb15_d)={vdd} v(xpair.x1.xb15_db)=0

* match latches as the previous search left them
* A free latch powers up either way, and its first opening kicks HIT and ML.
.ic v(xpair.x0.xsense_q)=0 v(xpair.x0.xsense_qb)={vdd} v(xpair.x1.xsense_q)=0 v(xpair.x1.xsense_qb)={vdd}

* chain left by the previous search
* Under A5CB bit 3 blocks M1 while N1 drained the three lower chain nodes and
* FOOT; precharge never reaches them, so they start empty instead of from a
* simulated first cycle.
.ic v(xpair.x0.c2)=0 v(xpair.x0.c1)=0 v(xpair.x0.c0)=0 v(xpair.x0.foot)=0 v(xpair.x1.foot)=0

* Steps of 10 ps under trtol=1 keep the figures of 5 ps steps
* (doc/records/bench_cost.md).
.tran 10p 7.5n
.save v(clk) v(lck) v(xpair.x0.ml) v(xpair.x0.m1) v(xpair.x0.xctrl_m1b) v(xpair.x1.m2) v(xpair.x1.m1) v(xpair.x1.xctrl_m1b)
+ v(xpair.x0.xsense_lckb) v(xpair.x1.xsense_lckb) v(match_cs) v(match_hit)

* clock and latch close
* Each latch closes when its own LCKB has risen, after LCK has fallen.
.meas tran t_clk     when v(clk)='0.5*vdd' rise=1 from=2.3n to=2.8n
.meas tran t_close   when v(lck)='0.5*vdd' fall=1 from=4.9n to=5.4n
.meas tran t_cs_lckb  when v(xpair.x0.xsense_lckb)='0.5*vdd' rise=1 from=4.9n to=5.6n
.meas tran t_hit_lckb when v(xpair.x1.xsense_lckb)='0.5*vdd' rise=1 from=4.9n to=5.6n
.meas tran lckb_after_lck_ns param='(max(t_cs_lckb, t_hit_lckb) - t_close)*1e9'

* held lines, from CLK rising until the word's own latch has closed
* The window runs past the close and each line is lifted by VDD once its
* word's LCKB has risen, so the minimum ends at that close at every corner.
.meas tran cs_ml_min  min par('v(xpair.x0.ml) + (time > 4.5e-9 && v(xpair.x0.xsense_lckb) > 0.5*vdd ? vdd : 0)') from=2.5n to=5.6n
.meas tran hit_m2_min min par('v(xpair.x1.m2) + (time > 4.5e-9 && v(xpair.x1.xsense_lckb) > 0.5*vdd ? vdd : 0)') from=2.5n to=5.6n
.meas tran ml_min_frac param='min(cs_ml_min, hit_m2_min)/vdd'

* M1 against its inverter
.meas tran cs_m1_min  min par('v(xpair.x0.m1) + (time > 4.5e-9 && v(xpair.x0.xsense_lckb) > 0.5*vdd ? vdd : 0)') from=2.5n to=5.6n
.meas tran cs_m1b_max max par('v(xpair.x0.xctrl_m1b) - (time > 4.5e-9 && v(xpair.x0.xsense_lckb) > 0.5*vdd ? vdd : 0)') from=2.5n to=5.6n
.meas tran cs_m1_min_frac  param='cs_m1_min/vdd'
.meas tran cs_m1b_max_frac param='cs_m1b_max/vdd'

* M1 inverter trip, estimated as the M1 level at which the hit word's M1B has
* risen to 0.1 VDD while its M1 falls in evaluation
.meas tran m1_trip find v(xpair.x1.m1) when v(xpair.x1.xctrl_m1b)='0.1*vdd' rise=1 from=2.5n to=4.5n
.meas tran m1_trip_frac param='m1_trip/vdd'
.meas tran cs_m1_margin_frac param='(cs_m1_min - m1_trip)/vdd'

* MATCH at 2.2 ns after CLK rises and just before the next rise
.meas tran cs_match_early  find v(match_cs)  at=4.7n
.meas tran hit_match_early find v(match_hit) at=4.7n
.meas tran cs_match  find v(match_cs)  at=7.45n
.meas tran hit_match find v(match_hit) at=7.45n
.meas tran match_errors param='((1-sgn(0.5*vdd-cs_match_early)) + (1-sgn(hit_match_early-0.5*vdd))
+ + (1-sgn(0.5*vdd-cs_match)) + (1-sgn(hit_match-0.5*vdd)))/2'

.end
