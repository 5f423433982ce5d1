.subckt hayrick_front rf_in lo_0 lo_90 lo_180 lo_270 trim0 trim1 trim2 iref out_ip out_in out_qp out_qn vdd vss
xbias iref ibias_lnta ibias_bb lo_bias vdd vss ibias_bq bias
xlnta rf_in lnta_out ibias_lnta vdd vss lnta
xmixer lnta_out lo_0 lo_90 lo_180 lo_270 lo_bias if_ip if_in if_qp if_qn vss mixer
xbaseband if_ip if_in if_qp if_qn first_ip first_in first_qp first_qn trim0 trim1 trim2 ibias_bb vdd vss baseband
xstage first_ip first_in first_qp first_qn out_ip out_in out_qp out_qn trim0 trim1 trim2 ibias_bq vdd vss complex_biquad
.ends hayrick_front
