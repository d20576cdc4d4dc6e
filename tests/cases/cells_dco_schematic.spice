* ----------------------------------------------------------------------------
* cells_dco_schematic.spice   a bench netlist marking its dco as schematic
* ----------------------------------------------------------------------------
* dco
.subckt dco en band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 n0 n1 n2 ck_dco vdd vss
.ends dco
