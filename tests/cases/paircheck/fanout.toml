# Fan-out limits for the drive cases

# The values are chosen for the cases and measure nothing. padl_bufinv_4 gets a limit of 2,
# unlike the project's table, so that a check which ignores the table fails the cases.

[padl_bufinv_1]
data_pairs = 0
run = "case, not a measurement"

[padl_bufinv_4]
data_pairs = 2
run = "case, not a measurement"
