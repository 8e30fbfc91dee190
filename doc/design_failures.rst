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

With the biquads' op-amps at Cc code 2, stab at tt read a differential margin of 54.2 deg for BQ1's second op-amp at trim code 31 and common-mode margins of 41 to 48 deg in all four biquad places. The op-amp's common-mode loop runs through its first stage and so through the Miller capacitance, so its crossover falls as Cc rises. The biquads now tie Cc code 3, which lowers both crossovers. The differential margins of this entry were read by the stab bench before its input was made quiet (see "A loop-gain bench that read the chain's input") and are void; the common-mode margins stand. The PGA read 39 deg differential at 12 dB with no lead capacitor, because its summing node (about 0.45 pF with the op-amp's long-L input pair) sets a pole near 130 MHz. The lead capacitors are now 0.2 and 0.1 pF, which were first switched as 11, 10 and 01 at 0, 6 and 12 dB with the PGA's Cc codes 7, 6, 4, 2 and 1 from 0 to 24 dB. The decode table that every run since has used (rtl/bb_ctrl.sv) sets lead code 11 at every gain and Cc codes 7, 6, 4, 2 and 3.

PGA phase margin at 18 and 24 dB
--------------------------------

With no lead capacitor above 12 dB, stab at tt read a differential margin of 35 deg for the PGA at 24 dB and 38 deg at 18 dB with BQ1 at trim code 0, and 10 to 12 deg more at code 31. The PGA's input string is driven by BQ1's second op-amp, whose closed-loop output impedance rises with frequency and depends on its trim, and the summing node carries about 0.45 pF. A larger Cc (code 3 at 18 and 24 dB) gained only 3 deg. The full 0.3 pF lead at 12, 18 and 24 dB gave 72 deg at 24 dB. It also puts a closed-loop pole near 22 MHz at 24 dB, which lowers the chain's corner there to 4.77 MHz at tt, so the PGA keeps Cc codes 2 and 1 at 18 and 24 dB. Every margin of this entry was read by the stab bench before its input was made quiet and is void.

Transient operating point stalls
--------------------------------

One stab run at 6 dB stopped with 'timestep too small' inside ngspice's transient operating point from zero, at the default 100 ns step. The same deck passed with a 50 ns step over 20 us and with a 10 ns step over 10 us. The first operating point of each bench now tries these step settings in turn, each within three minutes, and the power bench takes its idle current from a transient that starts from zero and settles for 4 us.

Op-amp noise of the first cut
-----------------------------

The chain's input noise was 23.6 nV/rtHz at 1 MHz and 24 dB at tt and 28.0 at ss_hot. A ``.noise`` run with one summary point at 1 MHz (``noise v(outp,outn) vsig lin 1 1e6 1e6 1``, the chain at 24 dB with trim codes 14 and 14, schematic, tt) ranked the devices as below, each referred to the chain's input and given for one side (the other side adds the same).

.. list-table::
   :header-rows: 1

   * - Device
     - nV/rtHz
     - Note
   * - BQ1 first op-amp, CMFB fold source MPM (L 0.3 um, 9.5 ib)
     - 7.87
     - 6.8 of it is 1/f noise
   * - BQ1 R1
     - 6.10
     -
   * - BQ1 first op-amp, input device
     - 5.84
     - 4.3 of it is 1/f noise
   * - BQ1 R2, RQ, R3
     - 5.24, 4.79, 4.40
     -
   * - BQ1 first op-amp, fold source MPT (L 1 um, 10 ib)
     - 4.74
     -
   * - BQ1 first op-amp, CMFB sink MBF
     - 3.96
     -
   * - PGA input segment, BQ1 second op-amp MPM, PGA MPM
     - 2.64, 2.45, 2.09
     -

The short CMFB source on the fold node was the largest single source, and the first op-amp's input pair the second. The CMFB now acts on the NMOS sinks alone, every fold source is one long device (L 2 um), and BQ1's first op-amp became its own cell (bb_ota1), first with an input pair of 160/1 um. BQ1's resistors were divided by 1.5 (R = 3.0 kOhm) and the capacitor unit's area multiplied by 1.5. The same run then gave 16.6 nV/rtHz at tt. The pair later went to 80/2 um for the margin at ss_cold (below), and the CI run reads 19.2 nV/rtHz at tt and 22.9 at ss_hot.

A slow CMFB path that oscillated at start-up
--------------------------------------------

The first rework kept a CMFB source on the fold node, as one long device (L 2 um, 13 ib) driven from the error amplifier through a 50 kOhm rppd that, with its gate capacitance, set a pole near 1 MHz, and added a small fast path on the sinks. Its gain was eight times that of the fast path, so the CM loop fell at 40 dB a decade between 1 and 9 MHz. ``signoff sim signoff/pewbaseband.toml startup --corner ss_cold`` then left every op-amp's common mode 190 to 660 mV from its reference, and the node behind the resistor sat 0.16 V away from its driver at the end of the run, which no DC state allows. The slow path was removed. The CMFB now drives the NMOS sinks alone (MBF, 2.5 ib of a 0 to 5 ib range), with a fixed sink of 1 ib and no filter capacitor.

Latches of the sink-side CMFB
-----------------------------

With the fold sources fixed, a first stage whose input pair is cut off keeps pushing the whole fold current into its output, which holds the outputs low, and the filter resistors then hold the inputs low. The transient operating point at ss_cold landed in that state (input pair at 35 uA, outputs at 15 mV). A latch detector now mirrors the reference side of the error pair at twice its current (MKP) against 3.5 ib (MKN). Only when that side carries more than 1.75 of its 2 ib, which happens only with the outputs far below vcm, does its node rise and turn on MAL, which pulls the sinks down and releases the stage. The threshold was first 1.5 ib, and stab at ff_cold then read 19 deg common-mode margin in BQ2's first op-amp, whose CMFB needed 1.47 ib on that side, so the detector had joined the CM loop.

Two trials to tighten the CMFB failed too. Halving the CMFB sink (1.25 ib) with a fixed sink of 2 ib left BQ2's first op-amp without range at tt (the error pair fully on one side, the sink in triode), and stab stopped on a loop that never crossed 0 dB. Cascoding the reference of the fold sources (MN1 and MPD1), so that they track ib within a few percent, removed the 10 to 20% excess that the stage had relied on. The tail then took the whole fold current when the inputs sat high, and every op-amp latched with its outputs high. The fold sources therefore stay at 14.5 ib from the plain mirror, and the fixed sink of 1 ib stays under the fold excess even with the tail at its largest.

