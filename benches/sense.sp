PARQ sense-out: test-pin current against load/N
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include "../spice/parq.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq

* The part starts from its operating point in sense-out at 1 mA and steps through 16
* points: Vin 1.5 V then 1.95 V; at each, tpin at vbias then at vin + 0.3 V; at each,
* loads of 1, 3, 10 and 30 mA, 150 us apiece. Operating points alone found false
* states at 30 mA, so the start is at 1 mA, guessed, tried four ways and checked on
* the regulated branch. A power-up would leave the soft start's charge on cz, and
* load steps within about 2 ms of it ring at ss_cold.
* N is 400 pass units over 8 sense units.
.param vdd=3.7 vin=1.8 vlogic=1.8 vref=0.6
Vbias_src vbias_s 0 dc {vdd}
Rbias_src vbias_s vbias 1
Vin_src vin_s 0 dc 1.5 pwl(0 1.5 1200u 1.5 1210u 1.95)
Rvin_src vin_s vin 20m
Vref_src vref_s 0 dc {vref}
Rvref_src vref_s vref 1k
Vlogic_src vlogic_s 0 dc {vlogic}
Rvlogic_src vlogic_s vlogic 10

* controller outputs: sense-out, after reset
Vmode_pass mode_pass_s 0 dc 0
Rmode_pass mode_pass_s mode_pass 1k
Vmode_sense mode_sense_s 0 dc {vlogic}
Rmode_sense mode_sense_s mode_sense 1k
Vrst rst_s 0 dc {vlogic}
Rrst rst_s rst_n 10k

* the tester's hold on tpin
Vtpin_hold tpin_s 0 dc {vdd} pwl(0 {vdd} 600u {vdd} 610u 1.8 1200u 1.8 1210u {vdd} 1800u {vdd} 1810u 2.25)
Rtpin_hold tpin_s tpin 100
Iload vout 0 dc 1m pwl(0 1m 150u 1m 151u 3m 300u 3m 301u 10m 450u 10m
+ 451u 30m 600u 30m 601u 1m 750u 1m 751u 3m 900u 3m 901u 10m 1050u 10m
+ 1051u 30m 1200u 30m 1201u 1m 1350u 1m 1351u 3m 1500u 3m 1501u 10m 1650u 10m
+ 1651u 30m 1800u 30m 1801u 1m 1950u 1m 1951u 3m 2100u 3m 2101u 10m 2250u 10m
+ 2251u 30m 2400u 30m)
Resr vout vout_esr 5m
Cout vout_esr 0 1u

* first guesses on the regulated branch
.nodeset v(vout)=1.2
.nodeset v(xdut.fb)=0.6
.nodeset v(xdut.xbody.ss)={vdd}
.include "nodeset.sp"

.control
save v(vout) i(vtpin_hold)

* operating point tries: plain, then straight to gmin stepping, then gmin stepped
* down to 1e-15, then source stepping
set try = 1
repeat 4
  if $try = 2
    option noopiter
  end
  if $try = 3
    option gmin=1e-15
  end
  if $try = 4
    option gminsteps=0
  end
  op
  let off_branch = abs(v(vout)/1.2-1) gt 0.025
  set off = "$&off_branch"
  if $off = 0
    break
  end
  let try = $try + 1
  set try = "$&try"
end
if $off = 1
  echo "Error: no operating point try landed on the regulated branch"
  quit
end

* The transient finds its own operating point with the options of the try that
* landed, and the check is repeated on its first point. Its steps are held to 2 us
* because the 1 mA points after 30 mA are still settling, and with 5 us steps they
* moved by 0.4%.
tran 1u 2410u 0 2u
meas tran vout_op_v find v(vout) at=0
let vout_op_error_pct = abs(vout_op_v/1.2-1)*100
print vout_op_error_pct
if vout_op_error_pct gt 2.5
  echo "Error: the transient started off the regulated branch"
end

compose loads values 1e-3 3e-3 1e-2 3e-2
set worst = 0
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let index = $point
  let at = 0.15e-3 + 0.15e-3*index
  let load = loads[index - 4*floor(index/4)]
  meas tran tpin_current find i(vtpin_hold) at=$&at
  let error = 100*abs(-tpin_current*50/load-1)
  if error > $worst
    set worst = "$&error"
  end
end
echo "error_pct = $worst"
.endc
.end
