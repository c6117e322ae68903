* ---------------------------------------------------------------------------
* column_rig.sp    drivers and other-word loads around one or two words
* ---------------------------------------------------------------------------

* The loads of the 14 words that are not simulated are the charge that one
* word of the extracted pair draws from each line at tt, swung rail to rail,
* with half its compare gates on (the larger of its XNOR and XOR columns), as
* benches/line_charge.sp prints it.

* Supplies come first: ngspice binds a port at position 100 or later wrongly
* when its name is also a parameter (VDD against {vdd}); see doc/failures.
.subckt column_rig VDD VSS CLK
+ KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15
+ WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ PRE LCK WL0 WL1
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15

* clock and decode
XPRE CLK PRE LCK WLP VDD VSS pre_driver
XDEC A0 A1 A2 A3 WE WLP
+ WL0 WL1 WLO2 WLO3 WLO4 WLO5 WLO6 WLO7 WLO8 WLO9 WLO10 WLO11 WLO12 WLO13 WLO14 WLO15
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

* loads of the other 14 words
CLPRE PRE VSS 101f               $ 7.2 fF a word
CLLCK LCK VSS 75f                $ 5.3 fF a word
CLWL2 WLO2 VSS 36f              $ 32 access gates and the wire
CLWL3 WLO3 VSS 36f
CLWL4 WLO4 VSS 36f
CLWL5 WLO5 VSS 36f
CLWL6 WLO6 VSS 36f
CLWL7 WLO7 VSS 36f
CLWL8 WLO8 VSS 36f
CLWL9 WLO9 VSS 36f
CLWL10 WLO10 VSS 36f
CLWL11 WLO11 VSS 36f
CLWL12 WLO12 VSS 36f
CLWL13 WLO13 VSS 36f
CLWL14 WLO14 VSS 36f
CLWL15 WLO15 VSS 36f
CLSL0 SL0 VSS 54f                $ 3.8 fF a word
CLSL1 SL1 VSS 54f
CLSL2 SL2 VSS 54f
CLSL3 SL3 VSS 54f
CLSL4 SL4 VSS 54f
CLSL5 SL5 VSS 54f
CLSL6 SL6 VSS 54f
CLSL7 SL7 VSS 54f
CLSL8 SL8 VSS 54f
CLSL9 SL9 VSS 54f
CLSL10 SL10 VSS 54f
CLSL11 SL11 VSS 54f
CLSL12 SL12 VSS 54f
CLSL13 SL13 VSS 54f
CLSL14 SL14 VSS 54f
CLSL15 SL15 VSS 54f
CLSB0 SLB0 VSS 54f
CLSB1 SLB1 VSS 54f
CLSB2 SLB2 VSS 54f
CLSB3 SLB3 VSS 54f
CLSB4 SLB4 VSS 54f
CLSB5 SLB5 VSS 54f
CLSB6 SLB6 VSS 54f
CLSB7 SLB7 VSS 54f
CLSB8 SLB8 VSS 54f
CLSB9 SLB9 VSS 54f
CLSB10 SLB10 VSS 54f
CLSB11 SLB11 VSS 54f
CLSB12 SLB12 VSS 54f
CLSB13 SLB13 VSS 54f
CLSB14 SLB14 VSS 54f
CLSB15 SLB15 VSS 54f
CLBL0 BL0 VSS 30f                $ 2.1 fF a word
CLBL1 BL1 VSS 30f
CLBL2 BL2 VSS 30f
CLBL3 BL3 VSS 30f
CLBL4 BL4 VSS 30f
CLBL5 BL5 VSS 30f
CLBL6 BL6 VSS 30f
CLBL7 BL7 VSS 30f
CLBL8 BL8 VSS 30f
CLBL9 BL9 VSS 30f
CLBL10 BL10 VSS 30f
CLBL11 BL11 VSS 30f
CLBL12 BL12 VSS 30f
CLBL13 BL13 VSS 30f
CLBL14 BL14 VSS 30f
CLBL15 BL15 VSS 30f
CLBB0 BLB0 VSS 32f
CLBB1 BLB1 VSS 32f
CLBB2 BLB2 VSS 32f
CLBB3 BLB3 VSS 32f
CLBB4 BLB4 VSS 32f
CLBB5 BLB5 VSS 32f
CLBB6 BLB6 VSS 32f
CLBB7 BLB7 VSS 32f
CLBB8 BLB8 VSS 32f
CLBB9 BLB9 VSS 32f
CLBB10 BLB10 VSS 32f
CLBB11 BLB11 VSS 32f
CLBB12 BLB12 VSS 32f
CLBB13 BLB13 VSS 32f
CLBB14 BLB14 VSS 32f
CLBB15 BLB15 VSS 32f

.ends column_rig

* ---------------------------------------------------------------------------
* pin: 50 ohm source with 50 ps edges, up to three levels

.subckt pin OUT VSS v0=0 v1=0 v2=0 t1=1n t2=2n
VS SRC VSS PWL(0 {v0} {t1} {v0} {t1+50p} {v1} {t2} {v1} {t2+50p} {v2})
RS SRC OUT 50
.ends pin

* clock pin: 5 ns cycle, rising at 2.5 ns, 50 ps edges, through 50 ohm
.subckt clock OUT VSS
VS SRC VSS PULSE(0 {vdd} 2.5n 50p 50p 2.45n 5n)
RS SRC OUT 50
.ends clock
