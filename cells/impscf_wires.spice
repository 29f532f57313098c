* impscf wire loads between the cells
* Estimated loads of the top-level wiring, for the channel's testbenches. They
* stay out of cells/impscf.spice, because LVS of the macro refuses ideal elements.
* VX is short and shielded; VOUT and the phases cross the array.
.subckt impscf_wires VX VOUT VIN IB IT P1 P1B P1D P1DB P2 P2B P2D P2DB VSS
cvx VX VSS 10f
cvout VOUT VSS 25f
cvin VIN VSS 15f
cib IB VSS 10f
cit IT VSS 10f
cp1 P1 VSS 20f
cp1b P1B VSS 20f
cp1d P1D VSS 20f
cp1db P1DB VSS 20f
cp2 P2 VSS 20f
cp2b P2B VSS 20f
cp2d P2D VSS 20f
cp2db P2DB VSS 20f
.ends impscf_wires
