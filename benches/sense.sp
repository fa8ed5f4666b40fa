PARQ sense-out: test-pin current against load/N
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include "../spice/parq.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq
.nodeset v(xdut.fb)=0.6

* Operating points alone found false states at 30 mA, so the part powers up once in
* sense-out and steps through 16 points: Vin 1.5 V then 1.95 V; at each, tpin at vbias
* then at vin + 0.3 V; at each, loads of 1, 3, 10 and 30 mA, 150 us apiece, from 3 ms
* on, after 0.5 ms at 1 mA, since a step from no load takes longer than 150 us to
* settle on 1 uF. Load steps within about 2 ms of power-up still ring at ss_cold, while cz carries
* the charge of the soft start, so the points wait that out.
* N is 400 pass units over 8 sense units.
.param vdd=3.7 vin=1.8 vlogic=1.8 vref=0.6
Vbias_src vbias_s 0 dc {vdd} pwl(0 0 10u 0 110u {vdd})
Rbias_src vbias_s vbias 1
Vin_src vin_s 0 dc 1.5 pwl(0 0 150u 0 250u 1.5 4200u 1.5 4210u 1.95)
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
Vtpin_hold tpin_s 0 dc {vdd} pwl(0 0 10u 0 110u {vdd} 3600u {vdd} 3610u 1.8 4200u 1.8 4210u {vdd} 4800u {vdd}
+ 4810u 2.25)
Rtpin_hold tpin_s tpin 100
Iload vout 0 dc 0 pwl(0 0 2500u 0 2501u 1m 3150u 1m 3151u 3m 3300u 3m 3301u 10m 3450u 10m
+ 3451u 30m 3600u 30m 3601u 1m 3750u 1m 3751u 3m 3900u 3m 3901u 10m 4050u 10m
+ 4051u 30m 4200u 30m 4201u 1m 4350u 1m 4351u 3m 4500u 3m 4501u 10m 4650u 10m
+ 4651u 30m 4800u 30m 4801u 1m 4950u 1m 4951u 3m 5100u 3m 5101u 10m 5250u 10m
+ 5251u 30m 5400u 30m)
Resr vout vout_esr 5m
Cout vout_esr 0 1u

.control
tran 1u 5410u uic
compose loads values 1e-3 3e-3 1e-2 3e-2
set worst = 0
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let index = $point
  let at = 3.15e-3 + 0.15e-3*index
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
