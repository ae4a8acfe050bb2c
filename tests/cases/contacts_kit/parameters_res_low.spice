* resistor parameters, low
.param sw_rdn = {120.0+corner_factor*-12.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_rcn = {182.0+corner_factor*-112.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.9,1))
