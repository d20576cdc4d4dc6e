* ----------------------------------------------------------------------------
* ring_wire.spice   wire estimate on the three ring nodes
* ----------------------------------------------------------------------------
* The analog top and every bench that loads the ring place this one
* subcircuit on n0, n1 and n2, so that the tuning table and the loop's ring
* carry the same wire. A bench sets drawn=1 where it simulates the DCO's
* extracted layout, which carries the wire inside the cell itself.

.subckt ring_wire n0 n1 n2 vss drawn=0
.param outer = 6f   $ 30 um at 0.2 fF/um from the cell's edge to the TDC and counter
.param inner = 9f   $ the schematic's share of its old 15 fF a node, replaced by the extraction
cw0  n0  vss  {outer + (1 - drawn) * inner}
cw1  n1  vss  {outer + (1 - drawn) * inner}
cw2  n2  vss  {outer + (1 - drawn) * inner}
.ends ring_wire
