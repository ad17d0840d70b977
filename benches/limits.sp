* PADL limits shared by the benches and the characteriser

* Rail skew. The two rails of a DPL input pair may arrive at most this far apart. While both
* select rails of a pass network are high, two nMOS pass devices short the complement data
* rails, so the outputs glitch. The characteriser sets the max_transition and max_capacitance
* of the rail splitter so that its own rails stay within it on a straight input ramp, and the
* rail-skew bench sweeps past it.
.param rail_skew_max=30p

* Data ratio. A DPL cell's Liberty holds no droop of a shared data rail, so a pair drives only as many data pins as stay within 10% of the table.
.param data_ratio_max=1.10

* STA ratio. The slowest stage of a PADL chain in ngspice, on real drivers, over the stage of OpenSTA's worst path on the same netlist.
.param sta_ratio_min=0.90
.param sta_ratio_max=1.10
