* test_xor, ports only, for the side-state tests with a stand-in runner
.subckt test_xor A A_N B B_N X X_N VDD VSS
.ends test_xor
