* Transistor models of the provenance test kit
.model nch nmos level=1 vto=0.45 kp=250u
.model pch pmos level=1 vto=-0.45 kp=80u
