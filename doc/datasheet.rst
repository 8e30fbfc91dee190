pewbaseband datasheet
=====================

pewbaseband is the receive baseband for the echo channel of a wearable ultrasound patch. It takes the LNA's differential output, filters it with a fourth-order Butterworth low-pass at 5 MHz, amplifies it by 0 to 24 dB in 6 dB steps, and drives a 40 MS/s ADC whose inputs load each side with 2 pF. It is built on IHP SG13G2 with sg13_lv MOS, rppd resistors and cap_cmim capacitors, and runs from one 1.2 V supply.

The gain sits between two Tow-Thomas biquads. The first (BQ1, Q 0.541, gain 2) filters the input before the PGA amplifies it, and the second (BQ2, Q 1.307, gain 0.5) completes the Butterworth response and drives the ADC. Transmit ringing and transducer harmonics above the band are therefore attenuated by BQ1 before they are amplified, and they no longer set the distortion at high gain.

A continuous offset loop removes the LNA's offset and the chain's own. Its integrator (bb_dcoc) senses the output and drives BQ1's first summing nodes through two 40 kOhm resistors (Rc) in BQ1. Because the correction enters at BQ1's input, it scales with the gain exactly as the LNA's and BQ1's offsets do, and it still holds when the gain code steps during a receive line. The loop makes the chain a band-pass with a high-pass corner of 30 to 47 kHz at 24 dB and 1.9 to 2.9 kHz at 0 dB over the corners.

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 85 C
   * - Input common mode
     - vdd/2, from the LNA, through its output resistance (the benches use 50 Ohm a side)
   * - Output common mode
     - vdd/2
   * - Output load
     - 2 pF a side (the ADC)
   * - Reference current into iref
     - 10 uA
   * - Digital pins
     - CMOS levels, 0 to vdd

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V supply and ground, shared by the analog blocks and the gain register
   * - inp, inn
     - input
     - differential input from the LNA, common mode vdd/2
   * - outp, outn
     - output
     - differential output to the ADC, common mode vdd/2
   * - iref
     - input
     - 10 uA reference current, sunk by bb_bias
   * - gain2 ... gain0
     - input
     - gain code (0, 6, 12, 18 dB for codes 0 to 3, 24 dB for codes 4 to 7), sampled by load
   * - load
     - input
     - rising edge loads the gain code into the register
   * - reset_n
     - input
     - low sets the register to 0 dB
   * - trim1_4 ... trim1_0
     - input
     - BQ1's capacitor trim code, static
   * - trim2_4 ... trim2_0
     - input
     - BQ2's capacitor trim code, static
   * - dcoc_en
     - input
     - high closes the offset loop, low opens it and shorts the integrator's capacitors, static

Using the block
---------------

Hold reset_n low while the supply ramps, then release it. The chain starts at 0 dB. To change the gain, set gain2 to gain0 and give load one rising edge. The select lines of the PGA's tap string and its compensation change together on that edge, so the output sees one gain step and no intermediate code. The register and its timing are described in ``logic.rst``.

Hold dcoc_en high in operation. With dcoc_en low the integrator's capacitors are shorted, its outputs are switched off Rc, and the correction is zero, so you can read the chain's own offset and its response down to DC, for example while you find the trim codes. When dcoc_en rises, the loop removes 16 mV at the input to within 2 mV at the output in 20 us at 24 dB and 138 us at 0 dB at tt, and up to 24 and 171 us at ss_hot (the settling rows below, which miss at the slow corners). The correction is held on the integrator's capacitors, so it stays in place across a gain step. The loop corrects up to 16 mV at the input, 0.2 V a side at the integrator's outputs at 1.08 V with Rc = 40 kOhm. Note that the loop also removes any wanted signal below its high-pass corner.

The trim codes are static. Each biquad's capacitors are 30 fixed units plus a 5-bit binary array of 31 units. Wiring and op-amp capacitance that the code does not switch makes f0 fall less steeply than 1/(30 + code), so find the codes of each part by measuring its response, for example with a tone at 5 MHz or from the filter's step response, because rppd and cap_cmim each vary by about 10% over process. The codes that the trim search of the benches found are listed below, and codes near 13 are typical.

Performance
-----------

