* ---------------------------------------------------------------------------
* row_decoder.sp    static 4-to-16 write word-line decoder
* ---------------------------------------------------------------------------

.subckt row_decoder A0 A1 A2 A3 WE WLP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS

* write enable during the word-line pulse
XENP1 ENB WE  VDD VDD sg13_lv_pmos w=0.60u l=0.13u    $ NAND pull-ups as wide as the stack, so the
XENP2 ENB WLP VDD VDD sg13_lv_pmos w=0.60u l=0.13u    $ word line closes as fast as it opens
XENN1 ENB WE  ENX VSS sg13_lv_nmos w=0.60u l=0.13u
XENN2 ENX WLP VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XENOP EN  ENB VDD VDD sg13_lv_pmos w=1.00u l=0.13u    $ four predecode gates
XENON EN  ENB VSS VSS sg13_lv_nmos w=0.50u l=0.13u

* address inverters
XA0P A0B A0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u    $ eight predecode gates
XA0N A0B A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XA1P A1B A1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XA1N A1B A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XA2P A2B A2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XA2N A2B A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XA3P A3B A3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XA3N A3B A3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* predecode of A1 A0 with EN
XL0P1 LB0 A0B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XL0P2 LB0 A1B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XL0P3 LB0 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XL0N1 LB0 A0B L0X VSS sg13_lv_nmos w=0.90u l=0.13u   $ three in series
XL0N2 L0X A1B L0Y VSS sg13_lv_nmos w=0.90u l=0.13u
XL0N3 L0Y EN  VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XL0OP PL0 LB0 VDD VDD sg13_lv_pmos w=1.00u l=0.13u   $ four word-line gates
XL0ON PL0 LB0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XL1P1 LB1 A0  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XL1P2 LB1 A1B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XL1P3 LB1 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XL1N1 LB1 A0  L1X VSS sg13_lv_nmos w=0.90u l=0.13u
XL1N2 L1X A1B L1Y VSS sg13_lv_nmos w=0.90u l=0.13u
XL1N3 L1Y EN  VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XL1OP PL1 LB1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XL1ON PL1 LB1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XL2P1 LB2 A0B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XL2P2 LB2 A1  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XL2P3 LB2 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XL2N1 LB2 A0B L2X VSS sg13_lv_nmos w=0.90u l=0.13u
XL2N2 L2X A1  L2Y VSS sg13_lv_nmos w=0.90u l=0.13u
XL2N3 L2Y EN  VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XL2OP PL2 LB2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XL2ON PL2 LB2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XL3P1 LB3 A0  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XL3P2 LB3 A1  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XL3P3 LB3 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XL3N1 LB3 A0  L3X VSS sg13_lv_nmos w=0.90u l=0.13u
XL3N2 L3X A1  L3Y VSS sg13_lv_nmos w=0.90u l=0.13u
XL3N3 L3Y EN  VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XL3OP PL3 LB3 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XL3ON PL3 LB3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u

* predecode of A3 A2
XH0P1 HB0 A2B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XH0P2 HB0 A3B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XH0N1 HB0 A2B H0X VSS sg13_lv_nmos w=0.60u l=0.13u
XH0N2 H0X A3B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XH0OP PH0 HB0 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XH0ON PH0 HB0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XH1P1 HB1 A2  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XH1P2 HB1 A3B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XH1N1 HB1 A2  H1X VSS sg13_lv_nmos w=0.60u l=0.13u
XH1N2 H1X A3B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XH1OP PH1 HB1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XH1ON PH1 HB1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XH2P1 HB2 A2B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XH2P2 HB2 A3  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XH2N1 HB2 A2B H2X VSS sg13_lv_nmos w=0.60u l=0.13u
XH2N2 H2X A3  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XH2OP PH2 HB2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XH2ON PH2 HB2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XH3P1 HB3 A2  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XH3P2 HB3 A3  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XH3N1 HB3 A2  H3X VSS sg13_lv_nmos w=0.60u l=0.13u
XH3N2 H3X A3  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XH3OP PH3 HB3 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XH3ON PH3 HB3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u

