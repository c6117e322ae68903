* ---------------------------------------------------------------------------
* pre_driver.sp    precharge clock buffer, latch clock, word-line pulse
* ---------------------------------------------------------------------------

.subckt pre_driver CLK PRE LCK WLP VDD VSS

* clock taper: CLK, CKB, LCK, PRB, PRE
XC1P CKB CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XC1N CKB CLK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XC2P LCK CKB VDD VDD sg13_lv_pmos w=3.00u l=0.13u    $ 16 latch clocks and the next stage, about 40 fF
XC2N LCK CKB VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XC3P PRB LCK VDD VDD sg13_lv_pmos w=3.00u l=0.13u
XC3N PRB LCK VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XC4P PRE PRB VDD VDD sg13_lv_pmos w=10.0u l=0.13u    $ P1 to P3, N1 and the replica precharge of 16 words,
XC4N PRE PRB VSS VSS sg13_lv_nmos w=5.00u l=0.13u    $ about 150 fF

* word-line pulse
* WLP = LCK AND NOT(LCK delayed by three long-channel inverters). The width
* tracks the process, about 1 ns at tt, so the word line closes at least
* 0.3 ns before CLK falls at ss_cold and stays wide enough to write at ff_hot.
XD1P DL1 LCK VDD VDD sg13_lv_pmos w=0.30u l=0.80u
XD1N DL1 LCK VSS VSS sg13_lv_nmos w=0.15u l=0.80u
XD2P DL2 DL1 VDD VDD sg13_lv_pmos w=0.30u l=0.80u
XD2N DL2 DL1 VSS VSS sg13_lv_nmos w=0.15u l=0.80u
XD3P DL3 DL2 VDD VDD sg13_lv_pmos w=0.30u l=0.80u
XD3N DL3 DL2 VSS VSS sg13_lv_nmos w=0.15u l=0.80u
XWAP WLN LCK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XWBP WLN DL3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XWAN WLN LCK WLX VSS sg13_lv_nmos w=0.60u l=0.13u
XWBN WLX DL3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XWOP WLP WLN VDD VDD sg13_lv_pmos w=1.00u l=0.13u    $ 16 decoder gates
XWON WLP WLN VSS VSS sg13_lv_nmos w=0.50u l=0.13u

.ends pre_driver
