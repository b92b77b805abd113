# The code walks during idle words in READY

With no votes the loop filter still adds the integral to the phase every word,
because the loop arithmetic updates P with I_next whether or not a vote came.
In the first logic bench run the far end sent all-zero core data in READY, and
a lane that had locked on PRBS7 (dithering over codes 33 to 37 round an eye
centre at 35.4) walked down to code 31 over about 100 such words, so the bench
judged it never locked.

Nothing in the arithmetic is changed, because the model repeats it bit for
bit. The bench now sends PRBS7 traffic as core data in READY and sends idle
words only in the idle case. That case checks that the lane makes no quarter
turn, keeps its word boundary, and is back within 0.1 UI of the eye centre
with no PRBS7 error once traffic returns. In that case the three lanes
drifted by a few codes over their 100 idle words. A longer idle period would
need a hold on the integral term while no vote arrives, or idle words with
transitions.

The hold was added later (loop-filter-idle-hold-and-pipeline.md): a word with
no late and no early vote now moves neither the phase nor the integral, in
the RTL, the link model and the AMI model alike. The logic bench's long idle
case (5,000 constant words in READY on all sixteen lanes) covers it.
