Settled filter level carried the Newton tolerance
=================================================

The settled gain of the filter in the linearity filter deck moved with reltol under gear
(1.0032, 1.0015 and 1.0004 at reltol 1e-3, 1e-4 and 1e-5 at tt, 27 C), and halving the
deck's step limit from 2 us to 1 us left it unchanged, so the step was taken to play no
part. The deck's steps never reach that limit, however. They are set by the clock edges and
by the truncation error, and halving the limit left the run as it was.

Runs of the filter deck alone at tt, 27 C (extracted sensor core) showed an error that
follows the Newton iteration. It grows with the number of time points in a clock period
(a smaller trtol at the same reltol raised the output), it shrinks as reltol is tightened,
and it also shrinks when only vntol is tightened, which enters the Newton test and not the
truncation error. A charge left at each time point within the Newton tolerance and summed
by the integrators behaves this way. At the bench setting (reltol 1e-4, trtol 7) the fitted
OUT at a 1.41 V input read 1.2 mV (0.18 C) high, and at -40 C the gain read 1.0028, which is
2.2 mV high at 1.2 V.

Two settings were tried before the present one:

- reltol 1e-6 with trtol 700. The operating point at -40 C, which follows the run at 27 C,
  failed source stepping and fell back to ngspice's transient operating point, so the bench
  failed. The deck then found its operating points from ngspice's default start.
- reltol 1e-5 with trtol 700, where those operating points still converged. The filter's
  settled levels moved by up to 0.36 mV at half the step and by up to 0.29 mV at a tenth of
  the reltol (at -40 and 125 C), so the figure had not converged.

The channel and linearity filter decks now run at reltol 1e-6, with trtol raised by the
factor reltol was cut (1e4 and 700), so that the truncation tolerance is what it was. The
design levels that now start the filter deck's operating points let them converge directly
at this reltol. The checks at half the step and at a tenth of the reltol are recorded under
Tolerances in Clocked testbenches.
