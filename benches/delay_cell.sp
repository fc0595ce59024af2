dhasar phase driver delay cells with their loads

.include ../spice/phase_driver.spice

Vvdd vdd 0 {vdd}

* inputs, one clock high, each through about the controller buffer's resistance
Vin src 0 PULSE(0 {vdd} 2n 100p 100p 50n 100n)
Rs src ins 2k
Rm src inm 2k
Rl src inl 2k

* D1 into the sampling path
Xshort ins outs vdd 0 pd_delay_short
Xs2 outs sb vdd 0 pd_inv
Xs3 sb phs vdd 0 pd_drive
Cphs phs 0 5f

* D2 into a plate output
Xplate inm pb vdd 0 pd_plate
Cpb pb 0 3f

* D3 into the NAND of a late rise
Xlate inl phc vdd 0 pd_late_rise
Cphc phc 0 10f

.tran 5p 104n 0 5p

* delays from the input's half swing to the output's, in ns
.meas tran d1_rise trig v(ins) val={vdd/2} rise=1 targ v(outs) val={vdd/2} rise=1
.meas tran d1_rise_ns param='d1_rise*1e9'
.meas tran d1_fall trig v(ins) val={vdd/2} fall=1 targ v(outs) val={vdd/2} fall=1
.meas tran d1_fall_ns param='d1_fall*1e9'
.meas tran d2_rise trig v(inm) val={vdd/2} rise=1 targ v(xplate.x1.delayed) val={vdd/2} rise=1
.meas tran d2_rise_ns param='d2_rise*1e9'
.meas tran d2_fall trig v(inm) val={vdd/2} fall=1 targ v(xplate.x1.delayed) val={vdd/2} fall=1
.meas tran d2_fall_ns param='d2_fall*1e9'
.meas tran d3_rise trig v(inl) val={vdd/2} rise=1 targ v(xlate.delayed) val={vdd/2} rise=1
.meas tran d3_rise_ns param='d3_rise*1e9'
.meas tran d3_fall trig v(inl) val={vdd/2} fall=1 targ v(xlate.delayed) val={vdd/2} fall=1
.meas tran d3_fall_ns param='d3_fall*1e9'

* furthest that a node of each cell goes above VDD and below VSS
.meas tran d1_feed_max max v(xshort.feed)
.meas tran d1_feed_min min v(xshort.feed)
.meas tran d1_slow_max max v(xshort.slow)
.meas tran d1_slow_min min v(xshort.slow)
.meas tran d1_out_max max v(outs)
.meas tran d1_out_min min v(outs)
.meas tran d1_above_vdd_v param='max(max(d1_feed_max, d1_slow_max), d1_out_max) - vdd'
.meas tran d1_below_vss_v param='-min(min(d1_feed_min, d1_slow_min), d1_out_min)'
.meas tran d2_feed_max max v(xplate.x1.x1.feed)
.meas tran d2_feed_min min v(xplate.x1.x1.feed)
.meas tran d2_slow_max max v(xplate.x1.x1.slow)
.meas tran d2_slow_min min v(xplate.x1.x1.slow)
.meas tran d2_out_max max v(xplate.x1.delayed)
.meas tran d2_out_min min v(xplate.x1.delayed)
.meas tran d2_above_vdd_v param='max(max(d2_feed_max, d2_slow_max), d2_out_max) - vdd'
.meas tran d2_below_vss_v param='-min(min(d2_feed_min, d2_slow_min), d2_out_min)'
.meas tran d3_feed_max max v(xlate.x1.feed)
.meas tran d3_feed_min min v(xlate.x1.feed)
.meas tran d3_slow_max max v(xlate.x1.slow)
.meas tran d3_slow_min min v(xlate.x1.slow)
.meas tran d3_out_max max v(xlate.delayed)
.meas tran d3_out_min min v(xlate.delayed)
.meas tran d3_above_vdd_v param='max(max(d3_feed_max, d3_slow_max), d3_out_max) - vdd'
.meas tran d3_below_vss_v param='-min(min(d3_feed_min, d3_slow_min), d3_out_min)'

.end
