charge_pump currents, matching, code linearity, pulse charge, near-lock gain, boosted pairs, leakage and power
.include ../../build/header/tt.spice
.include ../../build/xschem/charge_pump.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/loop_filter.spice

* supplies, the pump on its own
vsupply vdd 0 'vdd'
vpump vdd_pump 0 'vdd'
vground vss 0 0

* bias cell for iref and the filter taps, ibias into a diode load
venable_bias enable_bias_source 0 'vdd'
renable_bias enable_bias_source enable_bias 1k
xbias vdd vss enable_bias ibias iref_bias vlow vmid vhigh bias
viref iref_bias iref 0
xibias_load ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* copy of the bias cell's Rreference for the iref check
vrref rref 0 1
xrref_0 rref rref_1 vss sky130_fd_pr__res_high_po W=1.41 L=59.58 mult=1
xrref_1 rref_1 rref_2 vss sky130_fd_pr__res_high_po W=1.41 L=59.58 mult=1
xrref_2 rref_2 vss vss sky130_fd_pr__res_high_po W=1.41 L=59.58 mult=1

* static controls through a source resistance
vtrim4 trim4_source 0 'vdd'
vtrim3 trim3_source 0 0
vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
vboost boost_source 0 dc 0 pwl(0 0 283n 0 '283n+e' 'vdd')
venable enable_source 0 'vdd'
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
rboost boost_source boost 1k
renable enable_source enable 1k

