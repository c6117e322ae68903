abecam model, search-line block run

* ---------------------------------------------------------------------------
* model_lines.sp    charge of one search-line toggle
* ---------------------------------------------------------------------------

* python/model_bench.py adds the corner and the cells. SL and SLB carry the
* load of 16 words, as in the column rig.

.param vdd=1.2
.option method=gear reltol=1e-4

* supply and key
VDD VDD 0 {vdd}
VSS VSS 0 0
XKEY KEY VSS pin v0=0 v1={vdd} v2=0 t1=2.5n t2=7.5n

* driver and line loads
XSL KEY SL SLB VDD VSS sl_driver
CLSL  SL  VSS 45.6f              $ 16 words at 2.85 fF
CLSLB SLB VSS 36.6f              $ 16 words at 2.29 fF

.tran 5p 12.5n
.save v(key) v(sl) v(slb) i(vdd)

* charge from VDD for a rising and a falling key, less the quiet leakage
.meas tran q_rise  integ i(vdd) from=2.5n to=5n
.meas tran q_fall  integ i(vdd) from=7.5n to=10n
.meas tran q_quiet integ i(vdd) from=10n to=12.5n
.meas tran sl_fc param='-(q_rise + q_fall - 2*q_quiet)/2*1e15'

.end
