* ---------------------------------------------------------------------------
* row_decoder.sp    static 4-to-16 write word-line decoder
* ---------------------------------------------------------------------------

.subckt row_decoder A0 A1 A2 A3 WE WLP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS

* write enable during the word-line pulse
* EN gates the word-line gates themselves, so the pulse end reaches WL in
* three stages and the predecode lines settle from the address setup.
XENP1 ENB WE  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XENP2 ENB WLP VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XENN1 ENB WE  ENX VSS sg13_lv_nmos w=1.20u l=0.13u
XENN2 ENX WLP VSS VSS sg13_lv_nmos w=1.20u l=0.13u
XENOP EN  ENB VDD VDD sg13_lv_pmos w=4.00u l=0.13u    $ 16 word-line gates and 110 um of line
XENON EN  ENB VSS VSS sg13_lv_nmos w=2.00u l=0.13u

* address inverters
XA0P A0B A0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u    $ four predecode gates
XA0N A0B A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XA1P A1B A1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XA1N A1B A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XA2P A2B A2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XA2N A2B A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XA3P A3B A3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XA3N A3B A3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* predecode of A1 A0
XL0P1 LB0 A0B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XL0P2 LB0 A1B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XL0N1 LB0 A0B L0X VSS sg13_lv_nmos w=0.60u l=0.13u
XL0N2 L0X A1B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XL0OP PL0 LB0 VDD VDD sg13_lv_pmos w=1.00u l=0.13u    $ four word-line gates and the 110 um line
XL0ON PL0 LB0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XL1P1 LB1 A0  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XL1P2 LB1 A1B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XL1N1 LB1 A0  L1X VSS sg13_lv_nmos w=0.60u l=0.13u
XL1N2 L1X A1B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XL1OP PL1 LB1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XL1ON PL1 LB1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XL2P1 LB2 A0B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XL2P2 LB2 A1  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XL2N1 LB2 A0B L2X VSS sg13_lv_nmos w=0.60u l=0.13u
XL2N2 L2X A1  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XL2OP PL2 LB2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XL2ON PL2 LB2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XL3P1 LB3 A0  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XL3P2 LB3 A1  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XL3N1 LB3 A0  L3X VSS sg13_lv_nmos w=0.60u l=0.13u
XL3N2 L3X A1  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XL3OP PL3 LB3 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XL3ON PL3 LB3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u

