* ----------------------------------------------------------------------------
* ota_wells.sp  Well junctions of one drawn transconductor
* ----------------------------------------------------------------------------

* Magic extracts these junctions only as linear well capacitance, so they sit
* beside every ota instance. Areas (um^2) and perimeters (um) are those of the
* drawn wells, as printed by make wells.
*
* Note that an extracted ota already holds the area part of each well as a
* fixed capacitance (120 aF/um^2 in the kit's Magic rules), which these
* diodes count a second time in an extracted run.

.subckt ota_wells vdd vss tail d1 d4

* n-well to substrate, mirror well on d1 and cascode well on d4
XDW1  vss   d1    sky130_fd_pr__model__parasitic__diode_pd2nw  area=171.70  perim=54.08
XDW4  vss   d4    sky130_fd_pr__model__parasitic__diode_pd2nw  area=63.08   perim=32.76

* Pair p-well to deep n-well
* The kit's pw2dn cell carries a series resistance of 900e-12 ohm over the
* area. On a node off ground that gives a false operating point with the
* supply current about doubled, so the junction is held as its capacitance
* at 1.3 V reverse bias, 114 fF from the drawn p-well.
CPW   tail  vdd   114f

.ends ota_wells
