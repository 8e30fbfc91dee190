# pewbaseband

pewbaseband is the receive baseband for the echo channel of a wearable ultrasound patch. It filters and amplifies the LNA's differential output and drives a 40 MS/s ADC, whose inputs load each side with 2 pF. The chain is a fourth-order Butterworth low-pass at 5 MHz, split into a Tow-Thomas biquad at Q 0.541, a resistive PGA of 0 to 24 dB in 6 dB steps, and a Tow-Thomas biquad at Q 1.307. Out-of-band transmit ringing and transducer harmonics are therefore filtered before they are amplified. It is built on IHP SG13G2 with sg13_lv MOS, rppd resistors and cap_cmim capacitors, at 1.2 V, and it holds its rows from 1.08 to 1.32 V and 0 to 85 C.

```
 inp/inn ─► BQ1 ──────────► PGA ──────────► BQ2 ──────────► outp/outn ─► ADC (2 pF a side)
            Tow-Thomas      0 to 24 dB      Tow-Thomas
            Q 0.541, x2     tap string      Q 1.307, x0.5
            trim1[4:0]      sel, cc, lead ◄── bb_ctrl ◄── gain[2:0]      trim2[4:0]
 iref ─► bb_bias: one current per op-amp, common-mode references 0.62 vdd and 0.5 vdd
```

Every op-amp is the same cell, bb_ota: fully differential, with a folded-cascode first stage, a common-source second stage, Miller compensation through a series resistor, and common-mode feedback sensed by two rppd resistors that each block ties to the outputs. Each biquad's capacitors are 5-bit binary arrays (bb_capdac) that span 0.75 to 1.35 of the typical value. A trim search sets both codes at each corner.

## Blocks

| Block | File | Ports |
|---|---|---|
| bb_ota | cells/bb_ota.sch | vdd vss inp inn outp outn senp senn vcm ib cc2 cc1 cc0 |
| bb_capdac | cells/bb_capdac.sch | a b t4 t3 t2 t1 t0 vdd vss |
| bb_bq1 | cells/bb_bq1.sch | vdd vss inp inn outp outn vcma vcmb iba ibb trim4 ... trim0 |
| bb_pga | cells/bb_pga.sch | vdd vss inp inn outp outn vcm ib sel4 ... sel0 cc2 cc1 cc0 lead1 lead0 |
| bb_bq2 | cells/bb_bq2.sch | as bb_bq1 |
| bb_bias | cells/bb_bias.sch | vdd vss iref ib1 ... ib5 vcm1 vcm2 |
| bb_ctrl | rtl/bb_ctrl.sv | gain[2:0] in, sel[4:0], cc[2:0], lead[1:0] out |
| bb_chain | chain/bb_chain.spice | vdd vss inp inn outp outn iref gain2 gain1 gain0 trim1_4 ... trim1_0 trim2_4 ... trim2_0 |

The bench sources 10 uA into iref. The digital pins take CMOS levels from 0 to vdd, and the decoder bb_ctrl runs from the same supply. Gain codes 4 to 7 all give 24 dB.

## Results

Every figure below comes from the schematic netlists, made by `signoff run signoff/pewbaseband.toml` (the run of the README's test command, in CI), and is the worst over every gain, trim end, op-amp and sample that the row covers. Each corner is taken after the trim search at that corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| -3 dB corner, five gains (MHz) | 4.6 to 5.4 | 4.78 to 4.99 | 4.65 to 4.98 | 4.64 to 4.95 | 4.83 to 4.97 |
| Attenuation at 20 MHz, five gains (dB) | 35 or more | 48.2 | 50.6 | 50.5 | 47.1 |
| Input noise at 1 MHz, 24 dB (nV/rtHz) | 25 or less | 23.6 | 28.0 | 22.8 | 21.2 |
| IM3 below the 3 MHz tone, 0 dB (dB) | 50 or more | 72.8 | 65.8 | 65.5 | 79.2 |
| Differential phase margin, every op-amp (deg) | 55 or more | 59.9 | 62.8 | 72.5 | 56.4 |
| Common-mode phase margin, every op-amp (deg) | 45 or more | 45.0 | 51.3 | 55.0 | 40.4 |
| Supply power at 24 dB (mW) | 12 or less | 10.32 | (typical only) | | |
| Gain error at 1 MHz while the code steps (dB) | 0.5 or less | 0.013 | 0.096 | 0.036 | 0.076 |
| Output common-mode error 10 us after the ramp (mV) | 20 or less | 7.8 | 9.1 | 4.1 | 8.8 |
| IM3 over five mismatch samples at tt (dB) | 50 or more | 72.3 to 73.0 | | | |

The trim search set codes 14 and 14 at tt, 4 and 5 at ss_hot, 5 and 5 at ss_cold, and 27 and 26 at ff_cold (trim1 and trim2).

Two rows are not met yet, and they stand in signoff/pending with their figures. The input noise at ss_hot is 28.0 nV/rtHz against 25. BQ1's resistors give about 14 nV/rtHz of it at tt by the plan's formula, so the op-amps give about 19 of the 23.6 nV/rtHz at tt, against a budget of about 10, and the first-cut op-amp needs a quieter first stage. The common-mode phase margin at ff_cold is 40.4 deg against 45 in the PGA at 24 dB and in the biquads' second op-amps, because the op-amp's common-mode loop runs through the Miller capacitance. The noise stretch row (18 nV/rtHz) is missed at every corner, and the IM3 stretch row (60 dB) is met at every corner, with 65.5 dB at worst. The Python model, the decoder's own bench and flow, the drawn BQ1 and the planted faults are not built yet, and are listed there too.

The switch on-resistance at ss_cold is recorded in doc/design_review.rst, from `signoff sim signoff/pewbaseband.toml switches --corner ss_cold`.

## Commands

Build everything (the schematic netlists from cells/*.sch with xschem, and bb_ctrl synthesised with Yosys to the kit's standard cells and written as SPICE) and run the chain's main benches at the typical corner:

    make bench

Pass the tests, which run the measurement code's tests with pytest and then `signoff run` on every configuration in signoff/:

    make test

The project needs `signoff`, its sign-off tool, besides ngspice, xschem, Yosys and the IHP SG13G2 kit under $PDK_ROOT. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list of open items in signoff/pending, each with its measured figure and its reason.

To run one bench at one corner while you work:

    signoff sim signoff/pewbaseband.toml ac --corner tt

## Sweeps outside CI

Two make targets run longer sweeps on the schematics. Each writes a configuration under build/ that includes its configuration in signoff/ and adds corners or sample rows, runs `signoff sim` with two jobs, and writes every figure and every failure to a plain results file, which it also prints. A run that fails or a row that is missed makes the target fail after the file is written.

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
