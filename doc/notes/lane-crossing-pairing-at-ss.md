# lane: data-path delay not found at ss

The first whole sign-off run stopped the lane bench at ss with "no lag pairs
the two crossing lists". The bench finds the trace delay by pairing the
serialiser's output crossings with the slicer-input crossings of the same
eight-bit pattern, and it accepted a pairing only if every pair lay within
5 ps of the others. At ss the channel's ISI moves the slicer-input crossings
by more than that, depending on the run length before each one, so no
pairing qualified.

The pairing now takes the shifts whose spread is within 5 ps of the least
spread found, and of those the smallest positive lag. A wrong pairing matches
crossings of different transitions and spreads by a UI or more, so it cannot
be taken; a least spread over 25 ps still fails the bench. A test with
alternating 6 ps of pattern-dependent delay covers the case.
