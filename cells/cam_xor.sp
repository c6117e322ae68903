* ---------------------------------------------------------------------------
* cam_xor.sp    segment-2 CAM cell, XOR compare, M2 pull-down
* ---------------------------------------------------------------------------

.subckt cam_xor BL BLB WL SL SLB M2 TAIL RM RMX VDD VSS

* storage
XPUL D  DB VDD VDD sg13_lv_pmos w=0.15u l=0.13u   $ minimum pull-up, write needs no fight margin
XPUR DB D  VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPDL D  DB VSS VSS sg13_lv_nmos w=0.30u l=0.13u   $ holds D while the access device is off
XPDR DB D  VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XAXL BL WL D   VSS sg13_lv_nmos w=0.30u l=0.13u   $ write-only port, so no read ratio to keep; 2x the pull-up
XAXR BLB WL DB VSS sg13_lv_nmos w=0.30u l=0.13u

* XOR compare: C = D ? SLB : SL
XTSN SL  DB C VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum, the gate load of one pull-down only
XTSP SL  D  C VDD sg13_lv_pmos w=0.15u l=0.13u
XTBN SLB D  C VSS sg13_lv_nmos w=0.15u l=0.13u
XTBP SLB DB C VDD sg13_lv_pmos w=0.15u l=0.13u

* M2 pull-down
* Minimum length leaks least in this kit: at ff, 1.32 V, 125 C a 0.30/0.13
* device leaks 2.1 nA against 4.5 nA for 0.20/0.18, and drives 1.5 times as
* much at ss, 1.08 V, 125 C.
XPDN M2 C TAIL VSS sg13_lv_nmos w=0.30u l=0.13u

* replica drain
* An off copy of the pull-down on RM and RMX, drawn as the pull-down is drawn,
* so that the replica line carries every load of M2 and TAIL.
XRD  RM VSS RMX VSS sg13_lv_nmos w=0.30u l=0.13u

.ends cam_xor
