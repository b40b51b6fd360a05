# Trim bin taken from half the gap

The first pll_ctrl built the bin of the target in the tuning window from 128 - c1 with two zero bits appended, which is 4 (128 - c1) where the rule asks for 8 (128 - c1). The bin came out about half its value and the trim read a lower entry of the table. A closed-loop cold start at N = 20 on tests/cases/corner_straight.json set trim 9 where the rule gives 11 (c1 = 110, c2 = 149). The loop still locked, so only the comparison of band and trim with the calibration rule showed the fault.

The gap is now shifted left by three bits. The logic bench replays every calibration through `model.calibrate` with the counts that the RTL took and fails any band or trim that differs. tests/faults/logic_bin_scale.patch puts the slip back. Applied to a copy of the tree, `python3 tb/logic_bench.py` printed failures = 15 (of 132 cases) with the corner files in soncorepll/corners, for example trim 10 against 11 for the cold start at tt and N = 19.
