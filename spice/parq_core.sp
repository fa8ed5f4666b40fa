* PARQ core: error amplifier, driver and pass array
.subckt parq_core vbias vin vout vss vref fb ea_out gate nb pb tail_ad rz_ad copy_d sense_d pass_onb hold ss
Xea vbias vss vref fb ea_out nb pb tail_ad rz_ad lim parq_ea
Xdrv vbias vss vin ea_out gate vout nb pb pass_onb hold ss lim parq_drv
Xpass vin vout gate copy_d sense_d parq_pass
.ends parq_core
