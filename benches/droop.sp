abecam droop, held lines over 10 ns of evaluation

* ---------------------------------------------------------------------------
* droop.sp    droop of held lines over long evaluation
* ---------------------------------------------------------------------------

.include column_rig.sp
.include ../cells/cam_word.sp
.include ../cells/pre_driver.sp
.include ../cells/row_decoder.sp
.include ../cells/sl_driver.sp
.include ../cells/write_driver.sp

.param vdd=1.2
.option method=gear reltol=1e-4

* supply and clock
* CLK stays high for 10 ns, twice the cycle, to hold the evaluation.
VDD VDD 0 {vdd}
VSS VSS 0 0
XCLK CLK VSS pin v0=0 v1={vdd} v2=0 t1=2.5n t2=12.6n

* key: 5A3C during the previous search, A5C3 launched 1.25 ns after CLK falls
XK0  KEY0  VSS pin v0=0 v1={vdd} v2={vdd} t1=1.25n t2=9n
XK1  KEY1  VSS pin v0=0 v1={vdd} v2={vdd} t1=1.25n t2=9n
XK2  KEY2  VSS pin v0={vdd} v1=0 v2=0 t1=1.25n t2=9n
XK3  KEY3  VSS pin v0={vdd} v1=0 v2=0 t1=1.25n t2=9n
XK4  KEY4  VSS pin v0={vdd} v1=0 v2=0 t1=1.25n t2=9n
XK5  KEY5  VSS pin v0={vdd} v1=0 v2=0 t1=1.25n t2=9n
XK6  KEY6  VSS pin v0=0 v1={vdd} v2={vdd} t1=1.25n t2=9n
XK7  KEY7  VSS pin v0=0 v1={vdd} v2={vdd} t1=1.25n t2=9n
XK8  KEY8  VSS pin v0=0 v1={vdd} v2={vdd} t1=1.25n t2=9n
XK9  KEY9  VSS pin v0={vdd} v1=0 v2=0 t1=1.25n t2=9n
XK10 KEY10 VSS pin v0=0 v1={vdd} v2={vdd} t1=1.25n t2=9n
XK11 KEY11 VSS pin v0={vdd} v1=0 v2=0 t1=1.25n t2=9n
XK12 KEY12 VSS pin v0={vdd} v1=0 v2=0 t1=1.25n t2=9n
XK13 KEY13 VSS pin v0=0 v1={vdd} v2={vdd} t1=1.25n t2=9n
XK14 KEY14 VSS pin v0={vdd} v1=0 v2=0 t1=1.25n t2=9n
XK15 KEY15 VSS pin v0=0 v1={vdd} v2={vdd} t1=1.25n t2=9n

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

* hit word A5C3, segment-1 miss A5CB missing in bit 3, next to M1
* The miss is placed in bit 3 so the off device next to M1 leaves M1 with the
* least charge to lose; M1 and M1B are printed beside the two limited lines.
XHIT BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH_HIT VDD VSS cam_word
XMISS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL1
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH_MISS VDD VSS cam_word
CMH MATCH_HIT VSS 5f            $ output routing and a flip-flop input
CMM MATCH_MISS VSS 5f

.ic v(xhit.xb0.d)={vdd} v(xhit.xb0.db)=0 v(xhit.xb1.d)={vdd} v(xhit.xb1.db)=0 v(xhit.xb2.d)=0 v(xhit.xb2.db)={vdd} v(xhit.xb3.d)=0 v(xhit.xb3.db)={vdd}
+ v(xhit.xb4.d)=0 v(xhit.xb4.db)={vdd} v(xhit.xb5.d)=0 v(xhit.xb5.db)={vdd} v(xhit.xb6.d)={vdd} v(xhit.xb6.db)=0 v(xhit.xb7.d)={vdd} v(xhit.xb7.db)=0
+ v(xhit.xb8.d)={vdd} v(xhit.xb8.db)=0 v(xhit.xb9.d)=0 v(xhit.xb9.db)={vdd} v(xhit.xb10.d)={vdd} v(xhit.xb10.db)=0 v(xhit.xb11.d)=0 v(xhit.xb11.db)={vdd}
+ v(xhit.xb12.d)=0 v(xhit.xb12.db)={vdd} v(xhit.xb13.d)={vdd} v(xhit.xb13.db)=0 v(xhit.xb14.d)=0 v(xhit.xb14.db)={vdd} v(xhit.xb15.d)={vdd} v(xhit.xb15.db)=0
.ic v(xmiss.xb0.d)={vdd} v(xmiss.xb0.db)=0 v(xmiss.xb1.d)={vdd} v(xmiss.xb1.db)=0 v(xmiss.xb2.d)=0 v(xmiss.xb2.db)={vdd} v(xmiss.xb3.d)={vdd} v(xmiss.xb3.db)=0
+ v(xmiss.xb4.d)=0 v(xmiss.xb4.db)={vdd} v(xmiss.xb5.d)=0 v(xmiss.xb5.db)={vdd} v(xmiss.xb6.d)={vdd} v(xmiss.xb6.db)=0 v(xmiss.xb7.d)={vdd} v(xmiss.xb7.db)=0
+ v(xmiss.xb8.d)={vdd} v(xmiss.xb8.db)=0 v(xmiss.xb9.d)=0 v(xmiss.xb9.db)={vdd} v(xmiss.xb10.d)={vdd} v(xmiss.xb10.db)=0 v(xmiss.xb11.d)=0 v(xmiss.xb11.db)={vdd}
+ v(xmiss.xb12.d)=0 v(xmiss.xb12.db)={vdd} v(xmiss.xb13.d)={vdd} v(xmiss.xb13.db)=0 v(xmiss.xb14.d)=0 v(xmiss.xb14.db)={vdd} v(xmiss.xb15.d)={vdd} v(xmiss.xb15.db)=0

.tran 20p 12.6n
.save v(clk) v(xhit.m2) v(xmiss.ml) v(xmiss.m1) v(xmiss.xctrl.m1b) v(match_miss)

* clock
.meas tran t_clk when v(clk)='0.5*vdd' rise=1 from=2.3n to=2.8n

* least levels, from 0.5 ns after CLK rises to 10 ns of evaluation
.meas tran miss_ml_min min v(xmiss.ml) from=3.0n to=12.5n
.meas tran hit_m2_min  min v(xhit.m2)  from=3.0n to=12.5n
.meas tran miss_m1_min min v(xmiss.m1) from=3.0n to=12.5n
.meas tran miss_m1b_max max v(xmiss.xctrl.m1b) from=3.0n to=12.5n
.meas tran miss_match_early find v(match_miss) at=4.7n
.meas tran miss_match_end find v(match_miss) at=12.5n

* droop from the highest level after precharge release, or from VDD where higher
* Releasing PRE couples the precharged lines above VDD at the fast corner.
.meas tran miss_ml_top max v(xmiss.ml) from=2.5n to=3.5n
.meas tran hit_m2_top  max v(xhit.m2)  from=2.5n to=3.5n
.meas tran ml_droop_mv param='(max(vdd, miss_ml_top) - miss_ml_min)*1e3'
.meas tran m2_droop_mv param='(max(vdd, hit_m2_top) - hit_m2_min)*1e3'
.meas tran droop_mv    param='max(ml_droop_mv, m2_droop_mv)'

.end
