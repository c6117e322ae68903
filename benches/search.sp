abecam search of the critical words, hit against a far-end one-bit miss

* ---------------------------------------------------------------------------
* search.sp    match delay and race, hit and far-end one-bit miss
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
* The run starts in precharge 1.0 ns after CLK fell, from the operating point,
* because nothing moves before the key is launched.
XCLK CLK VSS pin v0=0 v1={vdd} v2=0 t1=1.5n t2=4n

* key: 5A3C during the previous search, A5C3 launched 1.25 ns before CLK rises
XK0  KEY0  VSS pin v0=0 v1={vdd} v2={vdd} t1=0.25n t2=8n
XK1  KEY1  VSS pin v0=0 v1={vdd} v2={vdd} t1=0.25n t2=8n
XK2  KEY2  VSS pin v0={vdd} v1=0 v2=0 t1=0.25n t2=8n
XK3  KEY3  VSS pin v0={vdd} v1=0 v2=0 t1=0.25n t2=8n
XK4  KEY4  VSS pin v0={vdd} v1=0 v2=0 t1=0.25n t2=8n
XK5  KEY5  VSS pin v0={vdd} v1=0 v2=0 t1=0.25n t2=8n
XK6  KEY6  VSS pin v0=0 v1={vdd} v2={vdd} t1=0.25n t2=8n
XK7  KEY7  VSS pin v0=0 v1={vdd} v2={vdd} t1=0.25n t2=8n
XK8  KEY8  VSS pin v0=0 v1={vdd} v2={vdd} t1=0.25n t2=8n
XK9  KEY9  VSS pin v0={vdd} v1=0 v2=0 t1=0.25n t2=8n
XK10 KEY10 VSS pin v0=0 v1={vdd} v2={vdd} t1=0.25n t2=8n
XK11 KEY11 VSS pin v0={vdd} v1=0 v2=0 t1=0.25n t2=8n
XK12 KEY12 VSS pin v0={vdd} v1=0 v2=0 t1=0.25n t2=8n
XK13 KEY13 VSS pin v0=0 v1={vdd} v2={vdd} t1=0.25n t2=8n
XK14 KEY14 VSS pin v0={vdd} v1=0 v2=0 t1=0.25n t2=8n
XK15 KEY15 VSS pin v0=0 v1={vdd} v2={vdd} t1=0.25n t2=8n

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

* pair: hit word A5C3 in X0, one-bit-miss word 25C3 missing in bit 15 in X1
XPAIR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH_HIT MATCH_MISS VDD VSS cam_pair
CMH MATCH_HIT VSS 5f            $ output routing and a flip-flop input
CMM MATCH_MISS VSS 5f

* Nets inside a word carry their extracted names (xb0_d, xctrl_evl), because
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
.ic v(xpair.x0.xsense_q)=0 v(xpair.x0.xsense_qb)={vdd} v(xpair.x1.xsense_q)=0 v(xpair.x1.xsense_qb)={vdd}

* Steps of 10 ps under trtol=1 keep the figures of 5 ps steps
* (doc/records/bench_cost.md).
.tran 10p 6.5n
.save v(clk) v(lck) v(xpair.x0.ml) v(xpair.x0.m2) v(xpair.x1.ml) v(xpair.x1.m2) v(xpair.x1.xctrl_evl)
+ v(xpair.x0.xsense_lckb) v(xpair.x1.xsense_lckb) v(match_hit) v(match_miss)

* clock and latch close
* Each latch closes when its own LCKB has risen, after LCK has fallen.
.meas tran t_clk       when v(clk)='0.5*vdd' rise=1 from=1.3n to=1.8n
.meas tran t_close     when v(lck)='0.5*vdd' fall=1 from=3.9n to=4.4n
.meas tran t_hit_lckb  when v(xpair.x0.xsense_lckb)='0.5*vdd' rise=1 from=3.9n to=4.6n
.meas tran t_miss_lckb when v(xpair.x1.xsense_lckb)='0.5*vdd' rise=1 from=3.9n to=4.6n
.meas tran lckb_after_lck_ns param='(max(t_hit_lckb, t_miss_lckb) - t_close)*1e9'

