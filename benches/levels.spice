* Bench levels shared by every deck of the project
.param vcm_in=0.9
.param vrefp_level=0.8
.param vrefn_level=0
.param rsource=50
.param rreference=10
.param tperiod=4n
.param tedge=50p
