PARQ whole circuit: power-up, reset, a frame and load steps
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq.sp"
.include "../spice/parq_tmc_cosim.sp"
.include "rig.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq
.nodeset v(xdut.fb)=0.6
.param bias_from=0 bias_t0=10u bias_tr=100u vin_from=0 vin_t0=210u vin_tr=100u

* controller RTL through Icarus
.model parq_tmc_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/tmc/parq_tmc_cosim.vvp"]
Xtmc vlogic 0 tm_clk tm_data rst_n mode_pass mode_sense parq_tmc_cosim

* power-on reset until 400 us
Vrst rst_s 0 dc 0 pwl(0 0 400u 0 401u {vlogic})
Rrst rst_s rst_n 100

* one normal-mode frame at 1 MHz: start bit, key A5, six zeros, code 00
Vclk clk_s 0 dc 0 pwl(0 0 500.5u 0 500.51u {vlogic} 500.9u {vlogic} 500.91u 0
+ 501.5u 0 501.51u {vlogic} 501.9u {vlogic} 501.91u 0 502.5u 0 502.51u {vlogic} 502.9u {vlogic} 502.91u 0
+ 503.5u 0 503.51u {vlogic} 503.9u {vlogic} 503.91u 0 504.5u 0 504.51u {vlogic} 504.9u {vlogic} 504.91u 0
+ 505.5u 0 505.51u {vlogic} 505.9u {vlogic} 505.91u 0 506.5u 0 506.51u {vlogic} 506.9u {vlogic} 506.91u 0
+ 507.5u 0 507.51u {vlogic} 507.9u {vlogic} 507.91u 0 508.5u 0 508.51u {vlogic} 508.9u {vlogic} 508.91u 0
+ 509.5u 0 509.51u {vlogic} 509.9u {vlogic} 509.91u 0 510.5u 0 510.51u {vlogic} 510.9u {vlogic} 510.91u 0
+ 511.5u 0 511.51u {vlogic} 511.9u {vlogic} 511.91u 0 512.5u 0 512.51u {vlogic} 512.9u {vlogic} 512.91u 0
+ 513.5u 0 513.51u {vlogic} 513.9u {vlogic} 513.91u 0 514.5u 0 514.51u {vlogic} 514.9u {vlogic} 514.91u 0
+ 515.5u 0 515.51u {vlogic} 515.9u {vlogic} 515.91u 0 516.5u 0 516.51u {vlogic} 516.9u {vlogic} 516.91u 0)
Rclk clk_s tm_clk 100
Vdata data_s 0 dc 0 pwl(0 0 500u 0 500.01u {vlogic} 502u {vlogic} 502.01u 0 503u 0 503.01u {vlogic}
+ 504u {vlogic} 504.01u 0 506u 0 506.01u {vlogic} 507u {vlogic} 507.01u 0 508u 0 508.01u {vlogic}
+ 509u {vlogic} 509.01u 0)
Rdata data_s tm_data 100

* test pin held at vbias by the tester
Rtpin tpin vbias 100

* loads 0, 10 uA, 30 mA, 1 mA, 0 with 1 us edges, and a 100 uA probe 50 us after the 30 mA step
Iload vout 0 dc 0 pwl(0 0 1.5m 0 1.501m 10u 2m 10u 2.001m 30m 2.05m 30m 2.0501m 30.1m
+ 2.5m 30.1m 2.501m 1m 3m 1m 3.001m 0)

* Steps are held to 2 us. The no-load point at 3.45 ms is still settling, and with
* 5 us steps it moved by 0.14 mV.
.save v(vout) v(xdut.xbody.pass_on)
.tran 0.5u 3.5m 0 2u uic
.meas tran vout_1 find v(vout) at=1.45m
.meas tran vout_2 find v(vout) at=1.95m
.meas tran vout_3 find v(vout) at=2.45m
.meas tran vout_4 find v(vout) at=2.95m
.meas tran vout_5 find v(vout) at=3.45m
.meas tran vout_error_pct param='100*max(max(max(abs(vout_1/(2*vref)-1),abs(vout_2/(2*vref)-1)),max(abs(vout_3/(2*vref)-1),abs(vout_4/(2*vref)-1))),abs(vout_5/(2*vref)-1))'
.meas tran mode_max_v max v(xdut.xbody.pass_on) from=0 to=3.5m
.end
