# Lane eye: record started after the compared bits

The clean-clone run of d79c4f1 stopped the lane bench at ss with "the bits run outside the record". The RTL had trained to code 42 there (13 in the run of d9288f6), and the receiver's compared stream then began at bit 1 of the sent pattern. The slicer-input record for the eye starts 0.6 ns after the launch edge and the input register's word, which is 2.096 ns at ss. Bit 1 reaches the slicer input at 2.125 ns, so the eye's first phase, half a UI earlier, fell 2 ps before the record began. Bit 0 itself is found correctly (2.062 ns), and the compared bits had no errors.

Fix (22e968b): the eye and the edge-clock crossings read their own record from one UI ahead of the first compared bit, or from the old start if that is earlier. The alignment of bit 0 still uses the old record, which must start after bit 0 arrives. Checked offline on the stopped run's waveforms (eye 425.4 mV, 0.797 UI at ss), then in the sign-off run of 22e968b, where the ss lane passed with the same figures.
