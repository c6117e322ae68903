* ---------------------------------------------------------------------------
* cam_xnor.sp    segment-1 CAM cell, XNOR compare, chain device
* ---------------------------------------------------------------------------

.subckt cam_xnor BL BLB WL SL SLB TOP BOT VDD VSS

* storage
XPUL D  DB VDD VDD sg13_lv_pmos w=0.15u l=0.13u   $ minimum pull-up, write needs no fight margin
XPUR DB D  VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPDL D  DB VSS VSS sg13_lv_nmos w=0.30u l=0.13u   $ holds D while the access device is off
XPDR DB D  VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XAXL BL WL D   VSS sg13_lv_nmos w=0.30u l=0.13u   $ write-only port, so no read ratio to keep; 2x the pull-up
XAXR BLB WL DB VSS sg13_lv_nmos w=0.30u l=0.13u

* XNOR compare: C = D ? SL : SLB
* Full transmission gates: an NMOS-only pass gives the chain gate VDD-Vt, about 0.5 V at ss_cold.
XTSN SL  D  C VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum, the gate load of one chain device only
XTSP SL  DB C VDD sg13_lv_pmos w=0.15u l=0.13u
XTBN SLB DB C VSS sg13_lv_nmos w=0.15u l=0.13u
XTBP SLB D  C VDD sg13_lv_pmos w=0.15u l=0.13u

* chain device
XCHN TOP C BOT VSS sg13_lv_nmos w=0.50u l=0.13u   $ five in series with N1 must pull M1 to the M1B trip in ~0.2 ns

.ends cam_xnor
