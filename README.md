# pewbaseband

pewbaseband is the receive baseband for the echo channel of a wearable ultrasound patch. It filters and amplifies the LNA's differential output and drives a 40 MS/s ADC, whose inputs load each side with 2 pF. The chain is a fourth-order Butterworth low-pass at 5 MHz, split into a Tow-Thomas biquad at Q 0.541, a resistive PGA of 0 to 24 dB in 6 dB steps, and a Tow-Thomas biquad at Q 1.307. Out-of-band transmit ringing and transducer harmonics are therefore filtered before they are amplified. It is built on IHP SG13G2 with sg13_lv MOS, rppd resistors and cap_cmim capacitors, at 1.2 V, and it holds its rows from 1.08 to 1.32 V and 0 to 85 C.

```
 inp/inn ─► BQ1 ──────────► PGA ──────────► BQ2 ──────────► outp/outn ─► ADC (2 pF a side)
            Tow-Thomas      0 to 24 dB      Tow-Thomas
            Q 0.541, x2     tap string      Q 1.307, x0.5
            trim1[4:0]      sel, cc, lead ◄── bb_ctrl ◄── gain[2:0], load, reset_n      trim2[4:0]
 iref ─► bb_bias: one current per op-amp, common-mode references 0.62 vdd and 0.5 vdd
```

Every op-amp is fully differential, with a folded-cascode first stage, a common-source second stage and Miller compensation through a series resistor and a capacitor that its block selects (cc2..cc0). Its common-mode feedback is sensed by two rppd resistors that each block ties to the outputs, and acts on the NMOS sinks of the first stage through a fast error pair. A slow second pair integrates the same error on 3 pF and shifts the fast pair's split, so the output common mode settles on vcm with no static error while the fast path sets the CM loop's crossover. Two small detectors pull the first stage out of a latch with both outputs near a rail; in operation they carry no signal. BQ1's first op-amp is its own cell, bb_ota1, with a 90/1 um input pair and 36 uA of bias (ib1), and the other four are bb_ota. Each biquad's capacitors are 5-bit binary arrays (bb_capdac) of 30 fixed units and 31 switched units. A trim search sets both codes at each corner: each biquad is trimmed to its own f0 of 5.00 MHz, and BQ2's code then centres the chain's corners at 0 and 24 dB on 5 MHz.

The offset loop (bb_dcoc) is a fully differential integrator of 424 kOhm rppd resistors and 5 pF cap_cmim capacitors around bb_ota2, an op-amp of the same form with a PMOS input pair, because its inputs sit at the output common mode of vdd/2. It senses the chain's output and drives BQ1's first summing nodes through BQ1's two 40 kOhm resistors Rc (pins dcp and dcn), with its output common mode held on vcm1 so that no common-mode current flows into BQ1. It takes 4 uA (ib6) from bb_bias. The static pin dcoc_en closes the loop when high. When low, it shorts the integrating capacitors, switches the outputs off Rc and moves the op-amp's CM reference to vcm2, because a PMOS pair can't follow 0.62 vdd at 1.08 V.

BQ1 is drawn (layout/bb_bq1.py, doc/layout.rst), Rc included, and every chain bench simulates its merged extraction. The other blocks are simulated from their schematics with estimated wire loads.

## Blocks

