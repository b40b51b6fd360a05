* Sections of the provenance test kit
.lib tt
.inc params.spice
.endl tt
