abecam droop, held lines over 10 ns of evaluation

* ---------------------------------------------------------------------------
* droop.sp    droop of held lines over long evaluation
* ---------------------------------------------------------------------------

.include column_rig.sp
.include ../cells/cam_word.sp
.include ../cells/cam_pair.sp
.include ../cells/pre_driver.sp
.include ../cells/row_decoder.sp
.include ../cells/sl_driver.sp
.include ../cells/write_driver.sp

.param vdd=1.2

* The direct operating point never converges here, so noopiter goes straight
* to gmin stepping, and KLU factors the extracted rows faster than Sparse.
.option method=gear reltol=1e-4 klu noopiter

* supply and clock
* Two evaluations of 10 ns, twice the cycle, with one precharge between them.
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLKSRC VSS PWL(0 0 2.5n 0 2.55n {vdd} 12.6n {vdd} 12.65n 0 15.1n 0 15.15n {vdd} 25.2n {vdd})
RCLK CLKSRC CLK 50

* key: 25C3 during the previous search, 25CB for the first evaluation, A5C3
* for the second, each launched 1.25 ns after CLK falls
XK0  KEY0  VSS pin v0={vdd} v1={vdd} v2={vdd} t1=1.25n t2=13.85n
XK1  KEY1  VSS pin v0={vdd} v1={vdd} v2={vdd} t1=1.25n t2=13.85n
XK2  KEY2  VSS pin v0=0 v1=0 v2=0 t1=1.25n t2=13.85n
XK3  KEY3  VSS pin v0=0 v1={vdd} v2=0 t1=1.25n t2=13.85n
XK4  KEY4  VSS pin v0=0 v1=0 v2=0 t1=1.25n t2=13.85n
XK5  KEY5  VSS pin v0=0 v1=0 v2=0 t1=1.25n t2=13.85n
XK6  KEY6  VSS pin v0={vdd} v1={vdd} v2={vdd} t1=1.25n t2=13.85n
XK7  KEY7  VSS pin v0={vdd} v1={vdd} v2={vdd} t1=1.25n t2=13.85n
XK8  KEY8  VSS pin v0={vdd} v1={vdd} v2={vdd} t1=1.25n t2=13.85n
XK9  KEY9  VSS pin v0=0 v1=0 v2=0 t1=1.25n t2=13.85n
XK10 KEY10 VSS pin v0={vdd} v1={vdd} v2={vdd} t1=1.25n t2=13.85n
XK11 KEY11 VSS pin v0=0 v1=0 v2=0 t1=1.25n t2=13.85n
XK12 KEY12 VSS pin v0=0 v1=0 v2=0 t1=1.25n t2=13.85n
XK13 KEY13 VSS pin v0={vdd} v1={vdd} v2={vdd} t1=1.25n t2=13.85n
XK14 KEY14 VSS pin v0=0 v1=0 v2=0 t1=1.25n t2=13.85n
XK15 KEY15 VSS pin v0=0 v1=0 v2={vdd} t1=1.25n t2=13.85n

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

* pair: A5C3 in X0 and 25C3 in X1
* The first evaluation misses X1 in bit 3 only, next to M1, so its ML is held
* with segment 2 matching and M1 keeps the least charge to lose; M1 and M1B
* are printed beside the two limited lines. The second holds the fully
* matching M2 of X0 while the M2 of X1, missing at the far end, falls beside it.
XPAIR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH_HIT MATCH_MISS VDD VSS cam_pair
CMH MATCH_HIT VSS 5f            $ output routing and a flip-flop input
CMM MATCH_MISS VSS 5f

