Design failures
===============

Each entry is a failure met while the circuits were brought up, with its cause and the fix that is now in the design.

Idle trim bits left floating nodes
----------------------------------

The first bb_capdac opened each idle bit with its transmission gate and left the bit's top plate on nothing but capacitors. ngspice then found no operating point for the chain: gmin stepping and source stepping both failed, and every chain AC run fell back to a transient operating point that took 17 s instead of 3 s. An idle top plate is now held at the output side (pin b) by a small PMOS that is on whenever its bit is off. The bit capacitor is then shorted, so it neither loads the op-amp nor enters the feedback.
