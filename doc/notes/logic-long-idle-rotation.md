# A long idle in READY rotates the delivered words

At dd74e5b the loop filter adds the integral to the phase on every word, with
or without votes. Constant core data has no transitions, so the detectors give
no votes, and a lane that sits in READY through a long idle walks its code at
the rate of the integral it kept from acquisition. Once the walk passes half a
UI the next traffic pulls the loop onto the neighbouring bit, and every later
word is delivered one bit rotated. The lane stays in READY and the
self-synchronising PRBS7 checker counts no error, because a rotated PRBS7
stream is PRBS7 again (one bit is eight words, since 128 is 1 modulo 127).
The bench did not see it because it sent only PRBS7 as core data in READY.

## How the bench finds it

The bench keeps every core word it sends and every word the lane delivers.
A lane's lag is fixed in whole words on its first READY traffic, which holds a
single all-zero and a single all-one word among the PRBS7 so that a stream
that is already rotated cannot fit at any lag. From then on each delivered
word is compared with the sent word at that lag. A word that differs but
equals the sent bits some offset away (up to a word either way) is counted as
shifted, and a word that fits no offset as wrong. Inside a constant run a
rotation cannot show, so it appears at the next change of data.

The `long_idle` case brings all sixteen lanes to READY on the typical
parameters, sends 2,500 all-zero words and then 2,500 all-one words, and then
PRBS7 again. It prints:

| Figure | Meaning |
| --- | --- |
| `idle_shifted_words` | words delivered shifted, from the first idle word to the end of the case, all lanes |
| `idle_shifted_lanes` | lanes with at least one shifted word |
| `idle_quarter_turns` | quarter turns made from the first idle word to the end of the case, all lanes |
| `idle_prbs_errors` | PRBS7 errors over 200 words, counted from 64 words after traffic returns, all lanes |

All four must be 0, and every lane with a shifted or wrong word, a quarter
turn or a PRBS7 error is a failure.

## Result on the old RTL

We ran the final bench on a worktree of dd74e5b (RTL figures, cocotb on Icarus
around model/params/typical.json, `signoff sim signoff/lane.toml logic`):

| Figure | Value |
| --- | --- |
| `idle_shifted_words` | 3,130 |
| `idle_shifted_lanes` | 11 of 16 |
| `idle_quarter_turns` | 0 |
| `idle_prbs_errors` | 0 |

- The codes walked up to 13 codes per 1,000 idle words. No lane was past half
  a UI (16 codes) after 1,000 words, seven were after 2,000, and eleven within
  the 5,000. One lane walked 59 codes, almost two UI.
- The seven lanes that were past half a UI before the change from zeros to
  ones showed the rotation there, the other four only once PRBS7 returned.
  Every rotated lane was one bit off, in either direction, at its first
  shifted word.
- No lane left READY, moved its word boundary or made a quarter turn, and the
  PRBS7 checker counted no error on any lane.

The idle runs of up to 128 words in the ordinary READY traffic also moved the
old RTL. In three lanes of other cases the code left the 0.1 UI band for a few
words at the end of the first 128-word run, about 380 words after READY. That
raised `lock_cycles` to 716, against 91 at the same commit with PRBS7 alone as
READY traffic (the same bench on the same commit).

## Fix

A word with no vote now updates neither the phase nor the integral, in the RTL
and the model alike. The bench keeps the `long_idle` case, and every case
sends PRBS7 with idle runs of 1, 16 and 128 words of zeros and of ones as
ordinary READY traffic, with each lane's delivered words checked against the
sent ones. Most cases check one whole pass of that traffic (626 words) after
READY; `long_idle` and `word_offsets` check only the 168 words that fix the
lag, to keep the bench short. The PRBS7 error counter is read only over windows of pure PRBS7,
because constant words are errors to a self-synchronising checker.

With the hold in the loop filter (uncommitted working tree on dd74e5b with
the new loop filter and resets, `signoff sim signoff/lane.toml logic`) the bench
gives 0 for all four idle figures, no failure, and a `lock_cycles` of 93.
