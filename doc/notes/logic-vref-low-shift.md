# vref shift of the vref_low case

The vref_low case needs a vref low enough that the single-edge detector hears
no vote at the mirror code. The shift was a fixed -100 mV, chosen on the
hand-made parameter set. On the typical set from the lane bench, a lane held at
the mirror code plus one still heard 18 early votes in 256 words at -100 mV
and one at -110 mV, and the first shift that silences the mirror code and one
code either side for the case's seeds is -120 mV.

The case now finds its shift on the model stream before the run. It tries
-50 mV to -250 mV in 10 mV steps and takes the first at which the three codes
hear no vote over 256 words for three seeds while the eye centre still reads
PRBS7 without error. If no shift qualifies, every lane of the case fails with
that reason and the RTL is not run. The chosen shift is written with each
lane's result.
