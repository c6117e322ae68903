abecam model, M2 capacitance block run

* ---------------------------------------------------------------------------
* model_m2.sp    capacitance of M2 by charge removal
* ---------------------------------------------------------------------------

* python/model_bench.py adds the corner and the cells. The word misses in
* segment 1, so N2 stays off and M2 floats once PRE has risen; a known
* charge is then drawn from M2, and the droop of an equal window before it
* is taken off as leakage.

.param vdd=1.2
.param charge=10f
.option method=gear reltol=1e-4

* supply
VDD VDD 0 {vdd}
VSS VSS 0 0

* PRE rises at 2 ns and stays high, LCK with it
VPRE PRE VSS PWL(0 0 2n 0 2.1n {vdd})
VLCK LCK VSS PWL(0 0 2n 0 2.1n {vdd})

* bit lines held by idle write drivers, word line off
VBL  BL  VSS {vdd}
VBLB BLB VSS {vdd}
VWL  WL  VSS 0

* entry A5C3, key A5C2 missing in bit 0
VK0  SL0  VSS 0
VK0B SLB0 VSS {vdd}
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
VK15  SL15  VSS {vdd}
VK15B SLB15 VSS 0

* the pair, both rows holding the word
XW BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL
+ BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB BLB WL WL
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH MATCH1 VDD VSS cam_pair
CM  MATCH  VSS 5f
CM1 MATCH1 VSS 5f

* charge drawn from M2 between 4 and 5 ns
IDRAW xw.x0.m2 VSS PWL(0 0 4n 0 4.01n {charge/1n} 5n {charge/1n} 5.01n 0)

.ic v(xw.x0.xb0.d)={vdd} v(xw.x0.xb0.db)=0 v(xw.x0.xb1.d)={vdd} v(xw.x0.xb1.db)=0 v(xw.x0.xb2.d)=0 v(xw.x0.xb2.db)={vdd} v(xw.x0.xb3.d)=0 v(xw.x0.xb3.db)={vdd}
+ v(xw.x0.xb4.d)=0 v(xw.x0.xb4.db)={vdd} v(xw.x0.xb5.d)=0 v(xw.x0.xb5.db)={vdd} v(xw.x0.xb6.d)={vdd} v(xw.x0.xb6.db)=0 v(xw.x0.xb7.d)={vdd} v(xw.x0.xb7.db)=0
+ v(xw.x0.xb8.d)={vdd} v(xw.x0.xb8.db)=0 v(xw.x0.xb9.d)=0 v(xw.x0.xb9.db)={vdd} v(xw.x0.xb10.d)={vdd} v(xw.x0.xb10.db)=0 v(xw.x0.xb11.d)=0 v(xw.x0.xb11.db)={vdd}
+ v(xw.x0.xb12.d)=0 v(xw.x0.xb12.db)={vdd} v(xw.x0.xb13.d)={vdd} v(xw.x0.xb13.db)=0 v(xw.x0.xb14.d)=0 v(xw.x0.xb14.db)={vdd} v(xw.x0.xb15.d)={vdd} v(xw.x0.xb15.db)=0
.ic v(xw.x1.xb0.d)={vdd} v(xw.x1.xb0.db)=0 v(xw.x1.xb1.d)={vdd} v(xw.x1.xb1.db)=0 v(xw.x1.xb2.d)=0 v(xw.x1.xb2.db)={vdd} v(xw.x1.xb3.d)=0 v(xw.x1.xb3.db)={vdd}
+ v(xw.x1.xb4.d)=0 v(xw.x1.xb4.db)={vdd} v(xw.x1.xb5.d)=0 v(xw.x1.xb5.db)={vdd} v(xw.x1.xb6.d)={vdd} v(xw.x1.xb6.db)=0 v(xw.x1.xb7.d)={vdd} v(xw.x1.xb7.db)=0
+ v(xw.x1.xb8.d)={vdd} v(xw.x1.xb8.db)=0 v(xw.x1.xb9.d)=0 v(xw.x1.xb9.db)={vdd} v(xw.x1.xb10.d)={vdd} v(xw.x1.xb10.db)=0 v(xw.x1.xb11.d)=0 v(xw.x1.xb11.db)={vdd}
+ v(xw.x1.xb12.d)=0 v(xw.x1.xb12.db)={vdd} v(xw.x1.xb13.d)={vdd} v(xw.x1.xb13.db)=0 v(xw.x1.xb14.d)=0 v(xw.x1.xb14.db)={vdd} v(xw.x1.xb15.d)={vdd} v(xw.x1.xb15.db)=0

.tran 5p 5.5n
.save v(xw.x0.m2)

.meas tran m2_a find v(xw.x0.m2) at=2.9n
.meas tran m2_b find v(xw.x0.m2) at=3.95n
.meas tran m2_c find v(xw.x0.m2) at=5.1n
.meas tran m2_leak_mv param='(m2_a - m2_b)*1e3'
.meas tran m2_ff param='charge*1e15/((m2_b - m2_c) - (m2_a - m2_b)*1.15/1.05)'

.end
