# rtl: which registers have a reset

The kit has one flop with an asynchronous reset (DFFASRHQNx1), and it has a set pin as well. In the first flow run every one of the 12,997 flops of the sixteen lanes was that flop, and the floorplan tied some 13,000 unused set and reset pins. We now give a reset only to control state, and every other register maps to a plain flop (DFFHQx4 in the flow's synthesis).

| class | reset | registers |
|---|---|---|
| control | yes | sequencer states and counters, trim search, word alignment, mirror detector, loop phase and integral, PRBS7 generator and checker history |
| crossing | yes | FIFO write and read pointers, the pointer synchroniser, the read valid, reset synchronisers |
| configuration | yes | every APB register (enables, gains, start codes, patterns, trim overrides, trim values, error clear) |
| analog outputs | yes | therm, sign, trims, cal, tx_word |
| data | no | FIFO storage, the transmit FIFO's held words and their one-hot select, the receive FIFO's falling-edge pointer sample (early_fall), the receive gearbox words (rx_held, first_word, bits_before), the core-side data and vote counts, the transmit gearbox's word and upper half, PRBS7 check results, APB read data |

A register without a reset must never reach an output as X, so each one is covered by one of two rules:
- It is loaded on every edge from a defined source. Each domain's reset is released two of its own clock edges after reset_n rises, and the register is loaded on both of them. This covers rx_held and first_word on the receive side, the core-side data and counts, and the APB read data.
- It is loaded only with a qualifier that is reset, and it is read only with that qualifier. FIFO entries are read only once the synchronised pointer has passed them. The upper half of tx_word is sent only after the first core word has been taken (a reset flag, started), so tx_word stays 0 until then as before.

Two outputs needed a change to meet these rules:
- rx_data is now gated by rx_valid, because the core-side data register is loaded on every edge and holds garbage between words.
- The receive gearbox no longer marks the first word after reset valid. That word only fills bits_before, which has no reset, so with slip 0 the old first word was made of the reset value of bits_before (zeros). A reset flag, primed, holds valid off for it. The sequencer therefore sees its sixteen RESET words one core cycle later.

The vote counts are also counted before the FIFO now. Each deserialiser word's four vote groups are counted on the receive clock, and the FIFO carries 16 data bits and four 4-bit counts (32 bits) instead of the 48 raw lines. The core side adds the two late and the two early counts and counts the D0 and D1 ones from the data bits. A simulation of the old and new gearbox side by side, with random words, random slips, four receive clock phases and receive clocks 0.4 %, 1.2 % and 4 % slow (so that words go missing), gave identical outputs on every valid word except the first, which is the startup difference above.

The reset bench (`python3 benches/reset/run.py`) read 0 unknown output bits over all 16 release instants before each lane had its own transmit clock; it now releases reset at 16 instants against the receive clocks and 16 against the transmit clocks, again with 0 unknown output bits, and the logic bench reads 0 failures.
