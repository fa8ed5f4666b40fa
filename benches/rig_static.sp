* PARQ bench rig: mode inputs held by the controller, test pin at the tester

.param pass_mode=0 sense_mode=0
Vmode_pass mode_pass_s 0 dc {vlogic*pass_mode}
Rmode_pass mode_pass_s mode_pass 1k
Vmode_sense mode_sense_s 0 dc {vlogic*sense_mode}
Rmode_sense mode_sense_s mode_sense 1k
Vrst rst_s 0 dc {vlogic}
Rrst rst_s rst_n 10k

* The tester's hold on tpin follows vbias, power-up included, because the test
* switch's PMOS sits in an n-well on vbias and would power the part through tpin.
Rtpin tpin vbias 100
