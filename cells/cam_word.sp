* ---------------------------------------------------------------------------
* cam_word.sp    one 16-bit decoupled match-line word
* ---------------------------------------------------------------------------

.subckt cam_word BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12
+ BLB13 BLB14 BLB15 WL SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11
+ SL12 SL13 SL14 SL15 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9
+ SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 PRE LCK MATCH VDD VSS

* segment 1, NAND chain: M1 - bit 3 - bit 2 - bit 1 - bit 0 - FOOT
XB3 BL3 BLB3 WL SL3 SLB3 M1 C2 VDD VSS cam_xnor
XB2 BL2 BLB2 WL SL2 SLB2 C2 C1 VDD VSS cam_xnor
XB1 BL1 BLB1 WL SL1 SLB1 C1 C0 VDD VSS cam_xnor
XB0 BL0 BLB0 WL SL0 SLB0 C0 FOOT VDD VSS cam_xnor

* segment 2, NOR block on M2; bit 15 is the far end
XB4 BL4 BLB4 WL SL4 SLB4 M2 TAIL RM RMX VDD VSS cam_xor
XB5 BL5 BLB5 WL SL5 SLB5 M2 TAIL RM RMX VDD VSS cam_xor
XB6 BL6 BLB6 WL SL6 SLB6 M2 TAIL RM RMX VDD VSS cam_xor
XB7 BL7 BLB7 WL SL7 SLB7 M2 TAIL RM RMX VDD VSS cam_xor
XB8 BL8 BLB8 WL SL8 SLB8 M2 TAIL RM RMX VDD VSS cam_xor
XB9 BL9 BLB9 WL SL9 SLB9 M2 TAIL RM RMX VDD VSS cam_xor
XB10 BL10 BLB10 WL SL10 SLB10 M2 TAIL RM RMX VDD VSS cam_xor
XB11 BL11 BLB11 WL SL11 SLB11 M2 TAIL RM RMX VDD VSS cam_xor
XB12 BL12 BLB12 WL SL12 SLB12 M2 TAIL RM RMX VDD VSS cam_xor
XB13 BL13 BLB13 WL SL13 SLB13 M2 TAIL RM RMX VDD VSS cam_xor
XB14 BL14 BLB14 WL SL14 SLB14 M2 TAIL RM RMX VDD VSS cam_xor
XB15 BL15 BLB15 WL SL15 SLB15 M2 TAIL RM RMX VDD VSS cam_xor

* control and sense
XCTRL PRE ML M1 FOOT M2 TAIL RM RMX VDD VSS ml_ctrl
XSENSE ML LCK MATCH VDD VSS ml_sense

.ends cam_word
