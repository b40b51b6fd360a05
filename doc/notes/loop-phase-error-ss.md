# Static phase error at ss

The locked loop settles with the divided edge 99.7 ps early at ss, against the 120 ps limit, while the pump alone
gives 10.8 ps and the PFD alone 0.1 ps there (`signoff sim signoff/charge_pump.toml pump`,
`signoff sim signoff/pfd.toml pfd`). The settling run of 15:24 UTC gives -14.3 ps at tt and +1.2 ps at ff.

## Cause

In the locked loop UP and DN fire every cycle for about the PFD's reset width. The dump switches, which steer each
source's current away while its pulse is off, return charge onto the pump's own bias lines at every edge. In a
probe of the ss lock run, pbias and nbias moved by +28 mV and -41 mV during the pulses, so the sources delivered
about 70 % of Icp times the pulse width, and the DN leg lost more than the UP leg. The net is about +1.25 fC a
cycle that the loop must cancel with an early divided edge. The pump's leakage accounts for about 1 ps. The
divided clock's slower edge into the PFD adds -20 ps (ss), -14 ps (tt) and -10 ps (ff).

The pump bench cannot see this, because it fires aligned pairs from ideal sources with the bias lines settled
between pairs, which is why the pump alone gives only 10.8 ps.

## Attempt

Giving the dump switches their own bias lines (pdump and ndump) in the charge pump moved the loop's error at ss
from -102 ps to -28 ps in a trial run, but it raised the pump bench's own figure to 30, 37.7 and 45.4 ps at tt,
ss and ff, past the 45 ps stretch goal at ff, and put the first boosted pair's charge at ff over its budget. It
was not adopted. The row is met with 20 ps to spare, and the cause stands in `signoff/pending`
(`loop_phase_error_ss`) until the pump is redrawn with the layout.

## Where the 69 ps comes from

A rerun of the judged cycles of the ss settling run (the run of 07:55 UTC on 23 December, rerun at 08:47 UTC with
the PFD's outputs and the pump's output current saved) gives, over 19 locked cycles:

| Figure | ss |
| --- | --- |
| Divided edge against the reference at the PFD's inputs | -69.2 ps |
| UP rise after ref_pfd, DN rise after div_clk | 281.4 ps, 335.0 ps |
| UP and DN width at half swing | 465.2 ps, 521.7 ps |
| Rise time of up and dn, 10 to 90 % | 108.7 ps, 215.2 ps |
| Net charge into vctrl over a cycle | -0.04 fC |

The dn line is slow because it carries 23.3 um of gate in the pump (the NOR gates' 8.4 and 12 um pmos) against
6.2 um on up, from the same 1.68 um and 0.84 um driver. In lock the DN pulse is 57 ps wider than the UP pulse,
which balances about 1.05 fC that the pump delivers in excess on UP with the loop's own pulses, against 0.44 fC for
the pump bench's aligned pairs with 50 ps edges. The PFD's own skews cancel in part: DN rises 54 ps later than UP
from its input and falls 41 ps later, so with aligned inputs DN would be 13 ps narrower. The divided edge must then
come 57 + 13 = 69 ps early. The pump's excess in the loop's conditions, not the PFD, is the larger part.

## Attempts on the 50 ps budget

Each attempt reran the ss settling run's stretch and judged cycles from the same start (decks of the run of
07:55 UTC, runs started at 08:53 UTC) with the pump of the cascoded DN copy and the park feed.

| Attempt | Divided edge at ss | DN width minus UP width | DN rise, 10 to 90 % |
| --- | --- | --- | --- |
| Pump with the cascoded DN copy and the park feed | -55.8 ps | 42.8 ps | 215.2 ps |
| The same, with the PFD's dn and dnb drivers at 6.4 um and 3.2 um | -93.7 ps | 38.4 ps | 117.2 ps |
| The same pump with 17.6 um pmos gate loads on up and upb, to match the loads of dn and dnb (run started at 09:01 UTC) | -78.7 ps | 105.2 ps | 215.2 ps (up 259.2 ps) |

The reworked pump takes the ss error from -69.2 to -55.8 ps, still over the 50 ps budget. Larger dn drivers
matched the edges but loaded the PFD's internal node, so DN rose 125 ps after UP from its input, and the error grew
to -93.7 ps. Loading up and upb as heavily as dn and dnb slowed UP by 91 ps and widened the DN pulse's lead to
105 ps, so the pump's switches do not follow the half-swing width of a slow input edge, and the error grew to
-78.7 ps. Neither change was adopted. The pump's excess charge with the loop's own pulse edges is the next thing
to take out, and the row stays in `signoff/pending` (loop_phase_error_budget) with these attempts.
