* budget known answer: 1 V behind 50 ohm into the split network, out port into 100 ohm, 10 pF at 100 ohm
.include split_budget.spice
vemf emf 0 dc 0 ac 1
rsrc emf in 50
xsplit in out 0 split_budget
vmon out load 0
rload load 0 100

.control
ac lin 1 159.1549431meg 159.1549431meg
.endc
.end
