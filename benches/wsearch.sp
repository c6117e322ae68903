abecam write then search, critical words with the real drivers
* ---------------------------------------------------------------------------
* wsearch.sp    write then search of the critical word
* ---------------------------------------------------------------------------

.include column_rig.sp
.include ../cells/cam_word.sp
.include ../cells/cam_pair.sp

.param vdd=1.2

* The direct operating point never converges here, so noopiter goes straight
* to gmin stepping, and KLU factors the extracted rows faster than Sparse.
.option method=gear reltol=1e-4 klu noopiter

* supply and clock
VDD VDD 0 {vdd}
VSS VSS 0 0

XCLK CLK VSS clock

* write cycle: A5C3 into address 0, inputs at the 1.0 ns setup limit
XWE WE VSS pin v0=0 v1={vdd} v2=0 t1=1.5n t2=6.25n
XA0 A0 VSS pin
XA1 A1 VSS pin
XA2 A2 VSS pin
XA3 A3 VSS pin
XD0   DIN0   VSS pin v0=0 v1={vdd} v2={vdd} t1=1.5n t2=20n
XD1   DIN1   VSS pin v0=0 v1={vdd} v2={vdd} t1=1.5n t2=20n
XD2   DIN2   VSS pin v0={vdd} v1=0 v2=0 t1=1.5n t2=20n
XD3   DIN3   VSS pin v0={vdd} v1=0 v2=0 t1=1.5n t2=20n
XD4   DIN4   VSS pin v0={vdd} v1=0 v2=0 t1=1.5n t2=20n
XD5   DIN5   VSS pin v0={vdd} v1=0 v2=0 t1=1.5n t2=20n
XD6   DIN6   VSS pin v0=0 v1={vdd} v2={vdd} t1=1.5n t2=20n
XD7   DIN7   VSS pin v0=0 v1={vdd} v2={vdd} t1=1.5n t2=20n
XD8   DIN8   VSS pin v0=0 v1={vdd} v2={vdd} t1=1.5n t2=20n
XD9   DIN9   VSS pin v0={vdd} v1=0 v2=0 t1=1.5n t2=20n
XD10  DIN10  VSS pin v0=0 v1={vdd} v2={vdd} t1=1.5n t2=20n
XD11  DIN11  VSS pin v0={vdd} v1=0 v2=0 t1=1.5n t2=20n
XD12  DIN12  VSS pin v0={vdd} v1=0 v2=0 t1=1.5n t2=20n
XD13  DIN13  VSS pin v0=0 v1={vdd} v2={vdd} t1=1.5n t2=20n
XD14  DIN14  VSS pin v0={vdd} v1=0 v2=0 t1=1.5n t2=20n
XD15  DIN15  VSS pin v0=0 v1={vdd} v2={vdd} t1=1.5n t2=20n

* search cycle: key 5A3C during the write, A5C3 at the 1.0 ns setup limit
XK0   KEY0   VSS pin v0=0 v1={vdd} v2={vdd} t1=6.5n t2=20n
XK1   KEY1   VSS pin v0=0 v1={vdd} v2={vdd} t1=6.5n t2=20n
XK2   KEY2   VSS pin v0={vdd} v1=0 v2=0 t1=6.5n t2=20n
XK3   KEY3   VSS pin v0={vdd} v1=0 v2=0 t1=6.5n t2=20n
XK4   KEY4   VSS pin v0={vdd} v1=0 v2=0 t1=6.5n t2=20n
XK5   KEY5   VSS pin v0={vdd} v1=0 v2=0 t1=6.5n t2=20n
XK6   KEY6   VSS pin v0=0 v1={vdd} v2={vdd} t1=6.5n t2=20n
XK7   KEY7   VSS pin v0=0 v1={vdd} v2={vdd} t1=6.5n t2=20n
XK8   KEY8   VSS pin v0=0 v1={vdd} v2={vdd} t1=6.5n t2=20n
XK9   KEY9   VSS pin v0={vdd} v1=0 v2=0 t1=6.5n t2=20n
XK10  KEY10  VSS pin v0=0 v1={vdd} v2={vdd} t1=6.5n t2=20n
XK11  KEY11  VSS pin v0={vdd} v1=0 v2=0 t1=6.5n t2=20n
XK12  KEY12  VSS pin v0={vdd} v1=0 v2=0 t1=6.5n t2=20n
XK13  KEY13  VSS pin v0=0 v1={vdd} v2={vdd} t1=6.5n t2=20n
XK14  KEY14  VSS pin v0={vdd} v1=0 v2=0 t1=6.5n t2=20n
XK15  KEY15  VSS pin v0=0 v1={vdd} v2={vdd} t1=6.5n t2=20n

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

