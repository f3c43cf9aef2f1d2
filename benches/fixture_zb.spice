* bench models of the zero-bias connection: supply, both references, load,
* and the photodiode between in and the joint pdj of pdb and fb. The deck
* adds Ipd from pdj into node pd, and pdbias with its reference on iref2.
.include supply.spice

* reference current of pdbias
Iref2 vdd iref2 1u
Rref2 vdd iref2 100meg
Cref2 vdd iref2 1p

* photodiode: shunt and junction capacitance across it, 0 V probe into the pin
.param cpd=1p cwire=0
Rpd pd pdj 100meg
Cpd pd pdj {cpd}
Vpin pd in 0

* pad, protection and trace of an off-chip photodiode, from the joint to vss
Cwire pdj 0 {cwire}
