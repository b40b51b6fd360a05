# Trim table not read by Icarus

The generated table rtl/pll_ctrl_table.svh declares `localparam int KG [0:7]`, which Verilator and synthesis read. Icarus Verilog 13 stops on it with "sorry: unpacked array parameters are not supported yet", and it also refuses a packed array parameter, so the reset test did not compile.

The reset test (`python3 tb/logic_reset.py`) now writes build/logic/icarus/pll_ctrl_table.svh, a copy that holds the same eight values as a net array named KG, and puts that folder ahead of rtl/ on the include path. pll_ctrl indexes KG the same way in both. The copy fails the test when the generated line no longer has the expected form, so a change of the generator cannot slip past it.
