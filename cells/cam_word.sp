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
XB4 BL4 BLB4 WL SL4 SLB4 M2 TAIL VDD VSS cam_xor
XB5 BL5 BLB5 WL SL5 SLB5 M2 TAIL VDD VSS cam_xor
XB6 BL6 BLB6 WL SL6 SLB6 M2 TAIL VDD VSS cam_xor
XB7 BL7 BLB7 WL SL7 SLB7 M2 TAIL VDD VSS cam_xor
XB8 BL8 BLB8 WL SL8 SLB8 M2 TAIL VDD VSS cam_xor
XB9 BL9 BLB9 WL SL9 SLB9 M2 TAIL VDD VSS cam_xor
XB10 BL10 BLB10 WL SL10 SLB10 M2 TAIL VDD VSS cam_xor
XB11 BL11 BLB11 WL SL11 SLB11 M2 TAIL VDD VSS cam_xor
XB12 BL12 BLB12 WL SL12 SLB12 M2 TAIL VDD VSS cam_xor
XB13 BL13 BLB13 WL SL13 SLB13 M2 TAIL VDD VSS cam_xor
XB14 BL14 BLB14 WL SL14 SLB14 M2 TAIL VDD VSS cam_xor
XB15 BL15 BLB15 WL SL15 SLB15 M2 TAIL VDD VSS cam_xor

* control and sense
XCTRL PRE ML M1 FOOT M2 TAIL VDD VSS ml_ctrl
XSENSE ML LCK MATCH VDD VSS ml_sense

* estimated wire loads
* The word is taken as 16 cells of 2.6 um by 4.8 um with the control at the
* segment-1 end, at about 0.17 fF/um for a routed signal.
CWWL     WL     VSS 7.0f      $ across 16 cells, 42 um
CWM2     M2     VSS 8.0f      $ across the whole word to the control, 46 um
CWTAIL   TAIL   VSS 7.0f      $ beside M2 over segment 2, 40 um
CWM1     M1     VSS 2.0f      $ over segment 1 and back
CWC2     C2     VSS 0.3f      $ chain nodes, local
CWC1     C1     VSS 0.3f
CWC0     C0     VSS 0.3f
CWFOOT   FOOT   VSS 0.5f
CWML     ML     VSS 2.0f      $ control to sense
CWPRE    PRE    VSS 0.8f      $ word share of the column lines, 4.8 um
CWLCK    LCK    VSS 0.8f
CWMATCH  MATCH  VSS 0.8f
CWBL0    BL0    VSS 0.8f      $ word share of each column line, 4.8 um
CWBL1    BL1    VSS 0.8f
CWBL2    BL2    VSS 0.8f
CWBL3    BL3    VSS 0.8f
CWBL4    BL4    VSS 0.8f
CWBL5    BL5    VSS 0.8f
CWBL6    BL6    VSS 0.8f
CWBL7    BL7    VSS 0.8f
CWBL8    BL8    VSS 0.8f
CWBL9    BL9    VSS 0.8f
CWBL10   BL10   VSS 0.8f
CWBL11   BL11   VSS 0.8f
CWBL12   BL12   VSS 0.8f
CWBL13   BL13   VSS 0.8f
CWBL14   BL14   VSS 0.8f
CWBL15   BL15   VSS 0.8f
CWBLB0    BLB0    VSS 0.8f    $ word share of each column line, 4.8 um
CWBLB1    BLB1    VSS 0.8f
CWBLB2    BLB2    VSS 0.8f
CWBLB3    BLB3    VSS 0.8f
CWBLB4    BLB4    VSS 0.8f
CWBLB5    BLB5    VSS 0.8f
CWBLB6    BLB6    VSS 0.8f
CWBLB7    BLB7    VSS 0.8f
CWBLB8    BLB8    VSS 0.8f
CWBLB9    BLB9    VSS 0.8f
CWBLB10   BLB10   VSS 0.8f
CWBLB11   BLB11   VSS 0.8f
CWBLB12   BLB12   VSS 0.8f
CWBLB13   BLB13   VSS 0.8f
CWBLB14   BLB14   VSS 0.8f
CWBLB15   BLB15   VSS 0.8f
CWSL0    SL0    VSS 0.8f      $ word share of each column line, 4.8 um
CWSL1    SL1    VSS 0.8f
CWSL2    SL2    VSS 0.8f
CWSL3    SL3    VSS 0.8f
CWSL4    SL4    VSS 0.8f
CWSL5    SL5    VSS 0.8f
CWSL6    SL6    VSS 0.8f
CWSL7    SL7    VSS 0.8f
CWSL8    SL8    VSS 0.8f
CWSL9    SL9    VSS 0.8f
CWSL10   SL10   VSS 0.8f
CWSL11   SL11   VSS 0.8f
CWSL12   SL12   VSS 0.8f
CWSL13   SL13   VSS 0.8f
CWSL14   SL14   VSS 0.8f
CWSL15   SL15   VSS 0.8f
CWSLB0    SLB0    VSS 0.8f    $ word share of each column line, 4.8 um
CWSLB1    SLB1    VSS 0.8f
CWSLB2    SLB2    VSS 0.8f
CWSLB3    SLB3    VSS 0.8f
CWSLB4    SLB4    VSS 0.8f
CWSLB5    SLB5    VSS 0.8f
CWSLB6    SLB6    VSS 0.8f
CWSLB7    SLB7    VSS 0.8f
CWSLB8    SLB8    VSS 0.8f
CWSLB9    SLB9    VSS 0.8f
CWSLB10   SLB10   VSS 0.8f
CWSLB11   SLB11   VSS 0.8f
CWSLB12   SLB12   VSS 0.8f
CWSLB13   SLB13   VSS 0.8f
CWSLB14   SLB14   VSS 0.8f
CWSLB15   SLB15   VSS 0.8f

.ends cam_word