* pulse drivers with 50 ps edges through 200 ohm, one cycle every 20 ns from 2 ns
* Normal, cycles 0 to 14: UP alone, DN alone, eight aligned pairs, UP leading by 100 and 300 ps, DN leading by
* 100 and 300 ps, and one more aligned pair. Boost rises at 283 ns, 1 ns after the last normal pair starts.
* Boosted, cycles 15 to 44: UP leading by 1 ns in each of the nine cycles after boost rises, DN leading by 1 ns in
* the next eight, UP alone, DN alone, three aligned pairs, then leads of 0.5, 1, 2 and 4 ns, each sign in turn.
* The lagging pulse is 400 ps wide at half swing and both fall together, as after the detector's reset.
.param e=50p w=350p
vup up_source 0 dc 0 pwl(0 0
+ 2n 0 '2n+e' 'vdd' '2n+e+w' 'vdd' '2n+2*e+w' 0
+ 42n 0 '42n+e' 'vdd' '42n+e+w' 'vdd' '42n+2*e+w' 0
+ 62n 0 '62n+e' 'vdd' '62n+e+w' 'vdd' '62n+2*e+w' 0
+ 82n 0 '82n+e' 'vdd' '82n+e+w' 'vdd' '82n+2*e+w' 0
+ 102n 0 '102n+e' 'vdd' '102n+e+w' 'vdd' '102n+2*e+w' 0
+ 122n 0 '122n+e' 'vdd' '122n+e+w' 'vdd' '122n+2*e+w' 0
+ 142n 0 '142n+e' 'vdd' '142n+e+w' 'vdd' '142n+2*e+w' 0
+ 162n 0 '162n+e' 'vdd' '162n+e+w' 'vdd' '162n+2*e+w' 0
+ 182n 0 '182n+e' 'vdd' '182n+e+w' 'vdd' '182n+2*e+w' 0
+ 202n 0 '202n+e' 'vdd' '202.1n+e+w' 'vdd' '202.1n+2*e+w' 0
+ 222n 0 '222n+e' 'vdd' '222.3n+e+w' 'vdd' '222.3n+2*e+w' 0
+ 242.1n 0 '242.1n+e' 'vdd' '242.1n+e+w' 'vdd' '242.1n+2*e+w' 0
+ 262.3n 0 '262.3n+e' 'vdd' '262.3n+e+w' 'vdd' '262.3n+2*e+w' 0
+ 282n 0 '282n+e' 'vdd' '282n+e+w' 'vdd' '282n+2*e+w' 0
+ 302n 0 '302n+e' 'vdd' '303n+e+w' 'vdd' '303n+2*e+w' 0
+ 322n 0 '322n+e' 'vdd' '323n+e+w' 'vdd' '323n+2*e+w' 0
+ 342n 0 '342n+e' 'vdd' '343n+e+w' 'vdd' '343n+2*e+w' 0
+ 362n 0 '362n+e' 'vdd' '363n+e+w' 'vdd' '363n+2*e+w' 0
+ 382n 0 '382n+e' 'vdd' '383n+e+w' 'vdd' '383n+2*e+w' 0
+ 402n 0 '402n+e' 'vdd' '403n+e+w' 'vdd' '403n+2*e+w' 0
+ 422n 0 '422n+e' 'vdd' '423n+e+w' 'vdd' '423n+2*e+w' 0
+ 442n 0 '442n+e' 'vdd' '443n+e+w' 'vdd' '443n+2*e+w' 0
+ 462n 0 '462n+e' 'vdd' '463n+e+w' 'vdd' '463n+2*e+w' 0
+ 483n 0 '483n+e' 'vdd' '483n+e+w' 'vdd' '483n+2*e+w' 0
+ 503n 0 '503n+e' 'vdd' '503n+e+w' 'vdd' '503n+2*e+w' 0
+ 523n 0 '523n+e' 'vdd' '523n+e+w' 'vdd' '523n+2*e+w' 0
+ 543n 0 '543n+e' 'vdd' '543n+e+w' 'vdd' '543n+2*e+w' 0
+ 563n 0 '563n+e' 'vdd' '563n+e+w' 'vdd' '563n+2*e+w' 0
+ 583n 0 '583n+e' 'vdd' '583n+e+w' 'vdd' '583n+2*e+w' 0
+ 603n 0 '603n+e' 'vdd' '603n+e+w' 'vdd' '603n+2*e+w' 0
+ 623n 0 '623n+e' 'vdd' '623n+e+w' 'vdd' '623n+2*e+w' 0
+ 642n 0 '642n+e' 'vdd' '642n+e+w' 'vdd' '642n+2*e+w' 0
+ 682n 0 '682n+e' 'vdd' '682n+e+w' 'vdd' '682n+2*e+w' 0
+ 702n 0 '702n+e' 'vdd' '702n+e+w' 'vdd' '702n+2*e+w' 0
+ 722n 0 '722n+e' 'vdd' '722n+e+w' 'vdd' '722n+2*e+w' 0
+ 742n 0 '742n+e' 'vdd' '742.5n+e+w' 'vdd' '742.5n+2*e+w' 0
+ 762.5n 0 '762.5n+e' 'vdd' '762.5n+e+w' 'vdd' '762.5n+2*e+w' 0
+ 782n 0 '782n+e' 'vdd' '783n+e+w' 'vdd' '783n+2*e+w' 0
+ 803n 0 '803n+e' 'vdd' '803n+e+w' 'vdd' '803n+2*e+w' 0
+ 822n 0 '822n+e' 'vdd' '824n+e+w' 'vdd' '824n+2*e+w' 0
+ 844n 0 '844n+e' 'vdd' '844n+e+w' 'vdd' '844n+2*e+w' 0
+ 862n 0 '862n+e' 'vdd' '866n+e+w' 'vdd' '866n+2*e+w' 0
+ 886n 0 '886n+e' 'vdd' '886n+e+w' 'vdd' '886n+2*e+w' 0)
vupb upb_source 0 dc 'vdd' pwl(0 'vdd'
+ 2n 'vdd' '2n+e' 0 '2n+e+w' 0 '2n+2*e+w' 'vdd'
+ 42n 'vdd' '42n+e' 0 '42n+e+w' 0 '42n+2*e+w' 'vdd'
+ 62n 'vdd' '62n+e' 0 '62n+e+w' 0 '62n+2*e+w' 'vdd'
+ 82n 'vdd' '82n+e' 0 '82n+e+w' 0 '82n+2*e+w' 'vdd'
+ 102n 'vdd' '102n+e' 0 '102n+e+w' 0 '102n+2*e+w' 'vdd'
+ 122n 'vdd' '122n+e' 0 '122n+e+w' 0 '122n+2*e+w' 'vdd'
+ 142n 'vdd' '142n+e' 0 '142n+e+w' 0 '142n+2*e+w' 'vdd'
+ 162n 'vdd' '162n+e' 0 '162n+e+w' 0 '162n+2*e+w' 'vdd'
+ 182n 'vdd' '182n+e' 0 '182n+e+w' 0 '182n+2*e+w' 'vdd'
+ 202n 'vdd' '202n+e' 0 '202.1n+e+w' 0 '202.1n+2*e+w' 'vdd'
+ 222n 'vdd' '222n+e' 0 '222.3n+e+w' 0 '222.3n+2*e+w' 'vdd'
+ 242.1n 'vdd' '242.1n+e' 0 '242.1n+e+w' 0 '242.1n+2*e+w' 'vdd'
+ 262.3n 'vdd' '262.3n+e' 0 '262.3n+e+w' 0 '262.3n+2*e+w' 'vdd'
+ 282n 'vdd' '282n+e' 0 '282n+e+w' 0 '282n+2*e+w' 'vdd'
+ 302n 'vdd' '302n+e' 0 '303n+e+w' 0 '303n+2*e+w' 'vdd'
+ 322n 'vdd' '322n+e' 0 '323n+e+w' 0 '323n+2*e+w' 'vdd'
+ 342n 'vdd' '342n+e' 0 '343n+e+w' 0 '343n+2*e+w' 'vdd'
+ 362n 'vdd' '362n+e' 0 '363n+e+w' 0 '363n+2*e+w' 'vdd'
+ 382n 'vdd' '382n+e' 0 '383n+e+w' 0 '383n+2*e+w' 'vdd'
+ 402n 'vdd' '402n+e' 0 '403n+e+w' 0 '403n+2*e+w' 'vdd'
+ 422n 'vdd' '422n+e' 0 '423n+e+w' 0 '423n+2*e+w' 'vdd'
+ 442n 'vdd' '442n+e' 0 '443n+e+w' 0 '443n+2*e+w' 'vdd'
+ 462n 'vdd' '462n+e' 0 '463n+e+w' 0 '463n+2*e+w' 'vdd'
+ 483n 'vdd' '483n+e' 0 '483n+e+w' 0 '483n+2*e+w' 'vdd'
+ 503n 'vdd' '503n+e' 0 '503n+e+w' 0 '503n+2*e+w' 'vdd'
+ 523n 'vdd' '523n+e' 0 '523n+e+w' 0 '523n+2*e+w' 'vdd'
+ 543n 'vdd' '543n+e' 0 '543n+e+w' 0 '543n+2*e+w' 'vdd'
+ 563n 'vdd' '563n+e' 0 '563n+e+w' 0 '563n+2*e+w' 'vdd'
+ 583n 'vdd' '583n+e' 0 '583n+e+w' 0 '583n+2*e+w' 'vdd'
+ 603n 'vdd' '603n+e' 0 '603n+e+w' 0 '603n+2*e+w' 'vdd'
+ 623n 'vdd' '623n+e' 0 '623n+e+w' 0 '623n+2*e+w' 'vdd'
+ 642n 'vdd' '642n+e' 0 '642n+e+w' 0 '642n+2*e+w' 'vdd'
+ 682n 'vdd' '682n+e' 0 '682n+e+w' 0 '682n+2*e+w' 'vdd'
+ 702n 'vdd' '702n+e' 0 '702n+e+w' 0 '702n+2*e+w' 'vdd'
+ 722n 'vdd' '722n+e' 0 '722n+e+w' 0 '722n+2*e+w' 'vdd'
+ 742n 'vdd' '742n+e' 0 '742.5n+e+w' 0 '742.5n+2*e+w' 'vdd'
+ 762.5n 'vdd' '762.5n+e' 0 '762.5n+e+w' 0 '762.5n+2*e+w' 'vdd'
+ 782n 'vdd' '782n+e' 0 '783n+e+w' 0 '783n+2*e+w' 'vdd'
+ 803n 'vdd' '803n+e' 0 '803n+e+w' 0 '803n+2*e+w' 'vdd'
+ 822n 'vdd' '822n+e' 0 '824n+e+w' 0 '824n+2*e+w' 'vdd'
+ 844n 'vdd' '844n+e' 0 '844n+e+w' 0 '844n+2*e+w' 'vdd'
+ 862n 'vdd' '862n+e' 0 '866n+e+w' 0 '866n+2*e+w' 'vdd'
+ 886n 'vdd' '886n+e' 0 '886n+e+w' 0 '886n+2*e+w' 'vdd')
vdn dn_source 0 dc 0 pwl(0 0
+ 22n 0 '22n+e' 'vdd' '22n+e+w' 'vdd' '22n+2*e+w' 0
+ 42n 0 '42n+e' 'vdd' '42n+e+w' 'vdd' '42n+2*e+w' 0
+ 62n 0 '62n+e' 'vdd' '62n+e+w' 'vdd' '62n+2*e+w' 0
+ 82n 0 '82n+e' 'vdd' '82n+e+w' 'vdd' '82n+2*e+w' 0
+ 102n 0 '102n+e' 'vdd' '102n+e+w' 'vdd' '102n+2*e+w' 0
+ 122n 0 '122n+e' 'vdd' '122n+e+w' 'vdd' '122n+2*e+w' 0
+ 142n 0 '142n+e' 'vdd' '142n+e+w' 'vdd' '142n+2*e+w' 0
+ 162n 0 '162n+e' 'vdd' '162n+e+w' 'vdd' '162n+2*e+w' 0
+ 182n 0 '182n+e' 'vdd' '182n+e+w' 'vdd' '182n+2*e+w' 0
+ 202.1n 0 '202.1n+e' 'vdd' '202.1n+e+w' 'vdd' '202.1n+2*e+w' 0
+ 222.3n 0 '222.3n+e' 'vdd' '222.3n+e+w' 'vdd' '222.3n+2*e+w' 0
+ 242n 0 '242n+e' 'vdd' '242.1n+e+w' 'vdd' '242.1n+2*e+w' 0
+ 262n 0 '262n+e' 'vdd' '262.3n+e+w' 'vdd' '262.3n+2*e+w' 0
+ 282n 0 '282n+e' 'vdd' '282n+e+w' 'vdd' '282n+2*e+w' 0
+ 303n 0 '303n+e' 'vdd' '303n+e+w' 'vdd' '303n+2*e+w' 0
+ 323n 0 '323n+e' 'vdd' '323n+e+w' 'vdd' '323n+2*e+w' 0
+ 343n 0 '343n+e' 'vdd' '343n+e+w' 'vdd' '343n+2*e+w' 0
+ 363n 0 '363n+e' 'vdd' '363n+e+w' 'vdd' '363n+2*e+w' 0
+ 383n 0 '383n+e' 'vdd' '383n+e+w' 'vdd' '383n+2*e+w' 0
+ 403n 0 '403n+e' 'vdd' '403n+e+w' 'vdd' '403n+2*e+w' 0
+ 423n 0 '423n+e' 'vdd' '423n+e+w' 'vdd' '423n+2*e+w' 0
+ 443n 0 '443n+e' 'vdd' '443n+e+w' 'vdd' '443n+2*e+w' 0
+ 463n 0 '463n+e' 'vdd' '463n+e+w' 'vdd' '463n+2*e+w' 0
+ 482n 0 '482n+e' 'vdd' '483n+e+w' 'vdd' '483n+2*e+w' 0
+ 502n 0 '502n+e' 'vdd' '503n+e+w' 'vdd' '503n+2*e+w' 0
+ 522n 0 '522n+e' 'vdd' '523n+e+w' 'vdd' '523n+2*e+w' 0
+ 542n 0 '542n+e' 'vdd' '543n+e+w' 'vdd' '543n+2*e+w' 0
+ 562n 0 '562n+e' 'vdd' '563n+e+w' 'vdd' '563n+2*e+w' 0
+ 582n 0 '582n+e' 'vdd' '583n+e+w' 'vdd' '583n+2*e+w' 0
+ 602n 0 '602n+e' 'vdd' '603n+e+w' 'vdd' '603n+2*e+w' 0
+ 622n 0 '622n+e' 'vdd' '623n+e+w' 'vdd' '623n+2*e+w' 0
+ 662n 0 '662n+e' 'vdd' '662n+e+w' 'vdd' '662n+2*e+w' 0
+ 682n 0 '682n+e' 'vdd' '682n+e+w' 'vdd' '682n+2*e+w' 0
+ 702n 0 '702n+e' 'vdd' '702n+e+w' 'vdd' '702n+2*e+w' 0
+ 722n 0 '722n+e' 'vdd' '722n+e+w' 'vdd' '722n+2*e+w' 0
+ 742.5n 0 '742.5n+e' 'vdd' '742.5n+e+w' 'vdd' '742.5n+2*e+w' 0
+ 762n 0 '762n+e' 'vdd' '762.5n+e+w' 'vdd' '762.5n+2*e+w' 0
+ 783n 0 '783n+e' 'vdd' '783n+e+w' 'vdd' '783n+2*e+w' 0
+ 802n 0 '802n+e' 'vdd' '803n+e+w' 'vdd' '803n+2*e+w' 0
+ 824n 0 '824n+e' 'vdd' '824n+e+w' 'vdd' '824n+2*e+w' 0
+ 842n 0 '842n+e' 'vdd' '844n+e+w' 'vdd' '844n+2*e+w' 0
+ 866n 0 '866n+e' 'vdd' '866n+e+w' 'vdd' '866n+2*e+w' 0
+ 882n 0 '882n+e' 'vdd' '886n+e+w' 'vdd' '886n+2*e+w' 0)
vdnb dnb_source 0 dc 'vdd' pwl(0 'vdd'
+ 22n 'vdd' '22n+e' 0 '22n+e+w' 0 '22n+2*e+w' 'vdd'
+ 42n 'vdd' '42n+e' 0 '42n+e+w' 0 '42n+2*e+w' 'vdd'
+ 62n 'vdd' '62n+e' 0 '62n+e+w' 0 '62n+2*e+w' 'vdd'
+ 82n 'vdd' '82n+e' 0 '82n+e+w' 0 '82n+2*e+w' 'vdd'
+ 102n 'vdd' '102n+e' 0 '102n+e+w' 0 '102n+2*e+w' 'vdd'
+ 122n 'vdd' '122n+e' 0 '122n+e+w' 0 '122n+2*e+w' 'vdd'
+ 142n 'vdd' '142n+e' 0 '142n+e+w' 0 '142n+2*e+w' 'vdd'
+ 162n 'vdd' '162n+e' 0 '162n+e+w' 0 '162n+2*e+w' 'vdd'
+ 182n 'vdd' '182n+e' 0 '182n+e+w' 0 '182n+2*e+w' 'vdd'
+ 202.1n 'vdd' '202.1n+e' 0 '202.1n+e+w' 0 '202.1n+2*e+w' 'vdd'
+ 222.3n 'vdd' '222.3n+e' 0 '222.3n+e+w' 0 '222.3n+2*e+w' 'vdd'
+ 242n 'vdd' '242n+e' 0 '242.1n+e+w' 0 '242.1n+2*e+w' 'vdd'
+ 262n 'vdd' '262n+e' 0 '262.3n+e+w' 0 '262.3n+2*e+w' 'vdd'
+ 282n 'vdd' '282n+e' 0 '282n+e+w' 0 '282n+2*e+w' 'vdd'
+ 303n 'vdd' '303n+e' 0 '303n+e+w' 0 '303n+2*e+w' 'vdd'
+ 323n 'vdd' '323n+e' 0 '323n+e+w' 0 '323n+2*e+w' 'vdd'
+ 343n 'vdd' '343n+e' 0 '343n+e+w' 0 '343n+2*e+w' 'vdd'
+ 363n 'vdd' '363n+e' 0 '363n+e+w' 0 '363n+2*e+w' 'vdd'
+ 383n 'vdd' '383n+e' 0 '383n+e+w' 0 '383n+2*e+w' 'vdd'
+ 403n 'vdd' '403n+e' 0 '403n+e+w' 0 '403n+2*e+w' 'vdd'
+ 423n 'vdd' '423n+e' 0 '423n+e+w' 0 '423n+2*e+w' 'vdd'
+ 443n 'vdd' '443n+e' 0 '443n+e+w' 0 '443n+2*e+w' 'vdd'
+ 463n 'vdd' '463n+e' 0 '463n+e+w' 0 '463n+2*e+w' 'vdd'
+ 482n 'vdd' '482n+e' 0 '483n+e+w' 0 '483n+2*e+w' 'vdd'
+ 502n 'vdd' '502n+e' 0 '503n+e+w' 0 '503n+2*e+w' 'vdd'
+ 522n 'vdd' '522n+e' 0 '523n+e+w' 0 '523n+2*e+w' 'vdd'
+ 542n 'vdd' '542n+e' 0 '543n+e+w' 0 '543n+2*e+w' 'vdd'
+ 562n 'vdd' '562n+e' 0 '563n+e+w' 0 '563n+2*e+w' 'vdd'
+ 582n 'vdd' '582n+e' 0 '583n+e+w' 0 '583n+2*e+w' 'vdd'
+ 602n 'vdd' '602n+e' 0 '603n+e+w' 0 '603n+2*e+w' 'vdd'
+ 622n 'vdd' '622n+e' 0 '623n+e+w' 0 '623n+2*e+w' 'vdd'
+ 662n 'vdd' '662n+e' 0 '662n+e+w' 0 '662n+2*e+w' 'vdd'
+ 682n 'vdd' '682n+e' 0 '682n+e+w' 0 '682n+2*e+w' 'vdd'
+ 702n 'vdd' '702n+e' 0 '702n+e+w' 0 '702n+2*e+w' 'vdd'
+ 722n 'vdd' '722n+e' 0 '722n+e+w' 0 '722n+2*e+w' 'vdd'
+ 742.5n 'vdd' '742.5n+e' 0 '742.5n+e+w' 0 '742.5n+2*e+w' 'vdd'
+ 762n 'vdd' '762n+e' 0 '762.5n+e+w' 0 '762.5n+2*e+w' 'vdd'
+ 783n 'vdd' '783n+e' 0 '783n+e+w' 0 '783n+2*e+w' 'vdd'
+ 802n 'vdd' '802n+e' 0 '803n+e+w' 0 '803n+2*e+w' 'vdd'
+ 824n 'vdd' '824n+e' 0 '824n+e+w' 0 '824n+2*e+w' 'vdd'
+ 842n 'vdd' '842n+e' 0 '844n+e+w' 0 '844n+2*e+w' 'vdd'
+ 866n 'vdd' '866n+e' 0 '866n+e+w' 0 '866n+2*e+w' 'vdd'
+ 882n 'vdd' '882n+e' 0 '886n+e+w' 0 '886n+2*e+w' 'vdd')
rup up_source up 200
rupb upb_source upb 200
rdn dn_source dn 200
rdnb dnb_source dnb 200