* pair: address 0 in X0 holds 5A3C before the write; 25C3 at address 1 in X1
* misses at the far end of M2
XPAIR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH_HIT MATCH_MISS VDD VSS cam_pair
CMH MATCH_HIT VSS 5f            $ output routing and a flip-flop input
CMM MATCH_MISS VSS 5f

* Nets inside a word carry their extracted names (xb0_d), because
* signoff renames probes only below an instance of a listed cell, and cam_word
* sits inside the pair. The same names hold when cam_pair itself is listed.
.ic v(xpair.x0.xb0_d)=0 v(xpair.x0.xb0_db)={vdd} v(xpair.x0.xb1_d)=0 v(xpair.x0.xb1_db)={vdd} v(xpair.x0.xb2_d)={vdd} v(xpair.x0.xb2_db)=0 v(xpair.x0.xb3_d)={vdd} v(xpair.x0.xb3_db)=0
+ v(xpair.x0.xb4_d)={vdd} v(xpair.x0.xb4_db)=0 v(xpair.x0.xb5_d)={vdd} v(xpair.x0.xb5_db)=0 v(xpair.x0.xb6_d)=0 v(xpair.x0.xb6_db)={vdd} v(xpair.x0.xb7_d)=0 v(xpair.x0.xb7_db)={vdd}
+ v(xpair.x0.xb8_d)=0 v(xpair.x0.xb8_db)={vdd} v(xpair.x0.xb9_d)={vdd} v(xpair.x0.xb9_db)=0 v(xpair.x0.xb10_d)=0 v(xpair.x0.xb10_db)={vdd} v(xpair.x0.xb11_d)={vdd} v(xpair.x0.xb11_db)=0
+ v(xpair.x0.xb12_d)={vdd} v(xpair.x0.xb12_db)=0 v(xpair.x0.xb13_d)=0 v(xpair.x0.xb13_db)={vdd} v(xpair.x0.xb14_d)={vdd} v(xpair.x0.xb14_db)=0 v(xpair.x0.xb15_d)=0 v(xpair.x0.xb15_db)={vdd}
.ic v(xpair.x1.xb0_d)={vdd} v(xpair.x1.xb0_db)=0 v(xpair.x1.xb1_d)={vdd} v(xpair.x1.xb1_db)=0 v(xpair.x1.xb2_d)=0 v(xpair.x1.xb2_db)={vdd} v(xpair.x1.xb3_d)=0 v(xpair.x1.xb3_db)={vdd}
+ v(xpair.x1.xb4_d)=0 v(xpair.x1.xb4_db)={vdd} v(xpair.x1.xb5_d)=0 v(xpair.x1.xb5_db)={vdd} v(xpair.x1.xb6_d)={vdd} v(xpair.x1.xb6_db)=0 v(xpair.x1.xb7_d)={vdd} v(xpair.x1.xb7_db)=0
+ v(xpair.x1.xb8_d)={vdd} v(xpair.x1.xb8_db)=0 v(xpair.x1.xb9_d)=0 v(xpair.x1.xb9_db)={vdd} v(xpair.x1.xb10_d)={vdd} v(xpair.x1.xb10_db)=0 v(xpair.x1.xb11_d)=0 v(xpair.x1.xb11_db)={vdd}
+ v(xpair.x1.xb12_d)=0 v(xpair.x1.xb12_db)={vdd} v(xpair.x1.xb13_d)={vdd} v(xpair.x1.xb13_db)=0 v(xpair.x1.xb14_d)=0 v(xpair.x1.xb14_db)={vdd} v(xpair.x1.xb15_d)=0 v(xpair.x1.xb15_db)={vdd}

* match latches as the previous search left them
* A free latch powers up either way, and its first opening kicks HIT and ML.
.ic v(xpair.x0.xsense_q)=0 v(xpair.x0.xsense_qb)={vdd} v(xpair.x1.xsense_q)=0 v(xpair.x1.xsense_qb)={vdd}

* Steps of 20 ps keep the figures of 10 ps steps (doc/records/bench_cost.md).
.tran 20p 12.5n
.save v(clk) v(lck) v(wl0) v(wl1) v(match_hit) v(match_miss)