* word-line gates
XW0P1 WB0 PL0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW0P2 WB0 PH0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW0N1 WB0 PL0 W0X VSS sg13_lv_nmos w=0.60u l=0.13u
XW0N2 W0X PH0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XW0OP WL0 WB0 VDD VDD sg13_lv_pmos w=2.00u l=0.13u   $ 32 access gates and 42 um of word line
XW0ON WL0 WB0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW1P1 WB1 PL1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW1P2 WB1 PH0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW1N1 WB1 PL1 W1X VSS sg13_lv_nmos w=0.60u l=0.13u
XW1N2 W1X PH0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XW1OP WL1 WB1 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW1ON WL1 WB1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW2P1 WB2 PL2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW2P2 WB2 PH0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW2N1 WB2 PL2 W2X VSS sg13_lv_nmos w=0.60u l=0.13u
XW2N2 W2X PH0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XW2OP WL2 WB2 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW2ON WL2 WB2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW3P1 WB3 PL3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW3P2 WB3 PH0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW3N1 WB3 PL3 W3X VSS sg13_lv_nmos w=0.60u l=0.13u
XW3N2 W3X PH0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XW3OP WL3 WB3 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW3ON WL3 WB3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW4P1 WB4 PL0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW4P2 WB4 PH1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW4N1 WB4 PL0 W4X VSS sg13_lv_nmos w=0.60u l=0.13u
XW4N2 W4X PH1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XW4OP WL4 WB4 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW4ON WL4 WB4 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW5P1 WB5 PL1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW5P2 WB5 PH1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW5N1 WB5 PL1 W5X VSS sg13_lv_nmos w=0.60u l=0.13u
XW5N2 W5X PH1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XW5OP WL5 WB5 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW5ON WL5 WB5 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW6P1 WB6 PL2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW6P2 WB6 PH1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW6N1 WB6 PL2 W6X VSS sg13_lv_nmos w=0.60u l=0.13u
XW6N2 W6X PH1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XW6OP WL6 WB6 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW6ON WL6 WB6 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW7P1 WB7 PL3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW7P2 WB7 PH1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW7N1 WB7 PL3 W7X VSS sg13_lv_nmos w=0.60u l=0.13u
XW7N2 W7X PH1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XW7OP WL7 WB7 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW7ON WL7 WB7 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW8P1 WB8 PL0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW8P2 WB8 PH2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW8N1 WB8 PL0 W8X VSS sg13_lv_nmos w=0.60u l=0.13u
XW8N2 W8X PH2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XW8OP WL8 WB8 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW8ON WL8 WB8 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW9P1 WB9 PL1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW9P2 WB9 PH2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW9N1 WB9 PL1 W9X VSS sg13_lv_nmos w=0.60u l=0.13u
XW9N2 W9X PH2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XW9OP WL9 WB9 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW9ON WL9 WB9 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW10P1 WB10 PL2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW10P2 WB10 PH2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW10N1 WB10 PL2 W10X VSS sg13_lv_nmos w=0.60u l=0.13u
XW10N2 W10X PH2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XW10OP WL10 WB10 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW10ON WL10 WB10 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW11P1 WB11 PL3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW11P2 WB11 PH2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW11N1 WB11 PL3 W11X VSS sg13_lv_nmos w=0.60u l=0.13u
XW11N2 W11X PH2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XW11OP WL11 WB11 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW11ON WL11 WB11 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW12P1 WB12 PL0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW12P2 WB12 PH3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW12N1 WB12 PL0 W12X VSS sg13_lv_nmos w=0.60u l=0.13u
XW12N2 W12X PH3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XW12OP WL12 WB12 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW12ON WL12 WB12 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW13P1 WB13 PL1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW13P2 WB13 PH3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW13N1 WB13 PL1 W13X VSS sg13_lv_nmos w=0.60u l=0.13u
XW13N2 W13X PH3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XW13OP WL13 WB13 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW13ON WL13 WB13 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW14P1 WB14 PL2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW14P2 WB14 PH3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW14N1 WB14 PL2 W14X VSS sg13_lv_nmos w=0.60u l=0.13u
XW14N2 W14X PH3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XW14OP WL14 WB14 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW14ON WL14 WB14 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW15P1 WB15 PL3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW15P2 WB15 PH3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW15N1 WB15 PL3 W15X VSS sg13_lv_nmos w=0.60u l=0.13u
XW15N2 W15X PH3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XW15OP WL15 WB15 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW15ON WL15 WB15 VSS VSS sg13_lv_nmos w=1.00u l=0.13u

.ends row_decoder
