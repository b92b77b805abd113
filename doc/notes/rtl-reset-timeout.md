# rtl: the RESET time-out never fired on a late enable

A reading of `rtl/lane_sequencer.sv` found that the RESET time-out tested
`enable && words == 64`, while `words` counted core cycles from the entry into
RESET whether or not the lane was enabled. The count saturates at 0x1fff, so
once a disabled lane had sat in RESET for more than 64 words the comparison
could no longer come true. A lane enabled later (as in every bench, and after
every disable) never got fail code 1, and with no valid receive words it
waited in RESET for ever. A lane that did get valid words, but too few, went
on to TRIM whenever the sixteenth one came.

We confirmed it with `tests/test_rtl_sequencer.py`, which drives the
sequencer alone in cocotb. With the old RTL, a lane enabled 192 words after
reset with no valid words was still in RESET 256 words later, and a lane
given one valid word in five reached TRIM 80 words after its enable instead
of failing at word 65. A lane enabled at the release of reset failed at word
65, as intended.

The fix holds `words` (and `clean`) at zero while the lane is disabled, so
the time-out runs from the enable. The other states are unaffected because a
disable already returns them to RESET. All four cases of the test pass:

| case | result |
|---|---|
| enabled at the release of reset, no valid words | FAIL, code 1, 65 words after the enable |
| enabled 192 words after reset, no valid words | FAIL, code 1, 65 words after the enable |
| enabled again after a FAIL, after 200 and after 10 disabled words | FAIL, code 1, 65 words after each enable |
| enabled late with a valid word every word, every third word, every fifth word | TRIM after 17 and 49 words, FAIL with code 1 after 65 |

The logic bench still reads 0 failures, a lock of 107 word clocks and one
lane flagged for a trim beyond range, and the reset test 0 unknown outputs of
1186, because no bench lane goes without valid words in RESET.

Valid words that arrive while a lane is disabled still count towards the 16.
From reading the RTL (no test covers it), a lane whose receive path ran
before its enable goes to TRIM one word after the enable. This was left as
it is.

## Valid words before the enable

The last case above was later covered by `valid_words_before_enable` in the same test: with valid words on every cycle for 48 words before the enable, the old RTL left RESET one word after the enable, as read. The sequencer now holds the count of valid words at zero while the lane is disabled, as it does the time-out, and the lane leaves RESET for TRIM 17 words after its enable.
