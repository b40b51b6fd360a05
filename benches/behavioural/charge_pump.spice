* charge_pump stand-in
.subckt charge_pump vdd vss iref up upb dn dnb trim4 trim3 trim2 trim1 trim0 boost enable out
vsense iref iref_load 0
rload iref_load vss 60k

* Current ratio from the trim code and boost
.param th={vdd/2}
bcode code vss v = (u(v(trim4)-th)*16 + u(v(trim3)-th)*8 + u(v(trim2)-th)*4 + u(v(trim1)-th)*2 + u(v(trim0)-th)) * (1 + 3*u(v(boost)-th)) * u(v(enable)-th)

* Source and sink with soft compliance near the rails
bpump vss out i = i(vsense)/5 * v(code) * (v(up)-v(dn))/vdd * tanh(max(vdd-v(out)-0.2,0)/0.1) * tanh(max(v(out)-0.2,0)/0.1)
.ends