* device under test
xpump vdd_pump vss iref up upb dn dnb trim4 trim3 trim2 trim1 trim0 boost enable out charge_pump

* output forcing for the static tests
* The force resistor is 1 mohm for the static tests and 1 Tohm for the transient, where .ic sets the start.
vforce out_force 0 0.85
rforce out_force out 1e12

* loop filter cell as the load, its presets off
vmeter out vctrl 0
xfilter vdd vss vctrl boost vss vss vss vlow vmid vhigh loop_filter
.ic v(out)=0.85 v(vctrl)=0.85 v(xfilter.plate)=0.85

* Gear, because trap rings on the switching edges and moves a cycle's charge by tenths of a fC
.options method=gear savecurrents=0
.control
set num_threads=1
set failed = 0
echo "charge_pump: operating point"
op
let supply = v(vdd)
set high = "$&supply"

* check iref against the tap voltage over Rreference
let rref_ohm = -1 / i(vrref)
let iref_ua = i(viref) * 1e6
let iref_error_pct = 100 * (i(viref) * rref_ohm / v(xbias.tap) - 1)
echo iref_ua = $&iref_ua
set irefua = "$&iref_ua"
echo iref_error_pct = $&iref_error_pct

* hold the output for the static tests
alter rforce 1e-3

* measure up and down currents at three outputs
echo "charge_pump: currents against out"
foreach boostcode 0 1
  if $boostcode = 1
    alter vboost dc=$high
  end
  set worst = 0
  foreach vout 0.55 0.85 1.15
    alter vforce dc=$vout
    alter vup dc=$high
    alter vupb dc=0
    alter vdn dc=0
    alter vdnb dc=$high
    op
    let iup = vforce#branch * 1e6
    set iup = "$&iup"
    alter vup dc=0
    alter vupb dc=$high
    alter vdn dc=$high
    alter vdnb dc=0
    op
    let idn = -vforce#branch * 1e6
    set idn = "$&idn"
    let mismatch = 200 * ($iup - $idn) / ($iup + $idn)
    echo i_up_ua_boost{$boostcode}_out{$vout} = $iup
    echo i_dn_ua_boost{$boostcode}_out{$vout} = $idn
    echo mismatch_pct_boost{$boostcode}_out{$vout} = $&mismatch
    if abs(mismatch) > $worst
      let worstvalue = abs(mismatch)
      set worst = "$&worstvalue"
    end
  end
  echo mismatch_max_pct_boost{$boostcode} = $worst
