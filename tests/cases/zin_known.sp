* Input impedance read of the noise bench on a known load: 300 ohm on each input, 2 kohm ring
.param seq=1

* IF SOURCE AND RING
iif_ip 0 if_ip dc 0 ac 1 0
iif_in if_in 0 dc 0 ac 1 0
iif_qp 0 if_qp dc 0 ac 1 {90*seq}
iif_qn if_qn 0 dc 0 ac 1 {90*seq}
rring1 if_ip if_qp 2k
rring2 if_qp if_in 2k
rring3 if_in if_qn 2k
rring4 if_qn if_ip 2k

* AMMETERS AND LOAD
vinput_ip if_ip bb_ip 0
vinput_in if_in bb_in 0
vinput_qp if_qp bb_qp 0
vinput_qn if_qn bb_qn 0
rload_ip bb_ip 0 300
rload_in bb_in 0 300
rload_qp bb_qp 0 300
rload_qn bb_qn 0 300
.end
