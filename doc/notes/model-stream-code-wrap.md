# Bit slip at the code wrap in the model stream

In the mirror case on the typical set the eye centre lies at code 1.0, so
three lanes locked dithering over codes 63 to 2. They passed ACQUIRE and ALIGN
and then stayed in CHECK until its time-out, because PRBS7 errors kept
resetting the clean count.

The stream sampled each block at the clock delay of its code plus whole clock
periods counted from the block. Code 0 sits one clock period after code 63
less one step, so a step from 63 to 0 moved the samples back by almost a
period, and the D0 and D1 bits of one cycle were read twice. A step from 0 to
63 dropped them. Held at a fixed code the stream was clean from code 60 to 4,
but alternating between 63 and 0 every four words gave errors in 95 of 380
words, and 0 and 1 gave none. The circuit has no such slip, because the
interpolator phase is continuous through the wrap and the deserialiser clock
follows it.

The stream now counts whole turns of the code, taking each change the shorter
way round, and adds one clock period a turn to the sampling times. Dither over
63 and 0 then reads no error, and the mirror lanes that lock at codes 63 and 1
reach READY. On the typical set the held bits cover two turns above the start at its
latency, and a lane that goes further stops the stream with an error.