| Block | File | Ports | cap_cmim (um2) |
|---|---|---|---|
| bb_ota | cells/bb_ota.sch | vdd vss inp inn outp outn senp senn vcm ib cc2 cc1 cc0 | 9,225 |
| bb_ota1 | cells/bb_ota1.sch | as bb_ota | 9,225 |
| bb_ota2 | cells/bb_ota2.sch | vdd vss inp inn outp outn senp senn vcm ib | 6,457 |
| bb_capdac | cells/bb_capdac.sch | a b t4 t3 t2 t1 t0 vdd vss | 4,243 |
| bb_bq1 | cells/bb_bq1.sch, layout/bb_bq1.py | vdd vss inp inn outp outn vcma vcmb iba ibb trim4 ... trim0 dcp dcn | 52,393 |
| bb_pga | cells/bb_pga.sch | vdd vss inp inn outp outn vcm ib sel4 ... sel0 cc2 cc1 cc0 lead1 lead0 | 9,621 |
| bb_bq2 | cells/bb_bq2.sch | as bb_bq1, without dcp dcn | 43,907 |
| bb_bias | cells/bb_bias.sch | vdd vss iref ib1 ... ib5 vcm1 vcm2 ib6 | 2,592 |
| bb_dcoc | cells/bb_dcoc.sch | vdd vss inp inn outp outn vcma vcmb ib en | 13,115 |
| bb_ctrl | rtl/bb_ctrl.sv | gain[2:0], load, reset_n in, sel[4:0], cc[2:0], lead[1:0] out | |
| bb_chain | chain/bb_chain.spice | vdd vss inp inn outp outn iref gain2 gain1 gain0 load reset_n trim1_4 ... trim1_0 trim2_4 ... trim2_0 dcoc_en | |

The capacitor areas are the drawn cap_cmim of each schematic, the block's cells included, and the chain holds about 121,600 um2 of them, 13,115 in the offset loop (the first cut, without the loop, held about 127,000); 2,025 um2 of each op-amp's is the slow CMFB path's 3 pF. BQ1's whole area from LVS is 269,363 um2 (604 by 446 um). The bench sources 10 uA into iref. The digital pins take CMOS levels from 0 to vdd, and the gain register bb_ctrl runs from the same supply. It loads the decoded gain code on the rising edge of load, and reset_n (active low, asynchronous) sets 0 dB. Gain codes 4 to 7 all give 24 dB. The register, its timing, its testbench and its run through the OpenROAD flow are described in doc/logic.rst.

## Results

The table below predates the offset loop, which the Open items give. Every figure in it comes from `signoff run` on both configurations, run by `.ci/run` in a fresh clone of commit 8611033 with an empty HOME (exit 0, bb_bq1 SIGNOFF PASS, pewbaseband SIGNOFF OPEN with the two Q rows below on the pending list). It took 17 min 32 s on 8 cores and 120.6 minutes of CPU time (user and system), so about an hour on 2 cores. The same run on commit 2024103, whose changes since are in the documents and the wording of signoff/pending, repeated every figure (exit 0, 16 min 46 s, 117.0 minutes of CPU time). A third run, on commit f7a0b2d in a clone beside the working tree with the machine's whole environment, repeated them too (exit 0, 20 min 6 s, 140.7 minutes of CPU time, so the CPU time of a run varies from about 117 to 141 minutes, within 180). BQ1 is simulated from its merged extraction in every chain bench, and the PGA, BQ2 and bb_bias from their schematics and the register from its synthesised netlist, which signoff labels "on the schematic" because not every cell of a bench is drawn. Each figure is the worst over every gain, trim end, op-amp and sample that the row covers, and each corner is taken after the trim search at that corner. doc/datasheet.rst holds every row with its source.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| -3 dB corner, five gains (MHz) | 4.6 to 5.4 | 4.81 to 5.16 | 4.87 to 5.38 | 4.75 to 5.27 | 4.77 to 5.00 |
| Passband peak above the 1 MHz gain, 1 to 5 MHz, five gains (dB) | 0.5 or less (the project's own row) | 0.00 | 0.33 | 0.00 | 0.00 |
| BQ1's fitted Q, five gains | 0.514 to 0.568 (the project's own row) | 0.521 to 0.523 | 0.565 to 0.566 | 0.530 to 0.531 | 0.500 to 0.503, missed |
| BQ2's fitted Q, five gains | 1.242 to 1.372 (the project's own row) | 1.327 | 1.403, missed | 1.341 | 1.288 |
| Attenuation at 20 MHz, five gains (dB) | 35 or more | 45.0 | 46.2 | 46.2 | 44.5 |
| Input noise at 1 MHz, 24 dB (nV/rtHz) | 25 or less | 18.6 | 21.8 | 18.3 | 16.8 |
| IM3 below the 3 MHz tone, 0 dB (dB) | 50 or more | 67.9 | 55.1 | 61.2 | 76.1 |
| Differential phase margin, every op-amp (deg) | 55 or more | 69.3 | 72.5 | 73.7 | 67.0 |
| Common-mode phase margin, every op-amp (deg) | 45 or more | 50.2 | 47.3 | 52.4 | 49.2 |
| Supply power at 24 dB (mW) | 12 or less | 11.23 |  |  |  |
| Gain error at 1 MHz while the code steps (dB) | 0.5 or less | 0.111 | 0.053 | 0.110 | 0.172 |
| Output common-mode error 10 us after the ramp (mV) | 20 or less | 4.3 | 3.7 | 1.5 | 5.8 |
| IM3 over five mismatch samples at tt (dB) | 50 or more | 66.9 to 67.8 | | | |
| Model's input noise against the chain's (dB) | 1.5 or less | 0.05 | 0.07 | 0.11 | 0.04 |
| Register testbench fails, RTL and netlist | 0 | 0 | | | |
| Register outputs unknown after reset | 0 | 0 | | | |
| Register setup and hold slack, slow and fast (ns) | 0 or more | 18.47 and 0.20 | | | |
| Register routing violations | 0 | 0 | | | |
| BQ1's own f0 after its trim (MHz) | 4.9 to 5.1 | 5.00 | 5.01 | 4.98 | 5.03 |

