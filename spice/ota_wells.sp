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
XDPW  tail  vdd   sky130_fd_pr__model__parasitic__diode_pw2dn  area=313.16  perim=119.42

.ends ota_wells
