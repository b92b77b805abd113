# rtl: three lane paths that missed the core cycle at the slow corner

Once the lanes were synthesised as whole modules (see the note on the synthesis timing), the loop filter was no longer the only block over the 1 ns core cycle. Timed at the slow corner with ideal clocks and the 5 % derate, three other paths of every lane missed it. In each case ABC had mapped an add or a compare as a ripple chain, and the clock period it is given (`ABC_CLOCK_PERIOD_IN_PS`) did not change that: with 850 ps in place of 1000 ps the netlist came back bit for bit the same. We restructured the RTL instead, keeping every register and its value in every cycle.

| path | worst slack before | cause | fix |
|---|---|---|---|
| `error_count` add | -237 ps | the 27 upper bits were incremented as one ripple chain after the low add | the upper bits are three 9-bit blocks, each incremented from the register alone and chosen by the carry of the low add |
| trim search to the found trims | -110 ps | the absolute value of the count's distance from half was taken before its compare | both sides of the absolute value are compared at once and chosen after |
| mirror detector `farthest` and `quarter_turns` | -49 ps and -15 ps | the code's distance from the window's code (a subtraction and a negation) came before the compare and before the turn decision | both directions are compared at once, and "still" is an equality with each of the five codes within two steps of the window's code |

Each rewrite was checked against the old expression: the error count over 300,000 random states and error counts weighted to the carries and the saturation point, the mirror detector's compares over every code, window code and farthest distance, and the trim search's compare over every count and kept count. The RTL tests and the logic bench pass unchanged.

The trim search's count, its kept count and its word counter were also cut to the widths they can reach (7 bits for at most 8 words of 15 ones, 4 bits for the settle and count words), which changes no value.

The mirror detector's parallel compares cost 47 cells a lane. In the sixteen-lane top of the synthesis note, the worst core endpoint outside the loop filter now has 108 ps to spare (a trim value in the register block).
