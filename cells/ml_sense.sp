* ---------------------------------------------------------------------------
* ml_sense.sp    match-line sense inverter and static match latch
* ---------------------------------------------------------------------------

.subckt ml_sense ML LCK MATCH VDD VSS

* sense
XSP HIT ML  VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XSN HIT ML  VSS VSS sg13_lv_nmos w=0.30u l=0.13u    $ trip a little below VDD/2
XKP ML  HIT VDD VDD sg13_lv_pmos w=0.15u l=0.50u    $ weak keeper against leakage of a held ML; 1/10 of N3+N4

* latch clock
XCP LCKB LCK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XCN LCKB LCK VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* latch, transparent while LCK is high
XIN  HIT LCK  Q   VSS sg13_lv_nmos w=0.20u l=0.13u
XIP  HIT LCKB Q   VDD sg13_lv_pmos w=0.20u l=0.13u
XQP  QB  Q    VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XQN  QB  Q    VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XFP  QF  QB   VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ feedback kept weak, so the input gate wins
XFN  QF  QB   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XGN  QF  LCKB Q   VSS sg13_lv_nmos w=0.15u l=0.13u
XGP  QF  LCK  Q   VDD sg13_lv_pmos w=0.15u l=0.13u

* output
XOP MATCH QB VDD VDD sg13_lv_pmos w=0.60u l=0.13u   $ drives the macro pin and a few fF of routing
XON MATCH QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u

.ends ml_sense
