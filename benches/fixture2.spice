* second photodiode, the mirror of the first: the deck adds Ipdp from pdp to
* vdd, with the shunt and junction capacitance across it and a 0 V probe from
* the pin
Rpdp pdp vdd 100meg
Cpdp pdp vdd 1p
Vpinp inp pdp 0

