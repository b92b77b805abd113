# Sign-off run of 235af29: a planted fault that no longer applied

The whole run of commit 235af29 ended in SIGNOFF FAIL with every spec row either met or pending. The planted loop sign slip (`tests/faults/loop_sign.patch`) was a diff against the old loop filter, and after the loop filter was rewritten its hunk no longer matched, so the patch step failed before any bench ran.

- Cause: the RTL was rewritten after the fault patches had last been checked with `git apply --check`.
- Fix: the slip was made again on the new file, the same sign slip (late minus early in place of early minus late), and the run of b1af3d2 caught it in the logic bench.

The same day the first lane run with the shared characterisation store missed every entry of the model run before it. signoff heads each bench's copy of the cells with the bench's name, so the included file differed in one comment line. The key now leaves comment lines out (`tests/spice.test`, store-7).
