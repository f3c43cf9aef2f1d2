* bench models of the second photodiode at zero bias, with fixture_zb.spice
* for the first: the photodiode between inp and the joint pdjp of pdb and fb
* of npdbias. The deck adds Ipdp from pdp into pdjp, and npdbias with its
* reference on iref3.

* reference current of npdbias
Iref3 vdd iref3 1u
Rref3 vdd iref3 100meg
Cref3 vdd iref3 1p

* photodiode: shunt and junction capacitance across it, 0 V probe from the pin
.param cpdp=1p cwirep=0
Rpdp pdp pdjp 100meg
Cpdp pdp pdjp {cpdp}
Vpinp inp pdp 0

* pad, protection and trace of an off-chip photodiode, from the joint to vss
Cwirep pdjp 0 {cwirep}
