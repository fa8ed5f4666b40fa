* PARQ top level
.include "parq_bias.sp"
.include "parq_core.sp"
.include "parq_ea.sp"
.include "parq_drv.sp"
.include "parq_pass.sp"
.include "parq_adapt.sp"
.include "parq_div.sp"
.include "parq_pok.sp"
.include "parq_ls.sp"
.include "parq_tsw.sp"

.subckt parq vbias vin vout vss vref vlogic rst_n mode_pass mode_sense tpin
Xbody vbias vin vout vss vref vlogic rst_n mode_pass mode_sense tpin fb fb copy_d copy_d parq_body
.ends parq

* the loop benches open fb_div from fb_ea, and copy_d from the holder's input copy_fb
.subckt parq_body vbias vin vout vss vref vlogic rst_n mode_pass mode_sense tpin fb_div fb_ea copy_d copy_fb

* analog blocks
Xbias vbias vss nb pb parq_bias
Xcore vbias vin_c vout_c vss vref fb_ea ea_out gate nb pb tail_ad rz_ad copy_d sense_d pass_onb hold ss parq_core
Xadapt vbias vin_c vss nb pb copy_d copy_fb sense_d tsense tail_ad gate rz_ad hold ss parq_adapt
Xdiv vout fb_div vss parq_div
Xpok vbias vin vss pb hold ss parq_pok

* test path
Xbp mode_pass vss vss vlogic vlogic pass_l sky130_fd_sc_hd__buf_2
Xbs mode_sense vss vss vlogic vlogic sense_l sky130_fd_sc_hd__buf_2
Xlp vlogic vbias vss pass_l pass_on pass_onb parq_ls
Xls vlogic vbias vss sense_l sense_on sense_onb parq_ls
Xtsw vbias vss tsense tpin sense_on sense_onb parq_tsw

* rst_n pull-down
* a long native at Vgs 0 sinks about a nanoamp, enough to hold an undriven rst_n low
Xrst rst_n vss vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rails of the pass array and the core's side buses
* The extraction is capacitance only, so these are the figures that layout/parq_core.py
* prints from the drawn rails, vias and diffusion contacts.
Rvin vin vin_c 0.1950
Rvout vout_c vout 0.1824

* isolated p-well of the pass array
* Junction capacitances of the p-well (vout) to the deep n-well (vbias) and of the deep
* n-well to substrate, as the kit's diodes give them at 2.5 V reverse bias, scaled from
* 80 x 60 um to the drawn 20.7 x 46.4 um p-well and 23.0 x 48.7 um deep n-well.
* The kit's diodes carry a series resistance of 900e-12 ohm over the area in um2, about
* 2e-13 ohm here, which swamps the junction in the solver and injects about 1.5 C V/h
* into vout at each time step h (vout climbed 2 mV/ms at 1 us steps). Their leakage is
* 13 pA at 70 C, so the capacitors lose nothing that matters.
Cpw vout_c vbias 0.22p
Cdnw vbias vss 0.077p

* estimated wire loads outside the drawn core
Cw_fb fb_div vss 15f
Cw_tail tail_ad vss 10f
Cw_copy copy_d vss 30f
Cw_sense sense_d vss 30f
Cw_tsense tsense vss 40f
.ends parq_body
