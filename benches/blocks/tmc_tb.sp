* PARQ test-mode controller, buffers and level shifters
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/parq_tmc_cosim.sp
.include ../../spice/parq_ls.sp
.model parq_tmc_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/tmc/parq_tmc_cosim.vvp"]

.param vl=1.8 vb=3.7
.param tbit=100n te=1n
.temp 27

* Rails
* vbias is up first and vlogic ramps late while rst_n is held low
vvbias vbias_src 0 pwl(0 0 2u {vb})
rvbias vbias_src vbias 10
vvlogic vlogic_src 0 pwl(0 0 3u 0 4u {vl})
rvlogic vlogic_src vlogic 10
vlspass vbias ls_pass_vbias 0
vlssense vbias ls_sense_vbias 0

* Reset and clock
vrst rst_src 0 pwl(0 0 6u 0 {6u+te} {vl})
rrst rst_src rst_n 100
vclk clk_src 0 pulse(0 {vl} {7u+tbit/2} {te} {te} {tbit/2-te} {tbit})
rclk clk_src tm_clk 100

* Frames on tm_data, one source each, in series
* Bits sit one tbit apart from the start bit, key A5 hex, six zeros, the code
vframe1 data1 0 pwl({0*tbit} 0 {0*tbit+te} {vl} {2*tbit} {vl} {2*tbit+te} 0 {3*tbit} 0 {3*tbit+te} {vl}
+ {4*tbit} {vl} {4*tbit+te} 0 {6*tbit} 0 {6*tbit+te} {vl} {7*tbit} {vl} {7*tbit+te} 0 {8*tbit} 0 {8*tbit+te} {vl}
+ {9*tbit} {vl} {9*tbit+te} 0 {16*tbit} 0 {16*tbit+te} {vl} {17*tbit} {vl} {17*tbit+te} 0) td=8u
vframe2 data2 data1 pwl({0*tbit} 0 {0*tbit+te} {vl} {2*tbit} {vl} {2*tbit+te} 0 {3*tbit} 0 {3*tbit+te} {vl}
+ {4*tbit} {vl} {4*tbit+te} 0 {6*tbit} 0 {6*tbit+te} {vl} {7*tbit} {vl} {7*tbit+te} 0 {8*tbit} 0 {8*tbit+te} {vl}
+ {9*tbit} {vl} {9*tbit+te} 0 {15*tbit} 0 {15*tbit+te} {vl} {16*tbit} {vl} {16*tbit+te} 0) td=16u
* wrong key A4 hex with the pass-on code
vframe3 data3 data2 pwl({0*tbit} 0 {0*tbit+te} {vl} {2*tbit} {vl} {2*tbit+te} 0 {3*tbit} 0 {3*tbit+te} {vl}
+ {4*tbit} {vl} {4*tbit+te} 0 {6*tbit} 0 {6*tbit+te} {vl} {7*tbit} {vl} {7*tbit+te} 0
+ {16*tbit} 0 {16*tbit+te} {vl} {17*tbit} {vl} {17*tbit+te} 0) td=24u
vframe4 data4 data3 pwl({0*tbit} 0 {0*tbit+te} {vl} {2*tbit} {vl} {2*tbit+te} 0 {3*tbit} 0 {3*tbit+te} {vl}
+ {4*tbit} {vl} {4*tbit+te} 0 {6*tbit} 0 {6*tbit+te} {vl} {7*tbit} {vl} {7*tbit+te} 0 {8*tbit} 0 {8*tbit+te} {vl}
+ {9*tbit} {vl} {9*tbit+te} 0 {16*tbit} 0 {16*tbit+te} {vl} {17*tbit} {vl} {17*tbit+te} 0) td=32u
* code 00, back to normal
vframe5 data5 data4 pwl({0*tbit} 0 {0*tbit+te} {vl} {2*tbit} {vl} {2*tbit+te} 0 {3*tbit} 0 {3*tbit+te} {vl}
+ {4*tbit} {vl} {4*tbit+te} 0 {6*tbit} 0 {6*tbit+te} {vl} {7*tbit} {vl} {7*tbit+te} 0 {8*tbit} 0 {8*tbit+te} {vl}
+ {9*tbit} {vl} {9*tbit+te} 0) td=48u
rdata data5 tm_data 100

