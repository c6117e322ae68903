abecam back-to-back writes with inputs switching at CLK falling
* ---------------------------------------------------------------------------
* write_hold.sp    zero-hold writes of two words, then a search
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

* Every input switches as CLK starts to fall, with no hold time, as the
* self-test sequencer drives them.

* writes: A5C3 into address 0, then 5A3C into address 1
XWE WE VSS pin v0={vdd} v1=0 v2=0 t1=10n t2=20n
XA0 A0 VSS pin v0=0 v1={vdd} v2={vdd} t1=5n t2=20n
XA1 A1 VSS pin
XA2 A2 VSS pin
XA3 A3 VSS pin
XD0   DIN0   VSS pin v0={vdd} v1=0 v2=0 t1=5n t2=20n
XD1   DIN1   VSS pin v0={vdd} v1=0 v2=0 t1=5n t2=20n
XD2   DIN2   VSS pin v0=0 v1={vdd} v2={vdd} t1=5n t2=20n
XD3   DIN3   VSS pin v0=0 v1={vdd} v2={vdd} t1=5n t2=20n
XD4   DIN4   VSS pin v0=0 v1={vdd} v2={vdd} t1=5n t2=20n
XD5   DIN5   VSS pin v0=0 v1={vdd} v2={vdd} t1=5n t2=20n
XD6   DIN6   VSS pin v0={vdd} v1=0 v2=0 t1=5n t2=20n
XD7   DIN7   VSS pin v0={vdd} v1=0 v2=0 t1=5n t2=20n
XD8   DIN8   VSS pin v0={vdd} v1=0 v2=0 t1=5n t2=20n
XD9   DIN9   VSS pin v0=0 v1={vdd} v2={vdd} t1=5n t2=20n
XD10  DIN10  VSS pin v0={vdd} v1=0 v2=0 t1=5n t2=20n
XD11  DIN11  VSS pin v0=0 v1={vdd} v2={vdd} t1=5n t2=20n
XD12  DIN12  VSS pin v0=0 v1={vdd} v2={vdd} t1=5n t2=20n
XD13  DIN13  VSS pin v0={vdd} v1=0 v2=0 t1=5n t2=20n
XD14  DIN14  VSS pin v0=0 v1={vdd} v2={vdd} t1=5n t2=20n
XD15  DIN15  VSS pin v0={vdd} v1=0 v2=0 t1=5n t2=20n

* search of A5C3 in the third cycle; its key switches to 5A3C as CLK falls,
* which pulls word A's M2 down while its MATCH must hold
XK0   KEY0   VSS pin v0=0 v1={vdd} v2=0 t1=10n t2=15n
XK1   KEY1   VSS pin v0=0 v1={vdd} v2=0 t1=10n t2=15n
XK2   KEY2   VSS pin v0={vdd} v1=0 v2={vdd} t1=10n t2=15n
XK3   KEY3   VSS pin v0={vdd} v1=0 v2={vdd} t1=10n t2=15n
XK4   KEY4   VSS pin v0={vdd} v1=0 v2={vdd} t1=10n t2=15n
XK5   KEY5   VSS pin v0={vdd} v1=0 v2={vdd} t1=10n t2=15n
XK6   KEY6   VSS pin v0=0 v1={vdd} v2=0 t1=10n t2=15n
XK7   KEY7   VSS pin v0=0 v1={vdd} v2=0 t1=10n t2=15n
XK8   KEY8   VSS pin v0=0 v1={vdd} v2=0 t1=10n t2=15n
XK9   KEY9   VSS pin v0={vdd} v1=0 v2={vdd} t1=10n t2=15n
XK10  KEY10  VSS pin v0=0 v1={vdd} v2=0 t1=10n t2=15n
XK11  KEY11  VSS pin v0={vdd} v1=0 v2={vdd} t1=10n t2=15n
XK12  KEY12  VSS pin v0={vdd} v1=0 v2={vdd} t1=10n t2=15n
XK13  KEY13  VSS pin v0=0 v1={vdd} v2=0 t1=10n t2=15n
XK14  KEY14  VSS pin v0={vdd} v1=0 v2={vdd} t1=10n t2=15n
XK15  KEY15  VSS pin v0=0 v1={vdd} v2=0 t1=10n t2=15n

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

