* ---------------------------------------------------------------------------
* abecam.sp    16-word by 16-bit decoupled match-line CAM macro
* ---------------------------------------------------------------------------

.subckt abecam CLK
+ KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15
+ WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15
+ VDD VSS

* clock and write decode
XPRE CLK PRE LCK WLP VDD VSS pre_driver
XDEC A0 A1 A2 A3 WE WLP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS row_decoder

* column drivers
XSL0 KEY0 SL0 SLB0 VDD VSS sl_driver
XSL1 KEY1 SL1 SLB1 VDD VSS sl_driver
XSL2 KEY2 SL2 SLB2 VDD VSS sl_driver
XSL3 KEY3 SL3 SLB3 VDD VSS sl_driver
XSL4 KEY4 SL4 SLB4 VDD VSS sl_driver
XSL5 KEY5 SL5 SLB5 VDD VSS sl_driver
XSL6 KEY6 SL6 SLB6 VDD VSS sl_driver
XSL7 KEY7 SL7 SLB7 VDD VSS sl_driver
XSL8 KEY8 SL8 SLB8 VDD VSS sl_driver
XSL9 KEY9 SL9 SLB9 VDD VSS sl_driver
XSL10 KEY10 SL10 SLB10 VDD VSS sl_driver
XSL11 KEY11 SL11 SLB11 VDD VSS sl_driver
XSL12 KEY12 SL12 SLB12 VDD VSS sl_driver
XSL13 KEY13 SL13 SLB13 VDD VSS sl_driver
XSL14 KEY14 SL14 SLB14 VDD VSS sl_driver
XSL15 KEY15 SL15 SLB15 VDD VSS sl_driver
XWD0 DIN0 WE BL0 BLB0 VDD VSS write_driver
XWD1 DIN1 WE BL1 BLB1 VDD VSS write_driver
XWD2 DIN2 WE BL2 BLB2 VDD VSS write_driver
XWD3 DIN3 WE BL3 BLB3 VDD VSS write_driver
XWD4 DIN4 WE BL4 BLB4 VDD VSS write_driver
XWD5 DIN5 WE BL5 BLB5 VDD VSS write_driver
XWD6 DIN6 WE BL6 BLB6 VDD VSS write_driver
XWD7 DIN7 WE BL7 BLB7 VDD VSS write_driver
XWD8 DIN8 WE BL8 BLB8 VDD VSS write_driver
XWD9 DIN9 WE BL9 BLB9 VDD VSS write_driver
XWD10 DIN10 WE BL10 BLB10 VDD VSS write_driver
XWD11 DIN11 WE BL11 BLB11 VDD VSS write_driver
XWD12 DIN12 WE BL12 BLB12 VDD VSS write_driver
XWD13 DIN13 WE BL13 BLB13 VDD VSS write_driver
XWD14 DIN14 WE BL14 BLB14 VDD VSS write_driver
XWD15 DIN15 WE BL15 BLB15 VDD VSS write_driver

* array
XARRAY VDD VSS
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ PRE LCK
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15
+ cam_array

.ends abecam
