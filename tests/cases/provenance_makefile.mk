# Build targets of the provenance test tree

CELLS := amp mirror
CORNERS := tt ss
