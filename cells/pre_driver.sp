* ---------------------------------------------------------------------------
* pre_driver.sp    precharge clock buffer, latch clock, word-line pulse
* ---------------------------------------------------------------------------

.subckt pre_driver CLK PRE LCK WLP VDD VSS

* clock input
* One inverter drives both branches, so PRE is two stages from the pin.
XC1P CKB CLK VDD VDD sg13_lv_pmos w=4.00u l=0.13u    $ LCK and PRE inverters, about 30 fF
XC1N CKB CLK VSS VSS sg13_lv_nmos w=4.00u l=0.13u    $ strong fall: CLK rising starts evaluation

* latch clock
XC2P LCK CKB VDD VDD sg13_lv_pmos w=3.00u l=0.13u    $ 16 latch clocks and the pulse gate, about 40 fF
XC2N LCK CKB VSS VSS sg13_lv_nmos w=2.00u l=0.13u

* precharge
* Skewed: PRE rises fast to start evaluation and falls slower than LCK, so
* the latch has closed before P3 lifts a hit ML.
XC4P PRE CKB VDD VDD sg13_lv_pmos w=18.0u l=0.13u    $ P1 to P3, N1, the replica precharge and the wire of 16 words,
XC4N PRE CKB VSS VSS sg13_lv_nmos w=4.00u l=0.13u    $ about 120 fF

* word-line pulse
* WLP = LCK AND NOT(LCK delayed by three long-channel inverters). The width
* tracks the process, so the word line closes before CLK falls at the slow
* corner and stays wide enough to write at the fast one.
XD1P DL1 LCK VDD VDD sg13_lv_pmos w=0.30u l=0.60u
XD1N DL1 LCK VSS VSS sg13_lv_nmos w=0.15u l=0.60u
XD2P DL2 DL1 VDD VDD sg13_lv_pmos w=0.30u l=0.60u
XD2N DL2 DL1 VSS VSS sg13_lv_nmos w=0.15u l=0.60u
XD3P DL3 DL2 VDD VDD sg13_lv_pmos w=0.30u l=0.60u
XD3N DL3 DL2 VSS VSS sg13_lv_nmos w=0.15u l=0.60u
XWAP WLN LCK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XWBP WLN DL3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XWAN WLN LCK WLX VSS sg13_lv_nmos w=0.60u l=0.13u
XWBN WLX DL3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XWOP WLP WLN VDD VDD sg13_lv_pmos w=3.00u l=0.13u    $ the enable gate and 80 um of wire
XWON WLP WLN VSS VSS sg13_lv_nmos w=1.50u l=0.13u

* estimated wires, 0.2 fF/um
* The buffer sits below the control columns, the decoder at the far end of
* the array, so WLP runs the length of the array's lower edge.
CWCKB CKB VSS 2f     $ 10 um to the LCK and PRE inverters
CWPRE PRE VSS 4f     $ 20 um to the PRE column at the array's lower edge
CWLCK LCK VSS 4f     $ 20 um to the LCK column and the pulse delay line
CWWLP WLP VSS 16f    $ 80 um along the array to the row decoder

.ends pre_driver