* match delay, CLK rising at the pin to the later of the hit ML and the miss M2 at VDD/2
.meas tran t_ml   when v(xpair.x0.ml)='0.5*vdd' fall=1 from=1.5n to=4n
.meas tran t_m2   when v(xpair.x1.m2)='0.5*vdd' fall=1 from=1.5n to=4n
.meas tran match_delay_ns param='(max(t_ml, t_m2) - t_clk)*1e9'
.meas tran ml_delay_ns    param='(t_ml - t_clk)*1e9'
.meas tran m2_delay_ns    param='(t_m2 - t_clk)*1e9'

* MATCH valid, CLK rising at the pin to the hit word's MATCH at VDD/2
.meas tran t_match        when v(match_hit)='0.5*vdd' rise=1 from=1.5n to=4n
.meas tran match_valid_ns param='(t_match - t_clk)*1e9'

* held lines, from CLK rising until the word's own latch has closed
* The window runs past the close and each line is lifted by VDD once its
* word's LCKB has risen, so the minimum ends at that close at every corner.
.meas tran miss_ml_min min par('v(xpair.x1.ml) + (time > 3.5e-9 && v(xpair.x1.xsense_lckb) > 0.5*vdd ? vdd : 0)') from=1.5n to=4.6n
.meas tran hit_m2_min  min par('v(xpair.x0.m2) + (time > 3.5e-9 && v(xpair.x0.xsense_lckb) > 0.5*vdd ? vdd : 0)') from=1.5n to=4.6n
.meas tran race_ml_min_frac param='miss_ml_min/vdd'
.meas tran hold_min_frac    param='min(miss_ml_min, hit_m2_min)/vdd'

* falling lines as LCK falls, the earlier end of the close
.meas tran hit_ml_close  find v(xpair.x0.ml)  when v(lck)='0.5*vdd' fall=1 from=3.9n to=4.4n
.meas tran miss_m2_close find v(xpair.x1.m2) when v(lck)='0.5*vdd' fall=1 from=3.9n to=4.4n
* Magnitudes, so a line that undershoots VSS still reads as a level.
.meas tran fall_max_frac param='max(abs(hit_ml_close), abs(miss_m2_close))/vdd'

* miss M2 at 0.35 V for Vtn against EVL, times from CLK rising at the pin
.meas tran t_m2_350mv when v(xpair.x1.m2)=0.35 fall=1 from=1.5n to=4n
.meas tran t_evl      when v(xpair.x1.xctrl_evl)='0.5*vdd' rise=1 from=1.5n to=4n
.meas tran miss_m2_350mv_ns param='(t_m2_350mv - t_clk)*1e9'
.meas tran miss_evl_rise_ns param='(t_evl - t_clk)*1e9'
.meas tran evl_after_m2_ns  param='(t_evl - t_m2_350mv)*1e9'

* latch close against the hit ML rising in precharge
.meas tran t_ml_rise when v(xpair.x0.ml)='0.5*vdd' rise=1 from=3.9n to=6.5n
.meas tran close_to_ml_rise_ns param='(t_ml_rise - t_close)*1e9'
.meas tran lckb_to_ml_rise_ns  param='(t_ml_rise - t_hit_lckb)*1e9'

* MATCH at 2.2 ns after CLK rises and just before the next rise, read as bits
.meas tran hit_match_early  find v(match_hit)  at=3.7n
.meas tran miss_match_early find v(match_miss) at=3.7n
.meas tran hit_match  find v(match_hit)  at=6.45n
.meas tran miss_match find v(match_miss) at=6.45n
.meas tran match_errors param='((1-sgn(hit_match_early-0.5*vdd)) + (1-sgn(0.5*vdd-miss_match_early))
+ + (1-sgn(hit_match-0.5*vdd)) + (1-sgn(0.5*vdd-miss_match)))/2'

.end
