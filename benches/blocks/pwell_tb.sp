* isolated p-well of the pass array, junction bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.options temp=27
* gmin stands across each junction in ngspice; 1e-12 S would add 2.5 pA to the leakage
.options gmin=1e-20

* the kit's diode area is in um^2 and its perimeter in um
* p-well 80 x 60 um, under the pass array
.param wpw=80 lpw=60
* the n-well ring overlaps the deep n-well 1.03 um inside its edge (kit rule), so the deep
* n-well reaches 1.03 um past the p-well on each side
.param wdnw={wpw+2*1.03} ldnw={lpw+2*1.03}

* 2.5 V reverse bias on each junction, read at the cathodes; the anodes are on ground
* because the kit's series resistance, 2e-13 ohm at this area, swamps any other node
vpw pw_k 0 2.5 ac 1
vdnw dnw_k 0 2.5 ac 1
Xpw 0 pw_k sky130_fd_pr__model__parasitic__diode_pw2dn area={wpw*lpw} perim={2*(wpw+lpw)}
Xdnw 0 dnw_k sky130_fd_pr__model__parasitic__diode_ps2dn area={wdnw*ldnw} perim={2*(wdnw+ldnw)}

.control
set num_threads=1
* reverse current in fA and capacitance in pF, at 100 kHz where the series resistance is nothing
foreach t 0 27 70
  option temp=$t
  op
  let i_fa = -i(vpw)*1e15
  let j_fa = -i(vdnw)*1e15
  echo "ileak_pw_tt_{$t}c_fa = $&i_fa"
  echo "ileak_dnw_tt_{$t}c_fa = $&j_fa"
  ac lin 1 100k 100k
  let c_pf = -imag(i(vpw))/(2*pi*100k)*1e12
  let d_pf = -imag(i(vdnw))/(2*pi*100k)*1e12
  echo "cj_pw_tt_{$t}c_pf = $&c_pf"
  echo "cj_dnw_tt_{$t}c_pf = $&d_pf"
end
.endc
.end
