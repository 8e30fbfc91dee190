Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases by hand through the requirements and the plan, and reported only faults that they could show. A second review of the plan added finding 9. The table keeps each finding, the fix in the design, and the test or run that now covers it.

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
     - The decoder lowers the PGA op-amp's Miller capacitance as the gain rises (cc codes 7, 6, 4, 2 and 1 from 0 to 24 dB, so Cc falls from 8 to 2 units). The ac bench trims once at 0 dB and then prints the corner and the 20 MHz attenuation at all five gains.
     - corner and atten20 rows, five values at each corner (ac bench).
   * - 3
     - PGA phase margin at 0 dB. The 26 kOhm tap string leaves 6.5 kOhm on the summing node, and about 0.2 pF there puts a feedback pole near the crossover.
     - Serious
     - Lead capacitors of 0.2 and 0.1 pF from each output to its summing node are switched by the decoder (lead codes 11, 10, 11, 11 and 11 from 0 to 24 dB). The tap switches' junctions and the op-amp's long-L input pair (about 0.45 pF on the summing node) are in the schematic, so stab sees them.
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
