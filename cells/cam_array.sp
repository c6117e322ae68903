* ---------------------------------------------------------------------------
* cam_array.sp    sixteen word rows as eight pairs
* ---------------------------------------------------------------------------

* Supplies come first: ngspice binds a port at position 100 or later wrongly
* when its name is also a parameter (VDD against {vdd}).
.subckt cam_array VDD VSS
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15

XP0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH0 MATCH1 VDD VSS cam_pair
XP1 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL2 WL3
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH2 MATCH3 VDD VSS cam_pair
XP2 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL4 WL5
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH4 MATCH5 VDD VSS cam_pair
XP3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL6 WL7
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH6 MATCH7 VDD VSS cam_pair
XP4 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL8 WL9
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH8 MATCH9 VDD VSS cam_pair
XP5 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL10 WL11
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH10 MATCH11 VDD VSS cam_pair
XP6 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL12 WL13
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH12 MATCH13 VDD VSS cam_pair
XP7 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL14 WL15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK MATCH14 MATCH15 VDD VSS cam_pair

.ends cam_array
