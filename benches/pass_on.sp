PARQ pass-on mode: pass gate-source voltage
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include "../spice/parq.sp"
.include "rig_static.sp"
Xdut vbias vin vout 0 vref vlogic rst_n mode_pass mode_sense tpin parq
.param pass_mode=1

* A DC sweep of Vin fell back to gmin stepping at every point. Instead, at no load and
* then at 1 mA, the part starts from its operating point at Vin 1.5 V, and Vin ramps to
* 1.95 V in 5 ms and holds there. The gate lags Vin by about a millivolt, so the ends at
* 1.5 V, where the gate-source voltage peaks, are operating points and not the end of
* a ramp down. As the ramp starts, the peak reads up to 0.06 mV above DC.
.param vdd=3.7 vin=1.8 vlogic=1.8 vref=0.6
Vin_src vin_s 0 dc 1.5 pwl(0 1.5 0.1m 1.5 5.1m 1.95)
Rvin_src vin_s vin 20m
Vbias_src vbias_s 0 dc {vdd}
Rbias_src vbias_s vbias 1
Vref_src vref_s 0 dc {vref}
Rvref_src vref_s vref 1k
Vlogic_src vlogic_s 0 dc {vlogic}
Rvlogic_src vlogic_s vlogic 10
Resr vout vout_esr 5m
Cout vout_esr 0 1u
.param pass_load=0
Iload vout 0 dc {pass_load}

* first guesses
.nodeset v(vout)=1.2
.nodeset v(xdut.fb)=0.6
.include "nodeset.sp"

.control
* Operating point tries: plain, then straight to gmin stepping, then gmin stepped
* down to 1e-15, then source stepping. In pass-on mode the output sits just under
* vin, and the transient repeats the check on its own first point. The start at
* 1 mA goes on from the options of the try that landed at no load.
set vgs_max = 0
set vout_min = 10
set start_error = 0
foreach load 0 1e-3
  alterparam pass_load=$load
  reset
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
    let off_branch = abs(v(vout)/1.5-1) gt 0.025
    set off = "$&off_branch"
    if $off = 0
      break
    end
    let try = $try + 1
    set try = "$&try"
  end
  if $off = 1
    echo "Error: no operating point try landed in pass-on"
    quit
  end

  tran 1u 5.5m 0 20u
  let error = abs(v(vout)[0]/1.5-1)*100
  if error gt $start_error
    set start_error = "$&error"
  end
  let vgs = v(xdut.xbody.gate)-v(xdut.xbody.vout_c)
  meas tran vgs_peak max vgs from=0 to=5.5m
  meas tran vout_low min v(vout) from=0 to=5.5m
  if vgs_peak gt $vgs_max
    set vgs_max = "$&vgs_peak"
  end
  if vout_low lt $vout_min
    set vout_min = "$&vout_low"
  end
end

if $start_error gt 2.5
  echo "Error: a transient started out of pass-on"
end
echo "vout_op_error_pct = $start_error"
echo "vgs_max_v = $vgs_max"
echo "vout_min_v = $vout_min"
quit
.endc
.end
