Supply ripple reached VAG through the filter op-amps' input pairs
=================================================================

The ripple bench at ff, 125 C, 1.62 V with low passives (schematic) read 0.294 C against the
0.25 C limit, and 0.247 C at ss, -40 C, 1.62 V with low passives (Review of the first
channel, R2). OUT followed VAG at 1 MHz, while VOCM, a divider of the same kind that feeds no
filter op-amp input, carried 3 to 7 times less.

Both filter op-amps take VAG at their non-inverting inputs, and opamp_p ties the bodies of its
pfet_01v8_lvt input pair (four devices of w 40, l 8) to VDD. In weak inversion a large part of
their gate capacitance goes to the body, so VDD drives VAG through it. An AC run of two
opamp_p followers on the VAG divider and xcag at ff, 125 C, 1.62 V gave 1.26 mV on VAG for
10 mV on VDD, 1.6 uV without the followers, and 0.045 mV with the pair bodies on the tail. The
inverting inputs couple in the same way into the summing nodes.

Raising xcag from 9.8 to 20 pF only brought the ripple row to 0.222 C at the same corner,
because the summing-node path is left. The fix is at the cause: opamp_p takes the well of its
input pair as a port (WELL) and exports the pair's common source (TAIL), and the filter ties
the two together in both op-amps. The filter inputs sit at 0.6 V, where the headroom reason
for keeping the well on VDD does not apply. A3 and the VOFF follower keep it on VDD. The
ripple bench then read 0.195 C at ff, 125 C, 1.62 V with low passives, 0.063 C at ss, -40 C,
1.62 V with low passives and 0.052 C at tt (schematic, signoff sim of the ripple bench at
each corner).
