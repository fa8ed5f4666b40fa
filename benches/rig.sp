* PARQ bench rig: supplies and the off-chip output capacitor

* defaults for hand runs; a corner overrides them
.param vdd=3.7 vin=1.8 vlogic=1.8 vref=0.6
.param cout=1u esr=5m
.param bias_from=1 bias_t0=1u bias_tr=10u
.param vin_from=1 vin_t0=1u vin_tr=10u
.param logic_from={bias_from} logic_t0={bias_t0} logic_tr={bias_tr}

* supplies through their source impedance
Vbias_src vbias_s 0 dc {vdd} pwl(0 {vdd*bias_from} {bias_t0} {vdd*bias_from} {bias_t0+bias_tr} {vdd})
Rbias_src vbias_s vbias 1
Vin_src vin_s 0 dc {vin} ac {vin_ac} pwl(0 {vin*vin_from} {vin_t0} {vin*vin_from} {vin_t0+vin_tr} {vin})
Rvin_src vin_s vin 20m
Vref_src vref_s 0 dc {vref}
Rvref_src vref_s vref 1k
Vlogic_src vlogic_s 0 dc {vlogic} pwl(0 {vlogic*logic_from} {logic_t0} {vlogic*logic_from} {logic_t0+logic_tr} {vlogic})
Rvlogic_src vlogic_s vlogic 10
.param vin_ac=0

* A first guess for the operating point: from zero, the res_xhigh_po divider can
* settle at megavolts, where its voltage coefficient makes its resistance negative.
.nodeset v(vout)=1.2
.include "nodeset.sp"

* off-chip output capacitor with its ESR
Resr vout vout_esr {esr}
Cout vout_esr 0 {cout}
