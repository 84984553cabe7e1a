* Corner parameters for the mismatch parser tests
.param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)
.param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+corner_factor*0.0}
.param sw_vth0_sky130_fd_pr__pfet_01v8_lvt = {0.0+corner_factor*-0.09}
