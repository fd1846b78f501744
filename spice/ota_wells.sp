* ----------------------------------------------------------------------------
* ota_wells.sp  Well junctions that the ota extraction leaves out
* ----------------------------------------------------------------------------

* The extracted ota already holds the area part of every well as a fixed
* capacitance of 120 aF/um^2: 20.97 fF from d1 and 3.51 fF from d4 to vss,
* and 35.99 fF from the pair's p-well (tail) to the deep n-well (vdd). This
* subcircuit sits beside every ota instance and adds only the rest, from the
* drawn wells as printed by make wells. A schematic run of the ota lacks the
* area parts.

.subckt ota_wells vdd vss tail d1 d4

* n-well to substrate, sidewall only: mirror well on d1, cascode well on d4
* ngspice divides the diode's series resistance by its area, so the area is
* a token 0.001 um^2 rather than zero, which would leave the junction open.
XDW1  vss   d1    sky130_fd_pr__model__parasitic__diode_pd2nw  area=0.001  perim=54.68
XDW4  vss   d4    sky130_fd_pr__model__parasitic__diode_pd2nw  area=0.001  perim=21.84

* Pair p-well to deep n-well
* The kit's pw2dn cell carries a series resistance of 900e-12 ohm over the
* area. On a node off ground that gives a false operating point with the
* supply current about doubled, so the junction is held as its capacitance
* at 1.3 V reverse bias: 109.4 fF for 299.91 um^2 and 114.86 um, less the
* extracted area part.
CPW   tail  vdd   73.4f

.ends ota_wells
