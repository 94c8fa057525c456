* Test case: parameters that cannot be evaluated
.param orphan = {test_cj*nothere}
.param
+ first = {second*2}
+ second = {third+1}
+ third = {first}
