* ----------------------------------------------------------------------------
* rf_front.spice   Signal path with its bias and tuning
* ----------------------------------------------------------------------------
.subckt rf_front rf_in rf_out tune4 tune3 tune2 tune1 tune0 band en bias_ok vdd vss
Xbias  en ibias pchg bias_ok vdd vss                                                     bias_ref
Xlna   rf_in lna_out ibias pchg band vdd vss                                             lna
Xsel   lna_out main_in main_out low_in low_out rf_out band vdd vss                       band_switch
Xres   main_in main_out vtune vlev1 vlev2 vlev3 vlev4 vlev5 vss                          resonator
Xlow   low_in low_out vtune vlev1 vlev2 vlev3 vlev4 vlev5 vss                            resonator_low
Xdac   tune4 tune3 tune2 tune1 tune0 en vtune vlev1 vlev2 vlev3 vlev4 vlev5 vdd vss      tune_dac
.ends rf_front
