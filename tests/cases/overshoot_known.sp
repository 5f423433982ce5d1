* known second-order loops for the stability bench's bias-loop reads
* Each loop is a series RLC driven by a voltage, whose capacitor voltage stands for the node that
* the bench reads: 1 uH and 400 pF ring at 7.96 MHz, and the damping factor is R / 2 * sqrt(C / L),
* 0.01 per ohm. The I TIA's cmfb rings at damping 0.4, the Q TIA's at 0.3, and a step into vref
* reaches the I output common mode at damping 0.5 and the Q at 0.6.
.subckt ring drive out r=40
rs drive middle {r}
ls middle out 1u
cs out 0 400p
.ends ring

.subckt loop in_p in_n r=40
rp in_p 0 1k
rn in_n 0 1k
edrive drive 0 value={sign * (v(in_p) + v(in_n))}
xring drive cmfb ring r={r}
.ends loop

.subckt plant in_ip in_in in_qp in_qn first_ip first_in first_qp first_qn
xtia_i in_ip in_in loop r=40
xtia_q in_qp in_qn loop r=30
rvref vref 0 1k
edrive_i drive_i 0 value={sign * 2 * v(vref)}
xring_i drive_i cm_i ring r=50
edrive_q drive_q 0 value={sign * 2 * v(vref)}
xring_q drive_q cm_q ring r=60
efip first_ip 0 cm_i 0 1
efin first_in 0 cm_i 0 1
efqp first_qp 0 cm_q 0 1
efqn first_qn 0 cm_q 0 1
.ends plant

.param sign=1
xdut in_ip in_in in_qp in_qn first_ip first_in first_qp first_qn plant
