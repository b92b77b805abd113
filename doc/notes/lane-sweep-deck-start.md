# Clock sweep: steps in the delay table where a deck started

The clock sweep used to split the 64 codes over three decks (codes 0 to 20, 21 to 41 and 42 to 63). Every deck starts from `uic`, and the clock receiver's input coupling (40 fF into 50 kohm of self-bias) then takes about 4 ns to reach its running level. Until it does, the receiver's output edge comes up to 1.1 ps early at ss, and the edges after it follow.

The first eight or nine codes of each deck were therefore read early. In a `signoff sim signoff/lane.toml model --corner ss` run of dd74e5b the delay table stepped by 5.4 and 6.5 ps between codes 20 and 21 (D0, E0) and then by -1.3 and -2.4 ps, against about 2 ps elsewhere, with a smaller step at code 42. The model read these as INL: 4.5 ps peak to peak on D0 and 5.8 ps on D1 at ss, where the table of a single deck gives 2.1 and 4.2 ps.

The sweep now runs all 64 codes in one deck, so only codes 0 to 8 are read during the settling, as before. An initial condition on the coupling node and on the far-end pad would remove that too (see the note on the characterisation cost).