* word-line pulse of the write
.meas tran t_wl_rise when v(wl0)='0.5*vdd' rise=1 from=2.5n to=5n
.meas tran t_wl_fall when v(wl0)='0.5*vdd' fall=1 from=2.5n to=7.5n
.meas tran t_clk_fall when v(clk)='0.5*vdd' fall=1 from=4.9n to=5.2n
.meas tran wl_width_ns param='(t_wl_fall - t_wl_rise)*1e9'
.meas tran wl_end_to_clk_ns param='(t_clk_fall - t_wl_fall)*1e9'
.meas tran wl1_max_frac max par('v(wl1)/vdd') from=0 to=12.5n

* written cells flip, D crossing DB
.meas tran flip0  when par('v(xpair.x0.xb0_d)-v(xpair.x0.xb0_db)')=0 cross=1 from=2.5n to=7.5n
.meas tran flip1  when par('v(xpair.x0.xb1_d)-v(xpair.x0.xb1_db)')=0 cross=1 from=2.5n to=7.5n
.meas tran flip2  when par('v(xpair.x0.xb2_db)-v(xpair.x0.xb2_d)')=0 cross=1 from=2.5n to=7.5n
.meas tran flip3  when par('v(xpair.x0.xb3_db)-v(xpair.x0.xb3_d)')=0 cross=1 from=2.5n to=7.5n
.meas tran flip4  when par('v(xpair.x0.xb4_db)-v(xpair.x0.xb4_d)')=0 cross=1 from=2.5n to=7.5n
.meas tran flip5  when par('v(xpair.x0.xb5_db)-v(xpair.x0.xb5_d)')=0 cross=1 from=2.5n to=7.5n
.meas tran flip6  when par('v(xpair.x0.xb6_d)-v(xpair.x0.xb6_db)')=0 cross=1 from=2.5n to=7.5n
.meas tran flip7  when par('v(xpair.x0.xb7_d)-v(xpair.x0.xb7_db)')=0 cross=1 from=2.5n to=7.5n
.meas tran flip8  when par('v(xpair.x0.xb8_d)-v(xpair.x0.xb8_db)')=0 cross=1 from=2.5n to=7.5n
.meas tran flip9  when par('v(xpair.x0.xb9_db)-v(xpair.x0.xb9_d)')=0 cross=1 from=2.5n to=7.5n
.meas tran flip10 when par('v(xpair.x0.xb10_d)-v(xpair.x0.xb10_db)')=0 cross=1 from=2.5n to=7.5n
.meas tran flip11 when par('v(xpair.x0.xb11_db)-v(xpair.x0.xb11_d)')=0 cross=1 from=2.5n to=7.5n
.meas tran flip12 when par('v(xpair.x0.xb12_db)-v(xpair.x0.xb12_d)')=0 cross=1 from=2.5n to=7.5n
.meas tran flip13 when par('v(xpair.x0.xb13_d)-v(xpair.x0.xb13_db)')=0 cross=1 from=2.5n to=7.5n
.meas tran flip14 when par('v(xpair.x0.xb14_db)-v(xpair.x0.xb14_d)')=0 cross=1 from=2.5n to=7.5n
.meas tran flip15 when par('v(xpair.x0.xb15_d)-v(xpair.x0.xb15_db)')=0 cross=1 from=2.5n to=7.5n

