* parq_pass block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/parq_pass.sp
.options temp=27

* 1.1 V of drive above a held output
vout vout 0 1.2
vgate gate 0 2.3 ac 1
vin vin 0 1.35
vpass vin dpass 0
vcopy vin dcopy 0
vsense vin dsense 0
Xarray dpass vout gate dcopy dsense parq_pass

.control
set num_threads=1

* dropout at 30 mA in the pass group
dc vin 1.2 1.5 0.001
meas dc vin_30m find v(vin) when i(vpass)=30m
let vds_30ma_mv = (vin_30m - 1.2) * 1000
print vds_30ma_mv

* copy and sense ratios with their drains at vin
alter vin 1.8
dc vgate 1.4 2.6 0.002
meas dc vgate_1m find v(gate) when i(vpass)=1m
meas dc vgate_30m find v(gate) when i(vpass)=30m
set gate_1ma = $&vgate_1m
set gate_30ma = $&vgate_30m
alter vgate = $gate_1ma
op
let copy_error_1ma_pct = 100 * (i(vpass) / i(vcopy) / 50 - 1)
let sense_error_1ma_pct = 100 * (i(vpass) / i(vsense) / 50 - 1)
print copy_error_1ma_pct sense_error_1ma_pct
alter vgate = $gate_30ma
op
let copy_error_30ma_pct = 100 * (i(vpass) / i(vcopy) / 50 - 1)
let sense_error_30ma_pct = 100 * (i(vpass) / i(vsense) / 50 - 1)
print copy_error_30ma_pct sense_error_30ma_pct

* gate capacitance, off and at 30 mA
alter vgate = 1.2
ac lin 1 100k 100k
let cgate_0ma_pf = abs(imag(i(vgate))) / (2 * pi * 100k) * 1e12
print cgate_0ma_pf
alter vgate = $gate_30ma
ac lin 1 100k 100k
let cgate_30ma_pf = abs(imag(i(vgate))) / (2 * pi * 100k) * 1e12
print cgate_30ma_pf
.endc
.end