* pair: word A at address 0 in X0 holds 5A3C, word B at address 1 in X1 holds A5C3
XPAIR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH_A MATCH_B VDD VSS cam_pair
CMA MATCH_A VSS 5f              $ output routing and a flip-flop input
CMB MATCH_B VSS 5f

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
+ v(xpair.x1.xb12_d)=0 v(xpair.x1.xb12_db)={vdd} v(xpair.x1.xb13_d)={vdd} v(xpair.x1.xb13_db)=0 v(xpair.x1.xb14_d)=0 v(xpair.x1.xb14_db)={vdd} v(xpair.x1.xb15_d)={vdd} v(xpair.x1.xb15_db)=0

* match latches as the previous search left them
* A free latch powers up either way, and its first opening kicks HIT and ML.
.ic v(xpair.x0.xsense_q)=0 v(xpair.x0.xsense_qb)={vdd} v(xpair.x1.xsense_q)=0 v(xpair.x1.xsense_qb)={vdd}

* Steps of up to 20 ps keep the run short; edge times move by less than 10 ps.
.tran 20p 17.5n
.save v(clk) v(lck) v(wl0) v(wl1) v(match_a) v(match_b)

* word-line pulses against CLK falling at the pin
.meas tran t_clk_fall1 when v(clk)='0.5*vdd' fall=1 from=4.9n to=5.2n
.meas tran t_clk_fall2 when v(clk)='0.5*vdd' fall=1 from=9.9n to=10.2n
.meas tran t_wl0_rise when v(wl0)='0.5*vdd' rise=1 from=2.5n to=5.5n
.meas tran t_wl0_fall when v(wl0)='0.5*vdd' fall=1 from=2.5n to=7.5n
.meas tran t_wl1_rise when v(wl1)='0.5*vdd' rise=1 from=7.5n to=10.5n
.meas tran t_wl1_fall when v(wl1)='0.5*vdd' fall=1 from=7.5n to=12.5n
.meas tran wl0_width_ns param='(t_wl0_fall - t_wl0_rise)*1e9'
.meas tran wl1_width_ns param='(t_wl1_fall - t_wl1_rise)*1e9'
.meas tran wl0_end_to_clk_ns param='(t_clk_fall1 - t_wl0_fall)*1e9'
.meas tran wl1_end_to_clk_ns param='(t_clk_fall2 - t_wl1_fall)*1e9'
.meas tran wl_end_to_clk_ns param='min(wl0_end_to_clk_ns, wl1_end_to_clk_ns)'
.meas tran wl_width_ns param='min(wl0_width_ns, wl1_width_ns)'
.meas tran wl0_at_clk_fall_frac find par('v(wl0)/vdd') when v(clk)='0.5*vdd' fall=1 from=4.9n to=5.2n
.meas tran wl1_at_clk_fall_frac find par('v(wl1)/vdd') when v(clk)='0.5*vdd' fall=1 from=9.9n to=10.2n
.meas tran wl1_early_max_frac max par('v(wl1)/vdd') from=4.9n to=7.4n

