* Standard cells of the provenance test kit
.subckt tie_cell hi lo vdd vss
.ends
