* parq_adapt block bench, with parq_pass and parq_tsw
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/parq_pass.sp
.include ../../spice/parq_adapt.sp
.include ../../spice/parq_tsw.sp
.options temp=27
.param vbias_v=3.7 vin_v=1.8

* rails and held output
vbias vbias 0 {vbias_v}
vadapt vbias vbias_adapt 0
vin vin 0 {vin_v}
vout vout_src 0 1.2
rout vout_src vout 1
cout vout 0 1u
iload vout 0 pulse(0 0 0 1u 1u 1 2)
vgate gate_src 0 0.9
vstep gate_step gate_src pulse(0 0 0 1u 1u 1 2)
rgate gate_step gate 1k

* array with ammeters on its three drains
vpass vin pass_d 0
vcopy copy_adapt copy_d 0
vsense sense_adapt sense_d 0
Xarray pass_d vout gate copy_d sense_d parq_pass

* bias lines, 50 nA units
ibiasn vbias nb 50n
Xbiasn nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibiasp pb 0 50n
Xbiasp pb pb vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads of the three outputs
vtail tail 0 0.7
vdrv drv 0 2.0
vrz rz 0 0.5
Xadapt vbias_adapt vin 0 nb pb copy_adapt copy_adapt sense_adapt tsense tail drv rz parq_adapt

* test switch and tester pin
Xswitch vbias 0 tsense tpin on onb parq_tsw
von on_src 0 {vbias_v}
ron on_src on 10k
vonb onb_src 0 0
ronb onb_src onb 10k
rtpin tpin tester 100
vtester tester 0 {vin_v + 0.3}

.control
set num_threads=1

* load sweeps at each vin, tester pin low then high
foreach vin_value 1.5 1.8 1.95
  alter vin = $vin_value
  let tester_low = $vin_value + 0.3
  foreach end low high
    strcmp is_low "$end" "low"
    if $is_low eq 0
      alter vtester = $&tester_low
    else
      alter vtester = $&@vbias[dc]
    end
    dc vgate 0.9 2.4 0.002
    foreach load 10u 100u 1m 10m 30m
      set tag = vin{$vin_value}_{$load}
      meas dc isense find i(vsense) when i(vpass)=$load
      let sense_error = 100 * ($load / isense / 50 - 1)
      echo {$tag}_sense_error_{$end}_pct = $&sense_error
      if $is_low eq 0
        meas dc icopy find i(vcopy) when i(vpass)=$load
        meas dc vcopy_d find v(copy_d) when i(vpass)=$load
        let copy_error = 100 * ($load / icopy / 50 - 1)
        let copy_offset = 1000 * (vcopy_d - $vin_value)
        echo {$tag}_copy_error_pct = $&copy_error
        echo {$tag}_copy_d_mv = $&copy_offset
      end
    end

    * adaptive outputs against load
    if $is_low eq 0
      foreach load 0 10u 100u 1m 10m 30m
        set tag = vin{$vin_value}_{$load}
        if $load eq 0
          meas dc itail find i(vtail) at=0.9
          meas dc idrv find i(vdrv) at=0.9
          meas dc irz find i(vrz) at=0.9
        else
          meas dc itail find i(vtail) when i(vpass)=$load
          meas dc idrv find i(vdrv) when i(vpass)=$load
          meas dc irz find i(vrz) when i(vpass)=$load
        end
        let tail_ua = -1e6 * itail
        let drv_ua = -1e6 * idrv
        let rz_ua = -1e6 * irz
        echo {$tag}_tail_ua = $&tail_ua
        echo {$tag}_drv_ua = $&drv_ua
        echo {$tag}_rz_ua = $&rz_ua
      end
    end
  end
end

* overload clamp, 2 V of drive in saturation
alter rout = 10m
dc vgate 2.0 3.2 0.01
let branch = i(vcopy)
meas dc clamp_current max branch
let copy_clamp_ma = 1000 * clamp_current
print copy_clamp_ma
alter rout = 1

* normal mode, switch open
alter von = 0
alter vonb = $&@vbias[dc]
dc vgate 0.9 2.4 0.002
meas dc sense_open max i(vsense)
meas dc tester_open max i(vtester)
meas dc tsense_open find v(tsense) when i(vpass)=30m
let open_sense_na = 1e9 * sense_open
let open_tester_na = 1e9 * tester_open
print open_sense_na open_tester_na tsense_open

* no-load supply current of the block, from a transient
alter vgate = 0.9
tran 1u 300u
meas tran idle_current avg i(vadapt) from=200u to=300u
let iq_na = 1e9 * idle_current
print iq_na

* load step 10 uA to 30 mA in 1 us, and back after 60 us
alter von = $&@vbias[dc]
alter vonb = 0
dc vgate 0.9 2.4 0.001
meas dc gate_light find v(gate) when i(vpass)=10u
meas dc gate_heavy find v(gate) when i(vpass)=30m
let gate_swing = gate_heavy - gate_light
alter vgate = $&gate_light
alter @vstep[pulse] = [ 0 $&gate_swing 20u 1u 1u 60u 200u ]
alter @iload[pulse] = [ 10u 30m 20u 1u 1u 60u 200u ]
tran 50n 160u
let copy_offset = 1000 * (v(copy_d) - v(vin))
let tail_current = -1e6 * i(vtail)
meas tran step_copy_d_min_mv min copy_offset from=20u to=80u
meas tran step_recover when copy_offset=-20 rise=1 from=20u
meas tran settled_offset avg copy_offset from=70u to=80u
meas tran ripple_heavy pp copy_offset from=60u to=80u
meas tran ripple_light pp copy_offset from=140u to=160u
meas tran tail_heavy avg tail_current from=70u to=80u
meas tran tail_light avg tail_current from=150u to=160u
let tail_target = 0.7 * tail_heavy
meas tran tail_rise when tail_current=$&tail_target rise=1 from=20u
let step_recover_us = 1e6 * (step_recover - 20u)
let step_tail_rise_us = 1e6 * (tail_rise - 20u)
let step_copy_d_settled_mv = settled_offset
let step_ripple_heavy_mv = ripple_heavy
let step_ripple_light_mv = ripple_light
let step_tail_heavy_ua = tail_heavy
let step_tail_light_ua = tail_light
print step_copy_d_min_mv step_recover_us step_copy_d_settled_mv step_ripple_heavy_mv step_ripple_light_mv
print step_tail_heavy_ua step_tail_rise_us step_tail_light_ua
.endc
.end
