* parq_div block bench
* tt_mm with mismatch_factor 0 is the tt corner, so one model load serves the nominal runs and the mismatch run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../spice/parq_div.sp

vsource src 0 dc 1.2 ac 1 pwl(0 0 10u 1.2)
rsource src vout 1k
xdut vout fb 0 parq_div

* amplifier input, weak inversion like the pair
xamp_input amp_drain fb amp_tail 0 sky130_fd_pr__nfet_05v0_nvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
vamp_drain amp_drain 0 1.8
ramp_tail amp_tail 0 12meg

.control
set num_threads=1
alterparam mismatch_factor=0
reset

* operating point, every node
op
echo "operating point at vout 1.2 V"
print all

* ratio and current from a transient
tran 1u 2m
meas tran vout_avg avg v(vout) from=1.8m to=2m
meas tran fb_avg avg v(fb) from=1.8m to=2m
meas tran isource avg i(vsource) from=1.8m to=2m
let div_ratio = fb_avg/vout_avg
let div_current_na = -isource*1e9
print div_ratio div_current_na

* ac from vout to fb
ac dec 100 100 10meg
let gain = v(fb)/v(vout)
let mag = abs(gain)
let phase_deg = 180/pi*cph(gain)
meas ac mag_1k find mag at=1k
meas ac phase_1k_deg find phase_deg at=1k
meas ac mag_10k find mag at=10k
meas ac phase_10k_deg find phase_deg at=10k
meas ac mag_100k find mag at=100k
meas ac phase_100k_deg find phase_deg at=100k
meas ac mag_1meg find mag at=1meg
meas ac phase_1meg_deg find phase_deg at=1meg
meas ac lead_max_deg max phase_deg
let lead_edge = lead_max_deg - 0.01
meas ac lead_below when phase_deg=lead_edge rise=1
meas ac lead_above when phase_deg=lead_edge fall=1
let lead_khz = sqrt(lead_below*lead_above)/1e3
let spread = (1 + sin(lead_max_deg*pi/180))/(1 - sin(lead_max_deg*pi/180))
let zero_khz = lead_khz/sqrt(spread)
let pole_khz = lead_khz*sqrt(spread)
print lead_max_deg lead_khz zero_khz pole_khz

* mismatch, 30 samples
alterparam mismatch_factor=1
setseed 1
* every op opens a new plot, so the samples are kept in a shell list, in ppm to keep their digits
set samples = ( )
repeat 30
  reset
  op
  let sample_ppm = 1e6*(v(fb)/v(vout) - 0.5)
  set samples = ( $samples $&sample_ppm )
end
let ratio = vector(30)
let index = 0
foreach value $samples
  let ratio[index] = 0.5 + $value*1e-6
  let index = index + 1
end
let ratio_mean = mean(ratio)
let ratio_sigma = sqrt(mean((ratio - ratio_mean)^2))
let ratio_3sigma_pct = 300*ratio_sigma/ratio_mean
print ratio_mean ratio_3sigma_pct
.endc
.end
