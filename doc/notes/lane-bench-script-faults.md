# lane: two faults in the bench script itself

- An unbalanced brace left over from an edit made the rest of
  benches/lane.tcl part of one procedure body, so `main` was never defined
  and the bench exited 0 with no figures. signoff caught it ("never read
  $SIGNOFF_NETLIST"). The brace was mended, and the script now runs `main`
  only when executed, so the procedures can be sourced and tried on their
  own.
- The clock sweep looked for the word clock edge after the next code change
  to close each code's window. For the last code of a chunk that edge lay
  past the end of the run, and the tt sweep stopped with "no word clock edges
  round code 15" after 25 minutes. Each window now closes 20 ps before one
  word period after the edge that loads its code, and the decks run 300 ps
  past the last change.