A large input pair in every op-amp
----------------------------------

The 160/1 um input pair, tried first in every op-amp, cut the chain's noise by 0.3 nV/rtHz more than in BQ1's first op-amp alone, but stab at tt then read 42 to 52 deg differential margin in the PGA and 48 deg in BQ1's second op-amp at trim code 31. Its 1.3 pF on each summing node puts a pole in the feedback path near the crossover wherever the summing node is not held by a large integrating capacitor. Only BQ1's first op-amp kept a large pair, as its own cell bb_ota1 (now 80/2 um, see below), and the other four places use bb_ota with an 80/0.6 um pair.

The trim range after extraction
-------------------------------

The first extracted runs (``signoff run signoff/pewbaseband.toml`` on the merged extraction, with 39 fixed units an array) trimmed BQ1 at code 10 at tt, at 0 at ss_hot with f0 at 4.85 MHz, and at 24 at ff_cold. The drawn resistors' contacts and the wiring lower f0, as the plan expected, and the span from ss_hot to ff_cold needed 26 of the 31 codes, so no centring could leave three codes at each end. Each array now has 30 fixed units (0.68 of its typical value), which widens its span to 2.0 to 1 with an LSB near 2.3% at the typical code, and BQ1's and BQ2's resistors were raised to put the typical corner near code 14.

A CM sense resistor to vcm
--------------------------

A 10.5 kOhm resistor from each op-amp's sense midpoint to its vcm pin halves the CM loop gain below the bypass zero, and it carries no current while the outputs sit at vcm. In the chain the vcm pins of several op-amps share one divider of bb_bias, so a latched op-amp pulled the shared reference with it (vcm1 at 0.90 V, BQ1's outputs at 1.18 V, from the bq1 bench at tt), and the ac bench at ss_hot then found no -90 degree point. The resistor was removed.

Magic's netlist in the chain
----------------------------

With Magic's extraction of BQ1 (1636 transistor fingers, 716 MIM units) in the chain, one chain AC run took about 75 s against 5 s for the schematic, and a stab run at tt did not finish within its 30 minutes. The chain now simulates a merged extraction (``make extracted``, pewbb/merge.py), in which parallel fingers and units of the same nets and size are one device each, fully shorted dummies are dropped, and every wiring capacitance is kept. It has 292 transistors and 64 MIM devices, matches the schematic in signoff's pex check, and a stab run at tt takes about 10 minutes.

BQ1's first op-amp between IM3 and its margin
---------------------------------------------

The im3 row at ss_hot is set by BQ1's first op-amp, whose summing node carries the error of the 10 and 17 MHz tones, and its margin on the extraction is set by how fast that op-amp is. Each step below was run with ``signoff sim signoff/pewbaseband.toml BENCH --corner CORNER`` on the extracted BQ1.

.. list-table::
   :header-rows: 1

   * - First op-amp
     - IM3 at ss_hot (dB)
     - Differential margin at ss_cold (deg)
   * - 160/1 um pair, Cc code 3 (schematic BQ1)
     - 51.4
     -
   * - 160/2 um pair, Cc code 2, 500 Ohm zero resistor
     - 53.2
     - 25.3 at 280 MHz
   * - 160/2 um pair, Cc code 3, 500 Ohm
     - 49.3
     - 30.1
   * - 160/2 um pair, Cc code 2, 230 or 350 Ohm
     - 53.0
     - 25.3 and 26.5
   * - 160/2 um pair, Cc code 3, 230 Ohm
     -
     - 35.8 at trim code 31
   * - 80/2 um pair, Cc code 3, 230 Ohm (as drawn)
     - 53.7
     - 50.8 at trim code 31

The wide pair's gate capacitance on the summing node and the drawn wiring put a second pole in this op-amp's loop near its crossover, which is highest at ss_cold. A 1.45 times larger bias (ib1 at 42 uA) latched the chain high at ss_hot. The drawn op-amp keeps the 80/2 um pair at Cc code 3, which meets the IM3 row but leaves the differential margin short at ss_cold, and raises the noise at ss_hot to 22.9 nV/rtHz. The differential margins of the table were read by the stab bench before its input was made quiet and are void; the same op-amp reads 78 to 94 deg with the bench mended (extracted at tt, schematic at ss_hot).

A loop-gain bench that read the chain's input
---------------------------------------------

The stab bench built its probed chain with the chain benches' default input source, which carries ``ac 1``. Every AC run of the double injection therefore added the chain's response to its input to the response to the probe, and the differential loop gains read near -1 at 1 MHz (about 0 dB and 180 deg) in every place, where an op-amp in feedback has 20 to 50 dB. The bench had done so since the first cut, so every differential margin recorded before, including the rows' figures in the CI runs (39.9 to 50.8 deg on e6086e2), came from this fault; the common-mode margins were not touched, as the input is differential. The fault showed while the PGA's 43 deg at 24 dB was traced: its "loop gain" stayed within 2 dB of 0 dB from 1 to 17 MHz. With the source's AC part removed (``stab.QUIET_SOURCE``), the same run (schematic, ss_hot, 24 dB, trim code 0) reads 113 deg at 9.1 MHz with 17.9 dB at 1 MHz for the PGA, and 105 and 78 deg for BQ1's op-amps. tests/test_stab.py now runs an ideal loop (gain 100, divider 0.5, 1 kOhm into 20 kOhm) through the bench's own probes, runs and formula with the input source beside it and expects 47.62; with ``ac 1`` on that source it reads 0.001.

A slow CMFB path: the trials
----------------------------

The start-up row missed by 33 to 92 mV on the sink-side CMFB, whose static error is the fold mirror's error (up to 2 ib of the 29 ib fold current, by corner and op-amp) over the fast pair's gm. Each trial below ran ``signoff sim CONFIG startup --corner C`` and ``stab`` at tt and ss_hot on the schematics (prototype netlists under build/, not kept), then the chosen one on the extraction.

