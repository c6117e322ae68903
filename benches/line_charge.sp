abecam line charge of one word of the pair

* ---------------------------------------------------------------------------
* line_charge.sp    charge each column and row line draws from its driver
* ---------------------------------------------------------------------------

* Gives the other-word loads of benches/column_rig.sp. Each line is swung
* rail to rail in its own window while the others hold, and the charge is
* shared between the pair's two rows except on WL0. Row X0 stores 0000 and
* row X1 FFFF, so half the compare gates on each search line are on.

.include ../cells/cam_word.sp
.include ../cells/cam_pair.sp

.param vdd=1.2
.option method=gear reltol=1e-4

* supply
VDD VDD 0 {vdd}
VSS VSS 0 0

* the pair
XPAIR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH0 MATCH1 VDD VSS cam_pair
CM0 MATCH0 VSS 5f
CM1 MATCH1 VSS 5f

* swung lines, one window each
VSL0   SL0   VSS PWL(0 0 2n 0 2.2n {vdd} 3.5n {vdd} 3.7n 0)
VSLB0  SLB0  VSS PWL(0 {vdd} 5n {vdd} 5.2n 0 6.5n 0 6.7n {vdd})
VSL4   SL4   VSS PWL(0 0 8n 0 8.2n {vdd} 9.5n {vdd} 9.7n 0)
VSLB4  SLB4  VSS PWL(0 {vdd} 11n {vdd} 11.2n 0 12.5n 0 12.7n {vdd})
VBL0   BL0   VSS PWL(0 {vdd} 14n {vdd} 14.2n 0 15.5n 0 15.7n {vdd})
VBLB0  BLB0  VSS PWL(0 {vdd} 17n {vdd} 17.2n 0 18.5n 0 18.7n {vdd})
VBL4   BL4   VSS PWL(0 {vdd} 20n {vdd} 20.2n 0 21.5n 0 21.7n {vdd})
VBLB4  BLB4  VSS PWL(0 {vdd} 23n {vdd} 23.2n 0 24.5n 0 24.7n {vdd})
VPRE   PRE   VSS PWL(0 0 26n 0 26.2n {vdd} 27.5n {vdd} 27.7n 0)
VLCK   LCK   VSS PWL(0 0 29n 0 29.2n {vdd} 30.5n {vdd} 30.7n 0)
VWL0   WL0   VSS PWL(0 0 32n 0 32.2n {vdd} 33.5n {vdd} 33.7n 0)

* held lines
VSL1   SL1   VSS 0
VSLB1  SLB1  VSS {vdd}
VBL1   BL1   VSS {vdd}
VBLB1  BLB1  VSS {vdd}
VSL2   SL2   VSS 0
VSLB2  SLB2  VSS {vdd}
VBL2   BL2   VSS {vdd}
VBLB2  BLB2  VSS {vdd}
VSL3   SL3   VSS 0
VSLB3  SLB3  VSS {vdd}
VBL3   BL3   VSS {vdd}
VBLB3  BLB3  VSS {vdd}
VSL5   SL5   VSS 0
VSLB5  SLB5  VSS {vdd}
VBL5   BL5   VSS {vdd}
VBLB5  BLB5  VSS {vdd}
VSL6   SL6   VSS 0
VSLB6  SLB6  VSS {vdd}
VBL6   BL6   VSS {vdd}
VBLB6  BLB6  VSS {vdd}
VSL7   SL7   VSS 0
VSLB7  SLB7  VSS {vdd}
VBL7   BL7   VSS {vdd}
VBLB7  BLB7  VSS {vdd}
VSL8   SL8   VSS 0
VSLB8  SLB8  VSS {vdd}
VBL8   BL8   VSS {vdd}
VBLB8  BLB8  VSS {vdd}
VSL9   SL9   VSS 0
VSLB9  SLB9  VSS {vdd}
VBL9   BL9   VSS {vdd}
VBLB9  BLB9  VSS {vdd}
VSL10  SL10  VSS 0
VSLB10 SLB10 VSS {vdd}
VBL10  BL10  VSS {vdd}
VBLB10 BLB10 VSS {vdd}
VSL11  SL11  VSS 0
VSLB11 SLB11 VSS {vdd}
VBL11  BL11  VSS {vdd}
VBLB11 BLB11 VSS {vdd}
VSL12  SL12  VSS 0
VSLB12 SLB12 VSS {vdd}
VBL12  BL12  VSS {vdd}
VBLB12 BLB12 VSS {vdd}
VSL13  SL13  VSS 0
VSLB13 SLB13 VSS {vdd}
VBL13  BL13  VSS {vdd}
VBLB13 BLB13 VSS {vdd}
VSL14  SL14  VSS 0
VSLB14 SLB14 VSS {vdd}
VBL14  BL14  VSS {vdd}
VBLB14 BLB14 VSS {vdd}
VSL15  SL15  VSS 0
VSLB15 SLB15 VSS {vdd}
VBL15  BL15  VSS {vdd}
VBLB15 BLB15 VSS {vdd}
VWL1   WL1   VSS 0