Each biquad is trimmed to its own f0 and BQ2 then moves two codes at most to centre the corners of 0 and 24 dB: the trim search set codes 14 and 13 at tt (BQ2 not moved), 2 and 6 at ss_hot (+2), 5 and 5 at ss_cold (-1), and 27 and 23 at ff_cold (-2), for trim1 and trim2. The ac bench fits a second-order low-pass to each biquad's own response from 0.2 to 6 MHz at every gain (BQ1's output over the chain's input, BQ2's output over the PGA's output); at 0 dB it reads BQ1's f0 and Q as 4.97 MHz and 0.521 at tt, 5.05 and 0.565 at ss_hot, 5.02 and 0.530 at ss_cold, and 4.99 and 0.500 at ff_cold, and BQ2's as 5.03 and 1.327, 4.76 and 1.403, 5.07 and 1.341, and 5.15 and 1.288, against 0.541 and 1.307. Every op-amp loop crossed 0 dB once. The lowest common-mode margins are BQ1's second op-amp (50.2 deg at tt, 52.4 at ss_cold, 49.2 at ff_cold) and its first (47.3 deg at ss_hot); the lowest differential margins are BQ2's first op-amp at tt (69.3 deg), BQ1's second at ss_hot (72.5 deg), BQ1's first at ss_cold (73.7 deg) and the PGA at ff_cold (67.0 deg). The noise stretch row (18 nV/rtHz) is missed at tt, ss_hot and ss_cold, and the IM3 stretch row (60 dB) at ss_hot. The model's IM3 at 0 dB reads 68.5, 56.6, 62.5 and 76.8 dB against the transistors' 67.9, 55.1, 61.2 and 76.1, with the model at the codes that the product's rule picks on its own curves (15 and 11, 4 and 5, 7 and 4, 29 and 23). All three planted faults of the models configuration (the bias mirror of ib5, the PGA op-amp's bias mirror, and a compensation code entered in the wrong bit order) and the layout fault of bb_bq1 are caught. stab probes the PGA's and BQ1's op-amps at the five gains and BQ2's at 0 dB alone, at trim codes 0 and 31, which read the same worst margins as probing every op-amp at every gain did on 677764e and took the run from 136 to 121 CPU-minutes. The whole run's longest jobs are the stab bench and the im3 bench, which runs five mismatch samples at tt.

## Open items

The offset loop is built and closed in every chain bench. One locked row misses with it: 10 us after the supply ramp the integrator op-amp's output common mode is 24.2 mV from vcm1 at ss_hot (20 allowed); it settles with a time constant near 10 us and its cause is not yet located in full. Four of the loop's own rows miss: the settling after dcoc_en rises (24.4 us at 24 dB and 171 us at 0 dB at ss_hot, against 20 and 150), because the loop's bandwidth is bounded by the locked 24 dB corner at ff_cold, and the noise that the loop adds (2.4 to 3.2 nV/rtHz against 2), because Rc raises the noise gain of BQ1's first op-amp. The residual offset (0.05 mV or less at every corner, 0.73 mV at the worst of eight mismatch samples, against 2), the high-pass corners (30 to 47 kHz at 24 dB, 1.9 to 2.9 kHz at 0 dB) and the gain step (3.8 mV at the worst of three samples, against 5) are met, and a row of the project's own holds the output at the end of each settling run to 2 mV (1.06 mV at ss_hot, the 0 dB and 24 dB runs as two benches), which catches the planted fault (the integrator's outputs crossed onto Rc) that an operating point cannot see. These figures come from `signoff run signoff/pewbaseband.toml` on commit b9f6b14 in the working tree; the Results table above predates the loop. Each miss stands in signoff/pending with its figure and reason, and doc/design_failures.rst records the trials. `.ci/run` on a fresh clone of commit 53da4d6 with an empty HOME exits 0 (bb_bq1 SIGNOFF PASS, pewbaseband SIGNOFF OPEN, all four planted faults caught) and repeats these figures, but it took 29 min 10 s on 8 cores and 209 minutes of CPU time, over the 180 that the project allows. Every chain transient runs about 65% slower with the integrator in (im3_pair at tt takes 3 min 22 s against 2 min), and the cause is not located.

