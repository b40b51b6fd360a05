* ngspice start-up for the block testbenches
* The kit takes W as the total width of all fingers only in this mode
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