* word A while the inputs switch to word B, correct side positive
.meas tran dip0  min par('v(xpair.x0.xb0_d)-v(xpair.x0.xb0_db)') from=4.9n to=7.4n
.meas tran dip1  min par('v(xpair.x0.xb1_d)-v(xpair.x0.xb1_db)') from=4.9n to=7.4n
.meas tran dip2  min par('v(xpair.x0.xb2_db)-v(xpair.x0.xb2_d)') from=4.9n to=7.4n
.meas tran dip3  min par('v(xpair.x0.xb3_db)-v(xpair.x0.xb3_d)') from=4.9n to=7.4n
.meas tran dip4  min par('v(xpair.x0.xb4_db)-v(xpair.x0.xb4_d)') from=4.9n to=7.4n
.meas tran dip5  min par('v(xpair.x0.xb5_db)-v(xpair.x0.xb5_d)') from=4.9n to=7.4n
.meas tran dip6  min par('v(xpair.x0.xb6_d)-v(xpair.x0.xb6_db)') from=4.9n to=7.4n
.meas tran dip7  min par('v(xpair.x0.xb7_d)-v(xpair.x0.xb7_db)') from=4.9n to=7.4n
.meas tran dip8  min par('v(xpair.x0.xb8_d)-v(xpair.x0.xb8_db)') from=4.9n to=7.4n
.meas tran dip9  min par('v(xpair.x0.xb9_db)-v(xpair.x0.xb9_d)') from=4.9n to=7.4n
.meas tran dip10 min par('v(xpair.x0.xb10_d)-v(xpair.x0.xb10_db)') from=4.9n to=7.4n
.meas tran dip11 min par('v(xpair.x0.xb11_db)-v(xpair.x0.xb11_d)') from=4.9n to=7.4n
.meas tran dip12 min par('v(xpair.x0.xb12_db)-v(xpair.x0.xb12_d)') from=4.9n to=7.4n
.meas tran dip13 min par('v(xpair.x0.xb13_d)-v(xpair.x0.xb13_db)') from=4.9n to=7.4n
.meas tran dip14 min par('v(xpair.x0.xb14_db)-v(xpair.x0.xb14_d)') from=4.9n to=7.4n
.meas tran dip15 min par('v(xpair.x0.xb15_d)-v(xpair.x0.xb15_db)') from=4.9n to=7.4n

* both words before the search
.meas tran a0  find par('v(xpair.x0.xb0_d)-v(xpair.x0.xb0_db)') at=12.4n
.meas tran a1  find par('v(xpair.x0.xb1_d)-v(xpair.x0.xb1_db)') at=12.4n
.meas tran a2  find par('v(xpair.x0.xb2_db)-v(xpair.x0.xb2_d)') at=12.4n
.meas tran a3  find par('v(xpair.x0.xb3_db)-v(xpair.x0.xb3_d)') at=12.4n
.meas tran a4  find par('v(xpair.x0.xb4_db)-v(xpair.x0.xb4_d)') at=12.4n
.meas tran a5  find par('v(xpair.x0.xb5_db)-v(xpair.x0.xb5_d)') at=12.4n
.meas tran a6  find par('v(xpair.x0.xb6_d)-v(xpair.x0.xb6_db)') at=12.4n
.meas tran a7  find par('v(xpair.x0.xb7_d)-v(xpair.x0.xb7_db)') at=12.4n
.meas tran a8  find par('v(xpair.x0.xb8_d)-v(xpair.x0.xb8_db)') at=12.4n
.meas tran a9  find par('v(xpair.x0.xb9_db)-v(xpair.x0.xb9_d)') at=12.4n
.meas tran a10 find par('v(xpair.x0.xb10_d)-v(xpair.x0.xb10_db)') at=12.4n
.meas tran a11 find par('v(xpair.x0.xb11_db)-v(xpair.x0.xb11_d)') at=12.4n
.meas tran a12 find par('v(xpair.x0.xb12_db)-v(xpair.x0.xb12_d)') at=12.4n
.meas tran a13 find par('v(xpair.x0.xb13_d)-v(xpair.x0.xb13_db)') at=12.4n
.meas tran a14 find par('v(xpair.x0.xb14_db)-v(xpair.x0.xb14_d)') at=12.4n
.meas tran a15 find par('v(xpair.x0.xb15_d)-v(xpair.x0.xb15_db)') at=12.4n
.meas tran b0  find par('v(xpair.x1.xb0_db)-v(xpair.x1.xb0_d)') at=12.4n
.meas tran b1  find par('v(xpair.x1.xb1_db)-v(xpair.x1.xb1_d)') at=12.4n
.meas tran b2  find par('v(xpair.x1.xb2_d)-v(xpair.x1.xb2_db)') at=12.4n
.meas tran b3  find par('v(xpair.x1.xb3_d)-v(xpair.x1.xb3_db)') at=12.4n
.meas tran b4  find par('v(xpair.x1.xb4_d)-v(xpair.x1.xb4_db)') at=12.4n
.meas tran b5  find par('v(xpair.x1.xb5_d)-v(xpair.x1.xb5_db)') at=12.4n
.meas tran b6  find par('v(xpair.x1.xb6_db)-v(xpair.x1.xb6_d)') at=12.4n
.meas tran b7  find par('v(xpair.x1.xb7_db)-v(xpair.x1.xb7_d)') at=12.4n
.meas tran b8  find par('v(xpair.x1.xb8_db)-v(xpair.x1.xb8_d)') at=12.4n
.meas tran b9  find par('v(xpair.x1.xb9_d)-v(xpair.x1.xb9_db)') at=12.4n
.meas tran b10 find par('v(xpair.x1.xb10_db)-v(xpair.x1.xb10_d)') at=12.4n
.meas tran b11 find par('v(xpair.x1.xb11_d)-v(xpair.x1.xb11_db)') at=12.4n
.meas tran b12 find par('v(xpair.x1.xb12_d)-v(xpair.x1.xb12_db)') at=12.4n
.meas tran b13 find par('v(xpair.x1.xb13_db)-v(xpair.x1.xb13_d)') at=12.4n
.meas tran b14 find par('v(xpair.x1.xb14_d)-v(xpair.x1.xb14_db)') at=12.4n
.meas tran b15 find par('v(xpair.x1.xb15_db)-v(xpair.x1.xb15_d)') at=12.4n

