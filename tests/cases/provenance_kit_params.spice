* Parameters of the provenance test kit
.param sheet_res=320
