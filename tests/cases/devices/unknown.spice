* a subcircuit that names a cell nobody defines
.subckt top VDD VSS
xa VDD VSS missing_cell
.ends top
