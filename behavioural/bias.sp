* -----------------------------------------------------------------------------
* bias.sp    behavioural bias, ideal 100 uA sources
* -----------------------------------------------------------------------------

.subckt bias en iout_vco iout_div iout_lane0 iout_lane1 iout_lane2 iout_lane3
+ vdd vss
.param i_out=100u

* Each source stops 0.1 V below the supply, as a PMOS mirror would.
bon on 0 v=v(en,vss) > 0.6 ? 1 : 0
bvco   vdd iout_vco   i=i_out*v(on)*0.5*(1 + tanh((v(vdd,iout_vco)   - 0.1)/0.02))
bdiv   vdd iout_div   i=i_out*v(on)*0.5*(1 + tanh((v(vdd,iout_div)   - 0.1)/0.02))
blane0 vdd iout_lane0 i=i_out*v(on)*0.5*(1 + tanh((v(vdd,iout_lane0) - 0.1)/0.02))
blane1 vdd iout_lane1 i=i_out*v(on)*0.5*(1 + tanh((v(vdd,iout_lane1) - 0.1)/0.02))
blane2 vdd iout_lane2 i=i_out*v(on)*0.5*(1 + tanh((v(vdd,iout_lane2) - 0.1)/0.02))
blane3 vdd iout_lane3 i=i_out*v(on)*0.5*(1 + tanh((v(vdd,iout_lane3) - 0.1)/0.02))

.ends bias
