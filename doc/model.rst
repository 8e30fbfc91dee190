Chain model
===========

The model (``pewbb/model.py``) describes the chain as three stages in cascade, each written as its node equations with the op-amps in place. It takes every figure from block simulations at the corner under test (``benches/model.py``, the ``model`` bench), predicts the input noise, the -3 dB corner and the out-of-band IM3, and searches the split of gain between the two biquads. You can run it at one corner with::

    signoff sim signoff/pewbaseband.toml model --corner tt

Equations
---------

Each op-amp is written as its inverse gain, 1/A(jf) = 1/A0 + jf/GBW - f²/(GBW·f2), where A0 is the DC gain, GBW the gain-bandwidth product and f2 the second pole. Each output is an ideal source, because A0, GBW and f2 are measured with the op-amp loaded as in its place.

In a Tow-Thomas biquad the first op-amp's summing node takes R1 from the input, RQ and C1 from its own output and R3 from the crossed output of the second op-amp, whose summing node takes R2 and C2. With ideal op-amps the gain is R3/R1, f0 = 1/(2π·sqrt(R2·R3·C1·C2)) and Q = RQ·sqrt(C1/(R2·R3·C2)). The model solves the four node equations at each frequency, so the integrators' excess phase, the Q enhancement and the f0 shift follow from the op-amps' figures without a separate rule. To first order in 1/GBW, the characteristic polynomial becomes s²·M + s·N + 1, with