* Controller, buffers and shifters
xtmc vlogic 0 tm_clk tm_data rst_n mode_pass mode_sense parq_tmc_cosim
xbufpass mode_pass 0 0 vlogic vlogic pass_on sky130_fd_sc_hd__buf_2
xbufsense mode_sense 0 0 vlogic vlogic sense_on sky130_fd_sc_hd__buf_2
xlspass vlogic ls_pass_vbias 0 pass_on pass_hv pass_hvb parq_ls
xlssense vlogic ls_sense_vbias 0 sense_on sense_hv sense_hvb parq_ls
cpass pass_hv 0 50f
cpassb pass_hvb 0 50f
csense sense_hv 0 50f
csenseb sense_hvb 0 50f

* Late vlogic on its own rails
* Buffer inputs sit at the rail (a register that powered up high) or at
* ground. vlogic_late stays at 0 for 20 us, ramps over 20 us and then drops.
vvbias2 vbias2_src 0 pwl(0 0 2u {vb})
rvbias2 vbias2_src vbias2 10
vvlogic2 vlogic2_src 0 pwl(0 0 20u 0 40u {vl} 45u {vl} 46u 0)
rvlogic2 vlogic2_src vlogic_late 10
xbufhigh vlogic_late 0 0 vlogic_late vlogic_late late_high_in sky130_fd_sc_hd__buf_2
xbuflow 0 0 0 vlogic_late vlogic_late late_low_in sky130_fd_sc_hd__buf_2
xlshigh vlogic_late vbias2 0 late_high_in late_high late_highb parq_ls
xlslow vlogic_late vbias2 0 late_low_in late_low late_lowb parq_ls
chigh late_high 0 50f
clow late_low 0 50f

.control
set num_threads=1
option abstol=1e-14
save pass_hv sense_hv vbias vbias2 vlogic_late late_high late_low vlspass#branch vlssense#branch
tran 10n 56u

* Modes at checkpoints, pass-on = 1, sense-out = 2
meas tran pass_max_early max v(pass_hv) from=1u to=7u
meas tran sense_max_early max v(sense_hv) from=1u to=7u
meas tran pass_reset find v(pass_hv) at=7u
meas tran sense_reset find v(sense_hv) at=7u
meas tran pass_1 find v(pass_hv) at=14u
meas tran sense_1 find v(sense_hv) at=14u
meas tran pass_2 find v(pass_hv) at=22u
meas tran sense_2 find v(sense_hv) at=22u
meas tran pass_3 find v(pass_hv) at=30u
meas tran sense_3 find v(sense_hv) at=30u
meas tran pass_4 find v(pass_hv) at=38u
meas tran sense_4 find v(sense_hv) at=38u
meas tran pass_5 find v(pass_hv) at=47u
meas tran sense_5 find v(sense_hv) at=47u
meas tran pass_6 find v(pass_hv) at=55u
meas tran sense_6 find v(sense_hv) at=55u
* half of vb, since the control block cannot read the .param
let vhalf = 1.85
let mode_after_reset = (pass_reset gt vhalf) + 2*(sense_reset gt vhalf)
let mode_after_pass_frame = (pass_1 gt vhalf) + 2*(sense_1 gt vhalf)
let mode_after_sense_frame = (pass_2 gt vhalf) + 2*(sense_2 gt vhalf)
let mode_after_wrong_key = (pass_3 gt vhalf) + 2*(sense_3 gt vhalf)
let mode_after_second_pass = (pass_4 gt vhalf) + 2*(sense_4 gt vhalf)
let mode_after_free_clock = (pass_5 gt vhalf) + 2*(sense_5 gt vhalf)
let mode_after_normal_frame = (pass_6 gt vhalf) + 2*(sense_6 gt vhalf)
print mode_after_reset mode_after_pass_frame mode_after_sense_frame mode_after_wrong_key
print mode_after_second_pass mode_after_free_clock mode_after_normal_frame

* Shifter current from vbias, idle and in pass-on
meas tran ls_low_sum avg i(vlspass) from=5u to=7u
meas tran ls_high_sum avg i(vlspass) from=40u to=47u
meas tran ls_other_low avg i(vlssense) from=40u to=47u
let ls_vbias_low_na = ls_low_sum*1e9
let ls_vbias_high_na = ls_high_sum*1e9
let ls_vbias_low_during_test_na = ls_other_low*1e9
print ls_vbias_low_na ls_vbias_high_na ls_vbias_low_during_test_na

* Late vlogic
meas tran late_high_early max v(late_high) from=2u to=20u
meas tran late_low_max max v(late_low) from=2u to=56u
meas tran late_set_vlogic find v(vlogic_late) when v(late_high)=vhalf rise=1
meas tran late_high_after_drop find v(late_high) at=56u
.endc
.end
