* impscf wire loads between the cells
* Written by scripts/wire_loads.py from signoff extract signoff/impscf_macro.toml impscf
* and signoff extract signoff/core.toml of the four cells, on commit fa90056.
* Each value is the net's capacitance in the macro's extraction less its share in the
* cells' own extractions, put to VSS. The channel's testbenches include this file; it
* stays out of cells/impscf.spice, because LVS of the macro refuses ideal elements.
.subckt impscf_wires VX VOUT VIN IB IT P1 P1B P1D P1DB P2 P2B P2D P2DB VSS
cvx VX VSS 11.43f
cvout VOUT VSS 9.83f
cvin VIN VSS 5.02f
cib IB VSS 21.11f
cit IT VSS 12.70f
cp1 P1 VSS 0.82f
cp1b P1B VSS 0.78f
cp1d P1D VSS 0.78f
cp1db P1DB VSS 0.78f
cp2 P2 VSS 0.82f
cp2b P2B VSS 0.77f
cp2d P2D VSS 0.66f
cp2db P2DB VSS 0.60f
.ends impscf_wires
