* PARQ test-mode controller, RTL through d_cosim
.subckt parq_tmc_cosim vlogic vss tm_clk tm_data rst_n mode_pass mode_sense

* Input bridges
* One threshold for both levels, so that no input passes through the unknown
* state, which Icarus would take as a second rising edge.
.model parq_tmc_in adc_bridge in_low=0.9 in_high=0.9
ainputs [%vd tm_clk vss %vd tm_data vss %vd rst_n vss] [clk_d data_d rst_d] parq_tmc_in

* Controller RTL
* The model card parq_tmc_rtl is placed in the deck, because its path to the
* compiled RTL depends on the project root.
acontroller [clk_d data_d rst_d] [pass_d sense_d] parq_tmc_rtl

* Output bridges
* Edges are set to 100 ps, because the bridge defaults to 1 ns. The high level
* stays at 1.8 V at every corner and the hd buffers that follow restore vlogic.
.model parq_tmc_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p
aoutputs [pass_d sense_d] [%vd mode_pass vss %vd mode_sense vss] parq_tmc_out

.ends parq_tmc_cosim
