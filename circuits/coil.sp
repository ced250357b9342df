* Differential coil, pi model

.subckt coil p n vss

* series branch
* The metal loss uses the kit's top thick metal temperature coefficients, so that Q falls when hot.
.model coil_metal r tc1=3.5e-3 tc2=-7.5e-7 tnom=30
lseries p mid 2.4n
rseries mid n 1.93 coil_metal

* substrate branch at each end
* The oxide capacitance keeps the substrate loss off the tank's DC bias.
coxide_p p sub_p 200f
coxide_n n sub_n 200f
rsub_p sub_p vss 786
rsub_n sub_n vss 786

.ends coil