Every row that misses stands in signoff/pending with its figure and its reason. In the CI run on commit 7587a02 (BQ1 extracted, the other blocks from their schematics) one locked row of the specification misses, the start-up row at ss_hot (24.2 mV against 20 mV), and two rows of the project's own miss, each biquad's Q within 5% of its nominal: BQ1 reads 0.502 at ff_cold against 0.514, and BQ2 1.403 at ss_hot against 1.372. Their cause is located (doc/design_failures.rst, the biquads' Q over the corners): with ideal op-amps BQ1's Q is the same at every corner within 0.4%, so the spread is the op-amps' unity-gain frequency in place, which falls with the temperature, with cap_cmim at wcs and at the low supply, while the trim restores only the filter's RC. A constant-gm bias, bias currents scaled as T/R, 1.4 times the bias of BQ1's second op-amp, BQ1's Miller capacitance halved and BQ2's RQ centred on its spread were tried and recorded, and none met both rows with every locked row kept. The pending list also holds the second corner range, which the specification names as later work and which is not built.

Both margins of BQ1's op-amps were located on the extraction and closed in the op-amp (doc/design_failures.rst, the margins on the drawn op-amps). The passband's shape is held by the project's own passband_peak row (0.33 dB at ss_hot at 0 dB, none at the other corners), with each biquad at its own f0 and BQ2 moved two codes at most. Three aims of the plan beyond the rows are missed, and the figures above give them: the common-mode margin stays under 50 deg at ss_hot (47.3 deg, BQ1's first op-amp) and at ff_cold (49.2 deg, BQ1's second), the noise at tt stays above 18 nV/rtHz (18.6, the stretch row), and at ss_hot and 0 dB the passband rises 0.33 dB above its 1 MHz level against the plan's aim of 0.2 dB (the row is 0.5). `make im3-grid` on commit 81e95f5 holds the model to the chain's transients within 0.12 dB at four tone pairs (3 dB allowed), with the model trimmed by the product's rule.

The crossings (`make crossings`, on commit 8611033) and a 30-sample mismatch run (`make mismatch`, on commit 677764e, whose circuits are the same) are recorded in doc/design_review.rst: every locked row is met at each of the four crossings, BQ1's Q misses its own row at ff, 1.2 V and wcs passives by 0.0002, the output offset at 24 dB is 32.6 mV sigma and 63.9 mV worst, and IM3 at tt is 66.9 dB worst. The switch on-resistance at ss_cold and the reviews' findings with the runs that cover them are in doc/design_review.rst, and the failures met while the circuits were brought up are in doc/design_failures.rst.

## Commands

Build everything (the schematic netlists from cells/*.sch with xschem, BQ1's LVS netlist, bb_ctrl synthesised with Yosys to the kit's standard cells and written as SPICE, BQ1's GDS from layout/bb_bq1.py, and its merged extraction) and run the chain's main benches (ac, noise, im3, function and power) at the typical corner, side by side, one core each:

    make bench

Each bench writes its folder and log under build/bench/, and the logs are printed when the last bench ends. On commit a34d81a, with the build up to date, it took 6 min 41 s on 8 cores (two of them busy with `make crossings`); the im3 bench, which also runs five mismatch samples, is the longest.

Pass the tests, which run the measurement code's tests with pytest and then `signoff run` on every configuration in signoff/:

    make test

The project needs `signoff`, its sign-off tool, besides ngspice, xschem, Yosys, Icarus Verilog, KLayout, Magic, Netgen, the OpenROAD flow scripts in $FLOW_HOME and the IHP SG13G2 kit under $PDK_ROOT. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list of open items in signoff/pending, each with its measured figure and its reason.

To run one bench at one corner while you work:

    signoff sim signoff/pewbaseband.toml ac --corner tt

## Sweeps outside CI

Three make targets run longer sweeps. Each writes a configuration under build/ that includes its configuration in signoff/ and adds corners or sample rows, runs `signoff sim` with two jobs, and writes every figure and every failure to a plain results file, which it also prints. A run that fails or a row that is missed makes the target fail after the file is written.

    make crossings
    make mismatch

`make crossings` runs the chain's ac, stab, startup and switches benches and the bq1 bench at the crossings of the specified ranges that the locked corners leave out, and writes build/crossings/results.txt. The row lines in that file judge the locked rows at these crossings. To run one crossing, give its name, as in `make crossings CROSSING=x_ss_cold`.

| Crossing | MOS | Supply (V) | Temperature (C) | rppd and cap_cmim |
|---|---|---|---|---|
| x_ss_cold | ss | 1.08 | 0 | typical |
| x_ff_hot_low | ff | 1.08 | 85 | typical |
| x_ss_rc_fast | ss | 1.2 | 27 | bcs |
| x_ff_rc_slow | ff | 1.2 | 27 | wcs |

`make mismatch` runs the offset and im3 benches over 30 fixed-seed mismatch samples at tt and writes the mean, sigma and worst value of each figure to build/mismatch/results.txt. The offset bench solves the chain's operating point at 24 dB with the input at its common mode, and prints the differential output (offset_mv) and the output common mode from vdd/2 (out_cm_mv), both in mV. `make mismatch SAMPLES=2` is a short trial.

`make im3-grid` runs the model at tt over 405 pairs of 160 mV tones above the band whose product 2·f1 - f2 falls at 1 to 4 MHz, writes doc/im3_grid.csv and then doc/im3_grid.png, and checks four pairs against chain transients at tt within 3 dB (doc/model.rst). It checks its tools and Python packages before any run and stops at once when one is missing.

`make plots` and `make im3-grid` draw with matplotlib, which CI does not install. Install it from PyPI before you run them:

    python3 -m pip install matplotlib

## Datasheet

doc/datasheet.rst is the user guide: function, pins, operating range, every figure with its source and corner, the trim codes, the gain split, the area and what was not run. Its tables and plots come from committed generators:

    make plots                     # doc/chain_response.png, input_noise.png, im3_spectrum.png, from signoff sim at tt (needs matplotlib)
    make figures RUN='...'         # doc/figures_*.rst, from the values.csv that the last signoff run left
    make area                      # each block's area, estimated from its devices and scaled by BQ1's drawn area
