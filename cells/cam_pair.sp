* ---------------------------------------------------------------------------
* cam_pair.sp    two word rows mirrored about their shared VSS rail
* ---------------------------------------------------------------------------

* X0 is the lower row, drawn mirrored, and X1 the upper one. The array stacks
* eight pairs, so word 2k is X0 and word 2k+1 is X1 of pair k.
.subckt cam_pair BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH0 MATCH1 VDD VSS

X0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH0 VDD VSS cam_word
X1 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL1
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH1 VDD VSS cam_word

.ends cam_pair
