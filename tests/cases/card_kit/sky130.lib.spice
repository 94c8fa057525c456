* Test case: a tiny ngspice library for the model-card reader tests

.lib tt
.param corner_factor=1
.param again = 3
.include continuous/parameters_tt.spice
.include continuous/parameters_faults.spice
.param twice = 2
.include continuous/models_diodes.spice
.endl tt

.lib garbled
.include continuous/parameters_garbled.spice
.endl garbled

.lib missing
.include continuous/parameters_gone.spice
.endl missing
