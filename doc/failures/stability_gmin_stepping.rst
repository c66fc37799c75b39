Stability operating point fell back to gmin stepping
====================================================

The stability bench at the crossing ff, 125 C, 1.62 V with high passives
(ff_hot_low_vdd_high_passives, schematic) printed 'Dynamic gmin stepping failed' for every
analysis of phase 1: the operating point and each of the twelve AC runs, which all start
their own operating point. True gmin stepping then converged, so the margins were there, but
the log check failed the run. Phase 2 converged directly.

The integrators of the filter are closed only by the 10 Mohm resistors that the bench places
across their capacitors, and the core's bias loop starts from zero. Nodesets did not cure it
reliably: the exact phase 1 solution of the top-level nets converged directly, but a nodeset
of the filter nets alone, of the phase 2 solution, or of VBP and VBC together did not, and
IREF alone worked only within about 0.1 V of its solution.

The deck now sets gminsteps=0, as the filter decks already do, so the operating point goes
from a failed direct iteration to source stepping. At tt, ss_cold, ff_hot and the four
crossings the stability logs then hold no failure line and every margin row is met, the
lowest being 59.8 deg (pm_filter2_phase1 at ff, 125 C, 1.62 V with low passives). The log check is unchanged, so an operating point that
source stepping cannot reach still fails the run.
