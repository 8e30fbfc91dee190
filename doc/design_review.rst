Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases by hand through the requirements and the plan, and reported only faults that they could show. A second review of the plan added finding 9, the review of the second step added findings 10 to 18, findings 19 to 21 were found while the start-up row was mended, findings 22 to 26 come from a review of the gain register that replaced the combinational decoder, findings 27 and 28 from the model's integration, and findings 29 to 32 from a measurement of the landed design with BQ1 drawn. The same review's findings 33 to 38 concern the offset loop and the second range. Findings 39 to 42 and 48 come from a measurement of the landed design and findings 43 to 47 from a review of the 2.5 MHz range. The second range is not built, so its rows name the runs that it will add and say that it is not built yet. The table keeps each finding, the fix in the design, and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - IM3 at 0 dB. BQ1's first op-amp carries about 250 mV at 10 MHz and 160 mV at 17 MHz on its band-pass node. At a 120 MHz GBW its summing node carries over 20 mV, and a weak-inversion input pair then gives about -44 dBc against the 50 dB row.
     - Serious
     - BQ1's first op-amp has the highest GBW in the chain, with its input pair at gm/Id of 13 or less and its 1/f area taken from L.
     - im3 row at every corner. The im3 bench prints BQ1's first summing-node amplitude at 10 and 17 MHz (sum1_10m_mv, sum1_17m_mv).
   * - 2
     - Corner at 24 dB. The PGA's feedback factor is 1/17 there, so a fixed 200 MHz GBW puts its closed-loop pole near 12 MHz and moves the chain's corner to 4.79 MHz. A bench at 0 dB alone would not see it.
     - Serious
     - The decoder lowers the PGA op-amp's Miller capacitance as the gain rises (cc codes 7, 6, 4, 2 and 2 from 0 to 24 dB, so Cc falls from 8 units at 0 dB to 3 at 18 and 24 dB; 24 dB had code 3 until the Qs were set right, when its closed-loop pole put the chain's corner at 24 dB 4 kHz under the row at ss_cold). The ac bench trims once at 0 dB and then prints the corner and the 20 MHz attenuation at all five gains.
     - corner and atten20 rows, five values at each corner (ac bench).
   * - 3
     - PGA phase margin at 0 dB. The 26 kOhm tap string leaves 6.5 kOhm on the summing node, and about 0.2 pF there puts a feedback pole near the crossover.
     - Serious
     - Lead capacitors of 0.2 and 0.1 pF from each output to its summing node are switched by the gain register, and the decode table in rtl/bb_ctrl.sv sets both at every gain (lead code 11). The tap switches' junctions and the op-amp's long-L input pair (about 0.45 pF on the summing node) are in the schematic, so stab sees them.
     - pm_diff row at every gain (stab bench).
   * - 4
     - Switch drive at ss_cold. Every trim and tap switch sits near 0.55 to 0.67 V. A minimum-length transmission gate has almost no drive there at 1.08 V and 0 C.
     - Serious
     - Every trim, tap and lead switch is a transmission gate with a long-L NMOS (0.5 um, lower threshold) and a short PMOS, sized at ss_cold. BQ1's trim MSB gate is 80 um each, and a PGA tap gate is 32 um each.
     - function and corner rows at ss_cold. The on-resistance at ss_cold is recorded below.
   * - 5
     - The stab bench could not break the common-mode loop while the CMFB sense resistors sat inside bb_ota.
     - Serious
     - bb_ota brings its sense resistors out on senp and senn, which each block ties to outp and outn. stab rebuilds each block from its schematic netlist and opens each op-amp's outputs from everything they drive, sense pins included.
     - pm_diff and pm_cm rows (stab bench).
   * - 6
     - Q enhancement. The lossy integrator's summing node is loaded by R1, R3 and RQ, so its noise gain at f0 is about 3.3 and Q rises 14 to 24% over the corners.
     - Moderate
     - RQ is pre-distorted at tt, and no phase lead is taken from a trim switch.
     - corner row at every corner (ac bench).
   * - 7
     - BQ1's capacitors and the trim range. With the tt value at mid-scale, ff_cold needed 1.29 of it, past the array's end.
     - Moderate
     - Each array spans 0.75 to 1.35 of its tt value in 31 LSBs of 1.9%, and tt sits at code 13. BQ1 uses C1 = C2/3, so that one array cell (3.68 pF at code 13) serves as C1 and three in parallel as C2.
     - corner row at ss_hot and ff_cold, with the trim codes printed (ac bench).
   * - 8
     - The IM3 shares of -58, -66 and -66 dBc add in amplitude, so they sum to -52.9 dBc.
     - Moderate
     - The allocation is -59 dBc for BQ1 and -70 dBc for the PGA and BQ2 each.
     - im3 row (im3 bench).
   * - 9
     - Digital levels. The plan drove the gain and trim pins at 1.2 V at every corner, which gives the trim switches 0.12 V more gate drive at 1.08 V than the chip's own logic can.
     - Moderate
     - The digital high level is the corner's vdd. Every bench drives the gain and trim pins from 0 to that vdd through 1 kOhm with 1 ns edges, and bb_ctrl runs from the same supply.
     - every bench (pewbb/testbench.py, benches/power.sp, benches/startup.sp).

