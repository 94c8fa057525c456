* Test case: a parameter file with a malformed value
.param width = 1.0u
+ depth = 0.3x4