* M = R2·R3·(C1'·C2' + C2/(RQ·ωt)),
* N = R2·R3·(C2'/RQ - 2·C1·C2/(M·ωt)),
* C1' = C1 + (1/RQ + 1/R1 + 1/R3)/ωt and C2' = C2 + 1/(R2·ωt),

so the Q is sqrt(M)/N and f0 falls as the integrators' noise gains load ωt = 2π·GBW. ``tests/test_model.py`` holds the model to this form at one point.

The PGA at each gain is an inverting stage whose input and feedback resistors are the two parts of its tap string on either side of the selected tap, with the lead capacitors across the feedback part. Its step error is the gain at 1 MHz against the tap string's ratio, which the loop gain A·β sets.

The offset loop closes around the three stages. Rc adds 1/Rc to the admittance of BQ1's first summing node and carries the correction voltage Vc into it, so BQ1 passes Vc to its output with a gain near R3/Rc. The integrator gives Vc = -(Zc/R)·A/(A + 1 + Zc/R) times the chain's output, with Zc = 1/(jωC), and the loop gain L is the product of the two paths and the PGA and BQ2 between them. The closed response is the open one over 1 + L, and the high-pass corner is where it falls 3 dB below its level at 1 MHz. With ideal op-amps that corner is (R3/Rc)·G_pga·G2/(2π·R·C), about 46 kHz at 24 dB and 2.9 kHz at 0 dB. The stages here keep their own signs, where the chain crosses BQ2's input and wires the integrator for negative feedback, so the model takes the sign of the correction path at DC to stand in for that wiring.

Noise is referred to the chain's input stage by stage. Each op-amp's differential input noise enters at its own input through its transfer to the stage's output. Each resistor of a differential pair makes 2·4kTR, entered as a noise current at the node that it feeds. The 50 Ohm source resistance is in series with R1 and makes no noise, as in the chain's testbench. The loop's noise enters with Vc: Rc's 2·4kT·Rc, the integrator's input resistors' 2·4kT·R·|Zc/R|², and its op-amp's noise times |1 + Zc/R|. It is referred to the input by the correction path over the open response, because the loop divides the signal and every noise source in the chain by the same 1 + L. The extra noise gain that Rc gives BQ1's first op-amp follows from the node equations.

Each stage's IM3 follows the cascade of intercepts in Section II (equations 2 to 5) of "Design Methodology of Baseband Analog Chain to Maximize a Spurious Free Dynamic Range for ATSC Terrestrial and Cable Digital TV Tuner". A later stage sees the tones after the rejection of the stages ahead of it, and its product is referred back through their passband gain, which raises its intercept at the chain's input. The products of the three stages are summed in amplitude, which is the worst case and what the sum of 1/IIP3² terms in equation 2 gives. Within a stage, each op-amp makes a product e1²·e2/V² at its own input, where e1 and e2 are its input error voltages at the two tones (its output over A(jf)) and V is its input intercept, and a product o1²·o2/Vo² at its output, where o1 and o2 are its output voltages and Vo is its output intercept, which its loop refers to its input through 1/A at the product's frequency. The input term rises with frequency as the loop gain falls and the output term falls with the output swing, so the two separate once the tone pair moves. Each stage's two two-tone runs (10 and 17 MHz, and 16 and 29 MHz, both with the product at 3 MHz) fit V and Vo, each shared by the op-amps of that stage, and the voltages carry them to other tone pairs and other gain splits. Each stage takes the tones at the amplitudes that the stages ahead pass in the chain, as the model's own responses give them, so that the fit is made where the stage works in the chain. Full 160 mV tones at the PGA's own input drive its input pair past its cubic range at 29 MHz. Where the two products need a negative share of either term, the stage keeps the other term alone, fitted to both runs.

The spurious-free dynamic range is (2/3)·10·log10(IIP3²/(vn²·B)), with the cascaded IIP3 for the 10 and 17 MHz pair, the input noise density vn at 1 MHz and B = 5 MHz. The gain search sweeps BQ1's gain G1 from 0.25 to 8 by R1 alone and sets BQ2's gain to 1/G1 by its R1, which keeps f0, Q and the chain's gain.

Parameters
----------

Every figure is simulated at the bench's corner through the header and netlist that signoff gives. None is typed in.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Source
   * - R1, RQ, R2, R3 of each biquad, the PGA's tap string
     - Each rppd chain is traced between its nets in the block's netlist (the merged extraction for BQ1) and copied into one DC run, with 10 mV across it at the output common mode.
   * - C1, C2 at every code
     - Every code of bb_capdac is driven at 5 MHz in one AC run, switches biased at the summing-node and output common modes. The arrays per capacitor are counted from the block (for the extracted BQ1, from its fixed cap_cmim area).
   * - PGA lead capacitance
     - The same AC run, with the PGA's lead cap_cmim copied.
   * - A0, GBW and f2 of each op-amp
     - One chain AC run at 24 dB reads each op-amp's output over its input in place, with its real loads and feedback. The PGA's op-amp at 0 dB comes from an AC run of the PGA alone, loaded by BQ2. A0 is read at 10 kHz, and GBW and f2 from 1/A at 5 MHz.
   * - Input noise of each op-amp
     - One .noise run at 1 MHz of the five op-amps alone, open loop, each biased from bb_bias at its own current, common modes and Cc code.
   * - Intercepts
     - A 2 us two-tone transient of each stage at 0 dB (BQ1 loaded by the PGA, the PGA loaded by BQ2, BQ2 by the ADC load), with tones at 10 and 17 MHz at its input, read over the last 1 us, and a second one with tones at 16 and 29 MHz. Each tone has the amplitude that a 160 mV tone at the chain's input reaches at that stage through the stages ahead, in the model at this corner. The first microsecond lets BQ2's own ringing at 5 MHz die away.
   * - Rc, the integrator's R and C, its op-amp's noise
     - Rc and R are traced like the other rppd chains (Rc from dcp to s1a in BQ1, R from bb_dcoc's input to the first net that a cap_cmim touches) in the same DC run, and C is copied into the same AC run. The integrator's op-amp takes part in the .noise run of the op-amps, at its own bias and common modes. Its gain is taken as ideal, since the loop crosses at tens of kHz.
   * - Trim codes
     - The product's rule (pewbb/trim.py) run on the model's curves: each biquad takes the code nearest its own f0 of 5 MHz, then BQ2's code alone moves two codes at most to centre the model's corners at 0 and 24 dB on 5 MHz.

The bench also runs the chain's own trim search and prints its codes (search_trim1_code, search_trim2_code) beside the model's (trim1_code, trim2_code), unjudged. It then runs the chain's .noise at 1 MHz and 24 dB at the model's codes and prints noise_err_db, the absolute difference from the model, which the model_noise row holds to 1.5 dB. It also prints the model's f3db_mhz and im3_dbc at 0 dB and the search's results, which no row judges. Two AC runs of the chain from 100 Hz at 0 and 24 dB give the chain's high-pass corner (chain_hp_0db_khz, chain_hp_24db_khz), printed beside the model's (model_hp_0db_khz, model_hp_24db_khz), unjudged.

Figures
-------

The table gives the model bench at each corner from the CI run on commit 8611033 (``signoff run signoff/pewbaseband.toml`` in ``.ci/run``, BQ1 from its merged extraction, the other blocks from their schematics), with the bench's own CPU time, beside the transistor figures of the same run (ac, noise and im3 benches, at the trim search's codes). The model's codes follow the trim search's rule. Its BQ1 sits one or two codes above the trim search's, because the model reads neither wire loads nor BQ1's extracted capacitance, and its BQ2 sits within two codes of the search's. Its corners read 0.1 MHz below the chain's at 0 and 24 dB, so its BQ2 moves further from its own f0 than the chain's does (two codes at tt, none in the chain).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Model trim codes
     - 15, 11
     - 4, 5
     - 7, 4
     - 29, 23
   * - Trim search's codes, in the same bench
     - 14, 13
     - 2, 6
     - 5, 5
     - 27, 23
   * - Model input noise (nV/rtHz)
     - 18.48
     - 21.66
     - 18.08
     - 16.68
   * - Chain .noise at the model's codes (nV/rtHz)
     - 18.58
     - 21.83
     - 18.30
     - 16.76
   * - noise_err_db (limit 1.5)
     - 0.05
     - 0.07
     - 0.11
     - 0.04
   * - Model f3db at 0 dB, 24 dB (MHz)
     - 5.07, 4.69
     - 5.22, 4.75
     - 5.12, 4.64
     - 4.74, 4.51
   * - Transistors, ac bench over five gains (MHz)
     - 4.81 to 5.16
     - 4.87 to 5.38
     - 4.75 to 5.27
     - 4.77 to 5.00
   * - Model IM3 at 0 dB (dB)
     - 68.5
     - 56.6
     - 62.5
     - 76.8
   * - Transistors, im3 bench (dB)
     - 67.9
     - 55.1
     - 61.2
     - 76.1
   * - Bench CPU time (s), with the trim search
     - 379
     - 382
     - 413
     - 343

The model's IM3 at 0 dB reads 0.6 to 1.5 dB above the im3 bench's, which runs at the trim search's codes. At tt the chain reads 68.50 dB at the model's own codes (``make im3-grid`` on commit 81e95f5, below), 0.03 dB from the model, so the 0.6 dB there comes from the codes. The other corners were not run at the model's codes.

The figures of this paragraph are from the CI run on commit 7961d88, before the op-amp and Q changes of a34d81a, and were not measured again. The PGA's gain agrees with the simulation within 0.01 dB at 0 and 24 dB, and its step error from the tap string is -0.10 dB at 24 dB at tt. At tt BQ1's first op-amp reads A0 66.6 dB and 188 MHz in place, its second op-amp 65.8 dB and 62 MHz, and BQ2's 69.6 dB, 98 MHz and 73.6 dB, 125 MHz. BQ1's first op-amp gives 11.0 of the 17.7 nV/rtHz at tt, and BQ1's four resistors give 12.2 together.

Gain split
----------

The transistors use G1 = 2 (+6 dB) and G2 = 0.5. The search does not agree, and the split is kept for the noise row. The figures are from the CI run on commit 8611033, with the model at the codes that the product's rule picks.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Best G1 at 24 dB
     - 1.00
     - 0.79
     - 1.00
     - 1.00
   * - Its SFDR, and at G1 = 2 (dB)
     - 66.3, 65.9
     - 61.4, 60.9
     - 64.2, 63.7
     - 69.2, 68.8
   * - Best G1 at 0 dB
     - 0.31
     - 0.31
     - 0.31
     - 0.31
   * - Its SFDR, and at G1 = 2 (dB)
     - 69.6, 66.0
     - 64.8, 61.2
     - 67.7, 64.1
     - 73.1, 69.3

At 24 dB the SFDR is flat, and G1 = 2 lies within 0.5 dB of the best at every corner. A lower G1 lowers BQ1's swing and its IM3, but the PGA's and BQ2's noise then weigh more at the input, and the model's input noise at 24 dB rises from 18.0 nV/rtHz at G1 = 2 to 31.5 at G1 = 1 (tt) and from 21.2 to 36.9 (ss_hot), above the specification's 25 nV/rtHz. G1 = 2 keeps the noise row at every corner with margin (18.6 nV/rtHz at tt and 21.8 at ss_hot in the chain), and it costs at most 0.5 dB of SFDR at 24 dB. At 0 dB the SFDR is set by IM3 and favours attenuating first (G1 below 1), which would raise the noise at 24 dB further. The search keeps each op-amp's intercepts as fitted at G1 = 2 and assumes that the PGA's op-amp at 24 dB has the intercepts fitted at 0 dB.

IM3 grid
--------

``make im3-grid`` runs the model at tt and writes its IM3 at 0 dB for 405 tone pairs (the lower tone from 6 to 22 MHz, the upper one at most 40 MHz, the product 2·f1 - f2 at 1 to 4 MHz, 160 mV tones) to ``doc/im3_grid.csv`` and ``doc/im3_grid.png``. It then runs four chain transients at tt at the model's codes by the im3 bench's method (1 us record after 1 us, 0.25 ns step, one 3 MHz reference) and holds the model to each within 3 dB. Its results are written to build/im3-grid/results.txt, and the target fails when a check misses.

The grid reads 62.5 to 70.7 dB at the model's codes (15 and 11), worst where BQ1 rejects the tones least. Every figure of this section is from ``make im3-grid`` on commit 81e95f5, with the model's code picker following the trim search's rule (the model from block runs of the extracted BQ1 and the schematic PGA and BQ2, the transients with BQ1 extracted and the rest schematic). It took 9 min 51 s of wall time and 15 min 3 s of CPU, with the chain transients three at a time. The sweep checks ngspice, signoff, numpy and matplotlib before its first run and writes doc/im3_grid.csv before it draws the plot.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Tones (MHz)
     - Model (dB)
     - Chain transient (dB)
     - Model less chain (dB)
   * - 6 and 9
     - 65.15
     - 65.02
     - 0.12, met
   * - 10 and 17
     - 68.47
     - 68.50
     - -0.03, met
   * - 14 and 25
     - 69.61
     - 69.60
     - 0.00, met
   * - 20 and 37
     - 69.75
     - 69.82
     - -0.07, met

The last run before this one, on the code of commit 7961d88, read 58.5 to 68.1 dB with the model's codes then picked to centre the corners alone (BQ2 at code 6, a detuned chain), and 0.5 dB or less between the model and the chain at each check.

Two fits came before this one, and doc/design_failures.rst keeps each with its figures. With one intercept per op-amp, fitted at 10 and 17 MHz alone, the model read 0.9, 2.4 and 3.5 dB below the chain at the three higher pairs. With an output intercept added, fitted from a second pair of 160 mV tones at each stage's own input, it read within 1.8 dB there but 3.7 dB below at 6 and 9 MHz. The stages' products in the chain at 6 and 9 MHz then showed that the PGA's and BQ2's fits, made with tones that those stages never see in the chain, set that error.

Planted fault
-------------

``tests/faults/ib3_mirror_fingers.patch`` draws the bias mirror of the PGA's op-amp (MQ3 in bb_bias) with twice its fingers, so that op-amp runs at twice its current. Applied to a copy and rebuilt with ``make netlists``, the power bench at tt reads 12.97 mW against the limit of 12 (10.87 clean), so the power row fails. The model bench on the same copy at tt reads the PGA's op-amp at 145 MHz and 63.4 dB at 0 dB (100 MHz and 73.1 dB clean) and at 290 MHz and 63.7 dB at 24 dB (200 MHz and 73.6 dB), and its input noise at 4.67 nV/rtHz (5.13). The model still follows the chain (noise_err_db 0.05), and its IM3 at 0 dB moves from 65.0 to 65.6 dB. The fault's figures come from ``signoff sim signoff/pewbaseband.toml model --corner tt`` on a patched copy of commit 7961d88, and the clean ones from the CI run on that commit. signoff's own faults check catches the entry in CI.
