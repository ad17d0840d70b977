# Fan-out limits with a limit that is not a number

[padl_bufinv_1]
data_pairs = 0
run = "case, not a measurement"

[padl_bufinv_4]
data_pairs = "two"
run = "case, not a measurement"