Second step: the corners and the drawn BQ1
------------------------------------------

A second review worked cases through the measured first cut and the plan to draw BQ1. Its findings, and the ones that the first cut's own figures raised, are kept here with the run that covers each. Figures are from ``signoff run signoff/pewbaseband.toml`` with BQ1 from its merged extraction, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 10
     - Noise split. The op-amps gave about 19 of the 23.6 nV/rtHz at tt (28.0 at ss_hot), against a budget of about 10. The largest single source was the short CMFB source on the first op-amp's fold node (7.9 nV/rtHz referred to the input, mostly 1/f).
     - Serious
     - The ranked contributors are in doc/design_failures.rst. The CMFB acts on the sinks, the fold sources are long devices, BQ1's first op-amp is its own cell (bb_ota1) with an 80/2 um pair at 1.45 times the bias, and BQ1's resistors are about 3.3 kOhm.
     - noise row at every corner (noise bench).
   * - 11
     - Common-mode margin. 40.4 deg at ff_cold and 45.0 at tt, with the CM loop through the Miller capacitance and a 15 pF CMFB capacitor.
     - Serious
     - The 15 pF capacitor is gone. The CMFB has a fast path on the sinks and a slow path on 3 pF that shifts the fast pair's split (finding 20). The PGA and BQ2 keep 51.9 deg or more, but BQ1's op-amps read 38.3 to 44.7 deg at ff_cold on the extraction (about 53 to 60 on the schematic), because the drawn wiring adds poles near the CM crossover, and the Cc that would raise them costs the im3 row (doc/design_failures.rst). Open, in signoff/pending.
     - pm_cm row at every corner (stab bench, which opens BQ1's loops on the flat extraction).
   * - 12
     - Op-amp area. Each op-amp held about 16,000 um2 of cap_cmim, 15 pF of it the CMFB capacitor, about twice the biquads' filter capacitance over the five op-amps.
     - Moderate
     - The 15 pF CMFB capacitor is removed. An op-amp now holds 8,713 um2, of which 2,025 um2 are the 3 pF of the slow CMFB path that the start-up row needed (finding 20). The README's block table gives each block's capacitor area.
     - README block table, summed from the schematic netlists.
   * - 13
     - A device note that did not match the netlist: bb_ota's input pair read "gm/Id 14 at 2.2 mA" where BQ1's first op-amp ran its tail at about 0.48 mA.
     - Minor
     - Every note of bb_ota and bb_ota1 was rewritten with the resize, as a reason rather than a figure that the netlist can outgrow.
     - Labelled by reading each note against build/sch/bb_ota.spice and build/sch/bb_ota1.spice.
   * - 14
     - Centring the corner. The 24 dB corners sat 2 to 3% low, and a higher trim target would also move BQ1's own f0 off the locked 4.9 to 5.1 MHz.
     - Serious
     - Each biquad aims at its own f0 of 5.00 MHz, and BQ2's code alone then centres the corners of 0 and 24 dB (one extra AC run at 24 dB). The PGA's closed-loop pole at 24 dB still spreads the five gains by 6 to 10%, so the 3% margin to 5.4 MHz is not kept at ss_hot.
     - corner row at every corner (ac bench); tests/test_trim.py; bq1_f0 (bq1 bench).
   * - 15
     - CI time. The chain transients took most of 28 minutes, and the extracted BQ1 holds every finger and unit as a device.
     - Serious
     - The chain simulates a merged extraction (304 transistors and 66 MIM devices from 1632 fingers and 718 units), which signoff's pex check accepts. The trim search starts from 1/(30 + code), corrects it from the codes it measures and needs 6 or 7 AC runs.
     - The CI time in the closing note; signoff's pex check of bb_bq1.
   * - 16
     - stab on a flat extraction finds no bb_ota instance, and splitting the output nets by name would put the CMFB sense resistors on the driver side.
     - Serious
     - stab picks the drivers of each output net by device and terminal (the output MOS gated by the op-amp's own first-stage nets, and the Miller capacitors), and leaves the sense network on the load side. Against the schematic at tt the opened loops agree within 0.5 dB of DC loop gain.
     - pm_diff and pm_cm rows on the extracted BQ1; tests/test_stab.py.
   * - 17
     - Trim headroom with the resistor contacts. A one-device resistor hides (N-1) times 70 Ohm of contacts that the drawn strips add, which would move f0 by several codes after extraction.
     - Serious
     - Every filter and PGA resistor is drawn in its schematic as the series strips of the layout, and the arrays have 30 fixed units. BQ1's strips went to 0.95 of their length when the slower op-amps moved the ss_hot trim to code 0; ``signoff sim signoff/pewbaseband.toml im3 --corner ss_hot`` on the extraction then trims BQ1 at code 3.
     - trim codes printed by every chain bench at every corner (trim1_code, trim2_code).
   * - 18
     - Planted circuit faults can't reach a drawn block, whose layout script draws fixed sizes.
     - Moderate
     - The circuit fault is in bb_bias (ib5's mirror ten times too wide, caught by the power row), and the layout fault is in the layout script (R3 drawn uncrossed, caught by LVS).
     - faults check of both configurations.
   * - 19
     - The stab bench kept the chain's input source with its ``ac 1``, so each double-injection run added the chain's response to its input, and every differential loop gain read near -1 at 1 MHz. Every differential margin recorded before (39.9 to 50.8 deg in the CI run of e6086e2) came from it, and so did the Cc choices made on them.
     - Serious
     - The probed chain's source has no AC part (``stab.QUIET_SOURCE``). The PGA reads 65.8 deg or more at every gain; BQ1's first op-amp reads 45.9 deg at ss_cold on the extraction and stands in signoff/pending.
     - tests/test_stab.py (an ideal loop of known gain through the bench's probes, runs and formula; the probed chain's input has no AC part); pm_diff row.
   * - 20
     - Start-up. The sink-side CMFB left a static error of the output common mode equal to the fold mirror's error over the fast pair's gm: 33 to 92 mV against 20.
     - Serious
     - A slow error pair (W/L 0.05 at 1/16 ib, mirror load) integrates mid - vcm on 3 pF tied to vcm and moves three quarters of the fast pair's reference side (MC2b). The fast path, its range and the latch detectors are as they were. The trials, with the ones that latched or oscillated, are in doc/design_failures.rst.
     - startup row at every corner (startup deck, 10 us after a 1 us ramp).
   * - 21
     - BQ1's first op-amp with its outputs on vcm. Its inputs sit near 0.61 V at ss_hot and its tail near 0.14 V, where the tail source leaves saturation and the input pair feeds the output common mode back against the CMFB: 32 deg CM margin on the schematic with the 80/2 um pair.
     - Serious
     - An 80/1 um pair (W/L 80, the same gate area) lowers Vgs and gives the tail its headroom back, and keeps the summing node light for the differential margin at ss_cold.
     - pm_cm and pm_diff rows (stab bench); doc/design_failures.rst records the pairs tried.
   * - 22
     - Static benches with a register. A flip-flop has no defined state in a DC operating point, so ac, noise, stab and the trim search cannot solve the chain at a chosen gain with the register in it.
     - Serious
     - The static benches simulate the chain without its register and drive the PGA's control nets through 1 kOhm at the levels of the RTL's decode table. The function bench keeps the register and loads each code through real edges, and the power and start-up decks reach 24 dB through it.
     - function and function_tt rows (function bench), power and startup rows; tests/test_testbench.py.
   * - 23
     - Decode table read from text. The reader of the RTL's table fell back to the default row for a case line that it did not parse (assignments in another order, a sized label such as 3'b010, or 5'b0_0100), so the static benches would have run 24 dB for 12 dB with no warning.
     - Moderate
     - The reader counts every case item and refuses a table with an item that it cannot read.
     - tests/test_testbench.py (test_decoded_refuses_items_it_cannot_read).
   * - 24
     - Load edge during a code change. With the edge of load 0.2 ns after gain changes from 4 to 3, the register stored sel = 00000 and held it, because sel4 follows gain2 directly while sel3 passes through two gates (an ngspice run of the register alone at tt, from a deck not kept in the project).
     - Moderate
     - gain[2:0] must be steady from 5 ns before the rising edge of load until 5 ns after, as the flow's input delays assume. doc/logic.rst gives the window and the measured one.
     - ctrl_setup and ctrl_hold rows (ctrl_flow bench); the function bench sets each code 100 ns before its strobe.
   * - 25
     - A free-running clock on load. If the ADC's 40 MHz drove load, the register would clock during every transient, including im3, which simulates the chain without it.
     - Moderate
     - load is defined as a strobe that stays low between gain changes, which is how every bench drives it. The flow times it as a 40 MHz clock, a bound on any strobe rate.
     - doc/logic.rst; function bench.
   * - 26
     - The register's netlists were not checked against its RTL. A slip in synthesis, or a pin swapped on one gate by the SPICE writer, would have set a wrong cc code at one gain while ctrl_sim, which ran the RTL, and the function bench, which reads only the gain, both passed.
     - Moderate
     - ctrl_sim runs its testbench on the RTL and on the synthesised Verilog netlist with the kit's cell models, and the worse count is judged. The SPICE writer connects each pin by name in the kit's .subckt order, which a test checks with a cell whose pins Yosys lists in another order. The SPICE netlist itself is exercised only by the function, power and start-up runs, which read the gain and not the cc code.
     - ctrl_bench and ctrl_reset rows (ctrl_sim bench); tests/test_stdcell_spice.py.
   * - 27
     - Gain split. The plan's G1 = +6 dB was to be confirmed or moved by the model's search. The search finds the best spurious-free dynamic range at 24 dB near G1 = 1 (0.63 to 1.26 over the corners), but only 0.2 to 0.6 dB above G1 = 2, and at G1 = 1 the model's input noise at 24 dB is 29.8 nV/rtHz at tt and 35.1 at ss_hot.
     - Moderate
     - The transistors keep G1 = 2, which holds the noise row at every corner, and the datasheet gives the reason.
     - model bench at every corner (best_g1_24db, sfdr_24db, sfdr_g1_design_24db); doc/model.rst.
   * - 28
     - Model stage runs after the register joined the chain. The model's stage runs took the trim pins as the chain's digital pins after the third, and with load and reset_n added they held BQ1 at code 30 for 15 (bits reversed), which moved the model's IM3 at tt from 64.2 to 69.6 dB while noise_err_db stayed at 0.05.
     - Moderate
     - The stage runs hold the trim pins by name.
     - tests/test_model.py (test_stage_circuit_holds_trim_bits_in_order); model bench.
   * - 29
     - The passband shape. With BQ1 drawn, the chain at 0 dB rises above its 1 MHz level below the corner (0.79 dB at tt and 1.57 dB at ss_hot, from the ac bench's runs in the CI run on 7961d88), because both biquads' Qs sit high once each is trimmed to its own 5.00 MHz. The trim search then sets BQ2 several codes below its own f0 to hold the corner row, which hides the high Qs.
     - Serious
     - Fixed. A fit of each biquad's response in the ac bench's runs (extracted BQ1, schematic BQ2; a scratch fit) located the excess (BQ1's Q 0.606 and BQ2's 1.381 at tt, against 0.541 and 1.307), and each RQ was lowered by its excess of 1/Q at tt (BQ1 2.66 to 2.31 kOhm, BQ2 about 3.75 to 3.64 kOhm). Each biquad is trimmed to its own f0 and BQ2 moves two codes at most (pewbb/trim.py, OFFSETS). The flat response then showed the PGA's closed-loop pole at 24 dB, so the PGA's Cc code at 24 dB fell from 3 to 2 (doc/design_failures.rst, the Butterworth shape).
     - passband_peak row (the project's own, 0.5 dB at every gain and corner; the ac bench prints passband_peak_db at every gain); corner row.
   * - 30
     - The common-mode margin of BQ1's op-amps on the extraction. At ff_cold, 0 dB and trim code 31, BQ1's second op-amp has 20.2 dB of CM loop gain at 1 MHz and crosses 0 dB at 8.2 MHz with 48.9 deg, and its first op-amp crosses at 24.9 MHz with 38.3 deg (stab bench in the CI run on 7961d88). The extra lag fits a second pole near 14 MHz in the second op-amp. Every recorded trial moved Cc, the bias or the input pair.
     - Serious
     - Fixed. Located by runs of the CI's stab decks with each net's extracted capacitance removed in turn and with a CM injection alone: no single node, but the small nodes of the CMFB path (mid, cd1, cd2, cmfb), each with about 0.1 pF of drawn wiring beside a similar device capacitance, lag the loop by 15 to 25 deg at its crossover. The sense bypass grew to 0.6 pF, and MND and MBF went to L 0.5 um with a quarter of their gate; the error pair's loads and the latch detectors, which copy them, keep their size, because smaller detectors latched BQ2 at ss_cold start-up and joined the CM loop at ff_cold. Ten trials, failures included, are in doc/design_failures.rst (the margins on the drawn op-amps). For IM3 at ss_hot the first op-amp then took 36 uA with a 90/1 um pair, which leaves it 47.3 deg at ss_hot (the CI run on 677764e; doc/design_failures.rst, IM3 at ss_hot against the common-mode margin).
     - pm_cm row (stab bench, 40 points a decade, every crossing printed and the worst judged).
   * - 31
     - The differential margin of BQ1's first op-amp at ss_cold and trim code 31. The lossy integrator's feedback factor rises toward 1 as C1 shorts the summing node, so the loop crosses 0 dB again near the op-amp's own unity-gain frequency, at 261 MHz with 45.9 deg (stab bench in the CI run on 7961d88).
     - Serious
     - Fixed in the op-amp, not by the series resistor, which lowered the margin (40 to 41 deg at 100 to 300 Ohm, scratch stab decks on the edited extraction, doc/design_failures.rst) because it removes the feedback zero's lead before it limits the loop gain. The located cause is the PMOS cascode of the first stage at the edge of saturation at ss_cold (Vds 0.177 V against Vdsat 0.168 V, schematic operating point), held there by o1 at the output transistor's Vgs; the output transistor MS went from 40/0.2 to 80/0.2 um, which lowers o1 by about 40 mV. A twice larger fold current moved the margin by 0.7 deg only.
     - pm_diff row (stab bench).
   * - 32
     - The bq1_f0 row of the drawn BQ1 was never judged. A configuration of kind analog judges a row only when every cell listed in its bench is drawn, and the bq1 bench listed bb_bias, the PGA and BQ2 beside BQ1, so the row read "has no layout yet" and stood in signoff/pending as a 'tool:' row. The tool was used wrongly, not wrong.
     - Moderate
     - The bq1 bench lists bb_bq1 alone and reads its bias and loads from their schematic netlists under build/sch (``pewbb.testbench.schematic_subcircuits``), so signoff simulates the extracted BQ1 and judges the row.
     - bq1_f0 row at every corner (bb_bq1 configuration); tests/test_testbench.py.
   * - 33
     - A 10 MHz second range. The tones move to 20 and 34 MHz with the same swing on BQ1's band-pass node, so the first op-amp's error doubles and IM3 falls by about 18 dB (about 35 dB at ss_hot), and the corner's spread over the gains doubles to about 20% against a 16% window. Twice the GBW costs about 2.5 mW (13.4 mW at tt), and half the Cc halves every CM margin.
     - Serious
     - The second range is 2.5 MHz, made by doubling every filter resistor with a switch at its summing-node end. Not built yet.
     - The range's own rows, which the second range adds; not built yet (signoff/pending: range_2m5).
   * - 34
     - stab and the offset loop. stab finds op-amps by their instances and builds each place from its own block, so the integrator's op-amp would never be probed (its hardest case is dcoc_en low, a unity-gain follower), and Rc on the PGA's summing node would sit outside the PGA's surroundings.
     - Serious
     - The integrator's op-amp (bb_ota2) takes the specified form with a PMOS pair, stab probes it in bb_dcoc with dcoc_en high and low from 10 kHz (its CM loop crosses near 0.7 MHz), and Rc sits in bb_bq1, drawn in its resistor row, so its load on s1 is in BQ1's surroundings.
     - pm_diff and pm_cm rows (stab bench, xdcoc.x1 at 0 dB with dcoc_en high at both trim ends and with dcoc_en low).
   * - 35
     - Offset-loop noise. Rc is not shunted by the integrator's capacitors and raises the noise gain of the stage it feeds, so the loop adds about 1.8 nV/rtHz against a 1 nV target.
     - Moderate
     - Rc = 40 kOhm into BQ1 with a PMOS-pair integrator op-amp. The built loop adds more than the plan's sum, because Rc also raises the noise gain of BQ1's first op-amp (doc/design_failures.rst, the offset loop's noise), and the loop_noise row stands in signoff/pending.
     - noise row with the loop closed, and the loop_noise row, closed against the chain with its integrator taken out (noise bench).
   * - 36
     - Residual offset. A pair sized for 0.7 mV leaves about 0.8 mV over the whole op-amp, 1.8 mV at the worst of 30 samples, and the loop's finite gain adds V0/(1 + L0 A0), 0.3 to 0.6 mV.
     - Moderate
     - 0.5 mV sigma over all of the integrator op-amp's devices and a DC gain of 66 dB or more at every corner.
     - dcoc_offset row at every corner and dcoc_offset_mismatch over eight samples at tt (offset bench); ``make mismatch`` over 30 samples.
   * - 37
     - Correction range. Per-side and differential figures were mixed and BQ1's offset was taken from the chain's output sigma; an output stage built for 0.3 V a side does not reach it at 1.08 V.
     - Moderate
     - The range is written per side at 1.08 V from the measured worst sample plus 4 sigma: 16 mV at the input, 0.20 V a side with Rc = 40 kOhm. The offset bench prints the correction a side (correction_v) beside the residual.
     - dcoc_offset row at ss_hot and ss_cold with 16 mV at the input (offset bench).
   * - 38
     - A gain step with the loop closed. Injected at the PGA's summing node, the stored correction scales with Rf/Rc while BQ1's offset reaches the output through Rf/R_in, so a step from 0 to 24 dB with 10 mV at the input leaves 182 mV on the output, decaying over 14 to 18 us.
     - Serious
     - The correction enters at BQ1's input, where it scales with the gain as the offsets do; the PGA's own offset is left (about 1 mV at a step from 18 to 24 dB).
     - gain_step row at every corner and gain_step_mismatch over three samples at tt (gainstep bench, 10 mV at the input).
   * - 39
     - The Q over the corners. BQ1's Q reads 0.527, 0.573, 0.536 and 0.505 at tt, ss_hot, ss_cold and ff_cold and BQ2's 1.325, 1.404, 1.337 and 1.286, so the chain droops at tt and ff_cold (-0.98 and -1.51 dB at 4 MHz, against -0.53 and -0.67 for a Butterworth at the same corner) and peaks at ss_hot. The passband peak row sees only the peak. With ideal op-amps BQ1 reads f0 6.31 MHz and Q 0.425 at code 14, so the op-amps shift f0 by -21% and Q by +24%.
     - Serious
     - The ac bench fits each biquad's own response and the project's own rows hold each Q within 5% of its nominal. The shift was located in the op-amps' unity-gain frequency, which follows the temperature, the passives' corner and the supply, and not in the arrays' switches (doc/design_failures.rst, the biquads' Q over the corners). Five trials at that cause did not bring BQ1's spread (12.9%) inside the 10% window, so q_bq1 (ff_cold) and q_bq2 (ss_hot) stand in signoff/pending with their best figures.
     - q_bq1 and q_bq2 rows at every corner and gain (ac bench); the location runs and trials in doc/design_failures.rst.
   * - 40
     - The model's trim. The model picked BQ2's code to centre the corners alone, and at tt it picked code 6 where the chain's trim search picks 13, so its noise row, its IM3 grid and its gain split described a detuned chain.
     - Moderate
     - The model's code picker runs the product's rule (pewbb/trim.py, each biquad at its own f0, then BQ2 two codes at most from its own to centre the corners of 0 and 24 dB) on the model's curves.
     - The model bench runs the chain's trim search as well and prints both pairs of codes (search_trim1_code, search_trim2_code beside trim1_code, trim2_code); tests/test_model.py holds the rule.
   * - 41
     - ``make im3-grid`` without matplotlib ran its fifteen minutes, failed at the plot and printed no figures.
     - Moderate
     - The sweep and its bench check their tools and every import before any run, and doc/im3_grid.csv is written before the plot.
     - A run of ``make im3-grid`` without matplotlib, which stops at once and names it; tests/test_sweeps.py.
   * - 42
     - stab's CPU. The biquads' margins are the same at all five gains at each trim end, and stab ran every op-amp at every gain, about 30 of CI's 136 CPU-minutes.
     - Moderate
     - stab probes the PGA and BQ1 at every gain and BQ2 at 0 dB alone, at both trim ends. BQ1 stays at every gain because its second op-amp drives the PGA's tap string, whose input resistance follows the gain (0.1 deg of its CM margin at tt).
     - CI's CPU time in the README; tests/test_stab.py.
   * - 43
     - The Q in the 2.5 MHz range. With every resistor doubled, BQ1's Q falls to about 0.47 and BQ2's to 1.23 at tt, and the chain's corner to about 2.22 MHz, which BQ2's two codes can't bring into 2.3 to 2.7 MHz.
     - Serious
     - The two branches of each resistor are unequal, so that the 2.5 MHz values carry their own pre-distortion, set by simulation at tt. Not built yet.
     - The range's corner and Q rows, which the 2.5 MHz range adds; not built yet.
   * - 44
     - Noise in the 2.5 MHz range. BQ1's resistors set about 14.6 of the 21.8 nV/rtHz at ss_hot, so doubling them all gives about 26.3 nV/rtHz there, against 25.
     - Serious
     - In BQ1, R1, R3 and Rc scale by the square root of 2, R2 by twice that and RQ as Q needs. Not built yet.
     - The range's noise row with each block's share printed, which the 2.5 MHz range adds; not built yet.
   * - 45
     - Trim codes across the ranges. With R doubled exactly each array needs 8 to 21% more capacitance than its 5 MHz code, and at ff_cold BQ1 needs about 62 units of its 61.
     - Serious
     - The 2.5 MHz values aim at the 5 MHz codes, and the arrays' fixed part shrinks to about 27 units with larger units. Not built yet.
     - Trim codes printed per range and corner, which the 2.5 MHz range adds; not built yet.
   * - 46
     - CI's CPU. The range's stab, IM3, ac, noise and bq1 runs would add 80 to 85 CPU-minutes, which with the offset loop puts CI past 2 cores' 120-minute cut-off.
     - Serious
     - stab as in finding 42, and in the 2.5 MHz range only the biquads' op-amps; the range's IM3 transients take twice the time step. Not built yet.
     - CI's CPU time in the README.
   * - 47
     - Switch capacitance. At 3% of each branch, BQ1's first summing nodes carry about 600 um of transmission gate, 0.8 to 1.6 pF.
     - Moderate
     - The switches take 5 to 10% of each branch, the same fraction everywhere. Not built yet.
     - stab and the Q rows in both ranges, which the 2.5 MHz range adds; not built yet.
   * - 48
     - The offset loop's correction range. The chain's own offset grew to 32.6 mV sigma and 63.9 mV worst at 24 dB, so 10 mV from the LNA plus 4 sigma is about 18 mV at the input, above the planned 16 mV.
     - Moderate
     - The correction range is checked at 0 and 24 dB with 16 mV at the input, at every corner and over the mismatch samples, and the offset bench prints the correction a side.
     - dcoc_offset and dcoc_offset_mismatch rows (offset bench); ``make mismatch``.

Switch on-resistance at ss_cold
-------------------------------

The switches bench rebuilds every transmission gate of bb_capdac and bb_pga from the schematic netlist, with its gates on, and reads its resistance with the channel held at 0.50, 0.56 and 0.62 of vdd, the range of the op-amps' common modes. The table gives the worst of the three, from ``signoff sim signoff/pewbaseband.toml switches --corner ss_cold`` (schematic, ss, 1.08 V, 0 C).

.. list-table::
   :header-rows: 1

   * - Switch
     - Size (NMOS and PMOS each)
     - On-resistance
     - Target
   * - Trim bit 4 (16 units of about 106 fF, 1.7 pF)
     - 120 um, L 0.5 um and 0.13 um
     - 118 Ohm
     - 200 Ohm
   * - Trim bit 3
     - 60 um
     - 235 Ohm
     -
   * - Trim bit 2
     - 30 um
     - 470 Ohm
     -
   * - Trim bit 1
     - 15 um
     - 941 Ohm
     -
   * - Trim bit 0
     - 7.5 um
     - 1730 Ohm
     -
   * - PGA tap
     - 32 um
     - 464 Ohm
     - 500 Ohm
   * - PGA lead (0.1 and 0.2 pF)
     - 12 um
     - 1126 Ohm
     -

Each trim bit's resistance scales with its capacitance, so every bit has the same time constant (0.2 ns). A PGA tap carries no DC current, because it connects its tap to the op-amp's input, so its resistance only adds a pole with the summing-node capacitance.

Crossings
---------

``make crossings`` ran on commit 8611033 (744 s on 2 jobs, 24 min of CPU), with every block from its schematic (``--schematic``) and BQ1's bench with its extraction; build/crossings/results.txt holds every figure. The table gives the worst value of each figure. Every locked row is met at every crossing, and every figure of the locked rows repeats the run on commit 677764e, whose circuits are the same. The Q rows of the project's own are judged there too: BQ2's is met at every crossing, and BQ1's misses at ff, 1.2 V and wcs passives by 0.0002 (0.5139 against 0.514, schematic BQ1, whose Q reads about 1% under the extraction's). The target therefore exits with a failure after writing its results, as the q_bq1 row in signoff/pending leads one to expect. The run on commit a34d81a, before BQ1's first op-amp took 36 uA, was met at every crossing too, and the run on commit 2102b11 had missed the differential margin at ss, 1.08 V and 0 C (54.3 deg); both are superseded.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner (MHz)
     - Passband peak (dB)
     - pm_diff (deg)
     - pm_cm (deg)
     - Start-up CM error (mV)
     - Switch Ron (Ohm)
     - bq1 f0 (MHz)
     - BQ1's Q
     - BQ2's Q
   * - ss, 1.08 V, 0 C, typical passives
     - 4.75 to 5.24
     - 0
     - 74.2
     - 56.7
     - 1.4
     - 1730
     - 5.03
     - 0.516 to 0.517
     - 1.328
   * - ff, 1.08 V, 85 C
     - 4.84 to 5.22
     - 0
     - 67.7
     - 58.4
     - 7.0
     - 570
     - 5.01
     - 0.532 to 0.534
     - 1.362
   * - ss, 1.2 V, res and cap bcs
     - 4.84 to 5.15
     - 0
     - 67.6
     - 57.4
     - 3.0
     - 917
     - 4.99
     - 0.514 to 0.516
     - 1.325
   * - ff, 1.2 V, res and cap wcs
     - 4.75 to 5.16
     - 0
     - 72.0
     - 59.9
     - 5.7
     - 426
     - 4.99
     - 0.514 to 0.515, missed
     - 1.322

The attenuation at 20 MHz is 44.5 dB or more at every crossing. The margins of this table are from the schematic BQ1; the locked corners' figures on the extraction are in the README.

Mismatch
--------

``make mismatch JOBS=3`` ran once on commit 677764e (63 min beside other runs, 158 min of CPU): 30 fixed-seed mismatch samples at tt, BQ1 from its merged extraction and the other blocks from their schematics, with the chain at 24 dB and its input at its common mode for the offset, and at 0 dB for IM3. build/mismatch/results.txt holds every figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Worst
   * - Differential output offset at 24 dB (mV)
     - 5.7
     - 32.6
     - 63.9
   * - Output common mode from vdd/2 at 24 dB (mV)
     - 3.8
     - 5.6
     - 15.2
   * - IM3 at 0 dB (dB)
     - 67.65
     - 0.40
     - 66.92

The offset at 24 dB, 32.6 mV sigma and 63.9 mV worst, is what the offset-correction loop must absorb; referred to the input (a gain of 16) it is 2.0 mV sigma and 4.0 mV worst, so the worst sample plus 4 sigma is 12 mV against the planned correction range of 16 mV. On commit a34d81a the same run read 34.5 mV sigma and 68.6 mV worst, and on commit 2102b11 23.5 and 46.6. The op-amps' CMFB sinks MBF have had a quarter of their gate area since a34d81a, and their mismatch between the two sides enters as a differential current, which is the likely cause of the rise over 2102b11; no run separated it. The output common mode stays within 16 mV of vdd/2, and IM3 moves by 1.0 dB at most from its value without mismatch (67.9 dB).
