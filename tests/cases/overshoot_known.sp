* known second-order loop for the stability bench's bias-loop reads
* The input currents' voltage drives a series RLC whose capacitor voltage stands for cmfb:
* 1 uH and 400 pF ring at 7.96 MHz, and 40 ohm gives a damping factor of 0.4.
.subckt loop in_ip in_in
rp in_ip 0 1k
rn in_in 0 1k
edrive drive 0 value={sign * (v(in_ip) + v(in_in))}
rs drive middle 40
ls middle cmfb 1u
cs cmfb 0 400p
.ends loop

.subckt plant in_ip in_in
xtia_i in_ip in_in loop
.ends plant

.param sign=1
xdut in_ip in_in plant
