pewbaseband datasheet
=====================

pewbaseband is the receive baseband for the echo channel of a wearable ultrasound patch. It takes the LNA's differential output, filters it with a fourth-order Butterworth low-pass at 5 MHz, amplifies it by 0 to 24 dB in 6 dB steps, and drives a 40 MS/s ADC whose inputs load each side with 2 pF. It is built on IHP SG13G2 with sg13_lv MOS, rppd resistors and cap_cmim capacitors, and runs from one 1.2 V supply.

The gain sits between two Tow-Thomas biquads. The first (BQ1, Q 0.541, gain 2) filters the input before the PGA amplifies it, and the second (BQ2, Q 1.307, gain 0.5) completes the Butterworth response and drives the ADC. Transmit ringing and transducer harmonics above the band are therefore attenuated by BQ1 before they are amplified, and they no longer set the distortion at high gain.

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

Using the block
---------------

Hold reset_n low while the supply ramps, then release it. The chain starts at 0 dB. To change the gain, set gain2 to gain0 and give load one rising edge. The select lines of the PGA's tap string and its compensation change together on that edge, so the output sees one gain step and no intermediate code. The register and its timing are described in ``logic.rst``.

The trim codes are static. Each biquad's capacitors are 30 fixed units plus a 5-bit binary array of 31 units, so f0 falls as 1/(30 + code). You must find the codes for each part, for example with a tone at 5 MHz or from the filter's step response, because rppd and cap_cmim each vary by about 10% over process. The codes that the trim search of the benches found are listed below, and codes near 13 are typical.

Performance
-----------

FIGURES_TEXT

.. include:: figures_pewbaseband.rst

The drawn BQ1 has its own configuration. Its row is BQ1's own f0 after its trim search, simulated on its extraction with the PGA, BQ2 and bias from their schematics.

.. include:: figures_bb_bq1.rst

Trim codes
----------

TRIM_TEXT

Curves
------

The curves below come from ``make plots`` (pewbb/plots.py), which runs ``signoff sim`` on the ac, noise and im3 benches at tt, with BQ1 from its merged extraction and the other blocks from their schematics. The commit of the runs is printed in each plot's corner.

.. figure:: chain_response.png
   :width: 90%

   Chain response at the five gain codes (ac bench, tt, after the trim search). The dotted line is 20 MHz.

.. figure:: input_noise.png
   :width: 90%

   Input-referred noise density at 24 dB (noise bench, tt).

.. figure:: im3_spectrum.png
   :width: 90%

   Output spectrum with two 160 mV tones at 10 and 17 MHz at 0 dB (im3 bench, tt). The product at 3 MHz is compared with the output of a 160 mV tone at 3 MHz.

Model and gain split
--------------------

A Python model of the chain (``model.rst``) takes its op-amps' gain, bandwidth and noise, the resistors, the capacitor arrays and each stage's intercept from block simulations at the corner under test, and predicts the input noise, the corner and the IM3. Its input noise at 1 MHz and 24 dB is held to the transistors' within 1.5 dB at every corner (the model_noise row above). Its corner and IM3 are printed beside the transistors' without a limit.

The gain is split as G1 = 2 (+6 dB) in BQ1 and G2 = 0.5 in BQ2. The model's search for the best spurious-free dynamic range prefers a lower G1 (1.0 at tt, 0.63 to 1.26 over the corners at 24 dB, and below 0.5 at 0 dB), but it gains at most 0.6 dB at 24 dB, and at G1 = 1 the model's input noise at 24 dB is 29.8 nV/rtHz at tt and 35.1 at ss_hot, above the limit of 25. The transistors therefore keep G1 = 2, which holds the noise row at every corner. These figures come from the model bench, ``signoff sim signoff/pewbaseband.toml model --corner C`` at each corner, on the commit given in ``model.rst``.

.. figure:: im3_grid.png
   :width: 90%

   The model's IM3 at 0 dB at tt over pairs of 160 mV tones whose product 2·f1 - f2 falls at 1 to 4 MHz (``make im3-grid``). The red points are chain transients at tt. The model agrees within 3 dB at 10 and 17 MHz and at 14 and 25 MHz, and reads 3.5 dB low at 20 and 37 MHz.

Area
----

BQ1 is drawn, and its area is its LVS bounding box, 614 by 436 um (268,010 um2). The other analog blocks are not drawn, so their areas are estimates. The register's area is the die of its run through the OpenROAD flow (120 by 120 um, sized for the platform's power straps), of which its cells fill 728 um2. ``make area`` (pewbb/area.py) sums each schematic's device areas (cap_cmim and rppd bodies, and each MOS's width times its length plus 0.6 um of diffusion) and scales the sum by BQ1's ratio of drawn area to device area, which is 4.13. BQ1's layout spends most of that ratio on its routing channels, so the estimates are likely high for the smaller blocks.

.. list-table::
   :header-rows: 1

   * - Block
     - Device area (um2)
     - Area (um2)
     - Source
   * - bb_bq1
     - 64,951
     - 268,010
     - LVS bounding box
   * - bb_pga
     - 14,836
     - 61,000
     - estimate
   * - bb_bq2
     - 55,374
     - 228,000
     - estimate
   * - bb_bias
     - 3,143
     - 13,000
     - estimate
   * - bb_ctrl
     - 728 (standard cells)
     - 14,400
     - die of the OpenROAD flow
   * - Chain
     -
     - about 585,000
     - sum

The op-amps (bb_ota, bb_ota1) and the capacitor arrays (bb_capdac) are counted in the blocks that contain them.

Not run
-------

The following were not run, or were run only in part:

- Only BQ1 is drawn and extracted. The PGA, BQ2, bb_bias and the register are simulated from their schematics (the register from its synthesised netlist) with estimated wire loads, and their areas are estimates.
- The register went through the stock OpenROAD flow to a routed block with its timing at the slow and fast library corners, but its routed netlist was not extracted or simulated in the chain.
- Supply power is judged at tt alone, as the specification asks. The other corners' supply current was not measured.
- ngspice has no periodic noise analysis, and its devices are silent in a transient. Every noise figure is from ``.noise`` with the gain code held, which is exact here because the chain is not clocked while it amplifies.
- Loop stability is read at the five gains and at trim codes 0 and 31, not at the codes in between.
- The crossings of the specified ranges that the four corners leave out (``make crossings``) and the 30-sample mismatch run (``make mismatch``) were run on commit 2102b11, before the register replaced the decoder, and were not run again. Their results are in ``design_review.rst``. The CI run holds five mismatch samples of IM3 at tt.
- IM3 with interferers other than 10 and 17 MHz comes from the model. Three points of its grid were checked against transistor transients at tt.
- A DC-offset correction loop and a second corner range are later work, and were not built.
