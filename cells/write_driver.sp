* ---------------------------------------------------------------------------
* write_driver.sp    bit-line driver, both lines high when idle
* ---------------------------------------------------------------------------

.subckt write_driver DIN WE BL BLB VDD VSS

* data inverter
XDP DINB DIN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XDN DINB DIN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* BL = NAND(WE, DINB)
XBLP1 BL  WE   VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XBLP2 BL  DINB VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XBLN1 BL  WE   BLX VSS sg13_lv_nmos w=1.20u l=0.13u  $ two in series must pull a cell's pull-up
XBLN2 BLX DINB VSS VSS sg13_lv_nmos w=1.20u l=0.13u  $ through 16 words of bit line, about 25 fF

* BLB = NAND(WE, DIN)
XBBP1 BLB WE  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XBBP2 BLB DIN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XBBN1 BLB WE  BBX VSS sg13_lv_nmos w=1.20u l=0.13u
XBBN2 BBX DIN VSS VSS sg13_lv_nmos w=1.20u l=0.13u

* estimated wires, 0.2 fF/um
CWBL  BL  VSS 2f     $ 10 um to the column's lower end
CWBLB BLB VSS 2f

.ends write_driver