* predecode of A3 A2
XH0P1 HB0 A2B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XH0P2 HB0 A3B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XH0N1 HB0 A2B H0X VSS sg13_lv_nmos w=0.60u l=0.13u
XH0N2 H0X A3B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XH0OP PH0 HB0 VDD VDD sg13_lv_pmos w=1.00u l=0.13u    $ four word-line gates and the 110 um line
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
* EN sits next to the output, where the late input is fastest.
XW0P1 WB0 PL0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW0P2 WB0 PH0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW0P3 WB0 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW0N1 WB0 EN  W0X VSS sg13_lv_nmos w=0.90u l=0.13u    $ three in series
XW0N2 W0X PL0 W0Y VSS sg13_lv_nmos w=0.90u l=0.13u
XW0N3 W0Y PH0 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XW0OP WL0 WB0 VDD VDD sg13_lv_pmos w=2.00u l=0.13u    $ 32 access gates and the row's word-line strap
XW0ON WL0 WB0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW1P1 WB1 PL1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW1P2 WB1 PH0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW1P3 WB1 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW1N1 WB1 EN  W1X VSS sg13_lv_nmos w=0.90u l=0.13u
XW1N2 W1X PL1 W1Y VSS sg13_lv_nmos w=0.90u l=0.13u
XW1N3 W1Y PH0 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XW1OP WL1 WB1 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW1ON WL1 WB1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW2P1 WB2 PL2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW2P2 WB2 PH0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW2P3 WB2 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW2N1 WB2 EN  W2X VSS sg13_lv_nmos w=0.90u l=0.13u
XW2N2 W2X PL2 W2Y VSS sg13_lv_nmos w=0.90u l=0.13u
XW2N3 W2Y PH0 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XW2OP WL2 WB2 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW2ON WL2 WB2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW3P1 WB3 PL3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW3P2 WB3 PH0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW3P3 WB3 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW3N1 WB3 EN  W3X VSS sg13_lv_nmos w=0.90u l=0.13u
XW3N2 W3X PL3 W3Y VSS sg13_lv_nmos w=0.90u l=0.13u
XW3N3 W3Y PH0 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XW3OP WL3 WB3 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW3ON WL3 WB3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW4P1 WB4 PL0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW4P2 WB4 PH1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW4P3 WB4 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW4N1 WB4 EN  W4X VSS sg13_lv_nmos w=0.90u l=0.13u
XW4N2 W4X PL0 W4Y VSS sg13_lv_nmos w=0.90u l=0.13u
XW4N3 W4Y PH1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XW4OP WL4 WB4 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW4ON WL4 WB4 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW5P1 WB5 PL1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW5P2 WB5 PH1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW5P3 WB5 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW5N1 WB5 EN  W5X VSS sg13_lv_nmos w=0.90u l=0.13u
XW5N2 W5X PL1 W5Y VSS sg13_lv_nmos w=0.90u l=0.13u
XW5N3 W5Y PH1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XW5OP WL5 WB5 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW5ON WL5 WB5 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW6P1 WB6 PL2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW6P2 WB6 PH1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW6P3 WB6 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW6N1 WB6 EN  W6X VSS sg13_lv_nmos w=0.90u l=0.13u
XW6N2 W6X PL2 W6Y VSS sg13_lv_nmos w=0.90u l=0.13u
XW6N3 W6Y PH1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XW6OP WL6 WB6 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW6ON WL6 WB6 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW7P1 WB7 PL3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW7P2 WB7 PH1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW7P3 WB7 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW7N1 WB7 EN  W7X VSS sg13_lv_nmos w=0.90u l=0.13u
XW7N2 W7X PL3 W7Y VSS sg13_lv_nmos w=0.90u l=0.13u
XW7N3 W7Y PH1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XW7OP WL7 WB7 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW7ON WL7 WB7 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW8P1 WB8 PL0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW8P2 WB8 PH2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW8P3 WB8 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW8N1 WB8 EN  W8X VSS sg13_lv_nmos w=0.90u l=0.13u
XW8N2 W8X PL0 W8Y VSS sg13_lv_nmos w=0.90u l=0.13u
XW8N3 W8Y PH2 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XW8OP WL8 WB8 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW8ON WL8 WB8 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW9P1 WB9 PL1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW9P2 WB9 PH2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW9P3 WB9 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW9N1 WB9 EN  W9X VSS sg13_lv_nmos w=0.90u l=0.13u
XW9N2 W9X PL1 W9Y VSS sg13_lv_nmos w=0.90u l=0.13u
XW9N3 W9Y PH2 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XW9OP WL9 WB9 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW9ON WL9 WB9 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW10P1 WB10 PL2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW10P2 WB10 PH2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW10P3 WB10 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW10N1 WB10 EN  W10X VSS sg13_lv_nmos w=0.90u l=0.13u
XW10N2 W10X PL2 W10Y VSS sg13_lv_nmos w=0.90u l=0.13u
XW10N3 W10Y PH2 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XW10OP WL10 WB10 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW10ON WL10 WB10 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW11P1 WB11 PL3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW11P2 WB11 PH2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW11P3 WB11 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW11N1 WB11 EN  W11X VSS sg13_lv_nmos w=0.90u l=0.13u
XW11N2 W11X PL3 W11Y VSS sg13_lv_nmos w=0.90u l=0.13u
XW11N3 W11Y PH2 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XW11OP WL11 WB11 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW11ON WL11 WB11 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW12P1 WB12 PL0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW12P2 WB12 PH3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW12P3 WB12 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW12N1 WB12 EN  W12X VSS sg13_lv_nmos w=0.90u l=0.13u
XW12N2 W12X PL0 W12Y VSS sg13_lv_nmos w=0.90u l=0.13u
XW12N3 W12Y PH3 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XW12OP WL12 WB12 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW12ON WL12 WB12 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW13P1 WB13 PL1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW13P2 WB13 PH3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW13P3 WB13 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW13N1 WB13 EN  W13X VSS sg13_lv_nmos w=0.90u l=0.13u
XW13N2 W13X PL1 W13Y VSS sg13_lv_nmos w=0.90u l=0.13u
XW13N3 W13Y PH3 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XW13OP WL13 WB13 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW13ON WL13 WB13 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW14P1 WB14 PL2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW14P2 WB14 PH3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW14P3 WB14 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW14N1 WB14 EN  W14X VSS sg13_lv_nmos w=0.90u l=0.13u
XW14N2 W14X PL2 W14Y VSS sg13_lv_nmos w=0.90u l=0.13u
XW14N3 W14Y PH3 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XW14OP WL14 WB14 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW14ON WL14 WB14 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XW15P1 WB15 PL3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW15P2 WB15 PH3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW15P3 WB15 EN  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XW15N1 WB15 EN  W15X VSS sg13_lv_nmos w=0.90u l=0.13u
XW15N2 W15X PL3 W15Y VSS sg13_lv_nmos w=0.90u l=0.13u
XW15N3 W15Y PH3 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XW15OP WL15 WB15 VDD VDD sg13_lv_pmos w=2.00u l=0.13u
XW15ON WL15 WB15 VSS VSS sg13_lv_nmos w=1.00u l=0.13u

* estimated wires, 0.2 fF/um
* EN and the predecode lines run the height of the 16 rows, about 110 um,
* beside the word-line gates.
CWEN  EN  VSS 22f    $ 110 um over the 16 rows
CWPL0 PL0 VSS 22f
CWPL1 PL1 VSS 22f
CWPL2 PL2 VSS 22f
CWPL3 PL3 VSS 22f
CWPH0 PH0 VSS 22f
CWPH1 PH1 VSS 22f
CWPH2 PH2 VSS 22f
CWPH3 PH3 VSS 22f
CWWL0 WL0 VSS 1f     $ 5 um to the row's word-line strap
CWWL1 WL1 VSS 1f
CWWL2 WL2 VSS 1f
CWWL3 WL3 VSS 1f
CWWL4 WL4 VSS 1f
CWWL5 WL5 VSS 1f
CWWL6 WL6 VSS 1f
CWWL7 WL7 VSS 1f
CWWL8 WL8 VSS 1f
CWWL9 WL9 VSS 1f
CWWL10 WL10 VSS 1f
CWWL11 WL11 VSS 1f
CWWL12 WL12 VSS 1f
CWWL13 WL13 VSS 1f
CWWL14 WL14 VSS 1f
CWWL15 WL15 VSS 1f

.ends row_decoder
