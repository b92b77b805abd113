# Trim flags on lanes with the trim override

The first logic bench run of the marker case showed trim flags (E0, then E0
and E1) in STATUS on the two lanes that run with the trim override, although
they never searched.

The sequencer passes through TRIM for one word when the override is set, and
it pulsed the trim search's start on that entry all the same. The search then
ran in the background with `cal` low and the data slicers not parked, so it
counted live votes and ended at the ends of the range. The trims in force were
the override values, so the lanes came up, but the flags read as a trim fault.

The start pulse is now given only when the override is clear, and the same
case reads no flags.