* written cells as the word line closes, correct side positive
.meas tran close0  find par('v(xpair.x0.xb0_d)-v(xpair.x0.xb0_db)') when v(wl0)='0.5*vdd' fall=1 from=2.5n to=7.5n
.meas tran close1  find par('v(xpair.x0.xb1_d)-v(xpair.x0.xb1_db)') when v(wl0)='0.5*vdd' fall=1 from=2.5n to=7.5n
.meas tran close2  find par('v(xpair.x0.xb2_db)-v(xpair.x0.xb2_d)') when v(wl0)='0.5*vdd' fall=1 from=2.5n to=7.5n
.meas tran close3  find par('v(xpair.x0.xb3_db)-v(xpair.x0.xb3_d)') when v(wl0)='0.5*vdd' fall=1 from=2.5n to=7.5n
.meas tran close4  find par('v(xpair.x0.xb4_db)-v(xpair.x0.xb4_d)') when v(wl0)='0.5*vdd' fall=1 from=2.5n to=7.5n
.meas tran close5  find par('v(xpair.x0.xb5_db)-v(xpair.x0.xb5_d)') when v(wl0)='0.5*vdd' fall=1 from=2.5n to=7.5n
.meas tran close6  find par('v(xpair.x0.xb6_d)-v(xpair.x0.xb6_db)') when v(wl0)='0.5*vdd' fall=1 from=2.5n to=7.5n
.meas tran close7  find par('v(xpair.x0.xb7_d)-v(xpair.x0.xb7_db)') when v(wl0)='0.5*vdd' fall=1 from=2.5n to=7.5n
.meas tran close8  find par('v(xpair.x0.xb8_d)-v(xpair.x0.xb8_db)') when v(wl0)='0.5*vdd' fall=1 from=2.5n to=7.5n
.meas tran close9  find par('v(xpair.x0.xb9_db)-v(xpair.x0.xb9_d)') when v(wl0)='0.5*vdd' fall=1 from=2.5n to=7.5n
.meas tran close10 find par('v(xpair.x0.xb10_d)-v(xpair.x0.xb10_db)') when v(wl0)='0.5*vdd' fall=1 from=2.5n to=7.5n
.meas tran close11 find par('v(xpair.x0.xb11_db)-v(xpair.x0.xb11_d)') when v(wl0)='0.5*vdd' fall=1 from=2.5n to=7.5n
.meas tran close12 find par('v(xpair.x0.xb12_db)-v(xpair.x0.xb12_d)') when v(wl0)='0.5*vdd' fall=1 from=2.5n to=7.5n
.meas tran close13 find par('v(xpair.x0.xb13_d)-v(xpair.x0.xb13_db)') when v(wl0)='0.5*vdd' fall=1 from=2.5n to=7.5n
.meas tran close14 find par('v(xpair.x0.xb14_db)-v(xpair.x0.xb14_d)') when v(wl0)='0.5*vdd' fall=1 from=2.5n to=7.5n
.meas tran close15 find par('v(xpair.x0.xb15_d)-v(xpair.x0.xb15_db)') when v(wl0)='0.5*vdd' fall=1 from=2.5n to=7.5n

* both words at the end of the write cycle
.meas tran hit0  find par('v(xpair.x0.xb0_d)-v(xpair.x0.xb0_db)') at=4.95n
.meas tran hit1  find par('v(xpair.x0.xb1_d)-v(xpair.x0.xb1_db)') at=4.95n
.meas tran hit2  find par('v(xpair.x0.xb2_db)-v(xpair.x0.xb2_d)') at=4.95n
.meas tran hit3  find par('v(xpair.x0.xb3_db)-v(xpair.x0.xb3_d)') at=4.95n
.meas tran hit4  find par('v(xpair.x0.xb4_db)-v(xpair.x0.xb4_d)') at=4.95n
.meas tran hit5  find par('v(xpair.x0.xb5_db)-v(xpair.x0.xb5_d)') at=4.95n
.meas tran hit6  find par('v(xpair.x0.xb6_d)-v(xpair.x0.xb6_db)') at=4.95n
.meas tran hit7  find par('v(xpair.x0.xb7_d)-v(xpair.x0.xb7_db)') at=4.95n
.meas tran hit8  find par('v(xpair.x0.xb8_d)-v(xpair.x0.xb8_db)') at=4.95n
.meas tran hit9  find par('v(xpair.x0.xb9_db)-v(xpair.x0.xb9_d)') at=4.95n
.meas tran hit10 find par('v(xpair.x0.xb10_d)-v(xpair.x0.xb10_db)') at=4.95n
.meas tran hit11 find par('v(xpair.x0.xb11_db)-v(xpair.x0.xb11_d)') at=4.95n
.meas tran hit12 find par('v(xpair.x0.xb12_db)-v(xpair.x0.xb12_d)') at=4.95n
.meas tran hit13 find par('v(xpair.x0.xb13_d)-v(xpair.x0.xb13_db)') at=4.95n
.meas tran hit14 find par('v(xpair.x0.xb14_db)-v(xpair.x0.xb14_d)') at=4.95n
.meas tran hit15 find par('v(xpair.x0.xb15_d)-v(xpair.x0.xb15_db)') at=4.95n
.meas tran miss0  find par('v(xpair.x1.xb0_d)-v(xpair.x1.xb0_db)') at=4.95n
.meas tran miss1  find par('v(xpair.x1.xb1_d)-v(xpair.x1.xb1_db)') at=4.95n
.meas tran miss2  find par('v(xpair.x1.xb2_db)-v(xpair.x1.xb2_d)') at=4.95n
.meas tran miss3  find par('v(xpair.x1.xb3_db)-v(xpair.x1.xb3_d)') at=4.95n
.meas tran miss4  find par('v(xpair.x1.xb4_db)-v(xpair.x1.xb4_d)') at=4.95n
.meas tran miss5  find par('v(xpair.x1.xb5_db)-v(xpair.x1.xb5_d)') at=4.95n
.meas tran miss6  find par('v(xpair.x1.xb6_d)-v(xpair.x1.xb6_db)') at=4.95n
.meas tran miss7  find par('v(xpair.x1.xb7_d)-v(xpair.x1.xb7_db)') at=4.95n
.meas tran miss8  find par('v(xpair.x1.xb8_d)-v(xpair.x1.xb8_db)') at=4.95n
.meas tran miss9  find par('v(xpair.x1.xb9_db)-v(xpair.x1.xb9_d)') at=4.95n
.meas tran miss10 find par('v(xpair.x1.xb10_d)-v(xpair.x1.xb10_db)') at=4.95n
.meas tran miss11 find par('v(xpair.x1.xb11_db)-v(xpair.x1.xb11_d)') at=4.95n
.meas tran miss12 find par('v(xpair.x1.xb12_db)-v(xpair.x1.xb12_d)') at=4.95n
.meas tran miss13 find par('v(xpair.x1.xb13_d)-v(xpair.x1.xb13_db)') at=4.95n
.meas tran miss14 find par('v(xpair.x1.xb14_db)-v(xpair.x1.xb14_d)') at=4.95n
.meas tran miss15 find par('v(xpair.x1.xb15_db)-v(xpair.x1.xb15_d)') at=4.95n

