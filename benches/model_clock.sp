abecam model, clock buffer block run

* ---------------------------------------------------------------------------
* model_clock.sp    clock buffer delay, edges and charge
* ---------------------------------------------------------------------------

* python/model_bench.py adds the corner, the cells and the pin subcircuit.
* PRE and LCK carry the gate and wire load of 16 words, as in the column rig.

.param vdd=1.2
.option method=gear reltol=1e-4

* supply and clock
VDD VDD 0 {vdd}
VSS VSS 0 0
XCLK CLK VSS clock

* clock buffer and its loads
XPRE CLK PRE LCK WLP VDD VSS pre_driver
XDEC VSS VSS VSS VSS VSS WLP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS row_decoder
CLPRE PRE VSS 117f               $ 16 words at 7.3 fF
CLLCK LCK VSS 77f                $ 16 words at 4.8 fF

.tran 5p 12.5n
.save v(clk) v(pre) v(lck) i(vdd)

* delay and edges of the first cycle
.meas tran t_clk      when v(clk)='0.5*vdd' rise=1 from=2.3n to=2.8n
.meas tran t_clk_fall when v(clk)='0.5*vdd' fall=1 from=4.8n to=5.3n
.meas tran t_pre      when v(pre)='0.5*vdd' rise=1 from=2.5n to=5n
.meas tran t_pre_fall when v(pre)='0.5*vdd' fall=1 from=5n to=7.5n
.meas tran t_lck      when v(lck)='0.5*vdd' rise=1 from=2.5n to=5n
.meas tran t_lck_fall when v(lck)='0.5*vdd' fall=1 from=5n to=7.5n
.meas tran t_pre_10   when v(pre)='0.1*vdd' rise=1 from=2.5n to=5n
.meas tran t_pre_90   when v(pre)='0.9*vdd' rise=1 from=2.5n to=5n
.meas tran t_pre_f90  when v(pre)='0.9*vdd' fall=1 from=5n to=7.5n
.meas tran t_pre_f10  when v(pre)='0.1*vdd' fall=1 from=5n to=7.5n
.meas tran clk_ns          param='(t_pre - t_clk)*1e9'
.meas tran pre_rise_ns     param='(t_pre_90 - t_pre_10)*1e9'
.meas tran pre_fall_ns     param='(t_pre_f10 - t_pre_f90)*1e9'
.meas tran pre_fall_at_ns  param='(t_pre_fall - t_clk_fall)*1e9'
.meas tran lck_rise_at_ns  param='(t_lck - t_clk)*1e9'
.meas tran lck_fall_at_ns  param='(t_lck_fall - t_clk_fall)*1e9'

* charge drawn from VDD over the second cycle, CLK rising to CLK rising
.meas tran clk_charge integ i(vdd) from=7.5n to=12.5n
.meas tran clk_fc param='-clk_charge*1e15'

.end