.. list-table::
   :header-rows: 1

   * - Slow path
     - Start-up (worst, mV)
     - What went wrong
   * - A 5T integrator (1 pF) driving a new sink MBF2, no fixed sink, fast sink 1 ib
     - 645 at ss_hot
     - the integrator's output fell into the pair's triode region; the op-amps latched low
   * - The integrator's PMOS (MCI) adding current to the fast mirror's diode, MAL on the first-stage node
     - 14 at tt, 6 at ss_cold; ff_cold oscillated at 44 MHz
     - the latch detector, half on during start-up, joined the CM loop at full gain
   * - The same with 2 pF and a 1/32 ib tail
     - 56 at ss_cold
     - too slow: cmi still moving 10 us after the ramp
   * - The same with MAL back on the sinks, 1/16 ib tail
     - 9.7 at ss_hot; tt oscillated at 39 MHz
     - while the slow path lagged, the fast pair ran into the detector's threshold
   * - The integrator shifting the fast pair's split (MC2b, three quarters of its reference side), 2 pF to vss
     - 7.1
     - CM margin 47.6 deg at ss_hot in BQ1's first op-amp (56.7 before): the slow path's crossover near 2 MHz
   * - The same, 3 pF to vcm, W/L 0.1 pair at 1/32 ib
     - 33 at ss_cold
     - BQ2's slow paths (ib near 10 uA) still moving 10 us after the ramp
   * - The same, 3 pF to vcm, W/L 0.05 pair at 1/16 ib (as built)
     - 6.0
     - none in start-up; see below for the CM margin

The built path keeps the fast CMFB, its range and its latch detectors as they were, so the latch escapes found before still hold, and it starts with cmi at vcm, where the split is balanced. Degenerating the fast pair (2.5 and 5 kOhm) to lower its gain latched every op-amp at ss_hot.

BQ1's first op-amp: its tail headroom and its pair
--------------------------------------------------

With the slow CMFB path, BQ1's first op-amp sits with its outputs on vcm (0.67 V at ss_hot), where the sink-side CMFB had left them 38 mV higher. Its inputs then sit near 0.61 V, between the chain's input common mode (vdd/2) and its outputs, and its tail near 0.14 V, where the 25 ib tail source leaves saturation. The inputs follow the outputs' common mode through the filter resistors, so a tail source in triode feeds the output common mode back through the input pair, against the CMFB. stab read 32.3 deg common-mode margin at ss_hot and trim code 31 on the schematic (45.0 before). Each trial below changed bb_ota1 alone and ran ``signoff sim CONFIG stab --corner C`` on the schematics (prototype netlists under build/, not kept).

.. list-table::
   :header-rows: 1

   * - bb_ota1
     - CM margin at ss_hot (deg)
     - Differential margin at ss_cold (deg)
     - Other
   * - 80/2 um pair, Cc code 3 (before)
     - 32.3
     -
     -
   * - vcm1 raised by 20 and 40 mV (bb_bias)
     - 49.0 to 51.1 at trim code 0, 40.3 at code 31
     -
     - moves every op-amp's outputs
   * - Tail source 1200/2 um, or 800/1 um
     -
     -
     - every op-amp latched in the operating point (loop gains below -20 dB)
   * - 160/2 um pair, Cc code 3
     - 56.8
     - 38.0 at 284 MHz
     - IM3 at ss_hot 56.2 dB
   * - 160/2 um pair, Cc code 2
     - 50.6
     -
     -
   * - 160/2 um pair, Cc code 4
     - 61.2
     - 49.7
     -
   * - 160/2 um pair, Cc code 3, zero resistor 2/3 um
     - 59.1
     - 35.2
     -
   * - 120/2 um pair, Cc code 3
     - 52.9
     - 46.3
     -
   * - 120/1.5 um pair, Cc code 3
     - 55.3
     - 46.0
     -
   * - 80/1 um pair, Cc code 3 (as built)
     - 52.8
     - 59.2
     - noise at ss_hot 21.2 nV/rtHz

A wider pair runs at a lower Vgs and gives the tail its headroom back; its gate capacitance on the summing node sets the margin at ss_cold, where this op-amp's loop crosses 0 dB again near 280 MHz. The 80/1 um pair keeps the gate area of 80 um2 at W/L 80.

BQ1's compensation on the extraction
------------------------------------

With the 80/1 um pair, BQ1's Cc codes were tried on the merged extraction, each with ``signoff sim signoff/pewbaseband.toml stab --corner C`` (every gain and both trim ends) and ``im3 --corner ss_hot``. The differential margin of the first op-amp is read at ss_cold, where its loop crosses 0 dB again near 280 MHz; its IM3 at ss_hot is the im3 row's worst corner.

.. list-table::
   :header-rows: 1

   * - Cc codes (first, second), other change
     - Diff. margin, first op-amp, ss_cold (deg)
     - CM margin, first / second op-amp, worst corner (deg)
     - IM3 at ss_hot (dB)
   * - 3, 5
     - 45.2
     - 38.0 / 38.2 at ff_cold
     -
   * - 3, 7
     -
     - 39.6 / 46.1 (ss_hot, tt)
     -
   * - 4, 5
     - 56.1
     - 44.0 / 38.6 at ff_cold
     -
   * - 4, 7
     - 56.1
     - 44.0 / 44.7 at ff_cold
     - 48.9 (trim code 0)
   * - 5, 7
     -
     - 49.2 / 44.8 at ff_cold
     - 45.4 (trim code 0)
   * - 5, 7, ib2 1.29 times larger
     -
     - 49.3 / 43.5 at ff_cold
     -
   * - 3, 7, resistors at 0.95 (as built)
     - 45.9
     - 38.3 / 44.7 at ff_cold
     - 52.8 (trim code 3)
   * - 3, 7, resistors at 0.95, 80/2 um pair
     - 53.4
     - 40.5 / 44.7 at ff_cold
     - 52.5 (trim code 1)

A larger Cc in the first op-amp lowers both of its crossovers and so raises both margins, but its GBW then leaves more of the 10 and 17 MHz tones on its summing node (24 to 28 mV against 20), and the im3 row misses. The second op-amp gains CM margin with Cc and loses it with bias. BQ1 stays at codes 3 and 7, which keeps the im3 row and the trim range; both margins stand in signoff/pending with these figures. The slower op-amps had moved BQ1's f0 down until ss_hot trimmed at code 0, so BQ1's resistor strips went to 0.95 of their length.

Function bench from the static chain's nodesets
-----------------------------------------------

When the gain decoder became a register, the function bench first kept its habit of solving the operating point by direct iteration from the nodesets of the trim search, which now come from the chain without its register. At tt that operating point stopped with 'timestep too small' at the first time step (ngspice named the gain2 node), both with the nodesets as written and with the lines of the missing control nets removed, and the bench then ran again from zero. The function bench now takes its operating point from zero at once (``optran 0 0 0 50n 20u 0``) with reset_n held low, which defines every flip-flop, and reads the same gain errors as the run from zero (0.087 to 0.133 dB at tt).

A 0 dB run from the 24 dB operating point
-----------------------------------------