The tables below were written by ``make figures`` from the CI run on commit 8611033, before the offset loop was built, and are not yet rewritten. The figures in the paragraphs that follow them, and the offset loop's, come from ``signoff run signoff/pewbaseband.toml`` on commit b9f6b14 in the working tree, with BQ1 from its merged extraction, Rc included. Each value is the worst over every gain, trim end, op-amp and mismatch sample that its row covers, and each corner is taken after the trim search at that corner. A row that names fewer corners (supply power, the function at tt alone, the mismatch row and the register's rows) is judged where it names. The source column says which netlist was simulated: BQ1 is its merged extraction in every chain bench, and the PGA, BQ2, bb_bias and the register are their schematics, or their synthesised netlist, with estimated wire loads. The model's row compares the model with the chain's ``.noise`` at the model's own trim codes. Stretch rows gate nothing.

The corners are typical (tt, 1.2 V, 27 C), slow and hot (ss_hot: ss MOS, 1.08 V, 85 C, rppd and cap_cmim at wcs), slow and cold (ss_cold: as ss_hot at 0 C) and fast and cold (ff_cold: ff MOS, 1.32 V, 0 C, rppd and cap_cmim at bcs).

.. include:: figures_pewbaseband.rst

One locked row misses since the offset loop landed: 10 us after the supply ramp the integrator's output common mode is 24.2 mV from vcm1 at ss_hot against 20 mV, while the filter's op-amps read 3.7 mV or less. It settles with a time constant near 10 us and reads 1.4 mV 40 us after the ramp, and its cause is not yet located in full (``design_failures.rst``, the integrator's common mode after the supply ramp). Every other row of the specification is met at every corner. bb_bq1 reads SIGNOFF PASS and pewbaseband SIGNOFF OPEN, because every row that misses stands in signoff/pending with its figure and its reason.

Four rows of the offset loop, the project's own, miss. The settling after dcoc_en rises takes 24.4 us at 24 dB and 171 us at 0 dB at ss_hot (20 and 150 allowed), because the integrator's bandwidth is held down by the locked corner at 24 dB. A faster loop lifts the chain's gain at 1 MHz and 24 dB, where the chain's phase lag turns the loop's gain against it, and pulls that corner below 4.6 MHz at ff_cold. The noise that the loop adds at 1 MHz and 24 dB is 2.4 to 3.2 nV/rtHz against 2, because Rc raises the noise gain of BQ1's first op-amp as well as adding its own noise. The residual offset, the high-pass corners, the gain step and the low-frequency peak are met at every corner. With the loop open, the output offset at 24 dB over the mismatch samples is tens of mV. With it closed, it is the integrator op-amp's own offset, 0.73 mV at the worst of eight samples at tt with 16 mV at the input (``make mismatch`` below gives 30).

Two more rows of the project's own miss, each biquad's Q, fitted by the ac bench to the biquad's own response from 0.2 to 6 MHz at every gain, which must lie within 5% of its nominal. BQ1 reads 0.502 at ff_cold against 0.514 and BQ2 1.403 at ss_hot against 1.372, so at ff_cold the passband droops and at ss_hot it peaks. With ideal op-amps both Qs hold at every corner within 0.4%, so the spread comes from the op-amps' unity-gain frequency in place, which falls with the temperature, with cap_cmim at wcs and at the low supply. The passband_peak row is the project's own: it holds the largest gain from 1 to 5 MHz above the 1 MHz gain to 0.5 dB at every gain, so that the corner row cannot be met by detuning a biquad while the passband peaks. Its worst value is 0.32 dB at ss_hot and 0 dB, and at the other corners the passband does not rise above its 1 MHz level. The lowest margins are in BQ1's op-amps on the extraction: 47.7 deg common mode at ss_hot and 49.2 deg at ff_cold, both at 45 or more; the differential margins are 67 deg or more everywhere, and the integrator's op-amp reads 92 deg or more differential and 70 deg common mode at tt in both states of dcoc_en. The stretch rows are missed at ss_hot (IM3 55.1 dB against 60) and for the noise at tt, ss_hot and ss_cold (18.8 nV/rtHz at tt against 18). How the margins were located and closed, how the Q spread was located, and what each trial did, is in ``design_failures.rst``.

The register's rows are figures of its own runs: ctrl_sim runs the self-checking testbench on the RTL and on the synthesised netlist (fails and unknown outputs after reset), and ctrl_flow runs the stock OpenROAD flow at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) library corners with a 5% derate, with setup slack at slow and hold slack at fast.

The drawn BQ1 has its own configuration. Its row is BQ1's own f0 after its trim search, simulated on its extraction with the PGA, BQ2 and bias from their schematic netlists, which the bq1 bench reads as part of its own testbench.

.. include:: figures_bb_bq1.rst

Trim codes
----------

The ac bench's trim search (pewbb/trim.py, in 5 or 6 AC runs at 0 dB and one at 24 dB) found these codes in the full signoff run on commit b9f6b14 in the working tree, with the offset loop closed. Each biquad is trimmed to its own f0 at 0 dB, and BQ2's code then moves two codes at most from its own to centre the chain's corners at 0 and 24 dB on 5 MHz. The model applies the same rule to its own resistor and capacitor values, and its bench prints its codes beside the trim search's.

.. list-table::
   :header-rows: 1

   * - Corner
     - trim1 (BQ1)
     - trim2 (BQ2), its move
     - BQ1 f0 (MHz)
     - BQ2 f0 (MHz)
     - Model's codes
   * - tt
     - 14
     - 12, -1
     - 4.97
     - 5.14
     - 15, 11
   * - ss_hot
     - 2
     - 6, +2
     - 5.05
     - 4.76
     - 4, 4
   * - ss_cold
     - 5
     - 5, -1
     - 5.02
     - 5.07
     - 6, 4
   * - ff_cold
     - 27
     - 23, -2
     - 4.98
     - 5.15
     - 29, 23

The loop lifts the gain at 1 MHz and 24 dB, which pulls the 24 dB corner down, so BQ2 moves one code further down at tt than it did without the loop. BQ1 keeps two codes at the low end of its range at ss_hot and four at the top at ff_cold, and BQ2 keeps six at the low end and eight at the top. Parts beyond these corners (the crossings in ``design_review.rst``) may need the ends of the range.

Curves
------

The curves below come from ``make plots`` (pewbb/plots.py), which runs ``signoff sim`` on the ac, noise, im3 and highpass benches at tt, with BQ1 from its merged extraction and the other blocks from their schematics. The commit of the runs is printed in each plot's corner.

.. figure:: chain_response.png
   :width: 90%

   Chain response at the five gain codes (ac bench, tt, after the trim search). The dotted line is 20 MHz.

.. figure:: low_frequency.png
   :width: 90%

   Chain response from 100 Hz at 0 and 24 dB with the offset loop closed (highpass bench, tt, trim codes 13). The dotted lines are the high-pass corner rows' limits, 1 kHz at 0 dB and 100 kHz at 24 dB.

.. figure:: input_noise.png
   :width: 90%

   Input-referred noise density at 24 dB (noise bench, tt).

.. figure:: im3_spectrum.png
   :width: 90%

   Output spectrum with two 160 mV tones at 10 and 17 MHz at 0 dB (im3 bench, tt). The product at 3 MHz is compared with the output of a 160 mV tone at 3 MHz.

.. figure:: bb_bq1_layout.png
   :width: 90%

   BQ1 as drawn by ``layout/bb_bq1.py`` (``make layout-png``), 604 by 446 um: the capacitor matrix at the top, the switch rows and the global channel below it, then the resistor strips with Rc's row above them, and the two op-amps. ``layout.rst`` describes its matching.

Model and gain split
--------------------

A Python model of the chain (``model.rst``) takes its op-amps' gain, bandwidth and noise, the resistors, the capacitor arrays and each stage's intercept from block simulations at the corner under test, and predicts the input noise, the corner and the IM3. Its input noise at 1 MHz and 24 dB is held to the transistors' within 1.5 dB at every corner (the model_noise row above). Its corner and IM3 are printed beside the transistors' without a limit.

The gain is split as G1 = 2 (+6 dB) in BQ1 and G2 = 0.5 in BQ2. The model's search for the best spurious-free dynamic range finds G1 between 0.79 and 1.00 over the corners at 24 dB, and 0.31 at 0 dB, but at 24 dB it gains at most 0.5 dB over the design's G1 (the model bench in the CI run named above). At G1 = 1 the model's input noise at 24 dB is 31.5 nV/rtHz at tt and 36.9 at ss_hot in the same run, above the limit of 25. The transistors therefore keep G1 = 2, which holds the noise row at every corner.

.. figure:: im3_grid.png
   :width: 90%

   The model's IM3 at 0 dB at tt over pairs of 160 mV tones whose product 2·f1 - f2 falls at 1 to 4 MHz (``make im3-grid``). The red points are chain transients at tt at the model's trim codes, and the model reads within 0.12 dB of them at 6 and 9, 10 and 17, 14 and 25, and 20 and 37 MHz. The grid is worst (62.5 dB) where BQ1 rejects the tones least. The grid and its checks were run on commit 81e95f5 with the model trimmed by the product's rule (codes 15 and 11).

Area
----

BQ1 is drawn, and its area is its LVS bounding box, 604 by 446 um (269,363 um2), Rc included. The other analog blocks are not drawn, so their areas are estimates. The register's area is the die of its run through the OpenROAD flow (120 by 120 um, sized for the platform's power straps), of which its cells fill 728 um2. ``make area`` (pewbb/area.py) sums each schematic's device areas (cap_cmim and rppd bodies, and each MOS's width times its length plus 0.6 um of diffusion) and scales the sum by BQ1's ratio of drawn area to device area, which is 4.07. BQ1's layout spends most of that ratio on its routing channels, so the estimates are likely high for the smaller blocks.

