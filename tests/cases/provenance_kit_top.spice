* Process models of the provenance test kit
.param corner_factor=1
.include "devices/fet.spice"
* .include "retired.spice"
  .LIB '../lib/sections.spice' tt