The model bench first took its op-amps' gains at 0 dB from a chain AC run that started from the nodesets of 24 dB. Direct iteration failed there at tt, the transient fallback stopped with "timestep too small", and ``pewbb.testbench.simulate`` ran the deck again from zero, which took about 170 s of the bench's 495 s. A separate nodesets run at 0 dB cost 13 s at tt but failed its first transient step setting at ff_cold and took 146 s there. The PGA's op-amp at 0 dB is now measured in its own AC run (``pewbb.blocks.pga_deck``, the PGA loaded by BQ2), which solves its operating point from zero in a few seconds, and the bench takes 142 to 190 s of CPU at every corner.

The model's IM3 away from its fitted tone pair
----------------------------------------------

The model first gave each op-amp one intercept at its input, fitted to each stage's two-tone run at 10 and 17 MHz, and carried it to other tone pairs by the op-amp's input error voltages. ``make im3-grid`` then read the model 0.9, 2.4 and 3.5 dB below the chain's transients at 10 and 17, 14 and 25, and 20 and 37 MHz (tt), so the check at 20 and 37 MHz missed its 3 dB. The error voltage of an op-amp rises with frequency as its loop gain falls, while its output swing falls, so an op-amp whose distortion comes partly from its output stage makes products that fall with frequency faster than the input term alone. Each op-amp now carries a second intercept at its output, whose product its loop refers to its input through 1/A, and each stage runs a second tone pair (16 and 29 MHz, product at 3 MHz) so that both intercepts are fitted. The same grid then read 1.8, 0.8 and 0.4 dB below the chain at the three pairs. A fourth check added at 6 and 9 MHz, where BQ1 rejects the tones least and the later stages' products weigh most, reads the model 3.7 dB below the chain (56.8 against 60.5 dB) and misses its 3 dB. The grid's worst point (6 and 8 MHz) fell from 60.7 to 53.5 dB, an extrapolation that only the 6 and 9 MHz check bounds, and it is pessimistic there by about 4 dB. Each model bench run takes about 1.5 minutes of CPU more for the second tone pair.

The third attempt located the error before changing the model. The 6 and 9 MHz check and its 3 MHz reference were run again on the chain at tt (BQ1 extracted, the rest schematic, decks copied from ``make im3-grid`` and not kept) with BQ1's and the PGA's outputs saved, and each stage's own product at 3 MHz was separated by taking away the product of the stages ahead through the stage's gain, which the reference run gives. Referred to the chain's input, the stages made the products below, against the model's.

.. list-table::
   :header-rows: 1

   * - Stage at 6 and 9 MHz
     - In the chain (uV)
     - Model (uV)
   * - BQ1
     - 126.6 at -82 deg
     - 111.1 at -79 deg
   * - PGA
     - 21.1 at -103 deg
     - 77.6 at -113 deg
   * - BQ2
     - 5.4 at -85 deg
     - 35.1 at -101 deg

The products are nearly in phase in the chain (their sum is 151.8 uV against 153.1 uV in amplitude), so summing the stages as phasors would have moved the model by 0.6 dB only. BQ1 stood within 1.2 dB, and the PGA and BQ2 read 11 and 16 dB high, both from their fits. Each stage had been run with 160 mV tones at its own input. The PGA's op-amp then carries about 90 mV across its inputs at 16 and 29 MHz, past its pair's cubic range, and its product rose 17.8 dB from the first pair to the second where the input term allows 12.8. In the chain the PGA sees BQ1's output, 78 and 32 mV at 10 and 17 MHz. BQ2's product 0.5 us after the tones started was mostly its own ringing at 5 MHz, which grows linearly with the tones, and with 1 us of settling it fell from 4.65 to 0.13 uV at the same amplitudes. Each stage's two-tone runs now take the tones at the amplitudes that the stages ahead pass in the chain, from the model's own stage responses at that corner, and are read over 1 us after 1 us of settling. Doubling those amplitudes raised the PGA's products by 19.3 and 18.5 dB, close to the 18 dB of a cubic. BQ2's product at 16 and 29 MHz (9 nV) rose only 13.2 dB, so it lies near the transient's floor, and its fit falls back to the input term. ``make im3-grid`` then read the model 0.53, -0.05, 0.02 and -0.16 dB from the chain at 6 and 9, 10 and 17, 14 and 25, and 20 and 37 MHz, and the grid's worst point (6 and 8 MHz) rose from 53.5 to 58.5 dB. The longer settling adds about 35 s of CPU to the model bench at tt (make im3-grid took 919 s of CPU against 884 s before).

Model stage runs after the register's pins
------------------------------------------

The model's stage runs held the trim pins by position, taking them as the chain's digital pins after the third. When load and reset_n joined the chain after gain0, BQ1's code 15 was written to its pins in reverse (code 30), and the model bench at tt read IM3 at 69.6 dB against 64.2 while its noise figure, taken at 24 dB from the chain itself, did not move. The stage runs now hold each trim pin by its name (``pewbb.testbench.trim_names``), and a test checks the order.

The margins on the drawn op-amps: the poles located
---------------------------------------------------

The common-mode margin of BQ1's op-amps on the extraction (38.3 deg at ff_cold against 45) and the differential margin of its first op-amp at ss_cold (45.9 deg against 55) stood after eight compensation trials that moved only Cc, the bias and the input pair. Both were located before anything was resized. The runs were scratch decks, not kept: the stab decks of the CI run on 7961d88 at 0 dB and trim code 31 were run again with BQ1's two op-amps probed at 40 points a decade from 1 MHz to 2 GHz, with BQ1 as its merged extraction, as its schematic netlist (build/sch), or as the extraction with its device lines or wiring capacitors edited.

