* parq_ea zero resistor Rz and its control chain, nominal and with mismatch
* tt_mm with mismatch_factor 0 is the tt corner, so one model load serves both
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../spice/parq_bias.sp
.include ../../spice/parq_ea.sp
.options temp=27
.param iadapt=7.5u

* bias and a balanced amplifier
vbias vbias 0 3.7
vref vref 0 0.6
xbias vbias 0 nb pb parq_bias
xea vbias 0 vref vref ea_out nb pb tail_ad rz_ad parq_ea
vout ea_out 0 2

* Rz is the impedance into cz at 1 mHz, where Cc's 8 TOhm is out of the way
iprobe 0 xea.cz dc 0 ac 1

* adaptive branch into the 20-unit diode, as in parq_adapt; 7.5 uA is its
* current at 30 mA (tt), 0.33 nA at no load
iadapt vbias mirror dc {iadapt}
xmirror mirror mirror 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=20 m=20
xrz_ad rz_ad mirror 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
xtail_ad tail_ad mirror 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10

.control
set num_threads=1

* nominal, no load and 30 mA
alterparam mismatch_factor=0
foreach load 0.33n 7.5u
  alterparam iadapt=$load
  reset
  ac lin 1 1m 1m
  let rz_mohm = abs(v(xea.cz))/1e6
  echo "adaptive current $load"
  print rz_mohm
  op
  let cz_v = v(xea.cz)
  let control_na = @m.xea.xrep_n.msky130_fd_pr__nfet_g5v0d10v5[id]*1e9
  let quiescent_na = @m.xea.xrz_n.msky130_fd_pr__nfet_g5v0d10v5[id]*1e9
  print cz_v control_na quiescent_na
end

* mismatch, 30 samples at each end
* every analysis opens a new plot, so the samples are kept in shell lists, in ohm
alterparam mismatch_factor=1
setseed 1
foreach load 0.33n 7.5u
  alterparam iadapt=$load
  set samples = ( )
  repeat 30
    reset
    ac lin 1 1m 1m
    let sample = abs(v(xea.cz))
    set samples = ( $samples $&sample )
  end
  let rz = vector(30)
  let index = 0
  foreach value $samples
    let rz[index] = $value
    let index = index + 1
  end
  let rz_mean = mean(rz)
  let rz_sigma_pct = 100*sqrt(mean((rz - rz_mean)^2))/rz_mean
  let rz_3sigma_pct = 3*rz_sigma_pct
  let rz_min_pct = 100*(vecmin(rz)/rz_mean - 1)
  let rz_max_pct = 100*(vecmax(rz)/rz_mean - 1)
  echo "adaptive current $load"
  print rz_mean rz_sigma_pct rz_3sigma_pct rz_min_pct rz_max_pct
end
.endc
.end