end
alter vforce dc=0.85
alter vdn dc=0
alter vdnb dc=$high

* turn enable off with both legs and boost on
echo "charge_pump: enable low"
alter venable dc=0
alter vup dc=$high
alter vupb dc=0
op
let i_off_na = vforce#branch * 1e9
echo i_disabled_na = $&i_off_na
alter venable dc=$high
alter vboost dc=0
alter vup dc=0
alter vupb dc=$high
alter vdn dc=0
alter vdnb dc=$high

* sweep trim codes 8 to 31 at 0.85 V against units of iref / 8
echo "charge_pump: trim codes"
set worst = 0
set codevalue = 8
while $codevalue < 32
  let code = $codevalue
  let level4 = floor(code / 16) * $high
  let level3 = (floor(code / 8) - 2 * floor(code / 16)) * $high
  let level2 = (floor(code / 4) - 2 * floor(code / 8)) * $high
  let level1 = (floor(code / 2) - 2 * floor(code / 4)) * $high
  let level0 = (code - 2 * floor(code / 2)) * $high
  alter vtrim4 dc=$&level4
  alter vtrim3 dc=$&level3
  alter vtrim2 dc=$&level2
  alter vtrim1 dc=$&level1
  alter vtrim0 dc=$&level0
  alter vup dc=$high
  alter vupb dc=0
  alter vdn dc=0
  alter vdnb dc=$high
  op
  let iup = vforce#branch * 1e6
  set iup = "$&iup"
  let iref_now = i(viref) * 1e6
  set irefnow = "$&iref_now"
  alter vup dc=0
  alter vupb dc=$high
  alter vdn dc=$high
  alter vdnb dc=0
  op
  let idn = -vforce#branch * 1e6
  set idn = "$&idn"
  let ideal = $codevalue * $irefnow / 8
  let error_up = 100 * ($iup / ideal - 1)
  let error_dn = 100 * ($idn / ideal - 1)
  if $codevalue = 8 | $codevalue = 12 | $codevalue = 16 | $codevalue = 17 | $codevalue = 24 | $codevalue = 31
    echo i_up_ua_code{$codevalue} = $iup
    echo i_dn_ua_code{$codevalue} = $idn
  end
  if abs(error_up) > $worst
    let worstvalue = abs(error_up)
    set worst = "$&worstvalue"
  end
  if abs(error_dn) > $worst
    let worstvalue = abs(error_dn)
    set worst = "$&worstvalue"
  end
  let next = $codevalue + 1
  set codevalue = "$&next"
