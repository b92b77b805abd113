# rtl: the mirror detector dropped the last word of its window

The RTL mirror detector decided its quarter turn from the error-word count
before the window's last word was added, and the window-end reset then
cleared that word's error. It therefore judged 63 words, while the loop
model in `model/loop.py` judges all 64, so the two disagreed whenever the
last word decided a count of 33. The loop-equivalence test did not catch it,
because it drives the loop filter alone.

The fix adds the last word's error to the count inside the decision, so the
RTL and the model both judge every word of the window. `tests/rtl_mirror.py`
gained two cases with the error words placed at the end of the window (33
words, which must turn, and 32, which must not).
