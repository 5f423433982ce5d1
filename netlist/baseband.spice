* The three diodes on ibias share the baseband's bias current equally.
* The two TIAs' bias chains are joined at nbias, pload and vref, so that an offset in either chain
* moves the I and Q common modes together and leaves their gains matched.
.subckt baseband in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn trim0 trim1 trim2 ibias vdd vss
xtia_i in_ip in_in out_ip out_in ibias nbias pload vref vdd vss tia
xtia_q in_qp in_qn out_qp out_qn ibias nbias pload vref vdd vss tia
xload out_ip out_in out_qp out_qn trim0 trim1 trim2 ibias vdd vss cgm_load
.ends baseband