end
echo linearity_max_pct = $worst
alter vdn dc=0
alter vdnb dc=$high

* restore code 16
alter vtrim4 dc=$high
alter vtrim3 dc=0
alter vtrim2 dc=0
alter vtrim1 dc=0
alter vtrim0 dc=0

* measure leakage with both switches off
echo "charge_pump: leakage"
alter vup dc=0
alter vupb dc=$high
set worst = 0
foreach vout 0.55 0.85 1.15
  alter vforce dc=$vout
  op
  let leak = vforce#branch * 1e9
  echo leakage_na_out{$vout} = $&leak
  if abs(leak) > $worst
    let worstvalue = abs(leak)
    set worst = "$&worstvalue"
  end
end
echo leakage_max_na = $worst

* measure static power at 0.85 V, the pump's own supply current
alter vforce dc=0.85
op
let power = (i(viref) - vpump#branch) * $high * 1e6
echo power_uw = $&power

* run the pulse transient at three trim codes
* Code 17 comes first and also gives the figures of the single pulses and aligned pairs.
set worstnear = 0
set worstline = 0
set minboost = 1000
set worstnet = 0
set first = 1
foreach trimcode 17 12 24
  echo "charge_pump: pulse transient at code $trimcode"
  let code = $trimcode
  let level4 = floor(code / 16) * $high
  let level3 = (floor(code / 8) - 2 * floor(code / 16)) * $high
  let level2 = (floor(code / 4) - 2 * floor(code / 8)) * $high
  let level1 = (floor(code / 2) - 2 * floor(code / 4)) * $high
  let level0 = (code - 2 * floor(code / 2)) * $high
  alter vtrim4 dc=$&level4
  alter vtrim3 dc=$&level3
  alter vtrim2 dc=$&level2
  alter vtrim1 dc=$&level1
  alter vtrim0 dc=$&level0

  * take the static currents at 0.85 V and each source's overdrive as 2 Id / gm
  alter rforce 1e-3
  alter vforce dc=0.85
  alter vboost dc=0
  alter vup dc=$high
  alter vupb dc=0
  alter vdn dc=0
  alter vdnb dc=$high
  op
  let value = vforce#branch
  set iup = "$&value"
  let value = 2 * @m.xpump.xmpupsource.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xpump.xmpupsource.msky130_fd_pr__pfet_01v8_lvt[gm]
  set vovup = "$&value"
  let value = -1
  alter vup dc=0
  alter vupb dc=$high
  alter vdn dc=$high
  alter vdnb dc=0
  op
  let value = -vforce#branch
  set idn = "$&value"
  let value = 2 * @m.xpump.xmndownsource.msky130_fd_pr__nfet_01v8[id] / @m.xpump.xmndownsource.msky130_fd_pr__nfet_01v8[gm]
  set vovdn = "$&value"
  let value = -1
  alter vboost dc=$high
  op
  let value = -vforce#branch
  set idnboost = "$&value"
  let value = 2 * @m.xpump.xmnboostsource.msky130_fd_pr__nfet_01v8[id] / @m.xpump.xmnboostsource.msky130_fd_pr__nfet_01v8[gm]
  set vovboostdn = "$&value"
  let value = -1
  alter vup dc=$high
  alter vupb dc=0
  alter vdn dc=0
  alter vdnb dc=$high
  op
  let value = vforce#branch
  set iupboost = "$&value"
  let value = 2 * @m.xpump.xmpboostsource.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xpump.xmpboostsource.msky130_fd_pr__pfet_01v8_lvt[gm]
  set vovboostup = "$&value"
  let value = -1
  alter vup dc=0
  alter vupb dc=$high
  alter vboost dc=0
  alter rforce 1e12

  * check each overdrive, since a failed expression leaves the last value in place
  foreach overdrive_value $vovup $vovdn $vovboostup $vovboostdn
    if $overdrive_value < 0.05 | $overdrive_value > 0.6
      echo error: source overdrive $overdrive_value V is not plausible
      set failed = 1
    end
  end
  let iup_ua = $iup * 1e6
  let idn_ua = $idn * 1e6
  echo i_up_ua_code{$trimcode} = $&iup_ua
  echo i_dn_ua_code{$trimcode} = $&idn_ua

  tran 5p 903n 0 5p
  let period = 20e-9

  * measure single pulses and aligned pairs, normal cycles 0 to 9 and boosted cycles 32 to 36
  if $first = 1
    foreach boostcode 0 1
      let base = 2e-9 + $boostcode * 32 * period
      let q_up = -1e30
      let q_dn = -1e30
      let q_pair = -1e30
      let q_last = -1e30
      let p_avg = -1e30
      let start = base - 1e-9
      let stop = start + period
      meas tran q_up integ i(vmeter) from=$&start to=$&stop
      let start = start + period
      let stop = start + period
      meas tran q_dn integ i(vmeter) from=$&start to=$&stop
      let start = start + period
      let stop = start + period
      meas tran q_pair integ i(vmeter) from=$&start to=$&stop
      let start = base - 1e-9 + (4 + 5 * (1 - $boostcode)) * period
      let stop = start + period
      meas tran q_last integ i(vmeter) from=$&start to=$&stop
      let start = base - 1e-9
      let stop = start + 5 * period
      meas tran p_avg avg i(vpump) from=$&start to=$&stop
      if q_up < -1e29 | q_dn < -1e29 | q_pair < -1e29 | q_last < -1e29 | p_avg < -1e29
        echo error: pulse charge measure failed
        set failed = 1
      end
      let q_up_fc = q_up * 1e15
      let q_dn_fc = -q_dn * 1e15
      let q_imbalance_fc = q_pair * 1e15
      let q_imbalance_last_fc = q_last * 1e15
      let power_pulsing_uw = ($irefua * 1e-6 - p_avg) * $high * 1e6
      echo q_up_fc_boost{$boostcode} = $&q_up_fc
      echo q_dn_fc_boost{$boostcode} = $&q_dn_fc
      echo q_imbalance_fc_boost{$boostcode} = $&q_imbalance_fc
      echo q_imbalance_last_fc_boost{$boostcode} = $&q_imbalance_last_fc
      echo power_pulsing_uw_boost{$boostcode} = $&power_pulsing_uw
    end
  end

  * integrate each cycle from 1 ns before its first edge
  let charge = vector(45)
  let index = 0
  while index < 45
    let q_cycle = -1e30
    let start = 1e-9 + index * period
    let stop = start + period
    meas tran q_cycle integ i(vmeter) from=$&start to=$&stop
    if q_cycle < -1e29
      echo error: cycle charge measure failed
      set failed = 1
    end
    let charge[index] = q_cycle
    let index = index + 1
  end

  * report the net charge of the eighth aligned pair in a row
  let locked_net_fc = charge[9] * 1e15
  echo locked_net_fc_code{$trimcode} = $&locked_net_fc
  if abs(locked_net_fc) > $worstnet
    let value = abs(locked_net_fc)
    set worstnet = "$&value"
  end

  * take the near-lock fractions from the 300 ps lead less the 100 ps lead
  let near_up_pct = 100 * (charge[11] - charge[10]) / ($iup * 200e-12)
  let near_dn_pct = 100 * (charge[12] - charge[13]) / ($idn * 200e-12)
  echo near_up_pct_code{$trimcode} = $&near_up_pct
  echo near_dn_pct_code{$trimcode} = $&near_dn_pct
  if abs(near_up_pct - 100) > $worstnear
    let value = abs(near_up_pct - 100)
    set worstnear = "$&value"
  end
  if abs(near_dn_pct - 100) > $worstnear
    let value = abs(near_dn_pct - 100)
    set worstnear = "$&value"
  end

  * compare boosted pairs with the boosted current times the lead, less the aligned boosted pair
  let q_aligned = charge[36]
  let iupboost = $iupboost
  let idnboost = $idnboost
  let first_pair_pct = 100 * (charge[15] - q_aligned) / (iupboost * 1e-9)
  echo boost_first_pair_pct_code{$trimcode} = $&first_pair_pct
  let lowest = first_pair_pct
  let index = 16
  while index < 32
    if index < 24
      let pair_pct = 100 * (charge[index] - q_aligned) / (iupboost * 1e-9)
    else
      let pair_pct = 100 * (charge[index] - q_aligned) / (-idnboost * 1e-9)
    end
    if pair_pct < lowest
      let lowest = pair_pct
    end
    let index = index + 1
  end
  set worstratio = 0
  let cycle = 37
  foreach lead 0.5 -0.5 1 -1 2 -2 4 -4
    let lead_s = $lead * 1e-9
    if lead_s > 0
      let expected = iupboost * lead_s
    else
      let expected = idnboost * lead_s
    end
    let pair_pct = 100 * (charge[cycle] - q_aligned) / expected
    if $first = 1
      let q_lead_fc = charge[cycle] * 1e15
      let expected_fc = expected * 1e15
      let ratio = pair_pct / 100
      echo q_boost_fc_lead{$lead}ns = $&q_lead_fc
      echo q_expected_fc_lead{$lead}ns = $&expected_fc
      echo q_ratio_lead{$lead}ns = $&ratio
      if abs(ratio - 1) > $worstratio
        let value = abs(ratio - 1)
        set worstratio = "$&value"
      end
    end
    if pair_pct < lowest
      let lowest = pair_pct
    end
    let cycle = cycle + 1
  end
  if $first = 1
    let worst_pct = 100 * $worstratio
    echo boost_pair_error_max_pct = $&worst_pct
  end
  echo boost_min_pair_pct_code{$trimcode} = $&lowest
  if lowest < $minboost
    set minboost = "$&lowest"
  end

  * measure each gate line's excursion during the near-lock pulses and the boosted leads
  let lineindex = 0
  foreach line pbias nbias pbias_boost nbias_boost
    if lineindex < 2
      let first_cycle = 10
      let last_cycle = 13
    else
      let first_cycle = 15
      let last_cycle = 31
    end
    if lineindex = 0
      let overdrive = $vovup
    end
    if lineindex = 1
      let overdrive = $vovdn
    end
    if lineindex = 2
      let overdrive = $vovboostup
    end
    if lineindex = 3
      let overdrive = $vovboostdn
    end
    let move = 0
    let index = first_cycle
    while index <= last_cycle
      let v_rest = -1e30
      let v_high = -1e30
      let v_low = -1e30
      let start = 2e-9 + index * period - 1.5e-9
      let stop = start + 1.2e-9
      meas tran v_rest avg v(xpump.$line) from=$&start to=$&stop
      let start = 2e-9 + index * period
      let stop = start + 5.5e-9
      meas tran v_high max v(xpump.$line) from=$&start to=$&stop
      meas tran v_low min v(xpump.$line) from=$&start to=$&stop
      if v_rest < -1e29 | v_high < -1e29 | v_low < -1e29
        echo error: gate line measure failed
        set failed = 1
      end
      if abs(v_high - v_rest) > move
        let move = abs(v_high - v_rest)
      end
      if abs(v_low - v_rest) > move
        let move = abs(v_low - v_rest)
      end
      let index = index + 1
    end
    let move_mv = move * 1e3
    let move_pct = 100 * move / overdrive
    let overdrive_mv = overdrive * 1e3
    echo overdrive_mv_{$line}_code{$trimcode} = $&overdrive_mv
    echo line_move_mv_{$line}_code{$trimcode} = $&move_mv
    echo line_move_pct_{$line}_code{$trimcode} = $&move_pct
    if move_pct > $worstline
      set worstline = "$&move_pct"
    end
    let lineindex = lineindex + 1
  end
  set first = 0
end

* report the worst over the three codes
echo near_error_max_pct = $worstnear
echo boost_min_pair_pct = $minboost
echo locked_net_max_fc = $worstnet
echo line_move_max_pct = $worstline

if $failed = 1
  quit 1
end
quit 0
.endc
.end
