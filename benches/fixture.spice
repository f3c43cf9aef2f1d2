* bench models shared by every deck: supply, reference, photodiode and load
* The deck adds the photodiode current source Ipd from 0 into node pd.
.include supply.spice

* photodiode: shunt and junction capacitance, 0 V probe into the pin
Rpd pd 0 100meg
Cpd pd 0 1p
Vpin pd in 0
