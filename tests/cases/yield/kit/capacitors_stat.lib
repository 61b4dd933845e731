* Test input in the layout of the kit's statistical capacitor library, with
* planted sigmas unlike the kit's own.
.param num_sigmas=2

* ngspice statistical parameters
.param  mc_cap_carea  = 'gauss(cap_carea_norm, 0.052, num_sigmas)'
.param  mc_cap_cpara  = 'gauss(cap_cpara_norm, 0.09, num_sigmas)'
