* disabled rings as a load, with the static levels of ro when en is low
* Devices that share all four terminals and the finger size are merged into one
* multi-finger device with the summed junction areas and perimeters, for one ring
* or for a bank of them (rings). A bank ties its outputs together, which are all
* held high. The nmos with every terminal at vss are left out, as they carry no
* current.

.subckt ro_load out vbulk vdd vss rings=1

* pmos off, drain low: odd stages and the first buffer
xpoff vss vdd vdd vbulk sky130_fd_pr__pfet_01v8 w={6.3*rings} l=0.8 nf={15*rings} ad={1.827*rings} as={0.9135*rings} pd={21.3*rings} ps={10.65*rings}
xpbuf vss vdd vdd vbulk sky130_fd_pr__pfet_01v8 w={0.42*rings} l=0.15 nf={rings} ad={0.1218*rings} as={0.1218*rings} pd={1.42*rings} ps={1.42*rings}

* pmos on, drain at vdd: even stages and the two nand pull-ups
xpon vdd vss vdd vbulk sky130_fd_pr__pfet_01v8 w={7.14*rings} l=0.8 nf={17*rings} ad={2.0706*rings} as={1.0353*rings} pd={24.14*rings} ps={12.07*rings}

* output driver holds out high
xpout out vss vdd vbulk sky130_fd_pr__pfet_01v8 w={1.26*rings} l=0.15 nf={rings} ad={0.3654*rings} as={0.3654*rings} pd={3.1*rings} ps={3.1*rings}
xnout out vss vss vss sky130_fd_pr__nfet_01v8 w={0.84*rings} l=0.15 nf={rings} ad={0.2436*rings} as={0.2436*rings} pd={2.26*rings} ps={2.26*rings}

* nmos off, drain at vdd: even stages and the nand foot
xnoff vdd vss vss vss sky130_fd_pr__nfet_01v8 w={26.88*rings} l=0.6 nf={16*rings} ad={7.5516*rings} as={4.1412*rings} pd={61.07*rings} ps={33.49*rings}
.ends ro_load
