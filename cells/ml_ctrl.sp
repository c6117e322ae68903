* ---------------------------------------------------------------------------
* ml_ctrl.sp    decoupled match-line control with late-evaluate replica
* ---------------------------------------------------------------------------

.subckt ml_ctrl PRE ML M1 FOOT M2 TAIL RM RMX VDD VSS

* precharge
XP1 M1 PRE VDD VDD sg13_lv_pmos w=0.30u l=0.13u   $ M1 and three chain nodes, about 4 fF, in 1.5 ns of precharge
XP2 M2 PRE VDD VDD sg13_lv_pmos w=0.50u l=0.13u   $ M2 plus TAIL, about 35 fF after a segment-1 hit
XP3 ML PRE VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* segment 1 foot and M1 inverter
XN1  FOOT PRE VSS VSS sg13_lv_nmos w=1.00u l=0.13u   $ fifth device of the chain, wide so the four cells set the delay
XM1P M1B  M1  VDD VDD sg13_lv_pmos w=0.90u l=0.13u   $ trip near 0.45 VDD, still half a VDD below the
XM1N M1B  M1  VSS VSS sg13_lv_nmos w=0.45u l=0.13u   $ charge-sharing level of M1; drives N2 and XRN2

* segment 2 tail
XN2 TAIL M1B VSS VSS sg13_lv_nmos w=1.40u l=0.13u    $ 4.7x a pull-down, so TAIL clears before M2 falls

* match line discharge and restore
* N4 sits on the ML side so that the falling ML couples into the driven EVL;
* with N3 on top, the hit ML stepped a held M2 down by about 117 mV at ff_hot.
XN4 ML  EVL MLX VSS sg13_lv_nmos w=0.90u l=0.13u
XN3 MLX M2  VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XP4 ML  M2  VDD VDD sg13_lv_pmos w=0.30u l=0.13u    $ holds ML on a segment-2 miss against a late N3

* M2 replica
* RM and RMX are the row's copies of M2 and TAIL, with an off drain in every
* XOR cell, so only the active devices sit here. The pull-down is four cam_xor
* pull-downs, two in series twice, for four times the gate area at the same
* W/L; a single 0.60/0.26 device ran 30 to 70 ps ahead of M2 when cold.
XPR   RM   PRE VDD  VDD sg13_lv_pmos w=0.50u l=0.13u
XRPDA RM   VDD RPDA VSS sg13_lv_nmos w=0.30u l=0.13u
XRPDB RPDA VDD RMX  VSS sg13_lv_nmos w=0.30u l=0.13u
XRPDC RM   VDD RPDC VSS sg13_lv_nmos w=0.30u l=0.13u
XRPDD RPDC VDD RMX  VSS sg13_lv_nmos w=0.30u l=0.13u
XRN2  RMX  M1B VSS  VSS sg13_lv_nmos w=1.40u l=0.13u    $ same device as N2; a 2x2 copy slowed M1B by 80 ps

* late-evaluate gate
* EVN against the two pull-ups sets the trip. XEVQ is on with M1 low at full
* gate drive, so its share tracks the NMOS threshold and falls with
* temperature, while XEVP's share rises with supply and temperature; together
* they hold the lead of EVL over the one-bit-miss M2 within 26 to 110 ps
* over the supply and temperature crossings of the extracted word.
XEVN EVL RM VSS VSS sg13_lv_nmos w=2.40u l=0.13u
XEVP EVL RM VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XEVQ EVL M1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* RM keeper
* Gated by EVL, it fights the replica until EVL rises, which slows RM by a
* share of its fall at every corner and takes EVL past the spread of M2.
XKR RM EVL VDD VDD sg13_lv_pmos w=0.15u l=0.16u

.ends ml_ctrl
