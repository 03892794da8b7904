Constant-gm reference (biasgen)
===============================

The reference is not built yet. It will be a beta multiplier with an rppd source resistor, a start-up branch and two mirrored 10 uA outputs (IOUT1 and IOUT2), and it will supply the op-amp's IBIAS. Its locked limits are in signoff/biasgen.limits.toml.

Design rules
------------

The following rules come from the second review of the plan and bind the sizing when the block is built.

Mismatch
   Least-area sizing must hold a mismatch constraint on each output current. An operating-point model of the output current's sigma (the threshold and current-factor mismatch of the core pair M1 and M2 against the PTAT voltage, and of the PMOS mirror at its gm/ID) is held by the optimiser, so that the lowest output at the worst corner stays at or above 9 uA at three sigma. A Monte Carlo run of the committed design at the worst corners confirms the model.

Centring
   The summed PTAT and CTAT current is centred in the 9 to 11 uA window at the locked corners, with no raised floor on the lowest current. The startup row is held by the settling time after release, which must stay within 2 us. The iout row may be claimed out of reach only from attempts centred in this way.

Op-amp bias range
   The op-amp is sized and signed off with IBIAS from 9 to 12 uA, which covers the window and the expected overshoot of the reference. If the built reference leaves that range, the op-amp's range must be widened before the op-amp layout is signed off again.
