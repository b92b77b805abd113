# Slicer trim: the legs set an offset at the centre code

The trim bleeds current from one integration node into the tail through binary-weighted resistor legs. Two early arrangements gave an offset at code 32, where the trim should add none.

- Complementary legs, each bit switched onto one side or the other, left 32 units on each side at code 32 but split differently (one leg against six). The scratch sweep at tt showed +15 to +45 mV at code 32, depending on the unit resistor. The off legs hide their switch and wire capacitance behind resistors of different values, so the two integration nodes carry different effective capacitance early in evaluation.
- Fix: sign-magnitude legs. Code 33 to 63 switches legs onto the vref side, code 0 to 31 onto the sin side (with one fixed unit so that the step from 31 to 32 is one unit), and at code 32 every leg on both sides is off. A dummy leg on the vref side matches the fixed unit.
- The same effect came back when we made the sin-side legs twice the resistance of the vref-side legs to even out the range: the off legs again differed, and the offset at code 32 was -10 mV at tt. Both sides now use the same resistors, and the offset at code 32 is 0.2 mV at tt. The cost is an uneven range (the sin side is much stronger), which the trim search does not mind.
