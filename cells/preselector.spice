* ----------------------------------------------------------------------------
* preselector.spice   Top cell: front end and wake sequencer
* ----------------------------------------------------------------------------
.subckt preselector rf_in rf_out tune4 tune3 tune2 tune1 tune0 band en clk ready vdd vss
Xfront rf_in rf_out tune4 tune3 tune2 tune1 tune0 band en bias_ok vdd vss rf_front
Xseq   clk en band bias_ok ready vdd vss wake_sequencer
.ends preselector