The common-mode loop. The extraction and the schematic have the same CM loop gain within 0.5 dB from 1 to 50 MHz, and the extraction adds only phase: 14 deg at 20 MHz in the first op-amp at ff_cold (38.4 against 54.1 deg margin) and 10 deg at 8 MHz in the second (48.9 against 59.0). Removing the extracted capacitance of one net at a time found no single node. The largest gains in the first op-amp at ff_cold came from cd2 (+6.2 deg), cmfb (+5.1), mid (+4.9), cd1 (+3.0), tail (+3.1) and iba (+2.6); every other net moved it by less than 1.5 deg. A run with a common-mode injection alone, saving each node of the CM path against the output, placed the extra lag at 20 MHz in the error amplifier: 4.5 deg between the outputs and mid, 3.5 more by cd2, 2 more by cmfb and 4 to 9 deg in the output stage, against the schematic. These small nodes of the CMFB path (the sense midpoint, the error pair's diode loads and the cmfb diode) carry 0.1 to 0.4 pF of device capacitance, and the drawing adds about 0.1 pF of channel track and spine to each (x1_cd2 100 fF, x1_cmfb 105 fF, x1_mid 125 fF, with 22 fF from cd2 to cmfb and from cd1 to cd2, which move in opposite senses). Their poles near 150 to 250 MHz then cost the loop 15 to 25 deg at its 10 to 25 MHz crossover. The "second pole near 14 MHz" of the second op-amp is the sum of these lags; its loop gain shows no second roll-off up to 100 MHz.

The differential margin at ss_cold. A resistor in series with each integrating capacitor made it worse (below), and a twice larger fold current moved it by 0.7 deg only, so neither the feedback factor nor the fold node's pole sets it. The operating point of the first op-amp at ss_cold does: its PMOS cascode MPC sits at the edge of saturation (Vds 0.177 V against Vdsat 0.168 V, schematic), because o1 is held at the output transistor's Vgs (0.55 V at 1.08 V and 0 C) and the cascode gate vcasp sits at its floor (0.09 V). The cascode's output conductance then rises tenfold (gm/gds 10 against 34 at ff_cold), the first stage's pole and zero move, and the loop's magnitude flattens from 40 to 250 MHz (10 dB a decade) until it crosses near 260 MHz with 45 deg.

Each trial below edited the merged extraction's device lines in both of BQ1's op-amps (the other blocks from their schematics, as built), and read both op-amps' margins at 0 dB and trim code 31 at tt, ss_hot, ss_cold and ff_cold. The start-up and latch findings came from ``signoff sim signoff/pewbaseband.toml startup --corner ss_cold`` and ``stab --corner ff_cold`` on the edited schematics.

.. list-table::
   :header-rows: 1

   * - Trial
     - CM margin, first op-amp (tt / ss_hot / ss_cold / ff_cold, deg)
     - CM margin, second op-amp
     - Diff. margin, first op-amp
     - Outcome
   * - As built
     - 41.0 / 40.5 / 51.2 / 38.4
     - 49.3 / 49.9 / 51.1 / 48.9
     - 77.3 / 87.8 / 45.5 / 73.1
     -
   * - CM loop gain 4.4 dB lower (fixed sink 2 ib, MBF 12/1 um)
     - 44.9 / 48.5 / 49.7 / 44.7
     - 47.3 / 51.0 / 49.7 / 48.5
     - unchanged
     - Failed: the crossover moved down and the lag of the CMFB path stayed, so the second op-amp lost margin
   * - Slow path's zero lower (MC2a 6 um, MC2b 2 um, MDT at half)
     - 42.0 / 44.6 / 51.6 / 39.0
     - 50.2 / 48.1 / 52.0 / 49.9
     - unchanged
     - Failed: 1 to 4 deg
   * - Sense bypass CS 20 by 20 um (0.6 pF)
     - 45.6 / 43.7 / 55.5 / 44.0
     - 49.8 / 50.2 / 51.5 / 49.5
     - 75.6 / 86.0 / 44.9 / 71.4
     - Kept
   * - CMFB devices at a quarter of their gate (diode loads and mirror 4/0.25 um, MND 4/0.5, MBF 10/0.5)
     - 50.8 / 49.8 / 58.7 / 49.0
     - 53.6 / 53.9 / 55.5 / 54.6
     - unchanged
     - Partly kept: with the latch detectors at 4/0.25 um, BQ2's op-amps latched high at start-up at ss_cold (440 and 536 mV of CM error); with the detectors at 8/0.5 um beside 4/0.25 um loads, the low-side detector of BQ2's first op-amp joined its CM loop at ff_cold (lat at 0.28 V, 12 deg). The error pair's loads, its mirror and the detectors stay at 8/0.5 um; MND and MBF keep L 0.5 um with their 1 to 2.5 ratio
   * - Resistor of 100, 200 or 300 Ohm in series with C1 and C2 (this row and the four below include the two rows above)
     - 55.3 / 52.7 / 62.6 / 54.8 (100 Ohm)
     - 54.1 / 54.2 / 55.8 / 55.3
     - ss_cold 40.8, 40.0, 40.7; ff_cold 64.5, 59.9, 56.6
     - Failed: the resistor removes the lead of the feedback zero before it lowers the loop gain, so the differential margin fell
   * - Fold current twice as large in the cascode branch (MPT 208.8/2 um, fixed sink 4 ib)
     - 55.7 / 52.9 / 62.6 / 54.8
     - 54.2 / 52.7 / 53.5 / 26.6
     - ss_cold 46.2
     - Failed: 0.7 deg, so the fold pole is not the limit; BQ1's second op-amp lost its CM loop at ff_cold
   * - Fold sources at L 1 um (MPT 87/1 um)
     - 56.3 / 55.2 / 64.8 / 55.1
     - 61.1 / 62.6 / 63.4 / 59.3
     - ss_cold 48.6
     - Not kept: 3 deg of differential margin for half the fold sources' gate area, whose 1/f noise was not run
   * - Output transistor MS 80/0.2 um (o1 about 40 mV lower)
     - 55.6 / 51.8 / 56.9 / 55.2
     - 54.7 / 54.5 / 55.7 / 56.1
     - 79.4 / 85.0 / 84.9 / 76.1
     - Kept: the cascode saturates at ss_cold
   * - PMOS cascode bias MCP 3/1 um (vcasp higher)
     - 60.2 / 58.2 / 63.3 / 59.5 (with MS 80)
     - 60.7 / 60.7 / 62.2 / 60.7
     - 78.0 / 84.5 / 88.5 / 74.3
     - Failed: the fold node rose until the fold sources left saturation, and BQ2 latched high at ss_cold with its cascodes off (stab read a loop that never crossed 0 dB)
   * - Built: CS 20 by 20 um, MND 4/0.5 um, MBF 10/0.5 um, MS 80/0.2 um
     - 53.7 / 49.9 / 55.4 / 52.9
     - 53.9 / 53.8 / 54.8 / 55.1
     - 79.3 / 85.0 / 84.9 / 76.0
     - The figures of this row are the trial's edited extraction; the drawn block's own figures are in the README

Two more failures came from the drawn and simulated chain, not from the edited extraction. With MND at 4/0.5 um in one finger beside MBF's 2 um fingers, ``signoff sim signoff/pewbaseband.toml stab --corner ff_cold`` read 43.7 deg common-mode margin in BQ2's first op-amp (schematic) with 29.3 dB of CM loop gain at 1 MHz, against 22.5 dB before: the narrow-width effect moved the MND to MBF ratio, the error pair's reference side carried more of its current, and the low-side latch detector's node rose to 0.22 V, so MAL joined the CM loop. MND now has two 2 um fingers like MBF, and the CI run on a34d81a reads 49.3 deg worst at ff_cold (BQ1's second op-amp), with one 0 dB crossing in every loop at every corner at 40 points a decade.

The Butterworth shape and the corner at 24 dB
---------------------------------------------

With BQ1 drawn, the chain's passband rose above its 1 MHz level by 0.79 dB at tt and 1.57 dB at ss_hot at 0 dB (ac bench, CI run on 7961d88), and the trim search moved BQ2 five and six codes below its own f0 to hold the corner row. A fit of each biquad's response in those runs (a second-order low-pass from 0.2 to 6 MHz, scratch script) gave Q 0.609 and 1.387 at tt and 0.662 and 1.481 at ss_hot, against 0.541 and 1.307. After the op-amp changes above the same fit read 0.606 and 1.381 at tt and 0.657 and 1.471 at ss_hot. BQ1's RQ was lowered from 2.66 to 2.31 kOhm (strips of 4.87 to 4.2 um) and BQ2's from about 3.75 to 3.64 kOhm (7.023 to 6.804 um), each by the excess of 1/Q measured at tt, and BQ2 may now move two codes at most from its own f0 (pewbb/trim.py, OFFSETS). ``signoff sim signoff/pewbaseband.toml ac --corner C`` then read Q 0.533 and 1.325 at tt with both biquads at their own codes (13 and 13) and no peak, 0.580 and 1.404 at ss_hot with a peak of 0.36 dB at 0 dB, and 0.542 and 1.334 at ss_cold. The flat response showed the PGA's closed-loop pole at 24 dB, which the peaking had hidden: at ss_cold the corner fell from 5.10 MHz at 18 dB to 4.596 MHz at 24 dB, 4 kHz under the row, with BQ2 already two codes from its own. The PGA had four units of Miller capacitance at 24 dB (cc code 3) against three at 18 dB. With code 2 at 24 dB as well (rtl/bb_ctrl.sv), the PGA's margins at 24 dB at ff_cold read 117 deg differential and 74 deg common mode (stab decks at trim codes 0 and 31), and the corner reads 4.75 to 5.27 MHz at ss_cold and 4.86 to 5.21 MHz at tt.

IM3 at ss_hot against the common-mode margin
--------------------------------------------

With the changes above, ``signoff sim signoff/pewbaseband.toml im3 --corner ss_hot`` read 54.9 dB, short of the plan's aim of 55 dB (the row is 50). The product comes from BQ1's first op-amp, whose summing node carries 17.5 and 20.9 mV of the 10 and 17 MHz tones at ss_hot, and its pair sits in moderate inversion. Each trial below edited the merged extraction's device lines of that op-amp (and its schematic, so that the netlists agree), and read ``im3 --corner ss_hot`` and ``stab --corner ss_hot``; the common-mode margin is the op-amp's worst, at trim code 31.

.. list-table::
   :header-rows: 1

   * - BQ1's first op-amp
     - IM3 at ss_hot (dB)
     - CM margin at ss_hot (deg)
     - Outcome
   * - 80/1 um pair, ib1 32 uA (before)
     - 54.9
     - 49.4
     -
   * - ib1 36 uA
     - 55.5
     - 43.9
     - Failed: the pair's Vgs rises with its current and leaves the 25 ib tail source less headroom, where its output conductance feeds the output common mode back through the pair (see "BQ1's first op-amp: its tail headroom and its pair" above)
   * - 120/1 and 160/1 um pair, ib1 32 uA
     - 54.5 and 53.6
     - 51.6 and 51.5
     - Failed: the summing node's tones fell to 15.3 and 14.2 mV at 10 MHz, but the pair moved deeper into moderate inversion, where its cubic term grows faster than its error falls
   * - CM loop gain lower in this op-amp alone (fixed sink 2 ib, MBF 6/0.5 um, ratio 1.5), ib1 36 uA
     - no value
     - no value
     - Failed: at ss_hot no loop crossed 0 dB and the im3 bench's trim search found no f0, at 32 uA as at 36 uA; a fixed sink above the fold excess, which latches the outputs, is the likely cause, not confirmed by an operating-point run. At ff_cold it read 49.8 deg
   * - 90/1 um pair, ib1 36 uA
     - 55.2
     - 46.8
     - Kept: the pair widens with the bias, so its current density, its Vgs and the tail's headroom hold, and its error falls with the larger gm
   * - The same drawn in twelve fingers (below, 45.1 deg), with the first op-amp's outputs on a reference of 0.645 or 0.66 vdd (a divider of its own) in place of vcm1
     - 54.4 and 53.7
     - 46.8 and 47.6
     - Failed: the summing node's CM rises by about a third of the step (from the resistor weights) and the margin gained 1.7 and 2.5 deg, but IM3 fell; where the added product arises was not traced
   * - The same drawn in twelve fingers, with the tail source at 400/1 um (W/L 400 as 800/2, half its drain capacitance)
     - not run
     - 29.2 at trim code 0 (the run was stopped there)
     - Failed: at ff_cold the same op-amp read 0.0 and -1.7 deg (trim codes 0 and 31) with 49 dB of CM loop gain at 1 MHz. A tail at L 1 um no longer copies 25 ib exactly from the 2 um diode, which is the likely cause; no operating point was read

The kept trial ran nine 10 um fingers in the edited extraction. Drawn in twelve 7.5 um fingers (three a segment of its ABBAABBA pattern), the pair read 45.1 deg at ss_hot, and drawn in eight 11.25 um fingers (two a segment, as the 80/1 um pair was drawn) 47.3 deg, so the pair is built with eight fingers. The larger source perimeter of twelve fingers adds capacitance to the tail node, the likely cause (not separated by a run); that node carries the input common mode that follows the outputs through C1 above about 4 MHz. The extraction also shows 102 fF between the tail net and iba, where the tail's drain strap runs beside its gate strap, so the tail's swing reaches every mirror of the op-amp; it was not separated by a run. The common-mode margin at ss_hot stays above the row of 45 deg but further under the plan's aim of 50 deg.

The biquads' Q over the corners
-------------------------------

With both margins closed, each biquad's Q still moved with the corner: the ac bench's second-order fit (pewbb/corner.py, 0.2 to 6 MHz) reads BQ1 at 0.521, 0.565, 0.530 and 0.500 and BQ2 at 1.327, 1.403, 1.341 and 1.288 at tt, ss_hot, ss_cold and ff_cold, against 0.541 and 1.307. BQ1 spans 12.9% of its Q and BQ2 9.0%, where the project's own rows allow 10% (5% either side), so BQ1 misses at ff_cold and BQ2 at ss_hot.

The cause was located first, with chain AC runs at 0 dB at each corner's trim codes from CI (14 and 13, 2 and 6, 5 and 5, 27 and 23), read by the same fit. They were scratch decks, not kept: BQ1 extracted as in CI, BQ1 from its schematic, and the schematic with one or both of a biquad's op-amps replaced by an ideal one (a differential gain of 10\ :sup:`5` about vcm, analysis only).

.. list-table::
   :header-rows: 1

   * - BQ1's Q
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Extracted
     - 0.5208
     - 0.5648
     - 0.5298
     - 0.5002
   * - Schematic
     - 0.5162
     - 0.5583
     - 0.5257
     - 0.4964
   * - First op-amp ideal
     - 0.4732
     - 0.4896
     - 0.4757
     - 0.4649
   * - Second op-amp ideal
     - 0.4715
     - no operating point
     - no operating point
     - 0.4597
   * - Both ideal
     - 0.4249
     - 0.4243
     - 0.4243
     - 0.4261

With ideal op-amps BQ1's Q is the same at every corner and code within 0.4%, so the arrays' switches and the passives' corners move nothing, and the whole spread is the op-amps'. They raise Q by 21.5% at tt, 31.6% at ss_hot, 23.9% at ss_cold and 16.5% at ff_cold (schematic), each op-amp about half of it (the second op-amp 11.4, 15.4, 12.1 and 9.1%). In BQ2 the first op-amp carries most of the shift (1.279 with it real and the second ideal at tt, 1.191 the other way round, 1.151 with both ideal). The drawing adds about 1% to BQ1's Q.

One quantity at a time was then moved from tt, with BQ1 extracted and the codes of tt (14 and 13), or 2 and 3 at wcs and 27 and 26 at bcs.

.. list-table::
   :header-rows: 1

   * - Change from tt
     - BQ1's Q
     - BQ2's Q
   * - None
     - 0.5208
     - 1.3273
   * - 85 C
     - 0.5363 (+3.0%)
     - 1.3630 (+2.7%)
   * - 0 C
     - 0.5139 (-1.3%)
     - 1.3121 (-1.1%)
   * - rppd and cap_cmim wcs
     - 0.5321 (+2.2%)
     - 1.3341 (+0.5%)
   * - rppd and cap_cmim bcs
     - 0.5144 (-1.2%)
     - 1.3187 (-0.6%)
   * - ss MOS
     - 0.5247 (+0.7%)
     - 1.3356 (+0.6%)
   * - ff MOS
     - 0.5160 (-0.9%)
     - 1.3167 (-0.8%)
   * - 1.08 V
     - 0.5267 (+1.1%)
     - 1.3400 (+1.0%)

The shift follows the op-amps' unity-gain frequency in place, gm of the input pair over Cc, and the temperature moves it most: the pairs run at a fixed current from iref, so their gm falls with the mobility at 85 C, and cap_cmim at wcs raises Cc by the same 10% as the arrays, which the trim takes back only from the filter. The five trials below each acted on that cause, with decks of the same kind as the runs above and BQ1 extracted unless the row says schematic.

.. list-table::
   :header-rows: 1

   * - Trial
     - BQ1's Q (tt / ss_hot / ss_cold / ff_cold)
     - BQ2's Q
     - Outcome
   * - A constant-gm bias for the biquads' four op-amps: an NMOS beta multiplier (4/2 and 16/2 um, rppd 1 by 42 um) with a start-up, mirrored into ib1, ib2, ib4 and ib5 as iref's mirror was
     - 0.5266 / 0.5660 / 0.5530 / 0.5035
     - 1.3408 / 1.4066 / 1.3995 / 1.2950
     - Failed: its current follows 1/(mu R\ :sup:`2`), so at wcs the resistor cancels the mobility (ib1 32.6 uA at ss_hot against 32.0 at tt) and at ss_cold the current falls 27% (23.3 uA); the spread did not narrow
   * - Ideal sources in place of the biquads' mirrors, scaled as T/R, the law of a weak-inversion core (x1.075 at ss_hot, x0.83 at ss_cold, x1.017 at ff_cold; analysis only)
     - 0.5208 / 0.5555 / 0.5360 / 0.5027
     - 1.3273 / 1.3775 / 1.3568 / 1.2932
     - Failed: BQ1 spans 10.5% and BQ2 6.5%, so BQ1 stays outside the window with any RQ. The shift falls only as the current to the power 0.3 to 0.55. Scaled as T alone (x1.193 at ss_hot) BQ1 read 0.5518, but the chain's corner at 0 dB fell to 4.14 MHz, so some stage lost its operating point (not traced)
   * - BQ1's Miller capacitance halved, the first op-amp at cc code 1 and the second at code 3 (schematic, and stab on the edited extraction)
     - code 3 in the second: 0.4955 / 0.5323 / not run / 0.4791; code 1 in the first: 0.4951 / 0.5251 / not run / 0.4809
     - unchanged
     - Failed: each halves that op-amp's share and narrows BQ1 to 11.1% and 9.2%, but with both the CM margins fell to 35.8 to 38.7 deg in both op-amps at every corner and the first op-amp's differential margin to 41.9 deg, against the rows of 45 and 55 deg
   * - BQ1's second op-amp, the slowest loop, at 1.4 times its bias (ib2 19.3 uA from an ideal source at every corner, about 0.7 mW more, which the 12 mW row would just hold; analysis only)
     - 0.5117 / 0.5507 / 0.5178 / 0.4944
     - unchanged
     - Failed: BQ1 narrows from 12.9% to 11.4% only, because the second op-amp carries half of the shift and its share falls slowly with its current
   * - BQ2's RQ centred on its spread (strips 6.804 to 6.61 um)
     - unchanged
     - 1.2872 / 1.3594 / 1.3010 / 1.2503
     - Reverted: BQ2 meets its row at every corner, but the chain's corner falls with the lower Q, the trim search moves BQ2 its full two codes at tt and ff_cold, and the ff_cold corner at 24 dB falls from 4.77 to 4.66 MHz against the locked row's 4.6

Neither row is met. The trials show what is left: a bias whose gm holds over the temperature without the R\ :sup:`2` of a strong-inversion core (the T/R law narrows BQ1 by a fifth and BQ2 by a quarter), and a Q correction that follows the trim code, because once gm follows 1/R the remaining shift follows the passives' corner, which the code measures. A split of the trim between C1 and C2 that followed the code alone was weighed and not built, because today's shift follows the temperature and the MOS, which the code does not see: a split sized to take ss_hot's rise out would move BQ1's Q by about -6.5% at the crossing with ff MOS and wcs passives (estimated by hand from the code's law, not simulated).

The offset loop's bandwidth against the 24 dB corner
----------------------------------------------------

The first integrator had a unity-gain frequency of 108 kHz at tt (290 kOhm and 5 pF), chosen to settle at 0 dB with margin. With the loop closed the chain's gain at 1 MHz and 24 dB rose by 0.46 dB over the chain with the integrator taken out, and the 24 dB corner fell from 4.88 to 4.63 MHz at codes 14 and 11, against the locked 4.6. The trim search then moved BQ2 by its full two codes. The cause is the loop's own gain inside the band: at 1 MHz it is 0.63 times 108/1000, and the chain's phase lag there turns the loop's -90 degrees into about -125, so 1/(1 + L) rises above 1. A pole in the loop path makes it worse (the model gives a 1.1 to 1.7 dB hump near 200 kHz for a pole at 200 to 300 kHz), and a zero raises the loop gain where the chain's phase passes -180 degrees. The input resistors were lengthened to 424 kOhm (74 kHz at tt, close to the plan's 80 kHz): the 24 dB corner then read 4.69 MHz at tt with BQ2 moved one code, and the 0 dB settling rose from 77 to 112 us, but at ff_cold, where rppd and cap_cmim at bcs raise the integrator's unity-gain frequency by about a fifth, the 24 dB corner read 4.59 MHz with BQ2 at its two-code limit. At 530 kOhm (60 kHz at tt, narrower 0.5 um strips to keep the area) the corner holds at every corner (4.63 MHz at ff_cold), and the settling after dcoc_en rises misses at ss_hot and ss_cold (24.4 us at 24 dB and 171 us at 0 dB at ss_hot). The 24 dB corner row and the 24 dB settling row pull the bandwidth in opposite directions at the same loop gain, and the integrator's RC spreads by about 1.5 between ff_cold and ss_hot, which is wider than the window between them. Trimming the integrator's RC with the filter's own code would narrow that spread. It was not built.

The offset bench's operating points
-----------------------------------

With both gains started from the operating point at 24 dB, the closed loop at 0 dB read a residual of 11.5 mV at tt and 12.4 mV at ss_hot, where the run before had read 0.03 mV. ngspice had fallen back to its transient operating point, whose 20 us end the loop at 0 dB (a time constant near 70 us) had not reached, so the integrator's input resistors still carried 5 to 6 mV. Each gain again starts from its own operating point, and the bench refuses a closed-loop operating point whose input resistors carry more than 0.5 mV, because at a DC solution the integrator's capacitors block every current through them.

The integrator's common mode after the supply ramp
--------------------------------------------------

With the loop closed from the start, the start-up bench read the integrator's output common mode 29 mV from vcm1 at ss_hot 10 us after the ramp, against 20 mV, while the four filter op-amps read 3.7 mV or less. Run longer, it reads 13, 3.3 and 1.4 mV at 20, 30 and 40 us, so it settles with a time constant near 10 us. A 1 pF slow CMFB capacitor in place of 3 pF brought it to 24 mV at ss_hot (18.3 mV at ss_cold), so the slow path is not the main cause. The integrator's capacitors tie its input common mode to its outputs, and its input resistors relax it to vdd/2 with RC = 2.65 us, while the PMOS pair works near the top of its input range at 1.08 V. That cause was not tested, and the row stands in signoff/pending. A start-up with dcoc_en low through the ramp stopped with "timestep too small" at the register's reset release and was not pursued.

The offset loop's noise
-----------------------

With Rc = 40 kOhm and the first integrator (290 kOhm input resistors, 28.7 nV/rtHz at ss_hot) the closed loop added 2.77 nV/rtHz at 1 MHz and 24 dB at tt against the chain with the integrator taken out, where the plan budgeted 1.4 nV/rtHz for Rc and 1 nV/rtHz for the integrator. A ``.noise`` run with one output per device located three shares, referred to the input. Rc's eight strips give 1.45 nV/rtHz, as R1²/Rc predicts. The integrator gives 1.07 nV/rtHz, mostly its input pair (0.57 a side) and its input resistors (0.30 a side). The rest, about 1.9 nV/rtHz, is BQ1's first op-amp: Rc adds 1/Rc to the admittance of s1a and s1b, which raises that op-amp's noise gain by about 1.8%, and its share of the chain's noise is about 11 nV/rtHz. Rc of 60 kOhm (the strips lengthened in a scratch copy of the merged extraction) reads 2.22 nV/rtHz, and it would need 0.31 V a side to correct 16 mV, beyond the output stage's range at 1.08 V. The second integrator, with a 13 uA input pair in weak inversion (21.7 nV/rtHz at ss_hot), and 530 kOhm input resistors reads 2.70 nV/rtHz at tt and 3.17 at ss_hot, because the share of BQ1's first op-amp is unchanged. Every share falls as Rc rises while the correction range falls with it, so at this injection point the 2 nV/rtHz row and the 16 mV range cannot both be met.

A planted fault that an operating point cannot see
--------------------------------------------------

The first planted fault of the offset loop (the integrator's outputs crossed onto Rc) was aimed at the residual offset row and was not caught: every corner read 0.02 to 0.05 mV, with the correction's sign unchanged. An operating point solves the loop's equilibrium whatever the loop's sign, and with positive feedback that equilibrium is simply unstable, and an AC run reads the same magnitude for a pole mirrored into the right half-plane. Its settling transient, which closes the loop on a 16 mV input offset, sees the sign: with the fault the output runs away from 246 to 481 mV in 30 us at 24 dB at ff_cold. The settling rows themselves miss at the slow corners, and signoff refuses a fault on a row that fails without it, so the fault is aimed at a row of the project's own, settled_end, which holds the output 30 us after dcoc_en rises at 24 dB to 2 mV (0.56 mV at ss_cold; 398 mV there with the fault). The 0 dB run is a bench of its own (settling0, with its settled_end_0db row), because in the faulted chain it stopped with "timestep too small" at ss_cold after 177 us, and signoff then read the whole row as unmeasured.
