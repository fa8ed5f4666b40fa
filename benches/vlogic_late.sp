PARQ vlogic rising late, rst_n released after it
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq.sp"
.include "../spice/parq_tmc_cosim.sp"
.include "rig.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq
.nodeset v(xdut.fb)=0.6
.param bias_from=0 bias_t0=10u bias_tr=100u vin_from=0 vin_t0=10u vin_tr=100u
.param logic_from=0 logic_t0=1m logic_tr=100u

.model parq_tmc_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/tmc/parq_tmc_cosim.vvp"]
Xtmc vlogic 0 tm_clk tm_data rst_n mode_pass mode_sense parq_tmc_cosim

* the system's reset follows vlogic by 200 us; clock and data stay low
Vrst rst_s 0 dc 0 pwl(0 0 1.3m 0 1.301m {vlogic})
Rrst rst_s rst_n 100
Rclk tm_clk 0 100
Rdata tm_data 0 100
Rtpin tpin vbias 100
Rload vout 0 1.2k

* Steps are held to 5 us. The glitch on the mode lines while vbias ramps is then
* sampled more coarsely, and its peak reads 0.6 mV lower than with 0.5 us steps.
.save v(vout) v(xdut.xbody.pass_on) v(xdut.xbody.sense_on)
.tran 0.5u 2m 0 5u uic
.meas tran pass_max max v(xdut.xbody.pass_on) from=0 to=2m
.meas tran sense_max max v(xdut.xbody.sense_on) from=0 to=2m
.meas tran mode_max_v param='max(pass_max,sense_max)'
.meas tran vout_end find v(vout) at=2m
.meas tran vout_error_pct param='abs(vout_end/(2*vref)-1)*100'
.end
