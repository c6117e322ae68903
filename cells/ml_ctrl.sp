* ---------------------------------------------------------------------------
* ml_ctrl.sp    decoupled match-line control with late-evaluate replica
* ---------------------------------------------------------------------------

.subckt ml_ctrl PRE ML M1 FOOT M2 TAIL RM RMX VDD VSS

* precharge
XP1 M1 PRE VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ M1 and three chain nodes, about 4 fF, in 1.5 ns of precharge
XP2 M2 PRE VDD VDD sg13_lv_pmos w=0.50u l=0.13u   $ M2 plus TAIL, about 25 fF after a segment-1 hit
XP3 ML PRE VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* segment 1 foot and M1 inverter
XN1  FOOT PRE VSS VSS sg13_lv_nmos w=1.00u l=0.13u   $ fifth device of the chain, wide so the four cells set the delay
XM1P M1B  M1  VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ equal widths put the trip below VDD/2, away from
XM1N M1B  M1  VSS VSS sg13_lv_nmos w=0.30u l=0.13u   $ the charge-sharing level of M1

* segment 2 tail
XN2 TAIL M1B VSS VSS sg13_lv_nmos w=0.60u l=0.13u    $ 3x a pull-down, so the far-end cell sets the M2 fall

* match line discharge and restore
* N4 sits on the ML side so that the falling ML couples into the driven EVL;
* with N3 on top, the hit ML stepped a held M2 down by about 117 mV at ff_hot.
XN4 ML  EVL MLX VSS sg13_lv_nmos w=0.60u l=0.13u    $ opens late, after a one-bit-miss M2 has passed Vtn
XN3 MLX M2  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XP4 ML  M2  VDD VDD sg13_lv_pmos w=0.30u l=0.13u    $ holds ML on a segment-2 miss against a late N3

* M2 replica
* RM and RMX run the length of the row beside M2 and TAIL, and carry an off
* pull-down in every XOR cell, so only the active copies sit here.
XPR  RM  PRE VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XRPD RM  VDD RMX VSS sg13_lv_nmos w=0.30u l=0.13u    $ same device as the cam_xor pull-down
XRN2 RMX M1B VSS VSS sg13_lv_nmos w=0.60u l=0.13u    $ same device as N2

* late-evaluate inverter
XEVP EVL RM VDD VDD sg13_lv_pmos w=0.30u l=0.13u    $ strong NMOS sets the trip low, so EVL waits for RM
XEVN EVL RM VSS VSS sg13_lv_nmos w=0.80u l=0.13u    $ to fall well past where M2 stands

.ends ml_ctrl