.. list-table::
   :header-rows: 1

   * - Block
     - Device area (um2)
     - Area (um2)
     - Source
   * - bb_bq1
     - 66,101
     - 269,363
     - LVS bounding box
   * - bb_pga
     - 15,361
     - 62,600
     - estimate
   * - bb_bq2
     - 56,425
     - 229,900
     - estimate
   * - bb_bias
     - 3,174
     - 12,900
     - estimate
   * - bb_dcoc
     - 19,183
     - 78,200
     - estimate
   * - bb_ctrl
     - 728 (standard cells)
     - 14,400
     - die of the OpenROAD flow
   * - Chain
     -
     - about 667,000
     - sum

The op-amps (bb_ota, bb_ota1, bb_ota2) and the capacitor arrays (bb_capdac) are counted in the blocks that contain them. The offset loop's devices take 19,183 um2 against the 20,000 um2 that the plan allows it.

Not run
-------

The following were not run, or were run only in part:

- Only BQ1 is drawn and extracted. The PGA, BQ2, bb_bias and the register are simulated from their schematics (the register from its synthesised netlist) with estimated wire loads, and their areas are estimates.
- The register went through the stock OpenROAD flow to a routed block with its timing at the slow and fast library corners, but its routed netlist was not extracted or simulated in the chain.
- Supply power is judged at tt alone, as the specification asks. The other corners' supply current was not measured.
- ngspice has no periodic noise analysis, and its devices are silent in a transient. Every noise figure is from ``.noise`` with the gain code held, which is exact here because the chain is not clocked while it amplifies.
- Loop stability is read at trim codes 0 and 31, not at the codes in between. The PGA's and BQ1's op-amps are read at the five gains, and BQ2's and the integrator's at 0 dB alone, because the PGA's gain does not reach their loops. The integrator's op-amp is read from 10 kHz with dcoc_en high and low, and the others from 1 MHz.
- The offset loop's residual offset is judged over four mismatch samples at tt in CI and its gain step over two. ``make mismatch`` was not rerun with the loop closed. An eight-sample run of the offset bench at tt (``signoff sim signoff/pewbaseband.toml offset --corner tt`` with eight samples, on the circuits of b9f6b14 but for the integrator's 1 pF slow CMFB capacitor, which does not act at DC) reads the output offset at 24 dB at 31.9 mV sigma and 44.2 mV worst with the loop open, and the residual with the loop closed and 16 mV at the input at 0.50 mV sigma and 0.73 mV worst, the same at 0 and 24 dB. The correction reaches 0.28 V a side at the worst sample at 1.2 V. Each sample draws the kit's mismatch of MOS, rppd and cap_cmim (its res_typ_mismatch and cap_typ_mismatch sections).
- The crossings of the specified ranges that the four corners leave out (``make crossings``) were run on commit 8611033 and the 30-sample mismatch run (``make mismatch``) on commit 677764e, whose circuits are the same, both outside CI. Their results are in ``design_review.rst``. At the crossings every locked row is met, and BQ1's Q misses its row of the project's own at ff, 1.2 V and wcs passives (0.5139 against 0.514, schematic BQ1). The CI run holds five mismatch samples of IM3 at tt.
- The model's IM3 grid (``make im3-grid``) was run once on commit 81e95f5, outside CI.
- IM3 with interferers other than 10 and 17 MHz comes from the model at tt. Four points of its grid were checked against transistor transients at tt, within 0.12 dB. The grid was not run at the other corners.
- The second corner range is later work, and was not built.
- The cause of the Q spread was located at the four corners and with one quantity at a time moved from tt, not at the crossings.
