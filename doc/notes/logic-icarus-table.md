# Trim table not read by Icarus or by Yosys

The generated table rtl/pll_ctrl_table.svh first declared `localparam int KG [0:7]`, which Verilator reads. Icarus Verilog 13 stops on it with "sorry: unpacked array parameters are not supported yet", and Yosys's own front end stops with `rtl/pll_ctrl_table.svh:3: ERROR: syntax error, unexpected '['`.

The reset test then compiled against a rewritten copy of the table, a net array with the same values. That kept Icarus running but hid the Yosys failure, because no test read the real file with another front end.

`python3 -m soncorepll.gentable` now writes the table as a function, `kg(bin)`, holding a case on the bin, and pll_ctrl calls it. Verilator, Icarus and Yosys (`read_verilog -sv` and `read_slang`) all read that form. The rewrite is gone, and the reset test compiles the file in rtl/. tests/test_rtl_read.py reads the RTL with Yosys's own front end on every test run.
