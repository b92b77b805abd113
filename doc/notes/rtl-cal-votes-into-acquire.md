# Calibration votes reach the loop in ACQUIRE

On the typical set from the lane bench, the three vref_low lanes started at
the mirror code and one code either side locked without a quarter turn. We
logged the votes the model stream returned word by word in that case. The last
calibration words carry a steady run of late votes (two to four a 2 GHz word)
because the trim search parks D0 and D1 so that late0 reads E0. The search now
ends with a trial one code above its result, at the count nearest half, so the
edge slicer reads about half ones and the votes keep coming to the end of TRIM.

The loop was released as soon as the sequencer entered ACQUIRE, while the
receive pipeline still held about ten words sampled under cal. Their late
votes charged the integral, and with no vote after that the code walked down
at about a code every four words (lane at 17: to 15 within six words) until it
left the silent band and reached the eye at code 1. A lane that sat longer in
the band still drifted off before its mirror window could end with a still
code.

The sequencer now holds the loop loaded and the mirror detector idle for the
first `SETTLE_WORDS` (10) words of ACQUIRE, the same pipeline depth the trim
search waits after each trial. The loop arithmetic is unchanged. With the fix
all three lanes make one quarter turn and lock at code 35.
