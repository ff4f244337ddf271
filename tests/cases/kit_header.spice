* Hand-written test header in the form of the header that signoff writes for a
* bench run at a corner without mismatch; the test fills in {pdk_root} and {corner}.
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {pdk_root}/sky130A/libs.tech/combined/continuous/parameters_fet_{corner}.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/models_global.spice
.include {pdk_root}/sky130A/libs.tech/combined/continuous/models_fet.spice
.include {pdk_root}/sky130A/libs.tech/combined/corners/{corner}.spice
.option seed=1 gmin=1e-15
.temp 27
.param vdd=0.8
