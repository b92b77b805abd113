# Slicer trim: a floating node stopped the operating point

A sign-magnitude leg first used two switches in series, one on the sign bit and one on the magnitude bit. At codes where both were off (0, 16 and 63 among those tried), the node between them was connected only to capacitors and off channels.

- Seen in the scratch decks under build/dev/slicer at tt: the operating point failed at every stepping method and the run stopped with "timestep too small", although the circuit itself is sound. Adding 1 Gohm from that node to ground made it converge, which located the cause.
- Fix: each leg has one switch, driven by its own static NOR gate of the magnitude bit and the sign bit (in true or complement form). No node is left between two off devices, and the operating point converges at every code we ran.