* Nets inside a word carry their extracted names (xb0_d, xctrl_m1b), because
* signoff renames probes only below an instance of a listed cell, and cam_word
* sits inside the pair. The same names hold when cam_pair itself is listed.
.ic v(xpair.x0.xb0_d)={vdd} v(xpair.x0.xb0_db)=0 v(xpair.x0.xb1_d)={vdd} v(xpair.x0.xb1_db)=0 v(xpair.x0.xb2_d)=0 v(xpair.x0.xb2_db)={vdd} v(xpair.x0.xb3_d)=0 v(xpair.x0.xb3_db)={vdd}
+ v(xpair.x0.xb4_d)=0 v(xpair.x0.xb4_db)={vdd} v(xpair.x0.xb5_d)=0 v(xpair.x0.xb5_db)={vdd} v(xpair.x0.xb6_d)={vdd} v(xpair.x0.xb6_db)=0 v(xpair.x0.xb7_d)={vdd} v(xpair.x0.xb7_db)=0
+ v(xpair.x0.xb8_d)={vdd} v(xpair.x0.xb8_db)=0 v(xpair.x0.xb9_d)=0 v(xpair.x0.xb9_db)={vdd} v(xpair.x0.xb10_d)={vdd} v(xpair.x0.xb10_db)=0 v(xpair.x0.xb11_d)=0 v(xpair.x0.xb11_db)={vdd}
+ v(xpair.x0.xb12_d)=0 v(xpair.x0.xb12_db)={vdd} v(xpair.x0.xb13_d)={vdd} v(xpair.x0.xb13_db)=0 v(xpair.x0.xb14_d)=0 v(xpair.x0.xb14_db)={vdd} v(xpair.x0.xb15_d)={vdd} v(xpair.x0.xb15_db)=0
.ic v(xpair.x1.xb0_d)={vdd} v(xpair.x1.xb0_db)=0 v(xpair.x1.xb1_d)={vdd} v(xpair.x1.xb1_db)=0 v(xpair.x1.xb2_d)=0 v(xpair.x1.xb2_db)={vdd} v(xpair.x1.xb3_d)=0 v(xpair.x1.xb3_db)={vdd}
+ v(xpair.x1.xb4_d)=0 v(xpair.x1.xb4_db)={vdd} v(xpair.x1.xb5_d)=0 v(xpair.x1.xb5_db)={vdd} v(xpair.x1.xb6_d)={vdd} v(xpair.x1.xb6_db)=0 v(xpair.x1.xb7_d)={vdd} v(xpair.x1.xb7_db)=0
+ v(xpair.x1.xb8_d)={vdd} v(xpair.x1.xb8_db)=0 v(xpair.x1.xb9_d)=0 v(xpair.x1.xb9_db)={vdd} v(xpair.x1.xb10_d)={vdd} v(xpair.x1.xb10_db)=0 v(xpair.x1.xb11_d)=0 v(xpair.x1.xb11_db)={vdd}
+ v(xpair.x1.xb12_d)=0 v(xpair.x1.xb12_db)={vdd} v(xpair.x1.xb13_d)={vdd} v(xpair.x1.xb13_db)=0 v(xpair.x1.xb14_d)=0 v(xpair.x1.xb14_db)={vdd} v(xpair.x1.xb15_d)=0 v(xpair.x1.xb15_db)={vdd}

* match latches as the previous search left them
* A free latch powers up either way, and its first opening kicks HIT and ML.
.ic v(xpair.x0.xsense_q)=0 v(xpair.x0.xsense_qb)={vdd} v(xpair.x1.xsense_q)={vdd} v(xpair.x1.xsense_qb)=0

* The held lines change slowly, so steps may grow to 50 ps between the edges.
.tran 20p 25.2n 0 50p
.save v(clk) v(xpair.x0.m2) v(xpair.x1.m2) v(xpair.x1.ml) v(xpair.x1.m1) v(xpair.x1.xctrl_m1b)
+ v(match_hit) v(match_miss)

* clock
.meas tran t_clk  when v(clk)='0.5*vdd' rise=1 from=2.3n to=2.8n
.meas tran t_clk2 when v(clk)='0.5*vdd' rise=1 from=14.9n to=15.4n

* first evaluation: held ML of X1 after a segment-1 miss
.meas tran miss_ml_min  min v(xpair.x1.ml) from=3.0n to=12.5n
.meas tran miss_m1_min  min v(xpair.x1.m1) from=3.0n to=12.5n
.meas tran miss_m1b_max max v(xpair.x1.xctrl_m1b) from=3.0n to=12.5n
.meas tran miss_match_early find v(match_miss) at=4.7n
.meas tran miss_match_end   find v(match_miss) at=12.5n

* second evaluation: held M2 of X0, and the M2 of X1 falling beside it
.meas tran hit_m2_min min v(xpair.x0.m2) from=15.6n to=25.1n
.meas tran t_neighbour_m2 when v(xpair.x1.m2)='0.5*vdd' fall=1 from=15.1n to=17.6n
.meas tran neighbour_m2_fall_ns param='(t_neighbour_m2 - t_clk2)*1e9'
.meas tran hit_match_early find v(match_hit) at=17.3n

* droop from the highest level after precharge release, or from VDD where higher
* Releasing PRE couples the precharged lines above VDD at the fast corner.
.meas tran miss_ml_top max v(xpair.x1.ml) from=2.5n to=3.5n
.meas tran hit_m2_top  max v(xpair.x0.m2) from=15.1n to=16.1n
.meas tran ml_droop_mv param='(max(vdd, miss_ml_top) - miss_ml_min)*1e3'
.meas tran m2_droop_mv param='(max(vdd, hit_m2_top) - hit_m2_min)*1e3'
.meas tran droop_mv    param='max(ml_droop_mv, m2_droop_mv)'

.end
