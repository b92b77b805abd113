# deser4 and sepd: kit flip-flops slower than the first timing plan

Seen in a scratch characterisation deck (one DFFHQNx1_ASAP7_75t_R into 1 fF, data 25 ps ahead of the clock), at ss.

The first plan assumed about 30 ps clock-to-q. It handed d0 and the path-1 votes from a ckd flop to a ckdb flop half a cycle later, and put output latches after the gates in sepd. The kit flip-flop, simulated with its extracted parasitics as signoff supplies it, gives 51 ps at tt, 72 ps at ss and 39 ps at ff, with 15 to 20 ps of setup. A half-cycle flop-to-flop hand-off then has 62.5 - 72 - 20 ps of slack at ss, which is negative, and the sepd output latch would close about 10 ps after its data settles.

We changed both cells:
- In deser4, d0, l1 and e1 enter through DLLx1 latches that are open while ckd is low and close on the ckd rising edge. The hand-off to the ckdb shift register is then a transparent half cycle, not a clock-to-q.
- In sepd, dn is held by a DHLx1 latch that closes on the falling edge of ck, the three samples are taken by flops on the next rising edge, and the gate outputs go straight to deser4, which samples them 156 ps after that edge.

Every remaining flop-to-flop path is a whole cycle on one clock (at least 125 - 72 - 20 = 33 ps of setup slack at ss). Same-edge hold rests on a clock-to-q of 39 ps or more.
