Design failures
===============

Each entry is a failure met while the circuits were brought up, with its cause and the fix that is now in the design. The figures are from the schematic, run with ``signoff sim signoff/pewbaseband.toml BENCH --corner tt`` on the design of that time.

Idle trim bits left floating nodes
----------------------------------

The first bb_capdac opened each idle bit with its transmission gate and left the bit's top plate on nothing but capacitors. ngspice then found no operating point for the chain: gmin stepping and source stepping both failed, and every chain AC run fell back to a transient operating point that took 17 s instead of 3 s. An idle top plate is now held at the output side (pin b) by a small PMOS that is on whenever its bit is off. The bit capacitor is then shorted, so it neither loads the op-amp nor enters the feedback.

No operating point for the biquads
----------------------------------

With transistor op-amps in place, ngspice's direct iteration, gmin stepping and source stepping all failed on every chain run, although a single op-amp in feedback converged at once. Each run then fell back to a transient operating point from zero, which took 17 s of a 20 s AC run. Each chain bench now first solves the chain's operating point once by ngspice's transient operating point alone (``optran 0 0 0``) and hands it to its later runs as ``.nodeset`` lines, with the device models' inner nodes included (``pewbb.testbench.nodesets``). The later runs turn direct iteration back on, and each still solves its own operating point, now from a nearby state in about 0.3 s. The power and start-up decks start their transients from zero and need no operating point.

Q enhancement and a low trim centre
-----------------------------------

With the first-cut op-amps in place, BQ1's Q read 0.607 against 0.541 and BQ2's 1.45 against 1.307, and the passband peaked by 0.5 to 0.7 dB. Both biquads also trimmed to 5 MHz near code 8 rather than 13, because the integrators' excess phase lowers f0 as well, which would have left too few codes for ss_hot. RQ was lowered by the measured excess (to 0.902 of its nominal in BQ1 and 0.910 in BQ2), and every resistor of both biquads was then scaled to 0.9 of its value, which raises f0 by 11% and keeps Q and gain. BQ2 then still trimmed at code 17 at tt and reached code 31 at ff_cold, so its resistors were raised to 0.965 of nominal. The typical corner now trims at codes 14 and 14, ss_hot at 4 and 5, and ff_cold at 27 and 26.

Stability margins of the first-cut compensation
-----------------------------------------------

With the biquads' op-amps at Cc code 2, stab at tt read a differential margin of 54.2 deg for BQ1's second op-amp at trim code 31 and common-mode margins of 41 to 48 deg in all four biquad places. The op-amp's common-mode loop runs through its first stage and so through the Miller capacitance, so its crossover falls as Cc rises. The biquads now tie Cc code 3, which lowers both crossovers. The PGA read 39 deg differential at 12 dB with no lead capacitor, because its summing node (about 0.45 pF with the op-amp's long-L input pair) sets a pole near 130 MHz. The lead capacitors are now 0.2 and 0.1 pF, switched as 11, 10 and 01 at 0, 6 and 12 dB, and the PGA's Cc codes are 7, 6, 4, 2 and 1 from 0 to 24 dB.

PGA phase margin at 18 and 24 dB
--------------------------------

With no lead capacitor above 12 dB, stab at tt read a differential margin of 35 deg for the PGA at 24 dB and 38 deg at 18 dB with BQ1 at trim code 0, and 10 to 12 deg more at code 31. The PGA's input string is driven by BQ1's second op-amp, whose closed-loop output impedance rises with frequency and depends on its trim, and the summing node carries about 0.45 pF. A larger Cc (code 3 at 18 and 24 dB) gained only 3 deg. The full 0.3 pF lead at 12, 18 and 24 dB gave 72 deg at 24 dB. It also puts a closed-loop pole near 22 MHz at 24 dB, which lowers the chain's corner there to 4.77 MHz at tt, so the PGA keeps Cc codes 2 and 1 at 18 and 24 dB.

Transient operating point stalls
--------------------------------

One stab run at 6 dB stopped with 'timestep too small' inside ngspice's transient operating point from zero, at the default 100 ns step. The same deck passed with a 50 ns step over 20 us and with a 10 ns step over 10 us. The first operating point of each bench now tries these step settings in turn, each within three minutes, and the power bench takes its idle current from a transient that starts from zero and settles for 4 us.
