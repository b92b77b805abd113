# rtl: the trim search ended a whole step below balance

The first trim search was a plain successive approximation that kept a bit
when more than half of the counted samples were ones. It therefore ended on
the highest code whose threshold lay below vref, never on the code above it,
so the residual offset was anything from zero to one full step below
balance. Near the centre one step of the slicer trim is 4.5 to 6 mV.

It showed in the lane bench at tt, where the chain first ran. On the model
built from the tt characterisation the threshold is -4.75 mV at code 30,
-0.25 mV at code 31 and +4.75 mV at code 32. With 1 mV of slicer noise, code
31 reads ones a little over half the time, and the search ended on 30 for D0
and D1, so `benches/logic/train.py` refused the result (4.75 mV left against
its 4 mV bound) and the lane bench stopped.

We added one more trial to the search. After the approximation ends on code
c, the search counts the ones at c + 1 and keeps whichever of c and c + 1
has its count nearer half (the count at c is the one of the last trial that
was kept). That bounds the residual by half a step plus the noise, at the
cost of 18 words a slicer. A search that ends at 0 or 63 skips the extra
trial and flags the slicer as before. With the change the chain at tt
trained to trims 31, 31, 31, 31 (0.25 mV left), and at ss to the same codes.
