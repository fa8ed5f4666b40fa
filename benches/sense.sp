PARQ sense-out: test-pin current against load/N
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include "../spice/parq.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq
.nodeset v(xdut.fb)=0.6

* Operating points alone found false states at 30 mA, so the part powers up once in
* sense-out and steps through 16 points: Vin 1.5 V then 1.95 V; at each, tpin at vbias
* then at vin + 0.3 V; at each, loads of 1, 3, 10 and 30 mA, 150 us apiece, from 1.5 ms
* on, once the soft start (up to 0.7 ms at ss_cold) and the sense path have settled.
* N is 400 pass units over 8 sense units.
.param vdd=3.7 vin=1.8 vlogic=1.8 vref=0.6
Vbias_src vbias_s 0 dc {vdd} pwl(0 0 10u 0 110u {vdd})
Rbias_src vbias_s vbias 1
Vin_src vin_s 0 dc 1.5 pwl(0 0 150u 0 250u 1.5 2700u 1.5 2710u 1.95)
Rvin_src vin_s vin 20m
Vref_src vref_s 0 dc {vref}
Rvref_src vref_s vref 1k
Vlogic_src vlogic_s 0 dc {vlogic} pwl(0 0 10u 0 110u {vlogic})
Rvlogic_src vlogic_s vlogic 10

* controller outputs: sense-out, after reset
Vmode_pass mode_pass_s 0 dc 0
Rmode_pass mode_pass_s mode_pass 1k
Vmode_sense mode_sense_s 0 dc {vlogic} pwl(0 0 10u 0 110u {vlogic})
Rmode_sense mode_sense_s mode_sense 1k
Vrst rst_s 0 dc {vlogic} pwl(0 0 10u 0 110u {vlogic})
Rrst rst_s rst_n 10k

* the tester's hold on tpin
Vtpin_hold tpin_s 0 dc {vdd} pwl(0 0 10u 0 110u {vdd} 2100u {vdd} 2110u 1.8 2700u 1.8 2710u {vdd}
+ 3300u {vdd} 3310u 2.25)
Rtpin_hold tpin_s tpin 100
Iload vout 0 dc 0 pwl(0 0 1500u 0 1501u 1m 1650u 1m 1651u 3m 1800u 3m 1801u 10m 1950u 10m 1951u 30m
+ 2100u 30m 2101u 1m 2250u 1m 2251u 3m 2400u 3m 2401u 10m 2550u 10m 2551u 30m
+ 2700u 30m 2701u 1m 2850u 1m 2851u 3m 3000u 3m 3001u 10m 3150u 10m 3151u 30m
+ 3300u 30m 3301u 1m 3450u 1m 3451u 3m 3600u 3m 3601u 10m 3750u 10m 3751u 30m
+ 3900u 30m)
Resr vout vout_esr 5m
Cout vout_esr 0 1u

.control
tran 1u 3900u uic
compose loads values 1e-3 3e-3 1e-2 3e-2
set worst = 0
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let index = $point
  let at = 1.65e-3 + 0.15e-3*index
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
