Closing the loop
================

The loop was first closed on behavioural stand-ins of every leaf cell (``benches/behavioural``), and the cells
were then replaced by their transistor schematics a few at a time, with the loop locked after every step. The
stand-ins keep the ports of the cells. The ring and divider stand-ins are XSPICE models (``d_osc`` with eight band
tables, ``d_fdiv`` behind a restart gate), and they serve as the behavioural oscillator and dividers of the
two-run form if the transistor lock run ever exceeds its time.

Each row below is one run of ``python3 benches/loop.py --corner tt --settle-us 2.5 --behavioural CELLS`` at the
typical corner, N = 20, from the vmid preset with a 2 ns phase error, boosted for the first 64 reference cycles.
The figures are over the last 20 reference cycles. The spur is the schematic figure, since the PFD and pump are not
drawn yet. These runs were made before the estimated wire loads were added inside the cells, and the ring
schematic changed between the last two rows, so the final figures are those of the sign-off run in the README.

.. list-table::
   :header-rows: 1

   * - Cells on transistors
     - Locked
     - Static phase error (ps)
     - TIE p-p (ps)
     - Spur, schematic (dBc)
     - Power (mW)
     - Lock run CPU (min)
   * - none
     - yes
     - 79.5
     - 19.1
     - -53.9
     - 0.36
     - 7.8
   * - bias, loop_filter
     - yes
     - 79.6
     - 19.8
     - -50.7
     - 0.52
     - 10.8
   * - and ref_buffer, pfd, clock_buffer
     - yes
     - 9.5
     - 2.4
     - -80.8
     - 1.52
     - 23.9
   * - and charge_pump
     - yes
     - 41.3
     - 4.3
     - -49.2
     - 1.63
     - 28.6
   * - and ring_vco
     - yes
     - 22.4
     - 6.0
     - -63.4
     - 2.51
     - 29.0
   * - and div23_cell, divider_control (all)
     - yes
     - 1.7
     - 2.4
     - -60.7
     - 3.12
     - 26.8

The stand-in PFD and clock buffer switch through XSPICE bridges with fixed 40 ps edges, which shows as the
80 ps static phase error and 19 ps of TIE in the first two rows. Those figures describe the stand-ins and not the
design. The power of the first rows excludes the cells still on stand-ins.
