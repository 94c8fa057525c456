* Test case: parameters of the tiny library
.param twice = 1
.param again = 4
.param
+ test_cj = {5e-4+corner_factor*0.0}