* search: MATCH 2.2 ns after CLK rises and just before the next rise
.meas tran hit_match_early find par('v(match_hit)/vdd') at=9.7n
.meas tran miss_match_early find par('v(match_miss)/vdd') at=9.7n
.meas tran hit_match_frac find par('v(match_hit)/vdd') at=12.45n
.meas tran miss_match_frac find par('v(match_miss)/vdd') at=12.45n

* margins
.meas tran close_min_frac param='min(min(min(min(close0, close1), min(close2, close3)), min(min(close4, close5), min(close6, close7))), min(min(min(close8, close9), min(close10, close11)), min(min(close12, close13), min(close14, close15))))/vdd'
.meas tran written_min_frac param='min(min(min(min(hit0, hit1), min(hit2, hit3)), min(min(hit4, hit5), min(hit6, hit7))), min(min(min(hit8, hit9), min(hit10, hit11)), min(min(hit12, hit13), min(hit14, hit15))))/vdd'
.meas tran t_flip_last param='max(max(max(max(flip0, flip1), max(flip2, flip3)), max(max(flip4, flip5), max(flip6, flip7))), max(max(max(flip8, flip9), max(flip10, flip11)), max(max(flip12, flip13), max(flip14, flip15))))'
.meas tran write_time_ns param='(t_flip_last - t_wl_rise)*1e9'
.meas tran write_slack_ns param='(t_wl_fall - t_flip_last)*1e9'
.meas tran kept_min_frac param='min(min(min(min(miss0, miss1), min(miss2, miss3)), min(min(miss4, miss5), min(miss6, miss7))), min(min(min(miss8, miss9), min(miss10, miss11)), min(min(miss12, miss13), min(miss14, miss15))))/vdd'

* errors: wrong bits of either word and wrong match outcomes
.meas tran bit_errors param='((1-sgn(hit0)) + (1-sgn(hit1)) + (1-sgn(hit2)) + (1-sgn(hit3))
+ + (1-sgn(hit4)) + (1-sgn(hit5)) + (1-sgn(hit6)) + (1-sgn(hit7))
+ + (1-sgn(hit8)) + (1-sgn(hit9)) + (1-sgn(hit10)) + (1-sgn(hit11))
+ + (1-sgn(hit12)) + (1-sgn(hit13)) + (1-sgn(hit14)) + (1-sgn(hit15))
+ + (1-sgn(miss0)) + (1-sgn(miss1)) + (1-sgn(miss2)) + (1-sgn(miss3))
+ + (1-sgn(miss4)) + (1-sgn(miss5)) + (1-sgn(miss6)) + (1-sgn(miss7))
+ + (1-sgn(miss8)) + (1-sgn(miss9)) + (1-sgn(miss10)) + (1-sgn(miss11))
+ + (1-sgn(miss12)) + (1-sgn(miss13)) + (1-sgn(miss14)) + (1-sgn(miss15)))/2'
.meas tran match_errors param='((1-sgn(hit_match_early-0.5)) + (1-sgn(0.5-miss_match_early))
+ + (1-sgn(hit_match_frac-0.5)) + (1-sgn(0.5-miss_match_frac)))/2'
.meas tran errors param='bit_errors + match_errors'

.end
