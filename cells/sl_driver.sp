* ---------------------------------------------------------------------------
* sl_driver.sp    tapered search-line driver, KEY to SL and SLB
* ---------------------------------------------------------------------------

.subckt sl_driver KEY SL SLB VDD VSS

* input stage
XIAP KB KEY VDD VDD sg13_lv_pmos w=0.60u l=0.13u    $ small load on the 50 ohm pin
XIAN KB KEY VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* SL, two stages
XSLP SL KB VDD VDD sg13_lv_pmos w=3.00u l=0.13u     $ 16 words of transmission-gate junctions, about 40 fF
XSLN SL KB VSS VSS sg13_lv_nmos w=1.50u l=0.13u

* SLB, three stages
XIBP KP KB VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XIBN KP KB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XSBP SLB KP VDD VDD sg13_lv_pmos w=3.00u l=0.13u
XSBN SLB KP VSS VSS sg13_lv_nmos w=1.50u l=0.13u

* estimated wires, 0.2 fF/um
CWSL  SL  VSS 2f     $ 10 um to the column's lower end
CWSLB SLB VSS 2f

.ends sl_driver