* stored words
.ic v(xpair.x0.xb0_d)=0 v(xpair.x0.xb0_db)={vdd} v(xpair.x0.xb1_d)=0 v(xpair.x0.xb1_db)={vdd} v(xpair.x0.xb2_d)=0 v(xpair.x0.xb2_db)={vdd} v(xpair.x0.xb3_d)=0 v(xpair.x0.xb3_db)={vdd}
+ v(xpair.x0.xb4_d)=0 v(xpair.x0.xb4_db)={vdd} v(xpair.x0.xb5_d)=0 v(xpair.x0.xb5_db)={vdd} v(xpair.x0.xb6_d)=0 v(xpair.x0.xb6_db)={vdd} v(xpair.x0.xb7_d)=0 v(xpair.x0.xb7_db)={vdd}
+ v(xpair.x0.xb8_d)=0 v(xpair.x0.xb8_db)={vdd} v(xpair.x0.xb9_d)=0 v(xpair.x0.xb9_db)={vdd} v(xpair.x0.xb10_d)=0 v(xpair.x0.xb10_db)={vdd} v(xpair.x0.xb11_d)=0 v(xpair.x0.xb11_db)={vdd}
+ v(xpair.x0.xb12_d)=0 v(xpair.x0.xb12_db)={vdd} v(xpair.x0.xb13_d)=0 v(xpair.x0.xb13_db)={vdd} v(xpair.x0.xb14_d)=0 v(xpair.x0.xb14_db)={vdd} v(xpair.x0.xb15_d)=0 v(xpair.x0.xb15_db)={vdd}
+ v(xpair.x1.xb0_d)={vdd} v(xpair.x1.xb0_db)=0 v(xpair.x1.xb1_d)={vdd} v(xpair.x1.xb1_db)=0 v(xpair.x1.xb2_d)={vdd} v(xpair.x1.xb2_db)=0 v(xpair.x1.xb3_d)={vdd} v(xpair.x1.xb3_db)=0
+ v(xpair.x1.xb4_d)={vdd} v(xpair.x1.xb4_db)=0 v(xpair.x1.xb5_d)={vdd} v(xpair.x1.xb5_db)=0 v(xpair.x1.xb6_d)={vdd} v(xpair.x1.xb6_db)=0 v(xpair.x1.xb7_d)={vdd} v(xpair.x1.xb7_db)=0
+ v(xpair.x1.xb8_d)={vdd} v(xpair.x1.xb8_db)=0 v(xpair.x1.xb9_d)={vdd} v(xpair.x1.xb9_db)=0 v(xpair.x1.xb10_d)={vdd} v(xpair.x1.xb10_db)=0 v(xpair.x1.xb11_d)={vdd} v(xpair.x1.xb11_db)=0
+ v(xpair.x1.xb12_d)={vdd} v(xpair.x1.xb12_db)=0 v(xpair.x1.xb13_d)={vdd} v(xpair.x1.xb13_db)=0 v(xpair.x1.xb14_d)={vdd} v(xpair.x1.xb14_db)=0 v(xpair.x1.xb15_d)={vdd} v(xpair.x1.xb15_db)=0

.tran 10p 36n

.meas tran q_sl0 integ i(vsl0) from=1.9n to=3.4n
.meas tran c_sl0_ff param='abs(q_sl0)/vdd*1e15/2'
.meas tran q_slb0 integ i(vslb0) from=4.9n to=6.4n
.meas tran c_slb0_ff param='abs(q_slb0)/vdd*1e15/2'
.meas tran q_sl4 integ i(vsl4) from=7.9n to=9.4n
.meas tran c_sl4_ff param='abs(q_sl4)/vdd*1e15/2'
.meas tran q_slb4 integ i(vslb4) from=10.9n to=12.4n
.meas tran c_slb4_ff param='abs(q_slb4)/vdd*1e15/2'
.meas tran q_bl0 integ i(vbl0) from=13.9n to=15.4n
.meas tran c_bl0_ff param='abs(q_bl0)/vdd*1e15/2'
.meas tran q_blb0 integ i(vblb0) from=16.9n to=18.4n
.meas tran c_blb0_ff param='abs(q_blb0)/vdd*1e15/2'
.meas tran q_bl4 integ i(vbl4) from=19.9n to=21.4n
.meas tran c_bl4_ff param='abs(q_bl4)/vdd*1e15/2'
.meas tran q_blb4 integ i(vblb4) from=22.9n to=24.4n
.meas tran c_blb4_ff param='abs(q_blb4)/vdd*1e15/2'
.meas tran q_pre integ i(vpre) from=25.9n to=27.4n
.meas tran c_pre_ff param='abs(q_pre)/vdd*1e15/2'
.meas tran q_lck integ i(vlck) from=28.9n to=30.4n
.meas tran c_lck_ff param='abs(q_lck)/vdd*1e15/2'
.meas tran q_wl0 integ i(vwl0) from=31.9n to=33.4n
.meas tran c_wl0_ff param='abs(q_wl0)/vdd*1e15'

.end
