Co-simulated register never left reset
======================================

In the first channel runs with the control logic, READY never rose and the bench failed at
every temperature of tt. The channel's supply ramp held RST_N low from time zero and released
it at 20 us, and CLK started at 25 us. A probe deck with the same sources read the register
at 0 instead of 1000 (8) at 100 us, and READY low at 2.1 ms.

RST_N was low from the first time point, so no falling edge of it reached Icarus, and no CLK
edge came while it was low. The flip-flops' asynchronous clear never ran, the register and
the count stayed unknown, and the output bridges put them out as 0. On silicon the clear is a
level, and the register would have reset.

RST_N is now released at 40 us, after four CLK edges, in the channel decks. The probe then
read code 8 at 100 us and READY high at 2.04 ms. The 1 ms supply-ramp deck runs CLK from the
start and releases RST_N at 0.85 ms, and was not changed. The bench's check that READY rises
before the reading starts is what found the fault.