* search: MATCH 2.2 ns after CLK rises and just before the next rise
.meas tran match_a_early find par('v(match_a)/vdd') at=14.7n
.meas tran match_b_early find par('v(match_b)/vdd') at=14.7n
.meas tran match_a_frac find par('v(match_a)/vdd') at=17.45n
.meas tran match_b_frac find par('v(match_b)/vdd') at=17.45n

* margins
.meas tran hold_min_frac param='min(min(min(min(dip0, dip1), min(dip2, dip3)), min(min(dip4, dip5), min(dip6, dip7))), min(min(min(dip8, dip9), min(dip10, dip11)), min(min(dip12, dip13), min(dip14, dip15))))/vdd'
.meas tran stored_a_min_frac param='min(min(min(min(a0, a1), min(a2, a3)), min(min(a4, a5), min(a6, a7))), min(min(min(a8, a9), min(a10, a11)), min(min(a12, a13), min(a14, a15))))/vdd'
.meas tran stored_b_min_frac param='min(min(min(min(b0, b1), min(b2, b3)), min(min(b4, b5), min(b6, b7))), min(min(min(b8, b9), min(b10, b11)), min(min(b12, b13), min(b14, b15))))/vdd'
.meas tran stored_min_frac param='min(stored_a_min_frac, stored_b_min_frac)'

* errors: wrong bits of either word and wrong match outcomes
.meas tran bit_errors param='((1-sgn(a0)) + (1-sgn(a1)) + (1-sgn(a2)) + (1-sgn(a3))
+ + (1-sgn(a4)) + (1-sgn(a5)) + (1-sgn(a6)) + (1-sgn(a7))
+ + (1-sgn(a8)) + (1-sgn(a9)) + (1-sgn(a10)) + (1-sgn(a11))
+ + (1-sgn(a12)) + (1-sgn(a13)) + (1-sgn(a14)) + (1-sgn(a15))
+ + (1-sgn(b0)) + (1-sgn(b1)) + (1-sgn(b2)) + (1-sgn(b3))
+ + (1-sgn(b4)) + (1-sgn(b5)) + (1-sgn(b6)) + (1-sgn(b7))
+ + (1-sgn(b8)) + (1-sgn(b9)) + (1-sgn(b10)) + (1-sgn(b11))
+ + (1-sgn(b12)) + (1-sgn(b13)) + (1-sgn(b14)) + (1-sgn(b15)))/2'
.meas tran match_errors param='((1-sgn(match_a_early-0.5)) + (1-sgn(0.5-match_b_early))
+ + (1-sgn(match_a_frac-0.5)) + (1-sgn(0.5-match_b_frac)))/2'
.meas tran errors param='bit_errors + match_errors'

.end
